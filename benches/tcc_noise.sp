tcc_noise : TCC input-referred noise estimate, stage gain and energy a decision
* ==============================================================================
* tcc_noise.sp : TCC noise estimate, gain and energy
* ==============================================================================

* ngspice has no periodic noise analysis and its devices are silent in transient, so
* the noise is an estimate. The stage's current noise comes from .noise at the
* integration operating point, weighted by the integrator's sinc window. The reset
* kT/C on X/Y and on the latch outputs comes from .noise in the reset state. Both
* are referred to the input through the gain that the transient measures at the
* instant the latch fires, taken as the moment one latch output has risen 10 % of
* VDDA.

.include ../analog/tcc_stage.sp
.include ../analog/tcc_latch.sp

.param vdd=1.8 vref=1.0 vcm=0.9
.param ckc_dc=0 bias_xy=1.45 thr2_dc={vdd} thr1_dc=0 thr0_dc=0
.csparam vdd_val={vdd}
.csparam vref_val={vref}
.csparam vcm_val={vcm}

.include include/tcc_noise_fixture.sp

.control
set num_threads=1
let bad = -1
let noise_uv = bad
let stage_gain = bad
let energy_pj = bad
let power_uw = bad

* results kept in the const plot across analyses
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

* ---- Energy from VDDA and VREF, three decisions at 1 LSB ---------------------
* One decision's waveforms go to tcc_decision.txt for scripts/plot_tcc_decision.py.
let level = vcm_val + vref_val/2048
alter vinp dc = level
let level = vcm_val - vref_val/2048
alter vinn dc = level
save i(vdda) i(vref) v(x) v(y) v(xlatch.outx) v(xlatch.outy) v(ckc) v(cmp)
tran 20p 94.75n
let charge_vdd = 1
let charge_ref = 1
meas tran charge_vdd integ i(vdda) from=0 to=93.75n
meas tran charge_ref integ i(vref) from=0 to=93.75n
if charge_vdd < 0 and charge_ref < 1
  let energy_pj = -1e12*(vdd_val*charge_vdd + vref_val*charge_ref)/3
  let power_uw = 1e6*energy_pj*1e-12*11/500e-9
else
  echo energy measure failed
end
set wr_singlescale
set wr_vecnames
let outx = v(xlatch.outx)
let outy = v(xlatch.outy)
wrdata tcc_decision.txt x y outx outy ckc cmp
destroy all

* ---- Codes 000 (fine decisions) and 100 (first decision); the worst is kept ----
foreach code 0 4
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
    echo a measure failed or a noise source is dead at code $code
    let worst_uv = -1e6
  end
end

if worst_uv > 0 and worst_gain < 1e9
  let noise_uv = worst_uv
  let stage_gain = worst_gain
end
print noise_uv stage_gain energy_pj power_uw
.endc

.end
