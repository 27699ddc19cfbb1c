* The circuit of the clocked trip searches (benches/offset.sp, benches/hyst.sp; architecture 7):
* slice_row5 with its middle slice (X3) measured, taps 1 LSB apart around the middle tap, the
* receiving stage on the middle slice and a mismatch probe. Each bench adds its own VIN sources
* (node vin) and clock (nodes ck, ckb); the search is benches/lib/trip_search.inc, and
* measure/trip.py reads the run. The deck includes benches/lib/slice_levels.inc before this file.
* Ideal sources and resistors here are bench elements.
.param tap={tap_mid}
* the levels the search writes into the step's sources (trip_search.inc): the tap and the ends
* of the input range
.csparam ts_tap={tap} ts_vhi={vin_hi} ts_vlo={vin_lo}
* the stack table's nodeset guess for a junction (study/standin.py nodesets)
.param vbe_ns=0.85

xrow vin vref1 vref2 vref3 vref4 vref5 ck ckb qp1 qn1 qp2 qn2 qp3 qn3 qp4 qn4 qp5 qn5 avlp avln
+ avrp avrn ibias1 ibias2 ibias3 ibias4 ibias5 vdd 0 slice_row5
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
* the chain's outer ends held by 1 Gohm to VSS (a DC path that does not load the chain)
ravlp avlp 0 1g
ravln avln 0 1g
ravrp avrp 0 1g
ravrn avrn 0 1g

vvdd vdd 0 dc {vdd}

* the receiving stage on the middle slice (doc/design_review.rst case 1: one npn13G2 pair at
* 0.3 mA, 50 fF on each of QP and QN, loads on their own 2.0 V rail, design review K1), as in
* benches/decide.sp; the neighbours' outputs carry their follower sinks only
xrxa rxca qp3 rxe 0 npn13G2 Nx=1 le=0.9u we=0.07u
xrxb rxcb qn3 rxe 0 npn13G2 Nx=1 le=0.9u we=0.07u
rrxa vrx rxca 1000
rrxb vrx rxcb 1000
irx rxe 0 dc 0.0003
cwp qp3 0 5e-14
cwn qn3 0 5e-14
vvrx vrx 0 dc 2

* mismatch probe: two diode-connected npn13G2 at one current. Their VBEs are equal unless the
* kit's mismatch sections are loaded (each instance's area drawn with agauss(1, 0.1)): signoff
* writes one deck for a mismatch sample and for the nominal run, and the offset bench reads the
* probe to choose its bracket (doc/design_review.rst case 3).
xmpa mpa mpa 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
xmpb mpb mpb 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
impa vdd mpa dc 0.1m
impb vdd mpb dc 0.1m

* nodesets near the balanced point (benches/decide.sp's; IBIASk is the mirror's reference)
.nodeset v(xrow.x1.op)={vdd-r0_slice*itail_pre/2} v(xrow.x1.on)={vdd-r0_slice*itail_pre/2}
+ v(xrow.x1.lp)={vdd-rl_slice*itail_latch/2} v(xrow.x1.ln)={vdd-rl_slice*itail_latch/2}
+ v(xrow.x1.ep)={tap-vbe_ns} v(xrow.x1.ca)={vdd-r0_slice*itail_pre/2-vbe_ns}
+ v(xrow.x1.cb)={vdd-rl_slice*itail_latch/2-vbe_ns-0.35} v(xrow.x1.etl)={ck_hi-vbe_ns}
+ v(xrow.x1.cp)={vdd-vbe_ns} v(xrow.x1.cn)={vdd-vbe_ns} v(ibias1)={vbe_ns}
.nodeset v(xrow.x2.op)={vdd-r0_slice*itail_pre/2} v(xrow.x2.on)={vdd-r0_slice*itail_pre/2}
+ v(xrow.x2.lp)={vdd-rl_slice*itail_latch/2} v(xrow.x2.ln)={vdd-rl_slice*itail_latch/2}
+ v(xrow.x2.ep)={tap-vbe_ns} v(xrow.x2.ca)={vdd-r0_slice*itail_pre/2-vbe_ns}
+ v(xrow.x2.cb)={vdd-rl_slice*itail_latch/2-vbe_ns-0.35} v(xrow.x2.etl)={ck_hi-vbe_ns}
+ v(xrow.x2.cp)={vdd-vbe_ns} v(xrow.x2.cn)={vdd-vbe_ns} v(ibias2)={vbe_ns}
.nodeset v(xrow.x3.op)={vdd-r0_slice*itail_pre/2} v(xrow.x3.on)={vdd-r0_slice*itail_pre/2}
+ v(xrow.x3.lp)={vdd-rl_slice*itail_latch/2} v(xrow.x3.ln)={vdd-rl_slice*itail_latch/2}
+ v(xrow.x3.ep)={tap-vbe_ns} v(xrow.x3.ca)={vdd-r0_slice*itail_pre/2-vbe_ns}
+ v(xrow.x3.cb)={vdd-rl_slice*itail_latch/2-vbe_ns-0.35} v(xrow.x3.etl)={ck_hi-vbe_ns}
+ v(xrow.x3.cp)={vdd-vbe_ns} v(xrow.x3.cn)={vdd-vbe_ns} v(ibias3)={vbe_ns}
.nodeset v(xrow.x4.op)={vdd-r0_slice*itail_pre/2} v(xrow.x4.on)={vdd-r0_slice*itail_pre/2}
+ v(xrow.x4.lp)={vdd-rl_slice*itail_latch/2} v(xrow.x4.ln)={vdd-rl_slice*itail_latch/2}
+ v(xrow.x4.ep)={tap+lsb-vbe_ns} v(xrow.x4.ca)={vdd-r0_slice*itail_pre/2-vbe_ns}
+ v(xrow.x4.cb)={vdd-rl_slice*itail_latch/2-vbe_ns-0.35} v(xrow.x4.etl)={ck_hi-vbe_ns}
+ v(xrow.x4.cp)={vdd-vbe_ns} v(xrow.x4.cn)={vdd-vbe_ns} v(ibias4)={vbe_ns}
.nodeset v(xrow.x5.op)={vdd-r0_slice*itail_pre/2} v(xrow.x5.on)={vdd-r0_slice*itail_pre/2}
+ v(xrow.x5.lp)={vdd-rl_slice*itail_latch/2} v(xrow.x5.ln)={vdd-rl_slice*itail_latch/2}
+ v(xrow.x5.ep)={tap+2*lsb-vbe_ns} v(xrow.x5.ca)={vdd-r0_slice*itail_pre/2-vbe_ns}
+ v(xrow.x5.cb)={vdd-rl_slice*itail_latch/2-vbe_ns-0.35} v(xrow.x5.etl)={ck_hi-vbe_ns}
+ v(xrow.x5.cp)={vdd-vbe_ns} v(xrow.x5.cn)={vdd-vbe_ns} v(ibias5)={vbe_ns}

* One ngspice thread (signoff runs samples side by side); KLU. What the raw file keeps: the
* collector and emitter of every npn13G2 (the VCE meter), the input lines, the clock, the outputs
* and the middle VREF; every analysis of the bench writes these.
.control
set num_threads=1
option klu
foreach k 1 2 3 4 5
  foreach n ep cn cp on op ln lp ca cb etl
    save xrow.x{$k}.{$n}
  end
  save qp{$k} qn{$k}
end
save vdd vin ck ckb vref3 rxca rxcb rxe vrx mpa mpb
.endc
