* ==============================================================================
* converter.sp : core, controller and bench supplies of the whole converter
* ==============================================================================

.include ../../analog/sampler.sp
.include ../../analog/cdac.sp
.include ../../analog/tcc_stage.sp
.include ../../analog/tcc_latch.sp
.include ../../analog/refgen.sp
.include ../../analog/clkgen.sp
.include ../../analog/sugtar_core.sp

* ---- Integration method --------------------------------------------------------
* Gear integration, which the figures of these benches were made with
.option method=gear

* ---- Supplies and reference ----------------------------------------------------
vdda     vdda     0 {vdd}
vref_src vref_src 0 {vref}
rvref    vref_src vref 20

* ---- Clock: 32 MHz, 300 ps edges, 50 ohm source --------------------------------
vclk_src clk_src 0 pulse(0 {vdd} 10n 0.3n 0.3n 15.325n 31.25n)
rclk     clk_src clk 50

* ---- Analog core ---------------------------------------------------------------
xcore vinp vinn vref clk trk cals pd cmpen thr2 thr1 thr0
+ dup8 dup7 dup6 dup5 dup4 dup3 dup2 dup1 dup0
+ ddn8 ddn7 ddn6 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0 cmp vdda 0 sugtar_core

* ---- Controller ----------------------------------------------------------------
* The same RTL runs in Icarus, built with CAL_AVG = 1: transients are noise-free,
* so one conversion a threshold measures the same offset as eight.
* delay stands for the clock-to-output time of the sky130_fd_sc_hd flops.
.model ctrl_rtl d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/rtl/sugtar_ctrl_cal1.vvp"]
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

abridge_in [clk rst_n en cal cmp] [d_clk d_rst_n d_en d_cal d_cmp] to_logic
actrl [d_clk d_rst_n d_en d_cal d_cmp]
+ [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_done d_busy d_cal_err d_trk d_cals d_pd d_cmpen d_thr2 d_thr1 d_thr0
+  d_dup8 d_dup7 d_dup6 d_dup5 d_dup4 d_dup3 d_dup2 d_dup1 d_dup0
+  d_ddn8 d_ddn7 d_ddn6 d_ddn5 d_ddn4 d_ddn3 d_ddn2 d_ddn1 d_ddn0] ctrl_rtl
abridge_out [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_done d_busy d_cal_err d_trk d_cals d_pd d_cmpen d_thr2 d_thr1 d_thr0
+  d_dup8 d_dup7 d_dup6 d_dup5 d_dup4 d_dup3 d_dup2 d_dup1 d_dup0
+  d_ddn8 d_ddn7 d_ddn6 d_ddn5 d_ddn4 d_ddn3 d_ddn2 d_ddn1 d_ddn0]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+  done busy cal_err trk cals pd cmpen thr2 thr1 thr0
+  dup8 dup7 dup6 dup5 dup4 dup3 dup2 dup1 dup0
+  ddn8 ddn7 ddn6 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0] to_analog
