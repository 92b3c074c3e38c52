* ==============================================================================
* thresholds.sp : TCC thresholds and their common-mode shift by bisection
* ==============================================================================
* Included by the model decks after the header, the netlist and these parameters:
*   cm_base       top-plate common mode of the search (V)
*   cm_step       common-mode step of the shift search (V)
*   window        half window of the search about the ideal threshold (V)
*   steps         decisions of the search
*   cm_guess      expected shift at the low threshold (V/V); the high one's is
*                 its negative and the mid one's zero
*   cm_window     half window of the shift search about the expected shift (V)
*   cm_steps      decisions of the shift search
*   context_window  half window of the sequence search about the single result (V)
*   context_steps   decisions of the sequence search
*   decisions     decisions of a sequence run; the last one is read
*
* A run follows the opening of a conversion. TRK falls at 1 ns, so the reference
* generator lifts VRL as it does after every track, THR moves to the code under
* test at 2 ns and CLK falls for the first decision at 16.625 ns, 15.6 ns after
* TRK as for C1. In a sequence run the later decisions follow at 31.25 ns, so
* the last one meets the tail, branch drains and VRL that the one before it
* left, as in the fine search.

.param stop_time={16.625n + (decisions - 1)*31.25n + 15n}
.csparam vdd_val={vdd}
.csparam vref_val={vref}
.csparam cm_base_val={cm_base}
.csparam cm_step_val={cm_step}
.csparam window_val={window}
.csparam steps_val={steps}
.csparam cm_guess_val={cm_guess}
.csparam cm_window_val={cm_window}
.csparam cm_steps_val={cm_steps}
.csparam context_window_val={context_window}
.csparam context_steps_val={context_steps}
.csparam stop_val={stop_time}

* ---- Supply and reference ------------------------------------------------------
VDDA     vdda     0 {vdd}
VREFIN   vref_src 0 {vref}
RREF     vref_src vref 20
XDECAP1  vref 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XDECAP2  vref 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XDECAP3  vref 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XDECAP4  vref 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---- Controls --------------------------------------------------------------------
* CLK as the converter's bench gives it (300 ps edges, 50 ohm); the controller's
* outputs through 200 ohm with 100 ps edges.
VCLK     clk_src  0 pulse({vdd} 0 16.475n 0.3n 0.3n 15.325n 31.25n)
RCLK     clk_src  clk 50
VTRK     trk_src  0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
RTRK     trk_src  trk 200
VEN      en_src   0 {vdd}
REN      en_src   cmpen 200
VPD      pd_src   0 0
RPD      pd_src   pd 200
VTHR2    thr2_src 0 pwl(0 {vdd} 2n {vdd} 2.1n {vdd})
VTHR1    thr1_src 0 pwl(0 0 2n 0 2.1n 0)
VTHR0    thr0_src 0 pwl(0 0 2n 0 2.1n 0)
RTHR2    thr2_src thr2 200
RTHR1    thr1_src thr1 200
RTHR0    thr0_src thr0 200

* ---- Top plates --------------------------------------------------------------------
* 13 plates of 20 x 20 um a side stand for the 10.5 pF DAC. The sampler holds the
* plates in a conversion; here 1 Gohm from each source sets their level at the
* operating point and leaves them floating through the decisions, so the
* comparator's kickback stays on them as it does in a conversion.
VINP     inp_src  0 {cm_base}
VINN     inn_src  0 {cm_base}
RINP     inp_src  topp 1g
RINN     inn_src  topn 1g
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

* ---- Comparator, its clock and its reference -----------------------------------
XREF     vref trk vrl vdda 0 refgen
XCLOCK   clk cmpen pd ckc vdda 0 clkgen
XSTAGE   topp topn vref vrl thr2 thr1 thr0 ckc run x y vdda 0 tcc_stage
XLATCH   x y cmp cmpb run vdda 0 tcc_latch
* route estimates of sugtar_core
CWX      x    0 2f
CWY      y    0 2f
CWRUN    run  0 2f
CWVRL    vrl  0 5f
CWCKC    ckc  0 15f
CWCMP    cmp  0 5f

* ---- Controller input load -------------------------------------------------------
XLDN     cmp_load cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLDP     cmp_load cmp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ic v(cmp)=0 v(cmpb)={vdd}
.option noinit

.control
set num_threads=1
save v(cmp)
let single = vector(3)
let moved = vector(3)
let found = vector(3)
let failed = 0
let index = 0

* ---- Three searches a threshold --------------------------------------------------
* The first two run one decision at the code under test, at the common mode and a
* step above it, for the shift. The third runs the sequence in a narrow window
* about the first result, and gives the threshold.
foreach code 0 4 7
  let bit2 = floor($code/4)
  let bit1 = floor($code/2) - 2*bit2
  let bit0 = $code - 2*floor($code/2)
  let ideal = 0.25*vref_val*(bit2*10 + bit1*5 + bit0*5 - 10)/10
  let pass = 0
  while pass < 3
    let lower = ideal - window_val
    let upper = ideal + window_val
    let runs = steps_val
    let common = cm_base_val
    let stop = 31.625n
    if pass = 1
      let guess = single[index] + cm_guess_val*(1 - bit2 - bit1)*cm_step_val
      let lower = guess - cm_window_val
      let upper = guess + cm_window_val
      let runs = cm_steps_val
      let common = cm_base_val + cm_step_val
    end
    if pass = 2
      let lower = single[index] - context_window_val
      let upper = single[index] + context_window_val
      let runs = context_steps_val
      let stop = stop_val
    end
    let high = vdd_val*bit2
    alter @vthr2[pwl] = [ 0 $&vdd_val 2n $&vdd_val 2.1n $&high ]
    let high = vdd_val*bit1
    alter @vthr1[pwl] = [ 0 0 2n 0 2.1n $&high ]
    let high = vdd_val*bit0
    alter @vthr0[pwl] = [ 0 0 2n 0 2.1n $&high ]
    let read = stop - 0.5n
    let edge_low = lower
    let edge_high = upper
    let step = 0
    while step < runs
      let step = step + 1
      let middle = (lower + upper)/2
      let level = common + middle/2
      alter vinp dc = level
      let level = common - middle/2
      alter vinn dc = level
      tran 20p $&stop 0 100p
      let decided = -1
      meas tran decided find v(cmp) at=$&read
      if decided < -0.5
        echo error: decision not read at code $code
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
    let result_mv = 1000*result
    echo code $code search $&pass at $&result_mv mV
    if result < edge_low + 2*(upper - lower) or result > edge_high - 2*(upper - lower)
      echo error: threshold at code $code at the edge of its search window
      let failed = 1
    end
    if pass = 0
      let single[index] = result
    end
    if pass = 1
      let moved[index] = result
    end
    if pass = 2
      let found[index] = result
    end
    let pass = pass + 1
  end
  let index = index + 1
end

if failed > 0
  quit 1
end
let thr_low_mv = 1000*(found[0] + 0.25*vref_val)
let thr_mid_mv = 1000*found[1]
let thr_high_mv = 1000*(found[2] - 0.25*vref_val)
let thr_first_mv = 1000*single[1]
let cm_shift_low = (moved[0] - single[0])/cm_step_val
let cm_shift_mid = (moved[1] - single[1])/cm_step_val
let cm_shift_high = (moved[2] - single[2])/cm_step_val
print thr_low_mv thr_mid_mv thr_high_mv thr_first_mv cm_shift_low cm_shift_mid cm_shift_high
.endc
