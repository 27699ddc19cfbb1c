* hand_one: one npn13G2 whose VCE is set by two sources.
* The collector source steps from 1.2 to 1.9 in the transient; the
* emitter source holds 0.9. VCE is 0.3 at the operating point and
* 1.9 - 0.9 = 1.0 V on the transient's flat top, whatever the device does.
* The base sits 0.85 above the emitter so the device conducts.
VC col 0 PULSE(1.2 1.9 100p 50p 50p 400p 1n)
VE emi 0 0.9
VB base 0 DC 1.75 AC 1
XQ1 col base emi 0 npn13G2 Nx=1 le=0.9u we=0.07u
* out: the output node of the noise test (col itself is held by VC); no current flows in RL
RL col out 1k
