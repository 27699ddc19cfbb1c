Peaklatch mirror bench: output-to-reference current ratios and compliance of the tail mirrors
* Two DUTs (ports IREF OUT1 OUT2 OUT3 OUT4 VSS), each with its own sources:
*   pl_tailmirror_w10p00_l1p50_r1_8_12_3_3, the reference tail mirror (architecture 3.1's first
*     point): reference leg 1 unit, outputs 8, 12, 3, 3 units (preamp tail, latch tail, the two
*     follower sinks): the locked ratio_err_pct and every figure below without a prefix;
*   pl_tailmirror_w10p00_l1p50_r1_16_10_2_2, the sized slice's mirror (design/slice_sizes.json):
*     outputs 16, 10, 2, 2 units in the same roles: the project's sized_errK_pct (ratios only).
* Each IREF takes the slice's reference share {iref_slice} from a node at {vdd} through a 0 V
* ammeter (vmr, vmrs); VSS at 0. Each output of the reference mirror is held by an ideal VCVS
* (gain 1, from V(IREF)) on a shift source vsh common to all four legs, through a 0 V ammeter vmK
* that reads the current into OUTk; the sized mirror's outputs are held the same way at V(IREF)
* of their own DUT (the ammeters vmsK), with no shift. Ideal sources: this bench only.
*
* errK_pct      = 100 (I_k / (ratioK I_ref) - 1) with every output at V(IREF) (vsh = 0): VDS of
*                 each leg equals the reference's, so only the mirror's own error shows.
* ratio_err_pct = the errK_pct of the largest magnitude, sign kept.
* vgs_ref_v     = V(IREF), the reference's gate-source (and drain-source) voltage.
* dropK_pct     = 100 (1 - I_k(VDS = vds_min) / I_k(VDS = V(IREF))); vds_min = 0.3 V is the least
*                 headroom that the slice's stack leaves a leg (architecture 3.1). vsh is set to
*                 vds_min - V(IREF) for the second operating point; IREF keeps its current, so the
*                 gate stays put (vds_low_v prints the lowest output voltage that results).
* drop_0v3_pct  = the largest dropK_pct (positive = less current at 0.3 V).
* sized_errK_pct = errK_pct for the sized mirror's leg k, at the first operating point.
.include $ROOT/benches/lib/slice_levels.inc
* The output-to-reference ratios in units: they must follow the cells (r1_8_12_3_3, r1_16_10_2_2).
.param ratio1=8 ratio2=12 ratio3=3 ratio4=3
.param sratio1=16 sratio2=10 sratio3=2 sratio4=2
.param vds_min=0.3
* the ratios and vds_min as vectors for the .control block
.csparam ratio1={ratio1} ratio2={ratio2} ratio3={ratio3} ratio4={ratio4} vds_min={vds_min}
.csparam sratio1={sratio1} sratio2={sratio2} sratio3={sratio3} sratio4={sratio4}

Xdut iref out1 out2 out3 out4 0 pl_tailmirror_w10p00_l1p50_r1_8_12_3_3
vtop top 0 dc {vdd}
iref top irs dc {iref_slice}
vmr irs iref dc 0
* the four legs: V(outK) = V(iref) + V(shift)
vsh shift 0 dc 0
e1 o1 shift iref 0 1
vm1 o1 out1 dc 0
e2 o2 shift iref 0 1
vm2 o2 out2 dc 0
e3 o3 shift iref 0 1
vm3 o3 out3 dc 0
e4 o4 shift iref 0 1
vm4 o4 out4 dc 0

Xsized srf sout1 sout2 sout3 sout4 0 pl_tailmirror_w10p00_l1p50_r1_16_10_2_2
irefs top srs dc {iref_slice}
vmrs srs srf dc 0
* the four legs of the sized mirror: V(soutK) = V(srf)
es1 so1 0 srf 0 1
vms1 so1 sout1 dc 0
es2 so2 0 srf 0 1
vms2 so2 sout2 dc 0
es3 so3 0 srf 0 1
vms3 so3 sout3 dc 0
es4 so4 0 srf 0 1
vms4 so4 sout4 dc 0

.control
set num_threads=1
op
* vmr reads the current into IREF (the reference's drain and every gate)
let iin = i(vmr)
let vgs_ref_v = v(iref)
let err1_pct = 100 * (i(vm1) / (ratio1 * iin) - 1)
let err2_pct = 100 * (i(vm2) / (ratio2 * iin) - 1)
let err3_pct = 100 * (i(vm3) / (ratio3 * iin) - 1)
let err4_pct = 100 * (i(vm4) / (ratio4 * iin) - 1)
* the worst leg, sign kept: either sign can be the worst
let ratio_err_pct = err1_pct
if abs(err2_pct) > abs(ratio_err_pct)
  let ratio_err_pct = err2_pct
end
if abs(err3_pct) > abs(ratio_err_pct)
  let ratio_err_pct = err3_pct
end
if abs(err4_pct) > abs(ratio_err_pct)
  let ratio_err_pct = err4_pct
end
let isin = i(vmrs)
let sized_err1_pct = 100 * (i(vms1) / (sratio1 * isin) - 1)
let sized_err2_pct = 100 * (i(vms2) / (sratio2 * isin) - 1)
let sized_err3_pct = 100 * (i(vms3) / (sratio3 * isin) - 1)
let sized_err4_pct = 100 * (i(vms4) / (sratio4 * isin) - 1)
* printed here: the second operating point starts a plot of its own
print ratio_err_pct
print err1_pct err2_pct err3_pct err4_pct
print vgs_ref_v
print sized_err1_pct sized_err2_pct sized_err3_pct sized_err4_pct
* the leg currents at V(IREF), carried across plots
let i1 = i(vm1)
let i2 = i(vm2)
let i3 = i(vm3)
let i4 = i(vm4)
set i1_at_ref = "$&i1"
set i2_at_ref = "$&i2"
set i3_at_ref = "$&i3"
set i4_at_ref = "$&i4"
let shift_v = vds_min - vgs_ref_v
set shift_at_min = "$&shift_v"
alter vsh dc = $shift_at_min
op
* the lowest drain voltage over the legs: vds_min unless the gate moved
let vds_low_v = v(out1)
if v(out2) < vds_low_v
  let vds_low_v = v(out2)
end
if v(out3) < vds_low_v
  let vds_low_v = v(out3)
end
if v(out4) < vds_low_v
  let vds_low_v = v(out4)
end
* a leg that carried no current at V(IREF) divides by zero here: an ngspice error, which voids
* the run (its errK_pct, printed above, reads -100)
let drop1_pct = 100 * (1 - i(vm1) / $i1_at_ref)
let drop2_pct = 100 * (1 - i(vm2) / $i2_at_ref)
let drop3_pct = 100 * (1 - i(vm3) / $i3_at_ref)
let drop4_pct = 100 * (1 - i(vm4) / $i4_at_ref)
let drop_0v3_pct = drop1_pct
if drop2_pct > drop_0v3_pct
  let drop_0v3_pct = drop2_pct
end
if drop3_pct > drop_0v3_pct
  let drop_0v3_pct = drop3_pct
end
if drop4_pct > drop_0v3_pct
  let drop_0v3_pct = drop4_pct
end
print drop_0v3_pct
print drop1_pct drop2_pct drop3_pct drop4_pct
print vds_low_v
.endc
.end
