Sugtar cal_input: calibration with a full-scale touch edge at the input
* ==============================================================================
* cal_input.sp : DC codes after a calibration with and without input
* ==============================================================================

.param vdd=1.8 vref=1.0 vcm=0.9
.include include/converter.sp

* ---- Sequence ------------------------------------------------------------------
* Conversion j starts at 447.65 ns + 500 ns * j. The first calibration (j = 0
* to 2) sees zero input, the DC inputs follow in j = 3 to 8. The second CAL edge
* comes during j = 8, so the second calibration runs in j = 9 to 11 while the
* input steps from -0.45 V (the -1/4 block) to +0.45 V (the 0 and +1/4
* blocks). The same DC inputs are converted again in j = 12 to 17.
vrst_n rst_n 0 pwl(0 0 50n 0 50.2n {vdd})
vcal   cal   0 pwl(0 0 60n 0 60.2n {vdd} 250n {vdd} 250.2n 0
+                  4500n 0 4500.2n {vdd} 4700n {vdd} 4700.2n 0)
ven    en    0 pwl(0 0 200n 0 200.2n {vdd})

* ---- Inputs through 1 kohm ---------------------------------------------------
.param in1=-0.255 in2=-0.245 in3=-0.005 in4=0.005 in5=0.245 in6=0.255 touch=0.45
.param dp1={vcm+in1/2} dp2={vcm+in2/2} dp3={vcm+in3/2} dp4={vcm+in4/2} dp5={vcm+in5/2} dp6={vcm+in6/2}
.param dn1={vcm-in1/2} dn2={vcm-in2/2} dn3={vcm-in3/2} dn4={vcm-in4/2} dn5={vcm-in5/2} dn6={vcm-in6/2}
.param tp={vcm+touch/2} tn={vcm-touch/2}
vinp_src vinp_src 0 pwl(0 {vcm} 1847.65n {vcm}
+ 1848.65n {dp1} 2347.65n {dp1} 2348.65n {dp2} 2847.65n {dp2} 2848.65n {dp3} 3347.65n {dp3}
+ 3348.65n {dp4} 3847.65n {dp4} 3848.65n {dp5} 4347.65n {dp5} 4348.65n {dp6} 4847.65n {dp6}
+ 4848.65n {tn} 5347.65n {tn} 5348.65n {tp} 6347.65n {tp}
+ 6348.65n {dp1} 6847.65n {dp1} 6848.65n {dp2} 7347.65n {dp2} 7348.65n {dp3} 7847.65n {dp3}
+ 7848.65n {dp4} 8347.65n {dp4} 8348.65n {dp5} 8847.65n {dp5} 8848.65n {dp6})
vinn_src vinn_src 0 pwl(0 {vcm} 1847.65n {vcm}
+ 1848.65n {dn1} 2347.65n {dn1} 2348.65n {dn2} 2847.65n {dn2} 2848.65n {dn3} 3347.65n {dn3}
+ 3348.65n {dn4} 3847.65n {dn4} 3848.65n {dn5} 4347.65n {dn5} 4348.65n {dn6} 4847.65n {dn6}
+ 4848.65n {tp} 5347.65n {tp} 5348.65n {tn} 6347.65n {tn}
+ 6348.65n {dn1} 6847.65n {dn1} 6848.65n {dn2} 7347.65n {dn2} 7348.65n {dn3} 7847.65n {dn3}
+ 7848.65n {dn4} 8347.65n {dn4} 8348.65n {dn5} 8847.65n {dn5} 8848.65n {dn6})
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vinp_src) v(vinn_src) trk done cals cmp thr2 thr1 thr0
+ dup8 dup7 dup6 dup5 dup4 dup3 dup2 dup1 dup0 ddn8 ddn7 ddn6 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
tran 0.2n 9450n
let vin = v(vinp_src) - v(vinn_src)
wrdata cal_input_wave.txt vin trk done cals cmp thr2 thr1 thr0
+ dup8 dup7 dup6 dup5 dup4 dup3 dup2 dup1 dup0 ddn8 ddn7 ddn6 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
.endc
.end
