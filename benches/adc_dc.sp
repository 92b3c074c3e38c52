Sugtar adc_dc: calibration, then eight DC inputs at 2 MS/s
* ==============================================================================
* adc_dc.sp : whole converter, calibrated codes of eight DC inputs
* ==============================================================================

.param vdd=1.8 vref=1.0 vcm=0.9
.include include/converter.sp

* ---- Sequence ------------------------------------------------------------------
* EN rises at 200 ns; conversions then start at 447.65 ns + 500 ns * j. The three
* calibration conversions (j = 0 to 2) come first, the DC inputs in j = 3 to 10.
vrst_n rst_n 0 pwl(0 0 50n 0 50.2n {vdd})
vcal   cal   0 pwl(0 0 60n 0 60.2n {vdd} 250n {vdd} 250.2n 0)
ven    en    0 pwl(0 0 200n 0 200.2n {vdd})

* ---- Inputs: -0.45 to +0.45 V differential through 1 kohm ---------------------
.param in1=-0.45 in2=-0.255 in3=-0.245 in4=-0.005 in5=0.005 in6=0.245 in7=0.255 in8=0.45
vinp_src vinp_src 0 pwl(0 {vcm} 1847.65n {vcm} 1848.65n {vcm+in1/2} 2347.65n {vcm+in1/2}
+ 2348.65n {vcm+in2/2} 2847.65n {vcm+in2/2} 2848.65n {vcm+in3/2} 3347.65n {vcm+in3/2}
+ 3348.65n {vcm+in4/2} 3847.65n {vcm+in4/2} 3848.65n {vcm+in5/2} 4347.65n {vcm+in5/2}
+ 4348.65n {vcm+in6/2} 4847.65n {vcm+in6/2} 4848.65n {vcm+in7/2} 5347.65n {vcm+in7/2}
+ 5348.65n {vcm+in8/2})
vinn_src vinn_src 0 pwl(0 {vcm} 1847.65n {vcm} 1848.65n {vcm-in1/2} 2347.65n {vcm-in1/2}
+ 2348.65n {vcm-in2/2} 2847.65n {vcm-in2/2} 2848.65n {vcm-in3/2} 3347.65n {vcm-in3/2}
+ 3348.65n {vcm-in4/2} 3847.65n {vcm-in4/2} 3848.65n {vcm-in5/2} 4347.65n {vcm-in5/2}
+ 4348.65n {vcm-in6/2} 4847.65n {vcm-in6/2} 4848.65n {vcm-in7/2} 5347.65n {vcm-in7/2}
+ 5348.65n {vcm-in8/2})
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vinp_src) v(vinn_src) trk done cals cmp xcore.ckc xcore.topp xcore.topn thr2 thr1 thr0
+ dup8 dup7 dup6 dup5 dup4 dup3 dup2 dup1 dup0 ddn8 ddn7 ddn6 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
tran 0.2n 5950n
let vin = v(vinp_src) - v(vinn_src)
let ckc = v(xcore.ckc)
let topp = v(xcore.topp)
let topn = v(xcore.topn)
wrdata adc_dc_wave.txt vin trk done cals cmp ckc topp topn thr2 thr1 thr0
+ dup8 dup7 dup6 dup5 dup4 dup3 dup2 dup1 dup0 ddn8 ddn7 ddn6 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
.endc
.end
