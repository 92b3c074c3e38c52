* ==============================================================================
* stress_sampler.sp : two-device stand-in for the stress measurement tests
* ==============================================================================

.subckt sampler VIN TOP CLK VDDA VSSA
XSW  TOP boost VIN well sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ switch
XUP  boost CLK
+    VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15
CBIG boost VSSA 1p
.ends sampler
