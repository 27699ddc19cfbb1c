undefined_cell: a subcircuit instanced but not defined
* slice_missing has no .subckt here nor in an included file.
V1 vdd 0 2.5
XQ1 vdd b 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
X1 vdd b slice_missing
.end
