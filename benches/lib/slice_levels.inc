* The slice's bias currents and signal levels that the primitive benches use (mirror, follower,
* clockpair). They are the starting numbers of architecture section 3.1: preamp tail 0.4 mA, latch
* tail 0.6 mA, two follower sinks of 0.15 mA, a reference share of 0.05 mA, R0 400 ohm, RL 500 ohm.
* The sizing script of the slice owns the final numbers; when it moves them, this file follows.
* {vdd} comes from the corner (signoff writes it before the deck).
.param iref_slice=0.05m itail_pre=0.4m itail_latch=0.6m isink=0.15m
.param r0_slice=400 rl_slice=500
* Latch outputs (the followers' bases): the side that carries no tail current sits at VDD, the
* other one RL x the latch tail lower.
.param vq_hi={vdd} vq_lo={vdd - rl_slice*itail_latch}
* Preamp outputs (the track pair's bases): at full scale one side is at VDD, the other R0 x the
* preamp tail lower.
.param vop_hi={vdd} vop_lo={vdd - r0_slice*itail_pre}
* Clock: ECL levels referred to VDD, 0.4 V single-ended swing. The high level sits about one VBE
* under the latch's emitters, so that the clock pair stays out of saturation at fast_cold (VBE
* largest) and its common emitter (the latch tail leg) keeps more than 0.3 V there.
.param ck_hi={vdd - 1.0} ck_lo={vdd - 1.4}
