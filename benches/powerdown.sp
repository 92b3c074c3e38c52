Sugtar powerdown: analog current with EN low and CLK running
* ==============================================================================
* powerdown.sp : VDDA and VREF current in power-down
* ==============================================================================

.param vdd=1.8 vref=1.0 vcm=0.9
.include include/converter.sp

* ---- Sequence ------------------------------------------------------------------
* Reset releases at 50 ns and EN stays low. The current is averaged over 16
* clocks once the boot capacitors and the reference have settled.
vrst_n rst_n 0 pwl(0 0 50n 0 50.2n {vdd})
vcal   cal   0 0
ven    en    0 0

* ---- Input at full scale, through 1 kohm ---------------------------------------
vinp_src vinp_src 0 {vcm+0.25}
vinn_src vinn_src 0 {vcm-0.25}
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

.control
set num_threads=1
save i(vdda) i(vref_src)
tran 0.2n 1010.15n
meas tran ivdda avg i(vdda) from=510.15n to=1010.15n
meas tran ivref avg i(vref_src) from=510.15n to=1010.15n
let vdda_na = -ivdda*1e9
let vref_na = -ivref*1e9
let analog_na = vdda_na + vref_na
print vdda_na vref_na analog_na
.endc
.end
