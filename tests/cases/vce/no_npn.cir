no_npn: a deck with no npn13G2
* A divider in a subcircuit; the meter must fail, not report 0.
.subckt div top mid
R1 top mid 1k
R2 mid 0 1k
.ends div
V1 vdd 0 2.5
X1 vdd half div
.end
