* Low-threshold devices, one named on a continuation line, for tests/test_devices.py
.subckt pair A B VDDA VSSA
XMA A B VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB B A VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XMC A B VDDA VDDA
+ sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
.ends pair
