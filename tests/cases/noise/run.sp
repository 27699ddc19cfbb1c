noise post-script test case: one npn13G2 whose collector and emitter the synthetic plots hold
* Read by tests/test_noise.py as the run.sp of a made-up SIGNOFF_DIR (the VCE meter's netlist);
* the plots are written by the test into its tmp_path.
xq c b e 0 npn13G2 Nx=1 le=0.9u we=0.07u
.end
