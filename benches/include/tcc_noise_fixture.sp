* ==============================================================================
* tcc_noise_fixture.sp : comparator fixture of the noise estimate
* ==============================================================================
* Included after the parameters vdd, vref, vcm, ckc_dc, bias_xy and thr*_dc.

* ---- Supply and references ---------------------------------------------------
VDDA     vdda     0 {vdd}
VREF     vref_src 0 {vref}
RREF     vref_src vrh 20 noisy=0
RBOT     vref_src vrl_bot 20 noisy=0
XCRL1    vrl vrl_bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCRL2    vrl vrl_bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCRL3    vrl vrl_bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCRL4    vrl vrl_bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCRL5    vrl 0       sky130_fd_pr__cap_mim_m3_1 w=20 l=19.7
VRLDC    vrl_dc   0 {0.8*vref}
RRLDC    vrl_dc   vrl 100meg noisy=0

* ---- Inputs ------------------------------------------------------------------
* The source resistors are silent: the sampled top-plate kT/C is budgeted apart.
VINP     inp_src  0 dc {vcm} ac 0.5
VINN     inn_src  0 dc {vcm} ac 0.5 180
RINP     inp_src  topp 1k noisy=0
RINN     inn_src  topn 1k noisy=0

* ---- DAC top plates -----------------------------------------------------------
* 13 plates of 20 x 20 um a side stand for the 10.5 pF DAC
XCTP01   topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTP02   topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTP03   topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTP04   topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTP05   topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTP06   topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTP07   topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTP08   topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTP09   topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTP10   topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTP11   topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTP12   topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTP13   topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTN01   topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTN02   topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTN03   topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTN04   topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTN05   topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTN06   topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTN07   topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTN08   topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTN09   topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTN10   topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTN11   topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTN12   topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTN13   topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---- Clock and threshold select ----------------------------------------------
* Three decisions, 31.25 ns apart. The dc values serve the operating points of .noise.
VCKC     ckc_src  0 dc {ckc_dc} pulse(0 {vdd} 1n 0.1n 0.1n 15.525n 31.25n)
RCKC     ckc_src  ckc 200 noisy=0
VTHR2    thr2_src 0 {thr2_dc}
VTHR1    thr1_src 0 {thr1_dc}
VTHR0    thr0_src 0 {thr0_dc}
RTHR2    thr2_src thr2 200 noisy=0
RTHR1    thr1_src thr1 200 noisy=0
RTHR0    thr0_src thr0 200 noisy=0

* ---- Comparator --------------------------------------------------------------
XSTAGE   topp topn vrh vrl thr2 thr1 thr0 ckc run x y vdda 0 tcc_stage
XLATCH   x y cmp cmpb run vdda 0 tcc_latch

* ---- Controller input load ---------------------------------------------------
XLDN     cmp_load cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLDP     cmp_load cmp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- Operating point of X/Y for .noise ---------------------------------------
* X and Y have no DC state while the stage integrates. In the integrating .noise
* they are held at the mid-integration level through 1 kH chokes, open above a few
* kHz. Elsewhere the 1e12 ohm series resistors cut the chokes off. With 1e15 ohm
* the choke's 1 ps time constant stopped some transients at their first step.
VBXY     bias_src 0 {bias_xy}
RBX      bias_src bias_x 1e12 noisy=0
RBY      bias_src bias_y 1e12 noisy=0
LBX      bias_x   x 1k
LBY      bias_y   y 1k

.ic v(cmp)=0 v(cmpb)={vdd}
.option noinit
