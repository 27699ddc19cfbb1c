trip test netlist: one npn13G2 on nodes c and e of the synthetic runs (tests/test_trip.py)
x1 c b e 0 npn13G2 Nx=1 le=0.9u we=0.07u
.end
