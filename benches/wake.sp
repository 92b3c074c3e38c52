Sugtar wake: first code after enable, calibration stored
* ==============================================================================
* wake.sp : enable to first valid code, against a settled code
* ==============================================================================

.param vdd=1.8 vref=1.0 vcm=0.9
.include include/converter.sp

* ---- Sequence ------------------------------------------------------------------
* Clock edges cross mid-supply at 10.15 ns + 31.25 ns * k.
* 200 ns      EN rises; three calibration conversions, then one settled code
* 2430 ns     EN falls; PD discharges the boot capacitors
* 2697.75 ns  EN crosses 0.1 ns after edge 86, the latest phase
* 3430 ns     EN falls
* 3697.55 ns  EN crosses 0.1 ns before edge 118
vrst_n rst_n 0 pwl(0 0 50n 0 50.2n {vdd})
vcal   cal   0 pwl(0 0 60n 0 60.2n {vdd} 250n {vdd} 250.2n 0)
ven    en    0 pwl(0 0 200n 0 200.2n {vdd} 2430n {vdd} 2430.2n 0
+                  2697.65n 0 2697.85n {vdd} 3430n {vdd} 3430.2n 0
+                  3697.45n 0 3697.65n {vdd})

* ---- Input: +0.1234 V differential through 1 kohm ------------------------------
.param input=0.1234
vinp_src vinp_src 0 {vcm+input/2}
vinn_src vinn_src 0 {vcm-input/2}
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save en done code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
tran 0.2n 4410n
wrdata wake_wave.txt en done code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
.endc
.end
