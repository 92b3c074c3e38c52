Sugtar sampler SFDR bench
* ==============================================================================
* sampler_sfdr.sp : sampler distortion, on-resistance and power
* ==============================================================================

.include ../analog/sampler.sp
.param vdd=1.8 vref=1.0 vcm=0.9
.csparam supply_volts={vdd}

.param fin=968.75k amp=0.2375 period=500n width=93.75n edge=0.2n delay=20n

* ---- Supplies ----------------------------------------------------------------

VDDA  vdda  0 {vdd}
VDDR  vddr  0 {vdd}

* ---- Controls ----------------------------------------------------------------

VTRK  trk_src 0 PULSE(0 {vdd} {delay} {edge} {edge} {width-edge} {period})
RTRK  trk_src trk 200
VCAL  cal_src 0 0
RCAL  cal_src cals 200
VPD   pd_src  0 0
RPD   pd_src  pd 200

* ---- Sampler under test ------------------------------------------------------

VSP   srcp  0 SIN({vcm} {amp} {fin} 0 0 0)
VSN   srcn  0 SIN({vcm} {-amp} {fin} 0 0 0)
RSP   srcp  vinp 1k
RSN   srcn  vinn 1k

XSAMP vinp vinn topp topn trk cals pd vdda 0 sampler

* capacitor DAC top plates and comparator input, about 10.2 pF a side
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

* ---- On-resistance fixture ---------------------------------------------------

* A second sampler on its own supply sees six input levels in its first six
* tracks. Each top plate is pulled 100 mV above its input level through 10 kOhm,
* so about 9 uA crosses the closed switch. An ideal source on the top plate
* stalled the transient when the gate was boosted, so the plate is never forced.
VRP   rsrcp 0 PWL(0 0.65 300n 0.65 301n 0.75 800n 0.75 801n 0.85 1300n 0.85 1301n 0.95
+                 1800n 0.95 1801n 1.05 2300n 1.05 2301n 1.15)
VRN   rsrcn 0 PWL(0 1.15 300n 1.15 301n 1.05 800n 1.05 801n 0.95 1300n 0.95 1301n 0.85
+                 1800n 0.85 1801n 0.75 2300n 0.75 2301n 0.65)
RRP   rsrcp rinp 1k
RRN   rsrcn rinn 1k
VFP   rpullp rsrcp 0.1
VFN   rpulln rsrcn 0.1
RFP   rpullp rtopp 10k
RFN   rpulln rtopn 10k
XCRP  rtopp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCRN  rtopn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

XRON  rinp rinn rtopp rtopn trk cals pd vddr 0 sampler

* ---- Join resistance fixture -------------------------------------------------

* A third sampler holds with CALS high. Its top plates are pulled 50 mV either
* side of a common mode through 10 kOhm each, and the common mode steps through
* 0.65, 0.9 and 1.15 V, the range of the sampled top plates.
VJCM  jcm   0 PWL(0 0.65 1u 0.65 1.001u 0.9 2u 0.9 2.001u 1.15)
VJP   jpull_p jcm  0.05
VJN   jcm  jpull_n 0.05
RJP   jpull_p jtopp 10k
RJN   jpull_n jtopn 10k
XCJP  jtopp 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCJN  jtopn 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
VJTRK jtrk_src 0 0
RJTRK jtrk_src jtrk 200
VJCAL jcal_src 0 PWL(0 0 10n 0 10.2n {vdd})
RJCAL jcal_src jcals 200
RJIP  jcm  jinp 1k
RJIN  jcm  jinn 1k

XJOIN jinp jinn jtopp jtopn jtrk jcals pd vddr 0 sampler

.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-13

.control
set num_threads=1
save v(topp) v(topn) i(vdda) v(rinp) v(rinn) v(rtopp) v(rtopn) v(rpullp) v(rpulln)
+ v(jtopp) v(jtopn) v(jpull_p) v(jpull_n)
tran 0.1n 32.8u 0 0.5n

let stop_time = 32.8u
let reached = time[length(time) - 1]
if reached < stop_time - 1n
  echo transient stopped early at $&reached
  quit 1
end

* ---- Held samples ------------------------------------------------------------

* Each sample is read 100 ns into its hold, after the switch has opened and
* before the next track. The first two conversions are left out.
let held = vector(64)
let fails = 0
let k = 0
while k < 64
  let when = 20n + 93.75n + 100n + (k + 2) * 500n
  let held_p = -999
  let held_n = -999
  meas tran held_p find v(topp) at=$&when
  meas tran held_n find v(topn) at=$&when
  if held_p = -999 or held_n = -999
    let fails = fails + 1
  end
  let held[k] = held_p - held_n
  let k = k + 1
end
if fails > 0
  echo held sample measures failed: $&fails
  quit 1
end

* ---- On-resistance -----------------------------------------------------------

let ron = vector(12)
let k = 0
while k < 6
  let when = 20n + 85n + k * 500n
  let top = -999
  let input = -999
  let pull = -999
  meas tran top find v(rtopp) at=$&when
  meas tran input find v(rinp) at=$&when
  meas tran pull find v(rpullp) at=$&when
  let ron[k] = 1e4 * (top - input) / (pull - top)
  if top = -999 or input = -999 or pull = -999
    let fails = fails + 1
  end
  let top = -999
  let input = -999
  let pull = -999
  meas tran top find v(rtopn) at=$&when
  meas tran input find v(rinn) at=$&when
  meas tran pull find v(rpulln) at=$&when
  let ron[k + 6] = 1e4 * (top - input) / (pull - top)
  if top = -999 or input = -999 or pull = -999
    let fails = fails + 1
  end
  let k = k + 1
end
if fails > 0
  echo on-resistance measures failed: $&fails
  quit 1
end
let track_ron_ohm = vecmax(ron)

* ---- Join resistance ---------------------------------------------------------

* Read at the end of each common-mode step. The current is the pull-up's.
let join = vector(3)
let k = 0
while k < 3
  let when = 0.95u + k * 1u
  let top_p = -999
  let top_n = -999
  let pull_p = -999
  let pull_n = -999
  meas tran top_p find v(jtopp) at=$&when
  meas tran top_n find v(jtopn) at=$&when
  meas tran pull_p find v(jpull_p) at=$&when
  meas tran pull_n find v(jpull_n) at=$&when
  if top_p = -999 or top_n = -999 or pull_p = -999 or pull_n = -999
    let fails = fails + 1
  end
  let join[k] = 1e4 * (top_p - top_n) / (pull_p - top_p)
  let k = k + 1
end
if fails > 0
  echo join measures failed: $&fails
  quit 1
end
let join_ohm = vecmax(join)

* ---- Supply power ------------------------------------------------------------

let supply = 999
meas tran supply avg i(vdda) from=1u to=32.5u
if supply = 999
  echo supply measure failed
  quit 1
end
let power_uw = -supply * supply_volts * 1e6

* ---- Sample file and figures -------------------------------------------------

* A short vector printed or written inside the transient plot comes out against
* the time scale, so the results are copied into a plot of their own first.
set transient_plot = $curplot
setplot new
let samples = {$transient_plot}.held
let ron = {$transient_plot}.ron
let track_ron_ohm = {$transient_plot}.track_ron_ohm
let join = {$transient_plot}.join
let join_ohm = {$transient_plot}.join_ohm
let power_uw = {$transient_plot}.power_uw
wrdata sampler_samples.txt samples
echo on-resistance by level, positive then negative side
print ron
echo join resistance at 0.65, 0.9 and 1.15 V
print join
print track_ron_ohm join_ohm power_uw
.endc

.end
