Sugtar sampler stress: terminal differences through every mode
* ==============================================================================
* sampler_stress.sp : sampler terminal voltages through every mode
* ==============================================================================
.include ../analog/sampler.sp
.include ../analog/cdac.sp
.param vdd=1.8 vref=1.0 vcm=0.9
.param fs=0.25 edge=0.2n

* ---- Sequence ------------------------------------------------------------------
* Power-down until 300 ns, then four conversions of 500 ns from 400 ns, with the
* input at full scale of alternate sign, so each track starts on top plates
* that hold the other polarity. CALS joins the plates in clock 3 of the second
* and fourth conversions. After each CALS slot the DAC moves every bit one way
* (383 LSB, away from the sample) until clock 14. The input steps to the next
* polarity 5 ns into each hold. PD rises 200 ns into the last hold and falls
* again at 2900 ns, 50 ns before a track.
.param t0=400n t1=900n t2=1400n t3=1900n
.param width=93.75n clock=31.25n
.param lag=5n pdon=2600n wake=2900n t4=2950n

* ---- Supplies and reference ----------------------------------------------------
VDDA   vdda     0  {vdd}
VREFIN vref_src 0  {vref}
RREF   vref_src vref  20
XDCP   vref 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---- Controls, through 200 ohm ---------------------------------------------------
VTRK  trk_src 0 PWL(0 0 {t0} 0 {t0+edge} {vdd} {t0+width} {vdd} {t0+width+edge} 0
+                   {t1} 0 {t1+edge} {vdd} {t1+width} {vdd} {t1+width+edge} 0
+                   {t2} 0 {t2+edge} {vdd} {t2+width} {vdd} {t2+width+edge} 0
+                   {t3} 0 {t3+edge} {vdd} {t3+width} {vdd} {t3+width+edge} 0
+                   {t4} 0 {t4+edge} {vdd} {t4+width} {vdd} {t4+width+edge} 0)
VCAL  cal_src 0 PWL(0 0 {t1+width} 0 {t1+width+edge} {vdd} {t1+width+clock} {vdd}
+                   {t1+width+clock+edge} 0
+                   {t3+width} 0 {t3+width+edge} {vdd} {t3+width+clock} {vdd}
+                   {t3+width+clock+edge} 0)
VPD   pd_src  0 PWL(0 {vdd} 300n {vdd} {300n+edge} 0 {pdon} 0 {pdon+edge} {vdd}
+                   {wake} {vdd} {wake+edge} 0)
RTRK  trk_src trk  200
RCAL  cal_src cals 200
RPD   pd_src  pd   200

* DUP after positive samples, DDN after negative ones, from clock 5 to clock 14
VUP   up_src 0 PWL(0 0 {t0+5*clock} 0 {t0+5*clock+edge} {vdd} {t0+14*clock} {vdd}
+                  {t0+14*clock+edge} 0
+                  {t2+5*clock} 0 {t2+5*clock+edge} {vdd} {t2+14*clock} {vdd}
+                  {t2+14*clock+edge} 0)
VDN   dn_src 0 PWL(0 0 {t1+5*clock} 0 {t1+5*clock+edge} {vdd} {t1+14*clock} {vdd}
+                  {t1+14*clock+edge} 0
+                  {t3+5*clock} 0 {t3+5*clock+edge} {vdd} {t3+14*clock} {vdd}
+                  {t3+14*clock+edge} 0)
RUP   up_src up 200
RDN   dn_src dn 200

* ---- Input at full scale, through 1 kOhm --------------------------------------
VSP   srcp 0 PWL(0 {vcm+fs} {t0+width+lag} {vcm+fs} {t0+width+lag+edge} {vcm-fs}
+                {t1+width+lag} {vcm-fs} {t1+width+lag+edge} {vcm+fs}
+                {t2+width+lag} {vcm+fs} {t2+width+lag+edge} {vcm-fs}
+                {t3+width+lag} {vcm-fs} {t3+width+lag+edge} {vcm+fs})
VSN   srcn 0 PWL(0 {vcm-fs} {t0+width+lag} {vcm-fs} {t0+width+lag+edge} {vcm+fs}
+                {t1+width+lag} {vcm+fs} {t1+width+lag+edge} {vcm-fs}
+                {t2+width+lag} {vcm-fs} {t2+width+lag+edge} {vcm+fs}
+                {t3+width+lag} {vcm+fs} {t3+width+lag+edge} {vcm-fs})
RSP   srcp vinp 1k
RSN   srcn vinn 1k

* ---- Sampler, DAC and comparator input -------------------------------------------
XSAMP vinp vinn topp topn trk cals pd vdda 0 sampler
XDAC  topp topn up up up up up up up up up dn dn dn dn dn dn dn dn dn vref vdda 0 cdac
XMCP  0 topp 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 nf=6 ad=1.74 as=1.74 pd=14.58 ps=14.58
XMCN  0 topn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 nf=6 ad=1.74 as=1.74 pd=14.58 ps=14.58

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vinp) v(vinn) v(topp) v(topn) v(trk) v(cals) v(pd) v(vdda) v(xsamp.trk_b)
+ v(xsamp.pd_b) v(xsamp.cal_b) v(xsamp.pd_int) v(xsamp.track) v(xsamp.track_s)
+ v(xsamp.hold) v(xsamp.track_late) v(xsamp.hold_late) v(xsamp.hold_late_s)
+ v(xsamp.bottom_hold) v(xsamp.join) v(xsamp.join_s) v(xsamp.join_b) v(xsamp.gate_p)
+ v(xsamp.boot_bot_p) v(xsamp.well_p) v(xsamp.boot_top_p) v(xsamp.nwell_p)
+ v(xsamp.bot_s_p) v(xsamp.drive_p) v(xsamp.clamp_p) v(xsamp.gate_n) v(xsamp.boot_bot_n)
+ v(xsamp.well_n) v(xsamp.boot_top_n) v(xsamp.nwell_n) v(xsamp.bot_s_n) v(xsamp.drive_n)
+ v(xsamp.clamp_n) v(xsamp.casc_p) v(xsamp.casc_n)
tran 0.1n 3300n 0 0.5n

let stop_time = 3300n
let reached = time[length(time) - 1]
if reached < stop_time - 1n
  echo transient stopped early at $&reached
  quit 1
end
wrdata sampler_stress.txt v(vinp) v(vinn) v(topp) v(topn) v(trk) v(cals) v(pd) v(vdda)
+ v(xsamp.trk_b) v(xsamp.pd_b) v(xsamp.cal_b) v(xsamp.pd_int) v(xsamp.track)
+ v(xsamp.track_s) v(xsamp.hold) v(xsamp.track_late) v(xsamp.hold_late)
+ v(xsamp.hold_late_s) v(xsamp.bottom_hold) v(xsamp.join) v(xsamp.join_s)
+ v(xsamp.join_b) v(xsamp.gate_p) v(xsamp.boot_bot_p) v(xsamp.well_p)
+ v(xsamp.boot_top_p) v(xsamp.nwell_p) v(xsamp.bot_s_p) v(xsamp.drive_p)
+ v(xsamp.clamp_p) v(xsamp.gate_n) v(xsamp.boot_bot_n) v(xsamp.well_n)
+ v(xsamp.boot_top_n) v(xsamp.nwell_n) v(xsamp.bot_s_n) v(xsamp.drive_n)
+ v(xsamp.clamp_n) v(xsamp.casc_p) v(xsamp.casc_n)
.endc
.end
