Sugtar power: VDDA and VREF power at 2 MS/s
* ==============================================================================
* power.sp : analog supply and reference power while converting
* ==============================================================================

.param vdd=1.8 vref=1.0 vcm=0.9
.include include/converter.sp

* ---- Sequence ------------------------------------------------------------------
* EN rises at 200 ns, conversions start at 447.65 ns + 500 ns * j; power is
* averaged over conversions 1 and 2.
vrst_n rst_n 0 pwl(0 0 50n 0 50.2n {vdd})
vcal   cal   0 0
ven    en    0 pwl(0 0 200n 0 200.2n {vdd})

* ---- Input: +0.1234 V differential through 1 kohm ------------------------------
.param input=0.1234
vinp_src vinp_src 0 {vcm+input/2}
vinn_src vinn_src 0 {vcm-input/2}
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

.control
set num_threads=1
save i(vdda) i(vref_src) vref vdda
tran 0.2n 1950n
let pvdda = -v(vdda)*i(vdda)
let pvref = -v(vref)*i(vref_src)
meas tran vdda_avg avg pvdda from=947.65n to=1947.65n
meas tran vref_avg avg pvref from=947.65n to=1947.65n
let vdda_uw = vdda_avg*1e6
let vref_uw = vref_avg*1e6
let analog_uw = vdda_uw + vref_uw
print vdda_uw vref_uw analog_uw
.endc
.end
