* ==============================================================================
* sampler_held.sp : sampler's held levels, tone samples and CALS join
* ==============================================================================
* Included by the model decks after the header, the netlist and these parameters:
*   level      DC level on each side, -level then +level (V)
*   fin        tone (Hz)
*   amp        tone amplitude on each side (V)
*   slot       one track and hold (s)
*   samples    held samples of the tone
* The first four slots hold -level twice and +level twice. Slots 1 to 3 are
* read: -level settled, +level one track after the step, +level settled. The tone
* starts with slot 4 and is read from slot 5, so no sample carries the step
* from the last level. The slot after the last sample is the join: CALS is high
* for one clock from the instant TRK falls, as in a calibration conversion.

.param period=31.25n track=93.75n edge=0.2n start=10n dc_slots=4 warm=5
.param sine_start={start + dc_slots*slot}
.param join_start={start + (warm + samples)*slot + track}
.param stop_time={join_start + 3*period}
.csparam start_val={start}
.csparam slot_val={slot}
.csparam track_val={track}
.csparam period_val={period}
.csparam warm_val={warm}
.csparam sine_start_val={sine_start}
.csparam level_val={level}
.csparam samples_val={samples}
.csparam join_val={join_start}
.csparam stop_val={stop_time}
.csparam vcm_val={vcm}

* ---- Supplies and reference ----------------------------------------------------
VDDA   vdda     0  {vdd}
VREFIN vref_src 0  {vref}
RREF   vref_src vref  20

* ---- Controls ------------------------------------------------------------------
VTRK  trk_src  0 pulse(0 {vdd} {start} {edge} {edge} {track-edge} {slot})
RTRK  trk_src  trk  200
VCAL  cal_src  0 pwl(0 0 {join_start} 0 {join_start+edge} {vdd} {join_start+period} {vdd}
+                    {join_start+period+edge} 0)
RCAL  cal_src  cals 200
VPD   pd_src   0 0
RPD   pd_src   pd   200

* ---- Input through 1 kohm ------------------------------------------------------
* The tone is the sum of its own source and a level source that steps between
* the DC slots and returns to zero as the tone starts.
VDP   dcp  0 pwl(0 {-level} {start+2*slot-1n} {-level} {start+2*slot} {level}
+                {sine_start-1n} {level} {sine_start} 0)
VDN   dcn  0 pwl(0 {level} {start+2*slot-1n} {level} {start+2*slot} {-level}
+                {sine_start-1n} {-level} {sine_start} 0)
VSP   srcp dcp sin({vcm} {amp} {fin} {sine_start} 0 0)
VSN   srcn dcn sin({vcm} {-amp} {fin} {sine_start} 0 0)
RSP   srcp vinp 1k
RSN   srcn vinn 1k

* ---- Sampler, DAC and comparator input ---------------------------------------------
* The DAC's top plates are 13 plates of 20 x 20 um and 20 x 9 um a side, about
* 10.2 pF, and the comparator's input pair in reset is a stand-in gate of about
* 46 fF on each plate.
XSAMP vinp vinn topp topn trk cals pd vdda 0 sampler
XMCP  0 topp 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 nf=6 ad=1.74 as=1.74 pd=14.58 ps=14.58
XMCN  0 topn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 nf=6 ad=1.74 as=1.74 pd=14.58 ps=14.58
XLP1  topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLP2  topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLP3  topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLP4  topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLP5  topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLP6  topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLP7  topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLP8  topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLP9  topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLP10 topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLP11 topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLP12 topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLP13 topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=9
XLN1  topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLN2  topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLN3  topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLN4  topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLN5  topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLN6  topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLN7  topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLN8  topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLN9  topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLN10 topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLN11 topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLN12 topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLN13 topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=9

.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-13

.control
set num_threads=1
save v(topp) v(topn) v(srcp) v(srcn)
tran 0.1n $&stop_val 0 0.5n
let reached = time[length(time) - 1]
if reached < stop_val - 0.1n
  echo error: transient stopped at $&reached
  quit 1
end

* ---- Held samples ------------------------------------------------------------------
* Each is read two clocks into its hold. The source is read at the instant TRK
* falls, and the instant is counted from the start of the tone.
let count = samples_val
let held = vector(count)
let mode = vector(count)
let source = vector(count)
let instant = vector(count)
let fails = 0
let k = 0
while k < count
  let opened = start_val + (warm_val + k)*slot_val + track_val
  let late = opened + 2*period_val
  let top_p = -999
  let top_n = -999
  let src_p = -999
  let src_n = -999
  meas tran top_p find v(topp) at=$&late
  meas tran top_n find v(topn) at=$&late
  meas tran src_p find v(srcp) at=$&opened
  meas tran src_n find v(srcn) at=$&opened
  if top_p = -999 or top_n = -999 or src_p = -999 or src_n = -999
    let fails = fails + 1
  end
  let held[k] = top_p - top_n
  let mode[k] = (top_p + top_n)/2 - vcm_val
  let source[k] = src_p - src_n
  let instant[k] = opened - sine_start_val
  let k = k + 1
end

* ---- DC levels ---------------------------------------------------------------------
* Slots 1, 2 and 3: -level settled, +level just after the step, +level settled.
* The second shows what one track leaves of the step.
let dc_p = vector(3)
let dc_n = vector(3)
let k = 0
while k < 3
  let late = start_val + (k + 1)*slot_val + track_val + 2*period_val
  let top_p = -999
  let top_n = -999
  meas tran top_p find v(topp) at=$&late
  meas tran top_n find v(topn) at=$&late
  if top_p = -999 or top_n = -999
    let fails = fails + 1
  end
  let dc_p[k] = top_p
  let dc_n[k] = top_n
  let k = k + 1
end
let held_low_mv = 1000*(dc_p[0] - dc_n[0])
let held_step_mv = 1000*(dc_p[1] - dc_n[1])
let held_high_mv = 1000*(dc_p[2] - dc_n[2])
let cm_low_mv = 1000*((dc_p[0] + dc_n[0])/2 - vcm_val)
let cm_high_mv = 1000*((dc_p[2] + dc_n[2])/2 - vcm_val)

* ---- Join ----------------------------------------------------------------------------
let late = join_val + 2.5*period_val
let top_p = -999
let top_n = -999
meas tran top_p find v(topp) at=$&late
meas tran top_n find v(topn) at=$&late
if top_p = -999 or top_n = -999
  let fails = fails + 1
end
if fails > 0
  echo error: $&fails held-sample measures failed
  quit 1
end
let join_cm_mv = 1000*((top_p + top_n)/2 - vcm_val)
let join_residue_mv = 1000*(top_p - top_n)

* A short vector written in the transient plot comes out against the time scale,
* so the samples are copied into a plot of their own first.
set transient_plot = $curplot
setplot new
let instant = {$transient_plot}.instant
let source = {$transient_plot}.source
let held = {$transient_plot}.held
let mode = {$transient_plot}.mode
set wr_singlescale
set wr_vecnames
wrdata sampler_held.txt instant source held mode
let join_cm_mv = {$transient_plot}.join_cm_mv
let join_residue_mv = {$transient_plot}.join_residue_mv
let held_low_mv = {$transient_plot}.held_low_mv
let held_high_mv = {$transient_plot}.held_high_mv
let held_step_mv = {$transient_plot}.held_step_mv
let cm_low_mv = {$transient_plot}.cm_low_mv
let cm_high_mv = {$transient_plot}.cm_high_mv
print join_cm_mv join_residue_mv held_low_mv held_step_mv held_high_mv cm_low_mv cm_high_mv
.endc
