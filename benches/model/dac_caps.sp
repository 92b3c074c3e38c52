* ==============================================================================
* dac_caps.sp : DAC half and top-plate capacitance
* ==============================================================================
* Included by the model decks after the header and the netlist. A 1 MHz current
* into each top plate in turn gives the whole plate, MIM, sampler, comparator
* gates and route estimate together. The model's bench adds the sum of the unit
* capacitors that the simulator built for every half, mismatch included.

.csparam vdd_val={vdd}

* ---- Supplies and reference ----------------------------------------------------
VDDA   vdda     0  {vdd}
VREFIN vref_src 0  {vref}
RREF   vref_src vref 20

* ---- Hold state ------------------------------------------------------------------
* The sampler holds, every DAC control is low and the comparator is in reset, the
* state in which the DAC moves. The 100 Mohm leaks only set the floating top
* plates' operating point at VCM.
VCTL   ctl 0 0
RTRK   ctl trk  200
RCAL   ctl cals 200
RPD    ctl pd   200
RCKC   ctl ckc  200
RTHR2  ctl thr2 200
RTHR1  ctl thr1 200
RTHR0  ctl thr0 200
VCM    vcm_src  0 {vcm}
RINP   vcm_src  inp  1k
RINN   vcm_src  inn  1k
RLKP   vcm_src  topp 100meg
RLKN   vcm_src  topn 100meg
VRLDC  vrl_dc   0 {0.8*vref}
RRLDC  vrl_dc   vrl 100meg
XCRL   vrl 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---- Top plates ----------------------------------------------------------------------
XSAMP  inp inn topp topn trk cals pd vdda 0 sampler
XDAC   topp topn ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl
+      vref vdda 0 cdac
XSTAGE topp topn vref vrl thr2 thr1 thr0 ckc run x y vdda 0 tcc_stage
XLATCH x y cmp cmpb run vdda 0 tcc_latch
* route estimates of sugtar_core
CWTP   topp 0 10f
CWTN   topn 0 10f
CWX    x    0 2f
CWY    y    0 2f
CWRUN  run  0 2f
IACP   0 topp dc 0 ac 1
IACN   0 topn dc 0 ac 0

.control
set num_threads=1
op

* ---- Whole top plates ------------------------------------------------------------
ac lin 1 1meg 1meg
let top_p_ff = 1e15*imag(1/v(topp))/(2*pi*1e6)
set first = $curplot
alter @iacp[acmag] = 0
alter @iacn[acmag] = 1
ac lin 1 1meg 1meg
let top_n_ff = 1e15*imag(1/v(topn))/(2*pi*1e6)
let top_p_ff = {$first}.top_p_ff
print top_p_ff top_n_ff
.endc
