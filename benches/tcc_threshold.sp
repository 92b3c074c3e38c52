tcc_threshold : TCC switching thresholds at THR 000, 100, 111 and decision time
* ==============================================================================
* tcc_threshold.sp : TCC threshold error and decision time
* ==============================================================================

.include ../analog/tcc_stage.sp
.include ../analog/tcc_latch.sp

.param vdd=1.8 vref=1.0 vcm=0.9
.csparam vdd_val={vdd}
.csparam vref_val={vref}
.csparam vcm_val={vcm}

* ---- Supply and references ---------------------------------------------------
VDDA     vdda     0 {vdd}
VREF     vref_src 0 {vref}
RREF     vref_src vrh 20
RBOT     vref_src vrl_bot 20

* VRL is a floating 4:1 MIM divider node, as in the reference generator. The 100 Mohm
* leak only sets its operating point and is 400 us slow, so the gates' kickback stays
* on the node through the run.
XCRL1    vrl vrl_bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCRL2    vrl vrl_bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCRL3    vrl vrl_bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCRL4    vrl vrl_bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCRL5    vrl 0       sky130_fd_pr__cap_mim_m3_1 w=20 l=19.7
VRLDC    vrl_dc   0 {0.8*vref}
RRLDC    vrl_dc   vrl 100meg

* ---- Inputs ------------------------------------------------------------------
VINP     inp_src  0 {vcm}
VINN     inn_src  0 {vcm}
RINP     inp_src  topp 1k
RINN     inn_src  topn 1k

* ---- DAC top plates -----------------------------------------------------------
* 13 plates of 20 x 20 um a side stand for the 10.5 pF DAC
XCTP01   topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTP02   topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTP03   topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTP04   topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTP05   topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTP06   topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTP07   topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTP08   topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTP09   topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTP10   topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTP11   topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTP12   topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTP13   topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTN01   topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTN02   topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTN03   topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTN04   topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTN05   topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTN06   topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTN07   topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTN08   topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTN09   topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTN10   topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTN11   topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTN12   topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTN13   topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---- Clock and threshold select ----------------------------------------------
* THR starts at 100 (the first coarse decision) and moves to the code under test
* 2 ns in, so the charge that the branch gates trade with VRL is in the result.
* The decision under test starts at 16.625 ns and CMP is read at 31.5 ns.
VCKC     ckc_src  0 pulse(0 {vdd} 16.625n 0.1n 0.1n 15.525n 31.25n)
RCKC     ckc_src  ckc 200
VTHR2    thr2_src 0 pwl(0 {vdd} 2n {vdd} 2.2n {vdd})
VTHR1    thr1_src 0 pwl(0 0 2n 0 2.2n 0)
VTHR0    thr0_src 0 pwl(0 0 2n 0 2.2n 0)
RTHR2    thr2_src thr2 200
RTHR1    thr1_src thr1 200
RTHR0    thr0_src thr0 200

* ---- Comparator --------------------------------------------------------------
XSTAGE   topp topn vrh vrl thr2 thr1 thr0 ckc run x y vdda 0 tcc_stage
XLATCH   x y cmp cmpb run vdda 0 tcc_latch

* ---- Controller input load ---------------------------------------------------
XLDN     cmp_load cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLDP     cmp_load cmp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Start every run with the held decision low, so a high CMP is always a new decision
.ic v(cmp)=0 v(cmpb)={vdd}
.option noinit

.control
set num_threads=1
save v(cmp) v(ckc)
let lsb = vref_val/1024
let window = 0.05
let runs = 10
let found = vector(3)
let index = 0

* ---- Bisection, one decision a run -------------------------------------------
* The window reaches past the 45 mV limit, so every threshold within the limit is
* found; ten runs resolve it to 0.1 mV. The common-mode shift is measured by the
* model's bench.
foreach code 0 4 7
  let bit2 = floor($code/4)
  let bit1 = floor($code/2) - 2*bit2
  let bit0 = $code - 2*floor($code/2)
  let high = vdd_val*bit2
  alter @vthr2[pwl] = [ 0 $&vdd_val 2n $&vdd_val 2.2n $&high ]
  let high = vdd_val*bit1
  alter @vthr1[pwl] = [ 0 0 2n 0 2.2n $&high ]
  let high = vdd_val*bit0
  alter @vthr0[pwl] = [ 0 0 2n 0 2.2n $&high ]
  let ideal = 0.25*vref_val*(bit2*10 + bit1*5 + bit0*5 - 10)/10
  let failed = 0
  let lower = ideal - window
  let upper = ideal + window
  let edge_low = lower
  let edge_high = upper
  let step = 0
  while step < runs
    let step = step + 1
    let middle = (lower + upper)/2
    let level = vcm_val + middle/2
    alter vinp dc = level
    let level = vcm_val - middle/2
    alter vinn dc = level
    * A 100 ps step ceiling, not the 20 ps default, took a third of the time
    * and gave the same thresholds at tt and at ss on two mismatch samples.
    tran 20p 32n 0 100p
    let decided = -1
    meas tran decided find v(cmp) at=31.5n
    if decided < -0.5
      echo bisection run failed at code $code
      let failed = 1
    end
    if decided > vdd_val/2
      let upper = middle
    else
      let lower = middle
    end
    destroy all
  end
  let result = (lower + upper)/2
  if result < edge_low + 0.001 or result > edge_high - 0.001
    echo threshold at code $code outside the search window
    let failed = 1
  end
  let found[index] = result
  if failed > 0
    let found[index] = 1e3
  end
  let index = index + 1
end

let err_low_mv = 1000*(found[0] + 0.25*vref_val)
let err_mid_mv = 1000*found[1]
let err_high_mv = 1000*(found[2] - 0.25*vref_val)
print err_low_mv err_mid_mv err_high_mv

* ---- Decision time at 1 LSB above the mid threshold --------------------------
alter @vthr2[pwl] = [ 0 $&vdd_val 2n $&vdd_val 2.2n $&vdd_val ]
alter @vthr1[pwl] = [ 0 0 2n 0 2.2n 0 ]
alter @vthr0[pwl] = [ 0 0 2n 0 2.2n 0 ]
let level = vcm_val + (found[1] + lsb)/2
alter vinp dc = level
let level = vcm_val - (found[1] + lsb)/2
alter vinn dc = level
tran 10p 32n
let decision_time = -1
meas tran decision_time trig v(ckc) val=vdd_val/2 rise=1 targ v(cmp) val=vdd_val/2 rise=1
let decision_ns = 1e9*decision_time
if decision_time <= 0
  let decision_ns = -1
end
print decision_ns
.endc

.end
