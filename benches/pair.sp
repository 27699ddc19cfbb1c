Peaklatch pair bench: VBE difference at equal collector currents, node capacitances, VCE
* Three DUTs, each with its own sources:
*   pl_diffpair_n8_nx1 (the preamp's size) at the preamp's tail (itail_pre): the locked figures
*     dvbe_mv and cimb_pct;
*   pl_diffpair_n4_nx1 (architecture 3.1's first cross-coupled pair size) at the latch's tail
*     (itail_latch): dvbe4_mv and cimb4_pct, the project's own rows;
*   pl_diffpair_n4_nx1_abba (the same size in the common-centroid pattern A B B A B A A B) at the
*     same tail: cimb4_abba_pct, the project's own row beside cimb4_pct. No VBE sweep for it: its
*     devices are the abab cell's, and its pattern moves only which neighbours each device has.
* Bases at the middle tap (tap_mid, benches/lib/slice_levels.inc, from the slice's point);
* collectors held 0.2 V above them, so VCE is about VBE + 0.2 V (0.95 V at tt), near the VBE + dV
* that the track pair sees when driven straight from the preamp (design review F1) and above the
* preamp's input pair under its common-base stage (about VDD - VIN). Ideal sources: this bench only.
*
* dvbe_mv  = VBE(A side) - VBE(B side) at equal collector currents: a DC sweep of the source in
*            series with B2 (vos8, vos4; V(B2) = V(B1) + vos) finds where I(C1) = I(C2); there
*            VBE_A - VBE_B = V(B1) - V(B2) = -vos.
* cimb_pct = the larger of |C(C1)-C(C2)| and |C(B1)-C(B2)|, each over the mean of its two, in %
*            (cimb4_pct and cimb4_abba_pct the same for the 4-unit cells).
*            C(node) is the node's whole small-signal capacitance at the operating point (devices
*            and extracted wiring), from the current that an AC source at that node alone draws:
*            C = -Im(I) / (2 pi f0), f0 = 100 MHz, every other port held at AC ground.
* vce_max_v: measure/vce.py (the post script), over the op and dc plots written to pair.raw.
.include $ROOT/benches/lib/slice_levels.inc
.param vb={tap_mid} vc={tap_mid + 0.2} itail8={itail_pre} itail4={itail_latch}

Xdut8 c18 c28 b18 b28 e8 0 pl_diffpair_n8_nx1
vc18 c18 0 dc {vc} ac 0
vc28 c28 0 dc {vc} ac 0
vb18 b18 0 dc {vb} ac 0
vb28 b28s 0 dc {vb} ac 0
vos8 b28 b28s dc 0
itail8 e8 0 dc {itail8}

Xdut4 c14 c24 b14 b24 e4 0 pl_diffpair_n4_nx1
vc14 c14 0 dc {vc} ac 0
vc24 c24 0 dc {vc} ac 0
vb14 b14 0 dc {vb} ac 0
vb24 b24s 0 dc {vb} ac 0
vos4 b24 b24s dc 0
itail4 e4 0 dc {itail4}

Xdut4a c14a c24a b14a b24a e4a 0 pl_diffpair_n4_nx1_abba
vc14a c14a 0 dc {vc} ac 0
vc24a c24a 0 dc {vc} ac 0
vb14a b14a 0 dc {vb} ac 0
vb24a b24a 0 dc {vb} ac 0
itail4a e4a 0 dc {itail4}

.control
set num_threads=1
set appendwrite
* +-30 mV spans ten times the single-device sigma at 125 C (4.9 mV) over sqrt(4) units
dc vos8 -30m 30m 0.1m
let dic = i(vc18) - i(vc28)
meas dc vos_bal8 when dic=0
set vos8 = "$&vos_bal8"
write pair.raw all
dc vos4 -30m 30m 0.1m
let dic = i(vc14) - i(vc24)
meas dc vos_bal4 when dic=0
set vos4 = "$&vos_bal4"
write pair.raw all
op
write pair.raw all
* one AC source at a time; each capacitance is kept in a variable cap_<source>
foreach src vc18 vc28 vb18 vb28 vc14 vc24 vb14 vb24 vc14a vc24a vb14a vb24a
  alter $src acmag=1
  ac lin 1 100meg 100meg
  alter $src acmag=0
  let cx = -imag(i($src)) / (2 * pi * 100e6)
  set cap_{$src} = "$&cx"
end
let cap_c18 = $cap_vc18
let cap_c28 = $cap_vc28
let cap_b18 = $cap_vb18
let cap_b28 = $cap_vb28
let cap_c14 = $cap_vc14
let cap_c24 = $cap_vc24
let cap_b14 = $cap_vb14
let cap_b24 = $cap_vb24
let cap_c14a = $cap_vc14a
let cap_c24a = $cap_vc24a
let cap_b14a = $cap_vb14a
let cap_b24a = $cap_vb24a
let imb_c8 = 200 * abs(cap_c18 - cap_c28) / (cap_c18 + cap_c28)
let imb_b8 = 200 * abs(cap_b18 - cap_b28) / (cap_b18 + cap_b28)
let imb_c4 = 200 * abs(cap_c14 - cap_c24) / (cap_c14 + cap_c24)
let imb_b4 = 200 * abs(cap_b14 - cap_b24) / (cap_b14 + cap_b24)
let imb_c4a = 200 * abs(cap_c14a - cap_c24a) / (cap_c14a + cap_c24a)
let imb_b4a = 200 * abs(cap_b14a - cap_b24a) / (cap_b14a + cap_b24a)
let cimb_pct = imb_c8
if imb_b8 > imb_c8
  let cimb_pct = imb_b8
end
let cimb4_pct = imb_c4
if imb_b4 > imb_c4
  let cimb4_pct = imb_b4
end
let cimb4_abba_pct = imb_c4a
if imb_b4a > imb_c4a
  let cimb4_abba_pct = imb_b4a
end
let vbal8 = $vos8
let vbal4 = $vos4
let dvbe_mv = -1000 * vbal8
let dvbe4_mv = -1000 * vbal4
let cc1_ff = cap_c18 * 1e15
let cc2_ff = cap_c28 * 1e15
let cb1_ff = cap_b18 * 1e15
let cb2_ff = cap_b28 * 1e15
print dvbe_mv dvbe4_mv
let cc1a_ff = cap_c14a * 1e15
let cc2a_ff = cap_c24a * 1e15
let cb1a_ff = cap_b14a * 1e15
let cb2a_ff = cap_b24a * 1e15
print cimb_pct cimb4_pct cimb4_abba_pct
print cc1_ff cc2_ff cb1_ff cb2_ff
print cc1a_ff cc2a_ff cb1a_ff cb2a_ff
.endc
.end
