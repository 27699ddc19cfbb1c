decide test netlist: three npn13G2 on nodes of the synthetic run, one subcircuit defined twice with the same text (as signoff's cell file holds the slice's subcircuits for slice and for slice_row5)
.subckt unit c1 e1 vdd
xq1 c1 vdd e1 0 npn13G2 Nx=1 le=0.9u we=0.07u
.ends unit
.subckt unit c1 e1 vdd
xq1 c1 vdd e1 0 npn13G2 Nx=1 le=0.9u we=0.07u
.ends unit
xa cq eq vdd unit
xb vdd qp_mid vdd unit
xrx vdd1 qn_lo rxe 0 npn13G2 Nx=1 le=0.9u we=0.07u
.end
