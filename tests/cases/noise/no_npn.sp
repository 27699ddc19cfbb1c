noise post-script test case: a netlist with no npn13G2, which the VCE meter refuses
r1 c e 1k
.end
