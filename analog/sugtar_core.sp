* ==============================================================================
* sugtar_core.sp : analog core of Sugtar with estimated route loads
* ==============================================================================

.subckt sugtar_core VINP VINN VREF CLK TRK CALS PD CMPEN THR2 THR1 THR0
+ DUP8 DUP7 DUP6 DUP5 DUP4 DUP3 DUP2 DUP1 DUP0
+ DDN8 DDN7 DDN6 DDN5 DDN4 DDN3 DDN2 DDN1 DDN0 CMP VDDA VSSA

* ---- Signal path ---------------------------------------------------------------
xsampler VINP VINN TOPP TOPN TRK CALS PD VDDA VSSA sampler
xdac     TOPP TOPN DUP8 DUP7 DUP6 DUP5 DUP4 DUP3 DUP2 DUP1 DUP0
+        DDN8 DDN7 DDN6 DDN5 DDN4 DDN3 DDN2 DDN1 DDN0 VREF VDDA VSSA cdac
xstage   TOPP TOPN VREF VRL THR2 THR1 THR0 CKC RUN X Y VDDA VSSA tcc_stage
xlatch   X Y CMP CMPB RUN VDDA VSSA tcc_latch

* ---- Reference and clock -------------------------------------------------------
xref     VREF TRK VRL VDDA VSSA refgen
xclock   CLK CMPEN PD CKC VDDA VSSA clkgen

* ---- Reference decoupling ------------------------------------------------------
* 16 plates of 20 x 20 um, about 13 pF, so a 128 LSB move dips VREF by under 25 uV
xdecap0  VREF VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdecap1  VREF VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdecap2  VREF VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdecap3  VREF VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdecap4  VREF VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdecap5  VREF VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdecap6  VREF VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdecap7  VREF VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdecap8  VREF VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdecap9  VREF VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdecap10 VREF VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdecap11 VREF VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdecap12 VREF VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdecap13 VREF VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdecap14 VREF VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdecap15 VREF VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---- Estimated wire loads ------------------------------------------------------
* Routes between blocks, which the top level would draw (metal over field, about
* 0.1 fF/um). The sampler, stage and latch carry their own drawn wiring in their
* extracted netlists, so only the 20 um between the stage's and the latch's ports
* is left on X, Y and RUN. The top-plate wires are counted in the DAC's fixed part.
cwire_topp TOPP VSSA 10f
cwire_topn TOPN VSSA 10f
cwire_x    X    VSSA 2f
cwire_y    Y    VSSA 2f
cwire_run  RUN  VSSA 2f
cwire_vrl  VRL  VSSA 5f
cwire_ckc  CKC  VSSA 15f
cwire_cmp  CMP  VSSA 5f
.ends sugtar_core
