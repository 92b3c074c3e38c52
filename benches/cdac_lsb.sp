Sugtar cdac testbench: LSB size, common mode and settling
* ==============================================================================
* cdac_lsb.sp : capacitor DAC step size, common mode and settling
* ==============================================================================
.include ../analog/cdac.sp
.include ../analog/sampler.sp
.param vdd=1.8 vref=1.0 vcm=0.9

* ---- Supplies and reference ----------------------------------------------------
VDDA   vdda     0  {vdd}
VREFIN vref_src 0  {vref}
RREF   vref_src vref  20
VCM    vcm_src  0  {vcm}

* ---- Sampler and comparator load ---------------------------------------------------
* The sampler tracks vcm through 1 kOhm and then holds. The comparator input is a
* stand-in gate of about 46 fF, the load of tcc_stage's input pair in reset (ac
* at 0.9 V, tt), the state in which the DAC moves.
VTRK  trk_src  0  PULSE(0 {vdd} 0 0.2n 0.2n 93.55n 500n)
RTRK  trk_src  trk   200
VCAL  cal_src  0  0
RCAL  cal_src  cals  200
VPD   pd_src   0  0
RPD   pd_src   pd    200
RINP  vcm_src  inp   1k
RINN  vcm_src  inn   1k
XSAMP inp inn topp topn trk cals pd vdda 0 sampler
XMCP  0 topp 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 nf=6 ad=1.74 as=1.74 pd=14.58 ps=14.58
XMCN  0 topn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 nf=6 ad=1.74 as=1.74 pd=14.58 ps=14.58

* ---- Controls ---------------------------------------------------------------------
* Slots of 500 ns (16 clocks): bit 7 alone, then every DUP together, then two equal
* fine searches (bits 8 to 0 at clocks 5 to 13, mixed up and down), then idle.
VUP8 up8 0 PWL(0 0 625n 0 625.2n {vdd} 1000n {vdd} 1000.2n 0 1156.25n 0 1156.45n {vdd} 1500n {vdd} 1500.2n 0 1656.25n 0 1656.45n {vdd} 2000n {vdd} 2000.2n 0)
VUP7 up7 0 PWL(0 0 125n 0 125.2n {vdd} 500n {vdd} 500.2n 0 625n 0 625.2n {vdd} 1000n {vdd} 1000.2n 0)
VUP6 up6 0 PWL(0 0 625n 0 625.2n {vdd} 1000n {vdd} 1000.2n 0 1218.75n 0 1218.95n {vdd} 1500n {vdd} 1500.2n 0 1718.75n 0 1718.95n {vdd} 2000n {vdd} 2000.2n 0)
VUP5 up5 0 PWL(0 0 625n 0 625.2n {vdd} 1000n {vdd} 1000.2n 0 1250n 0 1250.2n {vdd} 1500n {vdd} 1500.2n 0 1750n 0 1750.2n {vdd} 2000n {vdd} 2000.2n 0)
VUP4 up4 0 PWL(0 0 625n 0 625.2n {vdd} 1000n {vdd} 1000.2n 0)
VUP3 up3 0 PWL(0 0 625n 0 625.2n {vdd} 1000n {vdd} 1000.2n 0 1312.5n 0 1312.7n {vdd} 1500n {vdd} 1500.2n 0 1812.5n 0 1812.7n {vdd} 2000n {vdd} 2000.2n 0)
VUP2 up2 0 PWL(0 0 625n 0 625.2n {vdd} 1000n {vdd} 1000.2n 0)
VUP1 up1 0 PWL(0 0 625n 0 625.2n {vdd} 1000n {vdd} 1000.2n 0)
VUP0 up0 0 PWL(0 0 625n 0 625.2n {vdd} 1000n {vdd} 1000.2n 0 1406.25n 0 1406.45n {vdd} 1500n {vdd} 1500.2n 0 1906.25n 0 1906.45n {vdd} 2000n {vdd} 2000.2n 0)
VDN7 dn7 0 PWL(0 0 1187.5n 0 1187.7n {vdd} 1500n {vdd} 1500.2n 0 1687.5n 0 1687.7n {vdd} 2000n {vdd} 2000.2n 0)
VDN4 dn4 0 PWL(0 0 1281.25n 0 1281.45n {vdd} 1500n {vdd} 1500.2n 0 1781.25n 0 1781.45n {vdd} 2000n {vdd} 2000.2n 0)
VDN2 dn2 0 PWL(0 0 1343.75n 0 1343.95n {vdd} 1500n {vdd} 1500.2n 0 1843.75n 0 1843.95n {vdd} 2000n {vdd} 2000.2n 0)
VDN1 dn1 0 PWL(0 0 1375n 0 1375.2n {vdd} 1500n {vdd} 1500.2n 0 1875n 0 1875.2n {vdd} 2000n {vdd} 2000.2n 0)

RUP8 up8 dup8 200
RUP7 up7 dup7 200
RUP6 up6 dup6 200
RUP5 up5 dup5 200
RUP4 up4 dup4 200
RUP3 up3 dup3 200
RUP2 up2 dup2 200
RUP1 up1 dup1 200
RUP0 up0 dup0 200
RDN8 0   ddn8 200
RDN7 dn7 ddn7 200
RDN6 0   ddn6 200
RDN5 0   ddn5 200
RDN4 dn4 ddn4 200
RDN3 0   ddn3 200
RDN2 dn2 ddn2 200
RDN1 dn1 ddn1 200
RDN0 0   ddn0 200

* ---- Device under test -------------------------------------------------------------
XDAC topp topn dup8 dup7 dup6 dup5 dup4 dup3 dup2 dup1 dup0
+    ddn8 ddn7 ddn6 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0 vref vdda 0 cdac

.options reltol=1e-4
.save v(topp) v(topn) v(vref_src) v(vdda) i(VDDA) i(VREFIN)

.control
set num_threads=1
tran 0.1n 2250n
let vd = v(topp) - v(topn)
let cm = 0.5 * (v(topp) + v(topn))

* A measure that fails keeps the value set here, so every figure is checked
let fails = 0
let vref_bench = -999
let vdd_bench = -999
meas tran vref_bench avg v(vref_src) from=100n to=120n
meas tran vdd_bench avg v(vdda) from=100n to=120n
if vref_bench = -999 or vdd_bench = -999
  let fails = fails + 1
end
let lsb_ideal = vref_bench / 1024

* ---- Step sizes ------------------------------------------------------------------
let vd_a0 = -999
let vd_a1 = -999
let vd_b0 = -999
let vd_b1 = -999
meas tran vd_a0 find vd at=124n
meas tran vd_a1 find vd at=490n
meas tran vd_b0 find vd at=624n
meas tran vd_b1 find vd at=990n
if vd_a0 = -999 or vd_a1 = -999 or vd_b0 = -999 or vd_b1 = -999
  let fails = fails + 1
end
let err_bit7 = 100 * ((vd_a1 - vd_a0) / 128 / lsb_ideal - 1)
let err_sum = 100 * ((vd_b1 - vd_b0) / 383 / lsb_ideal - 1)
echo "bit 7 error $&err_bit7 %, all bits error $&err_sum %"
let lsb_err_pct = err_bit7
if abs(err_sum) gt abs(err_bit7)
  let lsb_err_pct = err_sum
end

* ---- Settling ----------------------------------------------------------------------
* Time from the control edge to the last excursion beyond 1/4 LSB of the final
* value, for the 128 LSB move of bit 7 and for the 383 LSB move of every bit at once
let outside = (abs(vd - vd_a1) gt 0.25 * lsb_ideal) * (time gt 125e-9) * (time lt 490e-9)
let settle_128_ns = 1e9 * (vecmax(time * outside) - 125e-9)
let outside = (abs(vd - vd_b1) gt 0.25 * lsb_ideal) * (time gt 625e-9) * (time lt 990e-9)
let settle_all_ns = 1e9 * (vecmax(time * outside) - 625e-9)
let settle_ns = settle_128_ns
if settle_all_ns gt settle_ns
  let settle_ns = settle_all_ns
end

* ---- Common mode at each decision of the second fine search ------------------------
let cm_ref = -999
meas tran cm_ref find cm at=1655n
if cm_ref = -999
  let fails = fails + 1
end
let cm_shift_mv = 0
let slot = 0
while slot lt 9
  let t_cmp = 1671.875e-9 + slot * 31.25e-9
  let cm_now = -999
  meas tran cm_now find cm at=$&t_cmp
  if cm_now = -999
    let fails = fails + 1
  end
  let move = 1000 * (cm_now - cm_ref)
  if abs(move) gt abs(cm_shift_mv)
    let cm_shift_mv = move
  end
  let slot = slot + 1
end

* ---- Power over one conversion, then idle leakage ----------------------------------
let iref_conv = 999
let idda_conv = 999
let iref_idle = 999
let idda_idle = 999
meas tran iref_conv avg i(VREFIN) from=1500n to=2000n
meas tran idda_conv avg i(VDDA) from=1500n to=2000n
meas tran iref_idle avg i(VREFIN) from=2150n to=2250n
meas tran idda_idle avg i(VDDA) from=2150n to=2250n
if iref_conv = 999 or idda_conv = 999 or iref_idle = 999 or idda_idle = 999
  let fails = fails + 1
end
let power_uw = -1e6 * (vref_bench * iref_conv + vdd_bench * idda_conv)
let leak_na = -1e9 * (iref_idle + idda_idle)

if fails > 0
  echo measures failed: $&fails
  quit 1
end
print lsb_err_pct settle_128_ns settle_all_ns settle_ns cm_shift_mv power_uw leak_na
.endc
.end
