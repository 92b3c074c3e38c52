* ==============================================================================
* clkgen.sp : gated comparator clock
* ==============================================================================

.subckt clkgen CLK CMPEN PD CKC VDDA VSSA

* ---- First gate: NOR of CLK and PD ---------------------------------------------
* The PD device sits at the rail, so in power-down the CLK device has no supply
* to switch and the running bench clock moves no charge past this gate.
XMNP1 pdsrc PD    VDDA  VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series pair, twice the inverter pfet
XMNP2 clkb  CLK   pdsrc VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNN1 clkb  CLK   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNN2 clkb  PD    VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- CMPEN input ---------------------------------------------------------------
XMEP1 enb   CMPEN VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ l=0.25 for power-down leakage
XMEN1 enb   CMPEN VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMEP2 en    enb   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMEN2 en    enb   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- Gate and driver -----------------------------------------------------------
* CMPEN changes just after a rising CLK edge, while clkb is low, so the gated
* clock never glitches.
XMDP1 gated clkb  VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDP2 gated en    VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDN1 gated clkb  gatsrc VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair, twice the inverter nfet
XMDN2 gatsrc en   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMOP  CKC   gated VDDA  VDDA sky130_fd_pr__pfet_01v8 w=4    l=0.25 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ CKC edge under 0.5 ns into about 60 fF
XMON  CKC   gated VSSA  VSSA sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends clkgen
