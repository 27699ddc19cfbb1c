Peaklatch follower bench: level shift of the emitter follower at its sink current, at both latch levels
* DUT pl_follower_u1_nx1 (ports B E VDD VSS): collector (VDD) on {vdd}, substrate (VSS) at 0, the
* emitter pulled down by an ideal sink of {isink} (the slice's mirror leg), the base driven
* by an ideal source at the latch output's levels (benches/lib/slice_levels.inc): the high level
* {vq_hi} (the latch side that carries no tail current, at VDD) and the low level {vq_lo} (RL x the
* latch tail under it). The base source is two in series, vblo at {vq_lo} and vbstep at
* {vq_hi - vq_lo}, so that the low level is reached by setting vbstep to 0 with no number in the
* .control block. Ideal sources: this bench only.
*
* shift_mv    = V(B) - V(E) in mV, the base at the high level, the emitter at the sink current:
*               the follower's level shift (the locked row follower_shift reads this one).
* shift_lo_mv = the same with the base at the low level.
* vce_max_v:    measure/vce.py (the post script), over the two op plots written to follower.raw;
*               VCE = VDD - V(E) is largest with the base at the low level.
.include $ROOT/benches/lib/slice_levels.inc

Xdut b e vc 0 pl_follower_u1_nx1
vc vc 0 dc {vdd}
vblo bl 0 dc {vq_lo}
vbstep b bl dc {vq_hi - vq_lo}
isink e 0 dc {isink}

.control
set num_threads=1
set appendwrite
* base at the high level
op
let shift_mv = 1000 * (v(b) - v(e))
print shift_mv
write follower.raw all
* base at the low level
alter vbstep dc = 0
op
let shift_lo_mv = 1000 * (v(b) - v(e))
print shift_lo_mv
write follower.raw all
.endc
.end
