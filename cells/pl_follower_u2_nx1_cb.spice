* pl_follower_u2_nx1_cb: npn13G2 common-base stage, two unit devices (Nx = 1) in parallel. In the
* slice's preamp B goes to VDD, E to an input pair's collector and C to OP or ON (why the stage
* is there: architecture section 3.1, kickback). The substrate terminal is the cell's own tie
* (VSS). Written apart from the layout.
* Ports: B E C VSS
.subckt pl_follower_u2_nx1_cb B E C VSS
XQ1 C B E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 C B E VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends pl_follower_u2_nx1_cb
