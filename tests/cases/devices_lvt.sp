* A latch pair with one low-threshold device, for tests/test_devices.py
.subckt pair A B VSSA
XMA A B VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB B A VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends pair
