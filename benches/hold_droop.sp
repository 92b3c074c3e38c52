Sugtar sampler hold droop bench
* ==============================================================================
* hold_droop.sp : held charge under a full-scale input step
* ==============================================================================

.include ../analog/sampler.sp
.param vdd=1.8 vref=1.0 vcm=0.9

.param period=500n width=93.75n edge=0.2n delay=20n
.param step=0.5 lag=5n

* ---- Timing ------------------------------------------------------------------

* open1 and open2 are the falling TRK edges of the two conversions. The input
* steps 5 ns after each, up in the first hold and down in the second, and
* returns to mid-scale after the last decision (end of clock 13, 343.75 ns
* after TRK falls).
.param open1={delay + width}
.param open2={delay + period + width}
.param back1={open1 + 350n}
.param back2={open2 + 350n}

* ---- Supplies ----------------------------------------------------------------

VDDA  vdda  0 {vdd}

* ---- Controls ----------------------------------------------------------------

VTRK  trk_src 0 PULSE(0 {vdd} {delay} {edge} {edge} {width-edge} {period})
RTRK  trk_src trk 200
VCAL  cal_src 0 0
RCAL  cal_src cals 200
VPD   pd_src  0 0
RPD   pd_src  pd 200

* ---- Input -------------------------------------------------------------------

VSP   srcp  0 PWL(0 {vcm} {open1+lag} {vcm} {open1+lag+edge} {vcm+step}
+                 {back1} {vcm+step} {back1+edge} {vcm}
+                 {open2+lag} {vcm} {open2+lag+edge} {vcm-step}
+                 {back2} {vcm-step} {back2+edge} {vcm})
VSN   srcn  0 PWL(0 {vcm} {open1+lag} {vcm} {open1+lag+edge} {vcm-step}
+                 {back1} {vcm-step} {back1+edge} {vcm}
+                 {open2+lag} {vcm} {open2+lag+edge} {vcm+step}
+                 {back2} {vcm+step} {back2+edge} {vcm})
RSP   srcp  vinp 1k
RSN   srcn  vinn 1k

* ---- Sampler under test ------------------------------------------------------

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

.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-13

.control
set num_threads=1
save v(topp) v(topn)
tran 0.1n 1000n 0 0.2n

let stop_time = 1000n
let reached = time[length(time) - 1]
if reached < stop_time - 1n
  echo transient stopped early at $&reached
  quit 1
end

* ---- Held differential voltage -----------------------------------------------

* The start is read 3 ns after TRK falls, once the gate and the well have
* settled and before the input steps. The end is the close of clock 13, which
* carries the last decision.
let lsb = 1 / 1024
let droop = vector(2)
let fails = 0
let opens = vector(2)
let opens[0] = 20n + 93.75n
let opens[1] = 20n + 500n + 93.75n
let k = 0
while k < 2
  let first = opens[k] + 3n
  let last = opens[k] + 343.75n
  let p0 = -999
  let n0 = -999
  let p1 = -999
  let n1 = -999
  meas tran p0 find v(topp) at=$&first
  meas tran n0 find v(topn) at=$&first
  meas tran p1 find v(topp) at=$&last
  meas tran n1 find v(topn) at=$&last
  if p0 = -999 or n0 = -999 or p1 = -999 or n1 = -999
    let fails = fails + 1
  end
  let droop[k] = abs((p1 - n1) - (p0 - n0)) / lsb
  let k = k + 1
end
if fails > 0
  echo held voltage measures failed: $&fails
  quit 1
end

let droop_up_lsb = droop[0]
let droop_down_lsb = droop[1]
let droop_lsb = vecmax(droop)
print droop_up_lsb droop_down_lsb droop_lsb
.endc

.end
