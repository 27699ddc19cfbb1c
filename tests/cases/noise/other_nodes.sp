noise post-script test case: an npn13G2 whose collector node no plot holds
xq c2 b e 0 npn13G2 Nx=1 le=0.9u we=0.07u
.end
