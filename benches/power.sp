Sugtar power: calibration at wake, then an 875 kHz sine at 2 MS/s
* ==============================================================================
* power.sp : analog power and code error over a sine
* ==============================================================================

.param vdd=1.8 vref=1.0 vcm=0.9
.include include/converter.sp

* ---- Sequence ------------------------------------------------------------------
* CAL is raised before EN, so calibration (conversions 0 to 2) starts right after
* wake. Conversion j tracks from 447.65 ns + 500 ns * j; the sine is converted in
* j = 3 to 18, and power is averaged over 16 conversion periods from the sine's
* start.
vrst_n rst_n 0 pwl(0 0 50n 0 50.2n {vdd})
vcal   cal   0 pwl(0 0 60n 0 60.2n {vdd} 250n {vdd} 250.2n 0)
ven    en    0 pwl(0 0 200n 0 200.2n {vdd})

* ---- Input: 0.95 Vpp differential sine through 1 kohm --------------------------
* Bin 7 of 16 at 2 MS/s. The sine starts at zero phase 100 ns before conversion
* 3 tracks, after the last calibration sample, so calibration sees zero input.
.param amplitude=0.475 tone=875k start=1847.65n
vinp_src vinp_src 0 sin({vcm} {amplitude/2} {tone} {start})
vinn_src vinn_src 0 sin({vcm} {-amplitude/2} {tone} {start})
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdda) i(vref_src) vref vdda v(vinp_src) v(vinn_src) trk done
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
tran 0.2n 9950n

* ---- Power over the sine's conversions -----------------------------------------
let pvdda = -v(vdda)*i(vdda)
let pvref = -v(vref)*i(vref_src)
meas tran vdda_avg avg pvdda from=1847.65n to=9847.65n
meas tran vref_avg avg pvref from=1847.65n to=9847.65n
let vdda_uw = vdda_avg*1e6
let vref_uw = vref_avg*1e6
let analog_uw = vdda_uw + vref_uw
print vdda_uw vref_uw analog_uw

* ---- Codes for the post script -------------------------------------------------
let vin = v(vinp_src) - v(vinn_src)
wrdata power_wave.txt vin trk done code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
.endc
.end
