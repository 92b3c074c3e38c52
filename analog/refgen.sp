* ==============================================================================
* refgen.sp : switched MIM divider for the low threshold
* ==============================================================================

.subckt refgen VREF TRK VRL VDDA VSSA

* ---- TRK input and reset ordering (VDDA domain) ---------------------------------
* The reset switch must close after the divider bottom falls and open before it
* rises again, or the stored charge is lost. The slow l=0.5 stages set that order.
XMP1 trkb TRK  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ l=0.25 cuts pfet leakage at ff 85 C
XMN1 trkb TRK  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 trkd trkb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 trkd trkb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 rstb trkd VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay stage
XMN3 rstb trkd VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay stage
XMP4 rst  rstb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay stage
XMN4 rst  rstb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay stage
XMP5 rstd1 rst   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay stage
XMN5 rstd1 rst   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay stage
XMP6 rstd2 rstd1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay stage
XMN6 rstd2 rstd1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay stage
XMP7 rlsb  rstd2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay stage
XMN7 rlsb  rstd2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay stage

* ---- Divider bottom control --------------------------------------------------
* lowb is high while TRK is high or the reset switch is still closed
XMP8  lowb trkb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP9  lowb rlsb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN8  lowb trkb nand VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the 14 um driver gate
XMN9  nand rlsb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the 14 um driver gate

* ---- Divider bottom driver (VREF domain) -------------------------------------------
XMPD bot lowb VREF VREF sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ lifts 3.2 pF bottom, VRL within 0.1 mV by the second compare at ss
XMND bot lowb VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Reset switch ----------------------------------------------------------------
XMRST VRL rst VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.5 keeps hold leakage and injection small

* ---- Divider, 4:1 ---------------------------------------------------------------
* Four equal 20x20 um cells above VRL and one slightly trimmed cell below it. The trim
* leaves room for about 25 fF of comparator gates on VRL. Equal cells keep the ratio
* across the MIM corners.
XCU1 VRL bot  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCU2 VRL bot  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCU3 VRL bot  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCU4 VRL bot  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCL1 VRL VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=19.7

.ends refgen
