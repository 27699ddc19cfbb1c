comments_case: comment forms and name case that ngspice accepts
* ngspice reads each XQ line below as one device; the text after `$`,
* `;` and `//` is a comment. The model name may be in any case.
* Run as a whole deck: VCE is 1.9 - 0.9 = 1.0 V for xq1, xq2 and xq3.
* xq4 stands after .end: ngspice 45 builds it into the circuit all the
* same (its nodes float), so the meter must find it too.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
VC col 0 1.9
VE emi 0 0.9
VB base 0 1.75
VS vss 0 0
XQ1 col base emi VSS npn13G2 Nx=1 le=0.9u we=0.07u $XQ9 a b c d npn13G2
XQ2 col base EMI vss NPN13G2 Nx = 1 ; XQ8 a b c d npn13G2
XQ3 COL base emi vss npn13g2
+ Nx=1 le=0.9u // XQ7 a b c d npn13G2
* XQ6 a b c d npn13G2
.control
set num_threads=1
op
write run.raw
echo XQ5 a b c d npn13G2
.endc
.end
XQ4 a b c d npn13G2
