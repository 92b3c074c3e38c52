* ==============================================================================
* comparator_noise.sp : TCC noise estimate at the low threshold
* ==============================================================================
* Included by the model decks after the header and the netlist. The method and
* fixture are those of benches/tcc_noise.sp, run at THR 000 alone: the kept
* threshold of the fine search, whose noise is the larger at every corner
* there. The energy run is left out.
*
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so noise_uv is an estimate. The stage's current noise comes from
* .noise at the integration operating point, weighted by the integrator's sinc
* window, and the reset kT/C on X/Y and on the latch outputs from .noise in the
* reset state. Both are referred to the input through the gain that the
* transient measures at the instant the latch fires.

.param ckc_dc=0 bias_xy=1.45 thr2_dc=0 thr1_dc=0 thr0_dc=0
.csparam vdd_val={vdd}
.csparam vref_val={vref}
.csparam vcm_val={vcm}

* ---- Supply and references ---------------------------------------------------
VDDA     vdda     0 {vdd}
VREF     vref_src 0 {vref}
RREF     vref_src vrh 20 noisy=0
RBOT     vref_src vrl_bot 20 noisy=0
XCRL1    vrl vrl_bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCRL2    vrl vrl_bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCRL3    vrl vrl_bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCRL4    vrl vrl_bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCRL5    vrl 0       sky130_fd_pr__cap_mim_m3_1 w=20 l=19.7
VRLDC    vrl_dc   0 {0.8*vref}
RRLDC    vrl_dc   vrl 100meg noisy=0

* ---- Inputs ------------------------------------------------------------------
* The source resistors are silent: the sampled top-plate kT/C is budgeted apart.
VINP     inp_src  0 dc {vcm} ac 0.5
VINN     inn_src  0 dc {vcm} ac 0.5 180
RINP     inp_src  topp 1k noisy=0
RINN     inn_src  topn 1k noisy=0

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
* Three decisions, 31.25 ns apart. The dc values serve the operating points of .noise.
VCKC     ckc_src  0 dc {ckc_dc} pulse(0 {vdd} 1n 0.1n 0.1n 15.525n 31.25n)
RCKC     ckc_src  ckc 200 noisy=0
VTHR2    thr2_src 0 {thr2_dc}
VTHR1    thr1_src 0 {thr1_dc}
VTHR0    thr0_src 0 {thr0_dc}
RTHR2    thr2_src thr2 200 noisy=0
RTHR1    thr1_src thr1 200 noisy=0
RTHR0    thr0_src thr0 200 noisy=0

* ---- Comparator --------------------------------------------------------------
XSTAGE   topp topn vrh vrl thr2 thr1 thr0 ckc run x y vdda 0 tcc_stage
XLATCH   x y cmp cmpb run vdda 0 tcc_latch

* ---- Controller input load ---------------------------------------------------
XLDN     cmp_load cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLDP     cmp_load cmp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- Operating point of X/Y for .noise ---------------------------------------
* X and Y have no DC state while the stage integrates. In the integrating .noise
* they are held at the mid-integration level through 1 kH chokes, open above a few
* kHz. Elsewhere the 1e12 ohm series resistors cut the chokes off. With 1e15 ohm
* the choke's 1 ps time constant stopped some transients at their first step.
VBXY     bias_src 0 {bias_xy}
RBX      bias_src bias_x 1e12 noisy=0
RBY      bias_src bias_y 1e12 noisy=0
LBX      bias_x   x 1k
LBY      bias_y   y 1k

.ic v(cmp)=0 v(cmpb)={vdd}
.option noinit

.control
set num_threads=1
let bad = -1
let worst_uv = 0
let fire_level = 0.1*vdd_val
let worst_gain = 1e9
let t_int = bad
let t_up = bad
let xy_up = 0
let cm_mid = bad
let gain = bad
let stage_v2 = bad
let reset_v2 = bad
let latch_v2 = bad

foreach code 0
  let high = vdd_val*floor($code/4)
  alter vthr2 dc = high
  alter vthr1 dc = 0
  alter vthr0 dc = 0
  let ideal = 0.25*vref_val*(floor($code/4)*10 - 10)/10
  let gain = bad
  let stage_v2 = bad
  let reset_v2 = bad
  let latch_v2 = bad

  * ---- Gain to the latch's firing instant, +/-1 mV ---------------------------
  * The latch fires when the higher of its outputs has risen 10 % of VDDA.
  save v(x) v(y) v(xlatch.outx) v(xlatch.outy) v(ckc)
  let level = vcm_val + ideal/2 + 0.0005
  alter vinp dc = level
  let level = vcm_val - ideal/2 - 0.0005
  alter vinn dc = level
  tran 10p 16n
  let outhigh = (v(xlatch.outx) + v(xlatch.outy) + abs(v(xlatch.outx) - v(xlatch.outy)))/2
  let xy = v(x) - v(y)
  let xycm = (v(x) + v(y))/2
  let t_release = -1
  let t_fire = -1
  meas tran t_release when v(ckc)=0.9 rise=1
  meas tran t_fire when outhigh=$&fire_level rise=1
  if t_fire > t_release
    let t_int = t_fire - t_release
    let t_up = t_fire
    let t_mid = (t_release + t_fire)/2
    let xy_found = bad
    let cm_found = bad
    meas tran xy_found find xy at=$&t_fire
    meas tran cm_found find xycm at=$&t_mid
    let xy_up = xy_found
    let cm_mid = cm_found
  else
    echo latch never fired at code $code
    let t_int = bad
  end
  destroy all

  let level = vcm_val + ideal/2 - 0.0005
  alter vinp dc = level
  let level = vcm_val - ideal/2 + 0.0005
  alter vinn dc = level
  tran 10p 16n
  let xy = v(x) - v(y)
  let xy_found = 1e3
  meas tran xy_found find xy at=$&t_up
  if t_int > 0 and abs(xy_found) < 1.8
    let gain = abs(xy_up - xy_found)/0.002
  end
  destroy all

  * ---- Stage current noise at the integration operating point ----------------
  * Output PSD from .noise over the gain from TOPP-TOPN, weighted by the integrator's
  * window sinc^2(pi f T). Flicker noise below 1 kHz counts as offset.
  alter vckc dc = vdd_val
  alter vbxy dc = cm_mid
  alter rbx = 1
  alter rby = 1
  let level = vcm_val + ideal/2
  alter vinp dc = level
  let level = vcm_val - ideal/2
  alter vinn dc = level
  save all
  ac dec 20 1k 10g
  let ac_gain = mag(v(x) - v(y))/mag(v(topp) - v(topn))
  set ac_plot = $curplot
  noise v(x,y) vinp dec 20 1k 10g
  setplot previous
  let freq = real(frequency)
  let psd_in = onoise_spectrum^2/{$ac_plot}.ac_gain^2
  let weighted = psd_in*(sin(pi*freq*t_int)/(pi*freq*t_int))^2
  let sum = 0
  let k = 1
  while k < length(freq)
    let sum = sum + 0.5*(weighted[k] + weighted[k-1])*(freq[k] - freq[k-1])
    let k = k + 1
  end
  let stage_v2 = sum
  destroy all

  * ---- Reset kT/C on X/Y and on the latch outputs ----------------------------
  * Referred to X-Y one for one, then to the input through the stage gain
  alter vckc dc = 0
  alter rbx = 1e12
  alter rby = 1e12
  noise v(x,y) vinp dec 20 1k 100g
  let reset_v2 = onoise_total^2
  destroy all
  noise v(xlatch.outx,xlatch.outy) vinp dec 20 1k 100g
  let latch_v2 = onoise_total^2
  destroy all

  if gain > 0 and stage_v2 > 0 and reset_v2 > 0 and latch_v2 > 0
    let stage_uv = 1e6*sqrt(stage_v2)
    let reset_uv = 1e6*sqrt(reset_v2)/gain
    let latch_uv = 1e6*sqrt(latch_v2)/gain
    let total_uv = sqrt(stage_uv^2 + reset_uv^2 + latch_uv^2)
    echo code $code: gain $&gain, integration $&t_int s, stage $&stage_uv uV, reset $&reset_uv uV, latch $&latch_uv uV, total $&total_uv uV
    if total_uv > worst_uv
      let worst_uv = total_uv
    end
    if gain < worst_gain
      let worst_gain = gain
    end
  else
    echo error: a measure failed or a noise source is dead at code $code
    let worst_uv = -1e6
  end
end

if worst_uv > 0 and worst_gain < 1e9
  let noise_uv = worst_uv
  let stage_gain = worst_gain
  print noise_uv stage_gain
else
  quit 1
end
.endc
