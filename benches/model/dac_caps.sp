* ==============================================================================
* dac_caps.sp : DAC half and top-plate capacitance
* ==============================================================================
* Included by the model decks after the header and the netlist. The operating
* point gives the capacitance that the simulator built for every half, mismatch
* included. A 1 MHz current into each top plate in turn gives the whole plate,
* MIM, sampler, comparator gates and route estimate together.

.csparam vdd_val={vdd}

* ---- Supplies and reference ----------------------------------------------------
VDDA   vdda     0  {vdd}
VREFIN vref_src 0  {vref}
RREF   vref_src vref 20

* ---- Hold state ------------------------------------------------------------------
* The sampler holds, every DAC control is low and the comparator is in reset, the
* state in which the DAC moves. The 100 Mohm leaks only set the floating top
* plates' operating point at VCM.
VCTL   ctl 0 0
RTRK   ctl trk  200
RCAL   ctl cals 200
RPD    ctl pd   200
RCKC   ctl ckc  200
RTHR2  ctl thr2 200
RTHR1  ctl thr1 200
RTHR0  ctl thr0 200
VCM    vcm_src  0 {vcm}
RINP   vcm_src  inp  1k
RINN   vcm_src  inn  1k
RLKP   vcm_src  topp 100meg
RLKN   vcm_src  topn 100meg
VRLDC  vrl_dc   0 {0.8*vref}
RRLDC  vrl_dc   vrl 100meg
XCRL   vrl 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---- Top plates ----------------------------------------------------------------------
XSAMP  inp inn topp topn trk cals pd vdda 0 sampler
XDAC   topp topn ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl
+      vref vdda 0 cdac
XSTAGE topp topn vref vrl thr2 thr1 thr0 ckc run x y vdda 0 tcc_stage
XLATCH x y cmp cmpb run vdda 0 tcc_latch
* route estimates of sugtar_core
CWTP   topp 0 10f
CWTN   topn 0 10f
CWX    x    0 2f
CWY    y    0 2f
CWRUN  run  0 2f
IACP   0 topp dc 0 ac 1
IACN   0 topn dc 0 ac 0

.control
set num_threads=1
op
let c_pa8_ff = 1e15*@c.xdac.xcpa8.c1[capacitance]
let c_pb8_ff = 1e15*@c.xdac.xcpb8.c1[capacitance]
let c_na8_ff = 1e15*@c.xdac.xcna8.c1[capacitance]
let c_nb8_ff = 1e15*@c.xdac.xcnb8.c1[capacitance]
let c_pa7_ff = 1e15*@c.xdac.xcpa7.c1[capacitance]
let c_pb7_ff = 1e15*@c.xdac.xcpb7.c1[capacitance]
let c_na7_ff = 1e15*@c.xdac.xcna7.c1[capacitance]
let c_nb7_ff = 1e15*@c.xdac.xcnb7.c1[capacitance]
let c_pa6_ff = 1e15*@c.xdac.xcpa6.c1[capacitance]
let c_pb6_ff = 1e15*@c.xdac.xcpb6.c1[capacitance]
let c_na6_ff = 1e15*@c.xdac.xcna6.c1[capacitance]
let c_nb6_ff = 1e15*@c.xdac.xcnb6.c1[capacitance]
let c_pa5_ff = 1e15*@c.xdac.xcpa5.c1[capacitance]
let c_pb5_ff = 1e15*@c.xdac.xcpb5.c1[capacitance]
let c_na5_ff = 1e15*@c.xdac.xcna5.c1[capacitance]
let c_nb5_ff = 1e15*@c.xdac.xcnb5.c1[capacitance]
let c_pa4_ff = 1e15*@c.xdac.xcpa4.c1[capacitance]
let c_pb4_ff = 1e15*@c.xdac.xcpb4.c1[capacitance]
let c_na4_ff = 1e15*@c.xdac.xcna4.c1[capacitance]
let c_nb4_ff = 1e15*@c.xdac.xcnb4.c1[capacitance]
let c_pa3_ff = 1e15*@c.xdac.xcpa3.c1[capacitance]
let c_pb3_ff = 1e15*@c.xdac.xcpb3.c1[capacitance]
let c_na3_ff = 1e15*@c.xdac.xcna3.c1[capacitance]
let c_nb3_ff = 1e15*@c.xdac.xcnb3.c1[capacitance]
let c_pa2_ff = 1e15*@c.xdac.xcpa2.c1[capacitance]
let c_pb2_ff = 1e15*@c.xdac.xcpb2.c1[capacitance]
let c_na2_ff = 1e15*@c.xdac.xcna2.c1[capacitance]
let c_nb2_ff = 1e15*@c.xdac.xcnb2.c1[capacitance]
let c_pa1_ff = 1e15*@c.xdac.xcpa1.c1[capacitance]
let c_pb1_ff = 1e15*@c.xdac.xcpb1.c1[capacitance]
let c_na1_ff = 1e15*@c.xdac.xcna1.c1[capacitance]
let c_nb1_ff = 1e15*@c.xdac.xcnb1.c1[capacitance]
let c_pa0_ff = 1e15*@c.xdac.xcpa0.c1[capacitance]
let c_pb0_ff = 1e15*@c.xdac.xcpb0.c1[capacitance]
let c_na0_ff = 1e15*@c.xdac.xcna0.c1[capacitance]
let c_nb0_ff = 1e15*@c.xdac.xcnb0.c1[capacitance]
let c_fp_ff = 1e15*@c.xdac.xcfp.c1[capacitance]
let c_fn_ff = 1e15*@c.xdac.xcfn.c1[capacitance]
print c_pa8_ff c_pb8_ff c_na8_ff c_nb8_ff c_pa7_ff c_pb7_ff c_na7_ff c_nb7_ff
print c_pa6_ff c_pb6_ff c_na6_ff c_nb6_ff c_pa5_ff c_pb5_ff c_na5_ff c_nb5_ff
print c_pa4_ff c_pb4_ff c_na4_ff c_nb4_ff c_pa3_ff c_pb3_ff c_na3_ff c_nb3_ff
print c_pa2_ff c_pb2_ff c_na2_ff c_nb2_ff c_pa1_ff c_pb1_ff c_na1_ff c_nb1_ff
print c_pa0_ff c_pb0_ff c_na0_ff c_nb0_ff c_fp_ff c_fn_ff

* ---- Whole top plates ------------------------------------------------------------
ac lin 1 1meg 1meg
let top_p_ff = 1e15*imag(1/v(topp))/(2*pi*1e6)
set first = $curplot
alter @iacp[acmag] = 0
alter @iacn[acmag] = 1
ac lin 1 1meg 1meg
let top_n_ff = 1e15*imag(1/v(topn))/(2*pi*1e6)
let top_p_ff = {$first}.top_p_ff
print top_p_ff top_n_ff
.endc
