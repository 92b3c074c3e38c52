Sugtar cal_input: calibration with a full-scale touch edge at the input
* ==============================================================================
* cal_input.sp : offsets stored with and without input
* ==============================================================================

.param vdd=1.8 vref=1.0 vcm=0.9
.include include/converter.sp

* ---- Sequence ------------------------------------------------------------------
* Conversion j tracks from 447.65 ns + 500 ns * j. The first calibration (j = 0
* to 2) sees zero input, and j = 3 converts zero input. The second CAL edge comes
* during j = 3, so the second calibration runs in j = 4 to 6 while the input
* steps from -0.45 V (the -1/4 block) to +0.45 V (the 0 and +1/4 blocks).
vrst_n rst_n 0 pwl(0 0 50n 0 50.2n {vdd})
vcal   cal   0 pwl(0 0 60n 0 60.2n {vdd} 250n {vdd} 250.2n 0
+                  2000n 0 2000.2n {vdd} 2200n {vdd} 2200.2n 0)
ven    en    0 pwl(0 0 200n 0 200.2n {vdd})

* ---- Input through 1 kohm ------------------------------------------------------
.param touch=0.45
.param tp={vcm+touch/2} tn={vcm-touch/2}
vinp_src vinp_src 0 pwl(0 {vcm} 2447.65n {vcm} 2448.65n {tn} 2947.65n {tn} 2948.65n {tp})
vinn_src vinn_src 0 pwl(0 {vcm} 2447.65n {vcm} 2448.65n {tp} 2947.65n {tp} 2948.65n {tn})
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vinp_src) v(vinn_src) trk done cals cmp thr2 thr1 thr0
+ dup8 dup7 dup6 dup5 dup4 dup3 dup2 dup1 dup0 ddn8 ddn7 ddn6 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0
tran 0.2n 3980n
let vin = v(vinp_src) - v(vinn_src)
wrdata cal_input_wave.txt vin trk done cals cmp thr2 thr1 thr0
+ dup8 dup7 dup6 dup5 dup4 dup3 dup2 dup1 dup0 ddn8 ddn7 ddn6 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0
.endc
.end
