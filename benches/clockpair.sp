Peaklatch clock-pair bench: largest VCE at the slice's clock levels, tail node, clock-to-signal coupling
* Two DUTs of pl_clockpair_n2_nx1_sig (ports CK CKB CA CB E VSS SIG), each with its own sources.
* Ideal sources and the stand-ins below belong to this bench only.
*
* (a) Xdut: the slice's operating point (benches/lib/slice_levels.inc). E is pulled by an ideal
*     sink of itail_latch (the mirror leg). CK is a source; CKB = ck_hi + ck_lo - V(CK) (eckb), so
*     one source sweeps the differential clock from fully one way to fully the other. CA and CB
*     are loaded by stand-ins for the latch above them, so that the collector of the side that is
*     off floats up as it does in the slice (until its stand-in carries just the off clock
*     devices' small current), and the collector of the side that is on sits one VBE under its
*     stand-in's higher base:
*       track-pair stand-in: xtrk1 (base vop_hi, collector vq_lo), xtrk2 (base vop_lo,
*         collector vq_hi), emitters on CA;
*       cross-pair stand-in: xcrs1 (base vq_hi, collector vq_lo), xcrs2 (base vq_lo, collector
*         vq_hi), emitters on CB.
*     The stand-ins are kit npn13G2 as well, so the post script's maximum (measure/vce.py) covers
*     them too; it names on stderr the device that sets it. Plots written to clockpair.raw: an op
*     with CK high (track), an op with CKB high (hold) and a DC sweep of CK from ck_hi to ck_lo
*     (CKB from ck_lo to ck_hi); not the AC plots of (b), whose instance sits at 0 V.
*     ve_track_v, ve_hold_v = V(E) with CK high and with CKB high: the headroom of the mirror leg
*                             under E, which needs at least 0.3 V.
*     vce_off_track_v      = V(CB) - V(E) with CK high; vce_off_hold_v = V(CA) - V(E) with CKB
*                             high: the VCE of the side that is off, the larger one.
*     vce_clk_v            = the largest V(CA) - V(E) or V(CB) - V(E), i.e. the largest VCE of
*                             the four clock devices, over the two ops and the sweep.
*     The off collector settles where the stand-in device with the higher base (vq_hi, one unit)
*     carries the off clock side's current (two units), which gives VCE(off) = vq_hi - (the off
*     side's clock level) - Vt ln 2, about 1.18 V at the levels of slice_levels.inc (1.175 to
*     1.186 V at the three corners, `signoff sim signoff/primitives.toml clockpair --corner C`,
*     issue 15); it falls as the off side's clock rises, so it is largest at the sweep's ends.
*     gmin: at fast_cold the off clock side carries about 2 pA (xcrs1's collector current with CK
*     high in a trial run on the schematic), and ngspice's default gmin (1e-12 S across each
*     junction, about 1 V across the off ones) leaks as much; with it, the off collector read
*     23 mV low (a trial at the primitives' first clock levels, 0.1 V (high) and 0.2 V (low)
*     under today's: the largest VCE read 1.363 V, against 1.386 V with gmin 1e-15 and with
*     1e-18). The deck
*     sets 1e-15 so that the off node floats up as the devices alone let it. At slow_hot ngspice
*     then reports a singular matrix at a dummy's internal emitter (every terminal on VSS) at the
*     start of one analysis and converges by gmin stepping.
* (b) Xcc: unbiased, every port held at 0 V DC by a source, so each port is AC ground unless
*     driven. C(x to SIG) = Im(I(vsigc)) / (2 pi f0), f0 = 100 MHz, with 1 V AC on x: the current
*     through a capacitor from a driven wire enters SIG and flows down through vsigc, so a positive
*     capacitor reads positive.
*     coupling_af  = CK and CKB both driven (1 V, in phase): the two clock wires together to SIG.
*     c_ck_sig_af  = CK driven alone; c_ckb_sig_af = CKB driven alone.
.include $ROOT/benches/lib/slice_levels.inc
.option gmin=1e-15

* ---- (a) VCE and tail node at the slice's levels
Xdut ck ckb ca cb e 0 sig pl_clockpair_n2_nx1_sig
vck ck 0 dc {ck_hi}
vckm ckm 0 dc {ck_hi + ck_lo}
eckb ckb ckm ck 0 -1
itail e 0 dc {itail_latch}
* SIG carries no device; held so that it does not float
vsig sig 0 dc 0
* latch stand-ins, 4th terminal (substrate) on ground
vqh qh 0 dc {vq_hi}
vql ql 0 dc {vq_lo}
voph oph 0 dc {vop_hi}
vopl opl 0 dc {vop_lo}
xtrk1 ql oph ca 0 npn13G2 Nx=1 le=0.9u we=0.07u
xtrk2 qh opl ca 0 npn13G2 Nx=1 le=0.9u we=0.07u
xcrs1 ql qh cb 0 npn13G2 Nx=1 le=0.9u we=0.07u
xcrs2 qh ql cb 0 npn13G2 Nx=1 le=0.9u we=0.07u

* ---- (b) clock-to-signal coupling, unbiased
Xcc ckc ckbc cac cbc ec vssc sigc pl_clockpair_n2_nx1_sig
vckc ckc 0 dc 0 ac 0
vckbc ckbc 0 dc 0 ac 0
vcac cac 0 dc 0 ac 0
vcbc cbc 0 dc 0 ac 0
vec ec 0 dc 0 ac 0
vvssc vssc 0 dc 0 ac 0
vsigc sigc 0 dc 0 ac 0

.control
set num_threads=1
* track: CK high, CKB low (the netlist's values)
op
* the first write starts the file afresh; the rest append to it
write clockpair.raw all
set appendwrite
let vt_off = v(cb) - v(e)
let vt_on = v(ca) - v(e)
set ve_track = "$&v(e)"
set vce_off_track = "$&vt_off"
set vce_on_track = "$&vt_on"
* the clock levels as numbers, from the sources that hold them
let ckhi = v(ck)
let cklo = v(ckb)
set ckhi = "$&ckhi"
set cklo = "$&cklo"
* hold: CKB high, CK low
alter vck dc = $cklo
op
write clockpair.raw all
let vh_off = v(ca) - v(e)
let vh_on = v(cb) - v(e)
set ve_hold = "$&v(e)"
set vce_off_hold = "$&vh_off"
set vce_on_hold = "$&vh_on"
* the differential clock from fully one way (CK high) to fully the other, 2 mV steps of CK
let stp = ($cklo - $ckhi) / 200
set stp = "$&stp"
dc vck $ckhi $cklo $stp
write clockpair.raw all
let vsa = vecmax(v(ca) - v(e))
let vsb = vecmax(v(cb) - v(e))
set vce_sweep_a = "$&vsa"
set vce_sweep_b = "$&vsb"
alter vck dc = $ckhi
* one AC source at a time, then CK and CKB together
foreach src vckc vckbc
  alter $src acmag=1
  ac lin 1 100meg 100meg
  alter $src acmag=0
  let cx = imag(i(vsigc)) / (2 * pi * 100e6)
  set cap_{$src} = "$&cx"
end
alter vckc acmag=1
alter vckbc acmag=1
ac lin 1 100meg 100meg
alter vckc acmag=0
alter vckbc acmag=0
let cx = imag(i(vsigc)) / (2 * pi * 100e6)
set cap_both = "$&cx"
let ve_track_v = $ve_track
let ve_hold_v = $ve_hold
let vce_off_track_v = $vce_off_track
let vce_off_hold_v = $vce_off_hold
let vce_clk_v = vce_off_track_v
foreach x $vce_on_track $vce_off_hold $vce_on_hold $vce_sweep_a $vce_sweep_b
  if $x > vce_clk_v
    let vce_clk_v = $x
  end
end
let coupling_af = $cap_both * 1e18
let c_ck_sig_af = $cap_vckc * 1e18
let c_ckb_sig_af = $cap_vckbc * 1e18
print ve_track_v ve_hold_v
print vce_off_track_v vce_off_hold_v vce_clk_v
print coupling_af c_ck_sig_af c_ckb_sig_af
.endc
.end
