* pl_follower_u1_nx1: npn13G2 emitter follower, one unit device (Nx = 1), collector on VDD; the
* base takes a latch output, the emitter is the slice output that a sink pulls down. The
* substrate terminal is the cell's own tie (VSS). Written apart from the layout.
* Ports: B E VDD VSS
.subckt pl_follower_u1_nx1 B E VDD VSS
XQ1 VDD B E VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends pl_follower_u1_nx1
