Peaklatch decide bench: slice_row5's middle slice, 2 mV after full scale at 4 GS/s, three taps, noise on
* The measured slice is the middle one (X3) of slice_row5, its neighbours on taps 1 LSB apart,
* one row at each of the lowest, middle and top taps (tap_lo, tap_mid, tap_top), all three in
* this one run (signoff runs a bench once a corner). A lone `slice` on its own VDD (vdd1) and
* IBIAS beside them gives the power: a row shares one rail (design review M5). Each measured
* slice and the lone slice drive the receiving stage of doc/design_review.rst case 1 (one
* npn13G2 pair at 0.3 mA, 50 fF on each of QP and QN), its loads on their own 2.0 V rail (design
* review K1); those lines are study/standin.py's receiver() and receiver_rail() at
* design/slice_sizes.json's receiver section, as text.
*
* Clock: 4 GHz, 50 % duty, 25 ps edges, ck_hi/ck_lo (slice_levels.inc), CK high = track, shared
* by all. The sampling edge is CK's fall; the first begins at 127.5 ps, so that every clock and
* input corner lies 2.5 ps off the trnoise sources' 10 ps grid (in trials a corner on that grid,
* the fall at 125 ps, stopped ngspice on 'timestep too small'). The pattern, one source
* in measure/decide.py (schedule(), pwl_text(), stop_ps(); tests/test_decide.py holds these lines
* to it): the operating point at the tap, then four cycles of full scale high, tap - 2 mV, full
* scale high, tap - 2 mV, full scale low, tap + 2 mV, full scale low, tap + 2 mV, and one more
* full scale high: each 2 mV test comes after a full-scale sample of the other sign and is
* followed by full scale of the other sign or of its own (the memory study's junction), after
* full scale high and after full scale low, four tests of each kind a tap, 33 decisions a tap.
* Each level starts its 25 ps ramp at the end of the previous sampling edge and is held one
* period. The post script (measure/decide.py) checks the run against that schedule and reads
* QP - QN of each middle slice at the middle of the clock edge that ends the latch phase.
*
* Noise: a trnoise source in series with each row's VIN and the lone slice's VIN, each drawn on
* its own. Their amplitude comes from a .noise of v(op, on) of the lone slice at its operating
* point (clock held in track: CK starts high), input-referred to its noise source, at 1 GHz
* (mid-band, where the input-referred density is flat; the noise bench prints it, s_in_v2_hz):
* NA = sqrt(S_in / (2 NT)) with NT 10 ps (measure/decide.py trnoise_amplitude, which the post
* script uses to check each source's samples), set by alter before the tran. NT 10 ps: the
* interpolated noise keeps 94 % of its density at 10 GHz (sinc^4), and every NT is a breakpoint
* (ngspice takes several solver points a NT); the noise bench (branch noise) reads the
* density at the same 1 GHz and draws at NT 5 ps. trnoise draws anew in every run (ngspice
* seeds it from its process, not from .option seed), so two runs differ by the noise.
.include $ROOT/benches/lib/slice_levels.inc
* Solver: gmin 1e-15 as benches/clockpair.sp (the off clock side carries pA at fast_cold); reltol
* 1e-4 (a 2 mV input moves OP - ON by about 6 mV on nodes near 2.4 V); Gear integration, as the
* memory study (with the trapezoidal rule a trial of this deck stopped on 'timestep too small');
* itl4 100: with the default 10 a trial stopped on 'timestep too small' at a trnoise breakpoint,
* trouble at a neighbour slice's common-base device.
.option gmin=1e-15 reltol=1e-4 method=gear itl4=100
* the stand-in's nodeset guess for a junction (study/standin.py nodesets)
.param vbe_ns=0.85

* ---- one row at one tap (a bench subcircuit: its sources and resistors are bench elements)
* slice_row5 with taps 1 LSB apart around `tap` (VREF3, the measured middle slice, on it), each
* slice's IBIAS fed iref_slice from the row's VDD, the chain's outer ends held by 1 Gohm to VSS
* (a DC path that does not load the chain; joining P to N would). The middle slice's outputs are
* the ports qp, qn; the neighbours' outputs carry their follower sinks only.
.subckt decide_row vin ck ckb qp qn vdd params: tap=0
xrow vin vref1 vref2 vref3 vref4 vref5 ck ckb qp1 qn1 qp2 qn2 qp qn qp4 qn4 qp5 qn5 avlp avln avrp
+ avrn ibias1 ibias2 ibias3 ibias4 ibias5 vdd 0 slice_row5
vvref1 vref1 0 dc {tap-2*lsb}
vvref2 vref2 0 dc {tap-1*lsb}
vvref3 vref3 0 dc {tap}
vvref4 vref4 0 dc {tap+1*lsb}
vvref5 vref5 0 dc {tap+2*lsb}
iib1 vdd ibias1 dc {iref_slice}
iib2 vdd ibias2 dc {iref_slice}
iib3 vdd ibias3 dc {iref_slice}
iib4 vdd ibias4 dc {iref_slice}
iib5 vdd ibias5 dc {iref_slice}
ravlp avlp 0 1g
ravln avln 0 1g
ravrp avrp 0 1g
ravrn avrn 0 1g
* nodesets near the balanced point (standin.nodesets' form; IBIASk is the mirror's reference)
.nodeset v(xrow.x1.op)={vdd-r0_slice*itail_pre/2} v(xrow.x1.on)={vdd-r0_slice*itail_pre/2}
+ v(xrow.x1.lp)={vdd-rl_slice*itail_latch/2} v(xrow.x1.ln)={vdd-rl_slice*itail_latch/2}
+ v(xrow.x1.ep)={max(tap,tap+(-2)*lsb)-vbe_ns} v(xrow.x1.ca)={vdd-r0_slice*itail_pre/2-vbe_ns}
+ v(xrow.x1.cb)={vdd-rl_slice*itail_latch/2-vbe_ns-0.35} v(xrow.x1.etl)={ck_hi-vbe_ns}
+ v(xrow.x1.cp)={vdd-vbe_ns} v(xrow.x1.cn)={vdd-vbe_ns} v(ibias1)={vbe_ns}
.nodeset v(xrow.x2.op)={vdd-r0_slice*itail_pre/2} v(xrow.x2.on)={vdd-r0_slice*itail_pre/2}
+ v(xrow.x2.lp)={vdd-rl_slice*itail_latch/2} v(xrow.x2.ln)={vdd-rl_slice*itail_latch/2}
+ v(xrow.x2.ep)={max(tap,tap+(-1)*lsb)-vbe_ns} v(xrow.x2.ca)={vdd-r0_slice*itail_pre/2-vbe_ns}
+ v(xrow.x2.cb)={vdd-rl_slice*itail_latch/2-vbe_ns-0.35} v(xrow.x2.etl)={ck_hi-vbe_ns}
+ v(xrow.x2.cp)={vdd-vbe_ns} v(xrow.x2.cn)={vdd-vbe_ns} v(ibias2)={vbe_ns}
.nodeset v(xrow.x3.op)={vdd-r0_slice*itail_pre/2} v(xrow.x3.on)={vdd-r0_slice*itail_pre/2}
+ v(xrow.x3.lp)={vdd-rl_slice*itail_latch/2} v(xrow.x3.ln)={vdd-rl_slice*itail_latch/2}
+ v(xrow.x3.ep)={tap-vbe_ns} v(xrow.x3.ca)={vdd-r0_slice*itail_pre/2-vbe_ns}
+ v(xrow.x3.cb)={vdd-rl_slice*itail_latch/2-vbe_ns-0.35} v(xrow.x3.etl)={ck_hi-vbe_ns}
+ v(xrow.x3.cp)={vdd-vbe_ns} v(xrow.x3.cn)={vdd-vbe_ns} v(ibias3)={vbe_ns}
.nodeset v(xrow.x4.op)={vdd-r0_slice*itail_pre/2} v(xrow.x4.on)={vdd-r0_slice*itail_pre/2}
+ v(xrow.x4.lp)={vdd-rl_slice*itail_latch/2} v(xrow.x4.ln)={vdd-rl_slice*itail_latch/2}
+ v(xrow.x4.ep)={max(tap,tap+(1)*lsb)-vbe_ns} v(xrow.x4.ca)={vdd-r0_slice*itail_pre/2-vbe_ns}
+ v(xrow.x4.cb)={vdd-rl_slice*itail_latch/2-vbe_ns-0.35} v(xrow.x4.etl)={ck_hi-vbe_ns}
+ v(xrow.x4.cp)={vdd-vbe_ns} v(xrow.x4.cn)={vdd-vbe_ns} v(ibias4)={vbe_ns}
.nodeset v(xrow.x5.op)={vdd-r0_slice*itail_pre/2} v(xrow.x5.on)={vdd-r0_slice*itail_pre/2}
+ v(xrow.x5.lp)={vdd-rl_slice*itail_latch/2} v(xrow.x5.ln)={vdd-rl_slice*itail_latch/2}
+ v(xrow.x5.ep)={max(tap,tap+(2)*lsb)-vbe_ns} v(xrow.x5.ca)={vdd-r0_slice*itail_pre/2-vbe_ns}
+ v(xrow.x5.cb)={vdd-rl_slice*itail_latch/2-vbe_ns-0.35} v(xrow.x5.etl)={ck_hi-vbe_ns}
+ v(xrow.x5.cp)={vdd-vbe_ns} v(xrow.x5.cn)={vdd-vbe_ns} v(ibias5)={vbe_ns}
.ends decide_row

* ---- the low tap: clean input line, its noise source, the row, the receiving stage
vvin_lo vin_lo 0 pwl(0 {tap_lo} 152.5p {tap_lo} 177.5p {vin_hi} 402.5p {vin_hi} 427.5p {tap_lo-2m}
+ 652.5p {tap_lo-2m} 677.5p {vin_hi} 902.5p {vin_hi} 927.5p {tap_lo-2m} 1152.5p {tap_lo-2m}
+ 1177.5p {vin_lo} 1402.5p {vin_lo} 1427.5p {tap_lo+2m} 1652.5p {tap_lo+2m} 1677.5p {vin_lo}
+ 1902.5p {vin_lo} 1927.5p {tap_lo+2m} 2152.5p {tap_lo+2m} 2177.5p {vin_hi} r=177.5p)
vnz_lo vinn_lo vin_lo dc 0 trnoise(0 0 0 0)
xlo vinn_lo ck ckb qp_lo qn_lo vdd decide_row params: tap={tap_lo}
* receiving stage of copy lo: one npn13G2 pair, 0.3 mA, loads on the 2 V rail
xrxa_lo rxca_lo qp_lo rxe_lo 0 npn13G2 Nx=1 le=0.9u we=0.07u
xrxb_lo rxcb_lo qn_lo rxe_lo 0 npn13G2 Nx=1 le=0.9u we=0.07u
rrxa_lo vrx rxca_lo 1000
rrxb_lo vrx rxcb_lo 1000
irx_lo rxe_lo 0 dc 0.0003
cwp_lo qp_lo 0 5e-14
cwn_lo qn_lo 0 5e-14

* ---- the mid tap: clean input line, its noise source, the row, the receiving stage
vvin_mid vin_mid 0 pwl(0 {tap_mid} 152.5p {tap_mid} 177.5p {vin_hi} 402.5p {vin_hi} 427.5p
+ {tap_mid-2m} 652.5p {tap_mid-2m} 677.5p {vin_hi} 902.5p {vin_hi} 927.5p {tap_mid-2m} 1152.5p
+ {tap_mid-2m} 1177.5p {vin_lo} 1402.5p {vin_lo} 1427.5p {tap_mid+2m} 1652.5p {tap_mid+2m} 1677.5p
+ {vin_lo} 1902.5p {vin_lo} 1927.5p {tap_mid+2m} 2152.5p {tap_mid+2m} 2177.5p {vin_hi} r=177.5p)
vnz_mid vinn_mid vin_mid dc 0 trnoise(0 0 0 0)
xmid vinn_mid ck ckb qp_mid qn_mid vdd decide_row params: tap={tap_mid}
* receiving stage of copy mid: one npn13G2 pair, 0.3 mA, loads on the 2 V rail
xrxa_mid rxca_mid qp_mid rxe_mid 0 npn13G2 Nx=1 le=0.9u we=0.07u
xrxb_mid rxcb_mid qn_mid rxe_mid 0 npn13G2 Nx=1 le=0.9u we=0.07u
rrxa_mid vrx rxca_mid 1000
rrxb_mid vrx rxcb_mid 1000
irx_mid rxe_mid 0 dc 0.0003
cwp_mid qp_mid 0 5e-14
cwn_mid qn_mid 0 5e-14

* ---- the top tap: clean input line, its noise source, the row, the receiving stage
vvin_top vin_top 0 pwl(0 {tap_top} 152.5p {tap_top} 177.5p {vin_hi} 402.5p {vin_hi} 427.5p
+ {tap_top-2m} 652.5p {tap_top-2m} 677.5p {vin_hi} 902.5p {vin_hi} 927.5p {tap_top-2m} 1152.5p
+ {tap_top-2m} 1177.5p {vin_lo} 1402.5p {vin_lo} 1427.5p {tap_top+2m} 1652.5p {tap_top+2m} 1677.5p
+ {vin_lo} 1902.5p {vin_lo} 1927.5p {tap_top+2m} 2152.5p {tap_top+2m} 2177.5p {vin_hi} r=177.5p)
vnz_top vinn_top vin_top dc 0 trnoise(0 0 0 0)
xtop vinn_top ck ckb qp_top qn_top vdd decide_row params: tap={tap_top}
* receiving stage of copy top: one npn13G2 pair, 0.3 mA, loads on the 2 V rail
xrxa_top rxca_top qp_top rxe_top 0 npn13G2 Nx=1 le=0.9u we=0.07u
xrxb_top rxcb_top qn_top rxe_top 0 npn13G2 Nx=1 le=0.9u we=0.07u
rrxa_top vrx rxca_top 1000
rrxb_top vrx rxcb_top 1000
irx_top rxe_top 0 dc 0.0003
cwp_top qp_top 0 5e-14
cwn_top qn_top 0 5e-14

* ---- the lone slice: power. Its own supply vdd1 feeds the slice and its IBIAS source, so
* -i(vvdd1) is all it draws; VREF on the middle tap, VIN the middle tap's clean line through its
* own noise source (the .noise's input), chain ends joined (open ends float), the receiving stage
vnz_one vin1 vin_mid dc 0 ac 1 trnoise(0 0 0 0)
vvref_one vref_one 0 dc {tap_mid}
iib_one vdd1 ibias_one dc {iref_slice}
xone vin1 vref_one ck ckb qp_one qn_one avp_one avn_one avp_one avn_one ibias_one vdd1 0 slice
.nodeset v(xone.op)={vdd-r0_slice*itail_pre/2} v(xone.on)={vdd-r0_slice*itail_pre/2}
+ v(xone.lp)={vdd-rl_slice*itail_latch/2} v(xone.ln)={vdd-rl_slice*itail_latch/2}
+ v(xone.ep)={tap_mid-vbe_ns} v(xone.ca)={vdd-r0_slice*itail_pre/2-vbe_ns}
+ v(xone.cb)={vdd-rl_slice*itail_latch/2-vbe_ns-0.35} v(xone.etl)={ck_hi-vbe_ns}
+ v(xone.cp)={vdd-vbe_ns} v(xone.cn)={vdd-vbe_ns} v(ibias_one)={vbe_ns}
* receiving stage of copy one: one npn13G2 pair, 0.3 mA, loads on the 2 V rail
xrxa_one rxca_one qp_one rxe_one 0 npn13G2 Nx=1 le=0.9u we=0.07u
xrxb_one rxcb_one qn_one rxe_one 0 npn13G2 Nx=1 le=0.9u we=0.07u
rrxa_one vrx rxca_one 1000
rrxb_one vrx rxcb_one 1000
irx_one rxe_one 0 dc 0.0003
cwp_one qp_one 0 5e-14
cwn_one qn_one 0 5e-14

* ---- supplies and clock
vvdd vdd 0 dc {vdd}
vvdd1 vdd1 0 dc {vdd}
vvrx vrx 0 dc 2
vck ck 0 pulse({ck_hi} {ck_lo} 127.5p 25p 25p 100p 250p)
vckb ckb 0 pulse({ck_lo} {ck_hi} 127.5p 25p 25p 100p 250p)

.control
set num_threads=1
* 1. noise sizing: the lone slice's input-referred density at 1 GHz, at its operating point with
* the clock in track (CK starts high); ngspice's .noise runs on its default solver only, and
* before the save list below (with one, it keeps no noise data)
noise v(xone.op, xone.on) vnz_one lin 1 1g 1g
write decide.raw
set appendwrite
let nt = 10e-12
let na = inoise_spectrum / sqrt(2 * nt)
echo "trnoise: NA $&na V, NT $&nt s"
* every noise source at that amplitude; alter, not alterparam and reset: reset would return the
* solver to the default one
alter @vnz_lo[trnoise] = [ $&na $&nt 0 0 ]
alter @vnz_mid[trnoise] = [ $&na $&nt 0 0 ]
alter @vnz_top[trnoise] = [ $&na $&nt 0 0 ]
alter @vnz_one[trnoise] = [ $&na $&nt 0 0 ]
* 2. what the raw file keeps of the tran (every node would make it about 250 MB): the collector
* and emitter of every npn13G2 (the VCE meter reads them all), the input lines, the clock, the
* outputs, the middle slices' VREF and the lone slice's supply
foreach r xlo xmid xtop
  foreach k 1 2 3 4 5
    foreach n ep cn cp on op ln lp ca cb etl
      save {$r}.xrow.x{$k}.{$n}
    end
  end
  foreach k 1 2 4 5
    save {$r}.qp{$k} {$r}.qn{$k}
  end
  save {$r}.vref3
end
foreach n ep cn cp on op ln lp ca cb etl
  save xone.{$n}
end
foreach x lo mid top one
  save qp_{$x} qn_{$x} rxca_{$x} rxcb_{$x} rxe_{$x}
end
save vdd vdd1 vrx ck ckb vin_lo vin_mid vin_top vinn_lo vinn_mid vinn_top vin1 vvdd1#branch
* 3. the pattern, from the operating point at the taps (the tran's first point, which the VCE
* meter reads too). KLU: it reads the same decision levels as the default solver, in less
* time (a comparison at tt with noise off, when the bench was written). The largest step 4 ps:
* a 2 ps step moved no level by more than a fraction of a mV, at a higher run time (the same
* comparison). Trials of the lone slice with NT 10 ps stopped on 'timestep too small' at a clock corner with the
* largest step 1, 3 or 5 ps and ran with 2, 2.5 or 4 ps; the cause was not found.
option klu
tran 1p 8532.5p 0 4p
write decide.raw
.endc
.end
