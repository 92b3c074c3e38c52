* ==============================================================================
* converter_dc.sp : eight DC inputs converted right after wake
* ==============================================================================
* Included by the model_agree deck after the converter (benches/include/converter.sp).

* ---- Sequence ------------------------------------------------------------------
* CAL stays low, so no calibration runs, the offsets stay cleared and every
* conversion returns its raw code. EN rises at 200 ns and conversion j starts at
* 447.65 ns + 500 ns j. Input j is applied from the start, or 50 ns before its
* own track for j > 0, after the last decision of the conversion before.
vrst_n rst_n 0 pwl(0 0 50n 0 50.2n {vdd})
vcal   cal   0 0
ven    en    0 pwl(0 0 200n 0 200.2n {vdd})

* ---- Inputs through 1 kohm ----------------------------------------------------
vinp_src vinp_src 0 pwl(0 {vcm+in1/2}
+ 897.65n {vcm+in1/2} 898.65n {vcm+in2/2} 1397.65n {vcm+in2/2} 1398.65n {vcm+in3/2}
+ 1897.65n {vcm+in3/2} 1898.65n {vcm+in4/2} 2397.65n {vcm+in4/2} 2398.65n {vcm+in5/2}
+ 2897.65n {vcm+in5/2} 2898.65n {vcm+in6/2} 3397.65n {vcm+in6/2} 3398.65n {vcm+in7/2}
+ 3897.65n {vcm+in7/2} 3898.65n {vcm+in8/2})
vinn_src vinn_src 0 pwl(0 {vcm-in1/2}
+ 897.65n {vcm-in1/2} 898.65n {vcm-in2/2} 1397.65n {vcm-in2/2} 1398.65n {vcm-in3/2}
+ 1897.65n {vcm-in3/2} 1898.65n {vcm-in4/2} 2397.65n {vcm-in4/2} 2398.65n {vcm-in5/2}
+ 2897.65n {vcm-in5/2} 2898.65n {vcm-in6/2} 3397.65n {vcm-in6/2} 3398.65n {vcm-in7/2}
+ 3897.65n {vcm-in7/2} 3898.65n {vcm-in8/2})
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vinp_src) v(vinn_src) trk done cmp thr2 thr1 thr0
+ dup8 dup7 dup6 dup5 dup4 dup3 dup2 dup1 dup0 ddn8 ddn7 ddn6 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 xcore.topp xcore.topn xcore.ckc
tran 0.2n 4430n
let reached = time[length(time) - 1]
if reached < 4429n
  echo error: transient stopped at $&reached
  quit 1
end
let vin = v(vinp_src) - v(vinn_src)
let topp = v(xcore.topp)
let topn = v(xcore.topn)
let ckc = v(xcore.ckc)
wrdata converter_dc_wave.txt vin trk done cmp thr2 thr1 thr0
+ dup8 dup7 dup6 dup5 dup4 dup3 dup2 dup1 dup0 ddn8 ddn7 ddn6 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 topp topn ckc
echo converter_done = 1
.endc
