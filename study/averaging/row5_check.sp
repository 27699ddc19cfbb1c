Peaklatch averaging check: five preamps with the chain against the network model, tt
* Five arrays on one VIN sweep, each built from the schematic cells (pl_diffpair_n4_nx1, 4 units a
* side; pl_rload_w1p00_l5p86_u4, R0; two pl_rseg_w2p00_l0p50 per link and polarity, R1):
*   a  slice_row5 as the benches see it: five slices, taps one LSB apart, the row's outer ends
*      open;
*   b  one slice alone at the middle tap (no chain): the gain without averaging;
*   c  row a with +5 mV in series with the right neighbour's input (slice 3 sees VIN - 5 mV):
*      the middle trip moves by that neighbour's weight times 5 mV;
*   d  row a with the P-line link between slices 2 and 3 open (slice 2's right half segment
*      ends on its own node), the planted fault of design review F2 on one polarity;
*   e  row a with that link open on both polarities.
* OP is the collector of the VIN-side device (it falls as VIN rises), so V(ON) - V(OP) rises with
* VIN; the trip is the VIN where it crosses zero, the gain its slope there.
* Stand-ins of this study deck only: ideal tails (emitter current, the point's preamp tail
* itail_pre) and ideal tap sources. No common-base stage: this deck checks the chain's network
* model, which has none either (the pair's collectors drive R0 and the chain directly).
* R0 and R1 are read in the same run: the load with half the tail a side drawn from it, two half
* segments with 50 mV across them.
* The slice's point (design/start_sizes.json) through the generated levels file: the preamp tail
* itail_pre, the LSB and the middle tap tap_mid. The cells are named, so their sizes are
* written here: pl_diffpair_n4_nx1 is the point's preamp (4 units a side) and
* pl_rload_w1p00_l5p86_u4 the committed R0 cell for the point's 400 ohm (394 ohm at tt by the
* kit's card; the run reads it); tests/test_averaging.py fails when the point moves off them
* (CHECK_CELLS in study/averaging.py).
.include $ROOT/study/start_levels.inc
* the sweep's ends and the load's test current as vectors for the .control block
.csparam vin_from={tap_mid - 30m} vin_to={tap_mid + 30m} i_half={itail_pre/2}
* The row's outer half segments end on nodes that nothing else holds, as in slice_row5; a 1 Tohm
* shunt on every node gives those nodes a DC path (without it ngspice reports a singular matrix at
* them). The operating point still starts with gmin stepping, which converges.
.option rshunt=1e12

.subckt avg_slice VIN VREF OP ON AVLP AVLN AVRP AVRN VDD VSS
Xq OP ON VIN VREF E VSS pl_diffpair_n4_nx1
Xl OP ON VDD VSS pl_rload_w1p00_l5p86_u4
It E VSS {itail_pre}
* the slice's four half segments, R1/2 to each side on each polarity
Xlp OP AVLP VSS pl_rseg_w2p00_l0p50
Xrp OP AVRP VSS pl_rseg_w2p00_l0p50
Xln ON AVLN VSS pl_rseg_w2p00_l0p50
Xrn ON AVRN VSS pl_rseg_w2p00_l0p50
.ends avg_slice

Vdd vdd 0 {vdd}
Vin vin 0 {tap_mid}
Vt0 t0 0 {tap_mid - 2 * lsb}
Vt1 t1 0 {tap_mid - lsb}
Vt2 t2 0 {tap_mid}
Vt3 t3 0 {tap_mid + lsb}
Vt4 t4 0 {tap_mid + 2 * lsb}
* the planted offset of array c: vin_os = VIN - 5 mV
Vos vin vin_os 5m

* a: intact row
Xa0 vin t0 opa0 ona0 a0lp a0ln a01p a01n vdd 0 avg_slice
Xa1 vin t1 opa1 ona1 a01p a01n a12p a12n vdd 0 avg_slice
Xa2 vin t2 opa2 ona2 a12p a12n a23p a23n vdd 0 avg_slice
Xa3 vin t3 opa3 ona3 a23p a23n a34p a34n vdd 0 avg_slice
Xa4 vin t4 opa4 ona4 a34p a34n a4rp a4rn vdd 0 avg_slice
* b: one slice, no chain (its half segments end on their own nodes)
Xb2 vin t2 opb2 onb2 b2lp b2ln b2rp b2rn vdd 0 avg_slice
* c: intact row, +5 mV in series with slice 3's input
Xc0 vin t0 opc0 onc0 c0lp c0ln c01p c01n vdd 0 avg_slice
Xc1 vin t1 opc1 onc1 c01p c01n c12p c12n vdd 0 avg_slice
Xc2 vin t2 opc2 onc2 c12p c12n c23p c23n vdd 0 avg_slice
Xc3 vin_os t3 opc3 onc3 c23p c23n c34p c34n vdd 0 avg_slice
Xc4 vin t4 opc4 onc4 c34p c34n c4rp c4rn vdd 0 avg_slice
* d: P link 2-3 open
Xd0 vin t0 opd0 ond0 d0lp d0ln d01p d01n vdd 0 avg_slice
Xd1 vin t1 opd1 ond1 d01p d01n d12p d12n vdd 0 avg_slice
Xd2 vin t2 opd2 ond2 d12p d12n d2rp d23n vdd 0 avg_slice
Xd3 vin t3 opd3 ond3 d3lp d23n d34p d34n vdd 0 avg_slice
Xd4 vin t4 opd4 ond4 d34p d34n d4rp d4rn vdd 0 avg_slice
* e: link 2-3 open on both polarities
Xe0 vin t0 ope0 one0 e0lp e0ln e01p e01n vdd 0 avg_slice
Xe1 vin t1 ope1 one1 e01p e01n e12p e12n vdd 0 avg_slice
Xe2 vin t2 ope2 one2 e12p e12n e2rp e2rn vdd 0 avg_slice
Xe3 vin t3 ope3 one3 e3lp e3ln e34p e34n vdd 0 avg_slice
Xe4 vin t4 ope4 one4 e34p e34n e4rp e4rn vdd 0 avg_slice

* R0 and R1 at this corner
Xr0 r0a r0b vdd 0 pl_rload_w1p00_l5p86_u4
Ir0a r0a 0 {itail_pre/2}
Ir0b r0b 0 {itail_pre/2}
Xr1a r1a r1m 0 pl_rseg_w2p00_l0p50
Xr1b r1m r1b 0 pl_rseg_w2p00_l0p50
Vr1a r1a 0 2.425
Vr1b r1b 0 2.375

.control
set num_threads=1
* the middle tap +-30 mV (about one LSB each way)
dc vin $&vin_from $&vin_to 0.1m
let vd_a = v(ona2) - v(opa2)
let vd_b = v(onb2) - v(opb2)
let vd_c = v(onc2) - v(opc2)
let vd_d = v(ond2) - v(opd2)
let vd_e = v(one2) - v(ope2)
meas dc trip_a when vd_a=0
meas dc trip_b when vd_b=0
meas dc trip_c when vd_c=0
meas dc trip_d when vd_d=0
meas dc trip_e when vd_e=0
let ga = deriv(vd_a)
let gb = deriv(vd_b)
meas dc gain_a find ga at=trip_a
meas dc gain_b find gb at=trip_b
let r0_ohm = (v(vdd)[0] - v(r0a)[0]) / i_half
let r1_ohm = 50m / i(vr1b)[0]
print r0_ohm r1_ohm
.endc
.end
