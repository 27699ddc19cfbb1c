One kit npn13G2 at the follower bench's bias: VBE at the sink current, base at the latch's high level
* The reference for tests/test_follower_bench.py: the same device as pl_follower_u1_nx1 (Nx = 1),
* collector on {vdd}, base on an ideal source at {vq_hi}, emitter forced to {isink} by an ideal
* sink, the substrate at 0, as benches/follower.sp biases the cell. Levels from the same file.
* vbe_mv = V(b) - V(e) in mV.
.include $ROOT/benches/lib/slice_levels.inc

XQ c b e 0 npn13G2 Nx=1 le=0.9u we=0.07u
vc c 0 dc {vdd}
vb b 0 dc {vq_hi}
ie e 0 dc {isink}

.control
set num_threads=1
op
let vbe_mv = 1000 * (v(b) - v(e))
print vbe_mv
.endc
.end
