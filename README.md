# Sugtar

Sugtar is a 10-bit, 2 MS/s differential SAR ADC hard macro on SKY130 for a
duty-cycled sensor hub. It returns a valid first code within 750 ns of enable:
at most seven clocks of wake-up, then one conversion of 16 clocks at 32 MHz. A
threshold-configuring comparator (TCC) resolves the two coarse bits by switching
reference-driven branch pairs beside its input pair, so no MSB capacitors are
needed. A split capacitor DAC with one redundant 128 LSB bit resolves the fine
bits and corrects coarse decisions, and a calibration mode measures the offset
of each of the three comparator thresholds through that redundant overlap.

Every analog block is on transistors, and the controller is synthesisable
SystemVerilog. The sampler, the TCC stage and the TCC latch are drawn by
klayout.db scripts, pass the kit's DRC decks and LVS, and stand in every bench
as their extracted netlists (capacitance only). The DAC, the reference and the
clock gate are still schematics with estimated route loads. The whole converter
calibrates and converts at the three corners, with and without mismatch. A
behavioural model takes its parameters from block runs at each corner and
mismatch sample and gives the ENOB, the controller goes through the stock
OpenROAD flow, and four planted faults are caught in every CI run. The
datasheet is [`doc/datasheet.rst`](doc/datasheet.rst). The comparator's noise
estimate is still above its budget, although the model's ENOB now meets
9.0 bit in all 30 samples, with 0.04 bit to spare in the worst. The model
agrees with the transistors to 2 LSB where 1 LSB is asked, control nodes of
the sampler pass the supply by up to 44 mV where the specification allows
none, and the calibration join between the top plates is still a
low-threshold pair, which the specification does not list (all in
`signoff/pending`).

## 1. Block diagram

The analog core is the sampler, the capacitor DAC on the top plates, the TCC
stage and latch, the low-threshold reference and the comparator clock gate.
The controller is logic on sky130_fd_sc_hd.

```
 VINP --1k--+                TOPP  +----------------+  X, Y  +-----------+  CMP
            | sampler  +---------->| tcc_stage      |------->| tcc_latch |------+
 VINN --1k--+ (constant  TOPN      | input pair and |        | latch and |      |
              VGS boot) --------->| branch pairs   |        | SR hold   |      v
               ^   ^   ^           | 10, 5, 5       |        +-----------+  +-------------+
           TRK |   |   | PD        +----------------+              ^ CKC  | sugtar_ctrl |
          CALS     |                  ^ VRH = VREF, VRL            |      | (SV, hd)    |
                   |   cdac on TOPP/TOPN (1024 LSB a side)      clkgen    +-------------+
                   +--- DUP/DDN[8:0], THR[2:0], TRK, CALS, PD, CMPEN from the controller
 CLK (32 MHz) -> clkgen and controller; CODE[9:0], DONE, BUSY, CAL_ERR out
```

## 2. Pins

The macro has the following pins.

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | in | differential input, 1 Vpp full scale at 0.9 V common mode |
| VREF | in | 1.0 V reference, decoupled on chip |
| CLK | in | 32 MHz clock |
| RST_N | in | asynchronous reset, clears the calibration |
| EN | in | enable; low powers the core down |
| CAL | in | a rising edge requests calibration at the next conversion boundary |
| CODE[9:0] | out | calibrated code, valid while DONE is high |
| DONE | out | one clock high per finished conversion |
| BUSY | out | high during calibration |
| CAL_ERR | out | adjacent threshold offsets differ by more than 112 LSB |
| VDDA, VSSA | supply | 1.62 to 1.98 V |

EN must stay high until BUSY falls for a calibration to complete. A
calibration that EN cuts short keeps the offsets of the thresholds that it
finished and the old offsets of the others, leaves CAL_ERR unchanged and drops
the request, so CAL must be raised again.

## 3. Results

The figures below come from one CI run, `.ci/run` on a clean clone of commit
7ff73af with an empty HOME (`make test`: build, pytest and `signoff run` on
the four configurations in `signoff/`). In every bench the sampler, the TCC
stage and the TCC latch are their extracted netlists (Magic, capacitance
only), and the DAC, the reference generator and the clock gate are schematics
with the estimated route loads of `analog/sugtar_core.sp`. The
whole-converter benches (`adc_dc`, `wake`, `power`, `cal_input`, `powerdown`
and the transistor half of `model_agree`) run the controller RTL in Icarus
through `d_cosim`, built with CAL_AVG = 1 (one conversion a threshold, since
transients carry no noise). The model rows come from the behavioural model,
whose parameters its own benches take from block runs at the same corner and
sample. CPU time is the wall time of the tt run inside that CI run, which
shared the 8 cores with the other runs. The datasheet,
[`doc/datasheet.rst`](doc/datasheet.rst), lists every figure at each corner,
in tables that `scripts/datasheet_tables.py` typed out from a CI run whose
commit it names.

| Row | Limit | Figure at tt | Source | CPU at tt |
|---|---|---|---|---|
| conversion_typical (`adc_dc.fit_err_lsb`) | at most 2 LSB | 0.50 LSB | extracted blocks | 650 s |
| first_code_time (`wake.first_code_ns`) | at most 750 ns | 719.1 ns | extracted blocks | 420 s |
| first_code_error (`wake.first_code_err_lsb`) | at most 2 LSB | 0 LSB | extracted blocks | (same run) |
| analog_power (`power.analog_uw`) | at most 60 uW | 57.9 uW over the sine. These figures are the analog core's. The controller, which also runs from VDDA, is not included, and its power has not been characterised. | extracted blocks | 1068 s |
| sine_error (`power.sine_err_lsb`, project row) | at most 0.40 LSB | 0.33 LSB | extracted blocks | (same run) |
| calibration_with_input (`cal_input.offset_shift_lsb`, project row) | at most 1 LSB | 0 LSB | extracted blocks | 413 s |
| sampler_sfdr (`sampler_sfdr.sfdr_db`) | at least 68 dB | 106.0 dB. The sampler_sfdr bench loads each top plate with about 10.2 pF of MIM capacitors in place of the DAC and the comparator, so this is the sampler's SFDR into a linear load. | extracted blocks | 306 s |
| join_resistance (`sampler_sfdr.join_ohm`, project row) | at most 700 ohm | 204 ohm | extracted blocks | (same run) |
| sampler_stress (project row) | at most 0 mV over the supply | 40.1 mV, not met | extracted blocks | 19 s |
| hold_droop (project row) | at most 0.25 LSB | 0.128 LSB | extracted blocks | 2 s |
| lsb_size (project row) | within 3 % | +0.003 % | extracted blocks | 54 s |
| tcc_noise (project row) | at most 250 uV | 332 uV, not met (estimate from .noise) | extracted blocks | 18 s |
| tcc_gain_typical, tcc_gain (project rows) | at least 6 at tt, 5 at every corner | 6.15 | extracted blocks | (same run) |
| enob (`model_enob.enob_bits`) | at least 9.0 bit, every sample | 9.09 bit, least of 10 samples | model | 77 to 111 s a sample |
| model_agreement (`model_agree.raw_code_diff_lsb`) | at most 1 LSB | 1 LSB (not met at ss and ff) | model against extracted blocks | 541 s |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | RTL in Icarus | 1 s |
| flow rows (`flow.*`) | no violation, no negative slack | 0 violations; slack 0.634 / 0.704 ns (setup / hold, slow), 2.643 / 0.225 ns (fast) | routed controller | 286 s |

The threshold, decision and DNL rows run only with mismatch samples, and
`powerdown_current` only at ff; section 3.1 has their figures. The same tt runs
print these figures too. The comparator costs 1.65 pJ a decision (36.4 uW at
11 decisions a conversion, `tcc_noise`). The sampler's on-resistance is 107 ohm
and its own power 4.2 uW (`sampler_sfdr`). The DAC's 128 LSB move settles to
1/4 LSB in 1.6 ns (`cdac_lsb`). The hold droop of 0.13 LSB is the input's
feedthrough over the drawn wiring, where the schematic read zero.

The picture shows one comparator decision at +1 LSB from a `tcc_noise` run
at tt on the schematics, before drawing. X and Y fall together while the latch
outputs are held in reset, the latch fires once they near one NMOS threshold,
and RUN then stops the stage, so X and Y stay near 0.3 V until the clock
resets them.

![tcc_noise at tt, one decision](doc/plots/tcc_decision_tt.png)

In the `adc_dc` run at tt the converter first calibrates, converting zero input
(CALS joins the top plates) through each kept threshold. It found the
thresholds at -263.2, -3.4 and +254.4 mV. Then it converts the eight DC inputs
of the plan. The table lists its codes with the ideal code 512 + 1024 vin /
VREF.

| Input (V) | Code | Ideal | Quarter of the input | Quarter searched |
|---|---|---|---|---|
| -0.450 | 49 | 51.2 | 0 | 0 |
| -0.255 | 250 | 250.9 | 0 | 1 |
| -0.245 | 260 | 261.1 | 1 | 1 |
| -0.005 | 508 | 506.9 | 1 | 2 |
| +0.005 | 518 | 517.1 | 2 | 2 |
| +0.245 | 765 | 762.9 | 2 | 2 |
| +0.255 | 776 | 773.1 | 3 | 3 |
| +0.450 | 976 | 972.8 | 3 | 3 |

Two inputs near a quarter boundary were searched in the neighbouring quarter
and corrected through the redundant bit. The picture shows one conversion of
an earlier run on the schematics (commit d2fcfb8): each decision (dots) is
taken after the top plates have settled, and the comparator's kickback dips the
common mode by a few mV while it evaluates.

![adc_dc at tt, one conversion](doc/plots/adc_dc_tt.png)

The `conversion_mismatch` row runs the same bench on three fixed-seed mismatch
samples at tt. The table lists where each sample's calibration put the three
thresholds, and the fit error of its eight codes.

| Sample | Low (mV) | Middle (mV) | High (mV) | Fit error (LSB) |
|---|---|---|---|---|
| 1 | -264.2 | -5.4 | +252.4 | 0.76 |
| 2 | -261.2 | +3.4 | +263.2 | 0.57 |
| 3 | -260.3 | -0.5 | +259.3 | 0.63 |

### 3.1 All three corners

That CI run took 2709 s of wall time on 8 cores and ended in SIGNOFF OPEN for
`signoff/sugtar.toml`, with only pending rows failing, and in SIGNOFF PASS for
the three block configurations. The CI run of commit 6748d2d, before the
sampler's n-well tie was widened, took 1639 s. The controller's flow, which
the sampler does not touch, took 286 s against 220 s there (30 % more), and
`sampler_sfdr` at tt, run alone, took 162 s before the change and 173 s after
it (6 % more). The rest of the difference was not measured. Each run ran
30 mismatch samples at each corner for the threshold and decision rows, 10 at
each corner for the model's ENOB, 30 at tt for `dac_dnl` and 3 at tt for
`conversion_mismatch`. The table lists the
worst figure of each row over its corners and samples. Every figure comes from
the extracted sampler, stage and latch with the other blocks on their
schematics, except the logic rows (RTL in Icarus), the flow rows (the routed
controller) and the ENOB row (the model).

| Row | Worst figure | Corner | Range over the runs | Verdict |
|---|---|---|---|---|
| sampler_sfdr | 100.9 dB | ss_1v62_m40c | 100.9 to 106.0 | met |
| tcc_threshold_low | -14.53 mV | ff_1v98_85c, 3 sigma of 30 samples | -14.53 to 12.76 | met |
| tcc_threshold_mid | -11.41 mV | ss_1v62_m40c, 3 sigma of 30 samples | -11.41 to 6.92 | met |
| tcc_threshold_high | -17.97 mV | ss_1v62_m40c, 3 sigma of 30 samples | -17.97 to 7.20 | met |
| first_code_time | 719.1 ns | ss_1v62_m40c | 719.06 to 719.09 | met |
| first_code_error | 0 LSB | every corner | 0 | met |
| analog_power | 57.87 uW | tt_1v80_27c |  | met |
| powerdown_current | 571.5 nA | ff_1v98_85c |  | met |
| enob | 9.04 bit | ff_1v98_85c sample 10 | 9.04 to 9.34 | met |
| conversion_typical | 0.50 LSB | tt_1v80_27c |  | met |
| conversion | 0.95 LSB | ss_1v62_m40c | 0.49 to 0.95 | met |
| model_agreement | 2 LSB | ss_1v62_m40c and ff_1v98_85c | 1 to 2 | not met (pending) |
| logic_bench | 0 | tt_1v80_27c |  | met |
| logic_reset | 0 | tt_1v80_27c |  | met |
| flow_violations | 0 | the flow |  | met |
| flow_setup_slow, flow_hold_slow | 0.634, 0.704 ns | the flow's slow corner |  | met |
| flow_setup_fast, flow_hold_fast | 2.643, 0.225 ns | the flow's fast corner |  | met |
| sine_error | 0.351 LSB | ss_1v62_m40c | 0.245 to 0.351 | met |
| calibration_with_input | 1 LSB | ss_1v62_m40c | 0 to 1 | met |
| conversion_mismatch | 0.76 LSB | tt_1v80_27c sample 1 | 0.57 to 0.76 | met |
| hold_droop | 0.145 LSB | ff_1v98_85c | 0.115 to 0.145 | met |
| lsb_size | -0.226 % | ff_1v98_85c | -0.226 to 0.175 | met |
| tcc_noise | 340.8 uV | ss_1v62_m40c | 314.1 to 340.8 | not met (pending) |
| tcc_gain_typical | 6.15 | tt_1v80_27c |  | met |
| tcc_gain | 5.63 | ss_1v62_m40c | 5.63 to 9.94 | met |
| tcc_decision | 8.87 ns | ss_1v62_m40c sample 3 | 6.20 to 8.87 | met |
| dac_dnl | 0.089 LSB | tt_1v80_27c, 3 sigma of 30 samples | -0.004 to 0.089 | met |
| join_resistance | 622.3 ohm | ss_1v62_m40c | 92.0 to 622.3 | met |
| sampler_stress | 44.3 mV | ff_1v98_85c | 34.6 to 44.3 | not met (pending) |

The ENOB row is met in all 30 samples, with 0.04 bit to spare at ff sample
10. In the CI run of commit 6748d2d, before the sampler's boot n-well tie was
widened, two samples at ss missed it (8.93 and 9.00 bit). The comparator
noise still costs most, and the ENOB of one sample can move by up to 0.25 bit
with the noise draws of its calibration (design note 8.8), so the margin is
thin while `tcc_noise` is over its budget. The model agrees with the
transistors to 1 LSB at tt and 2 LSB at ss and ff. The `sampler_stress` row
asks for 0 mV over the supply, and control nodes of the sampler pass a rail
by up to 44.3 mV at the start of track (design note 4.17).

The block benches were also run once at the crossings of the ranges (ff at
1.62 V and 85 C, ff at 1.98 V and -40 C, ss at 1.98 V and 85 C, and the
passives against the transistors) by `make crossings`, outside CI, on the
schematics before the blocks were drawn (commit d2fcfb8). Their figures are in
`doc/crossings.rst`. Every row met there except `tcc_noise`. The crossings have
not been run again on the extracted blocks.

Rows not met, and parts of the specification not built (the regular-device
join and the sampler's deep n-well junctions), are listed with their reasons
in `signoff/pending`.

### 3.2 Layout

The sampler, the TCC stage and the TCC latch are drawn by one klayout.db script
each in `layout/`, which `make layout` runs into `build/gds/` (the GDS is never
committed). Each block has a configuration of kind analog in `signoff/`, which
runs the kit's KLayout deck and Magic's full rules, LVS by Magic and Netgen,
and one row on that block alone at the three corners, with the other blocks of
its bench on their schematics. The table lists the area and wiring capacitance
that `signoff run` printed for each block in the CI run above (from its
extracted layout), and its row, judged with that block extracted and the others
of its bench on their schematics.

| Block | Area (um2) | Wiring (fF) | Row of its configuration | Worst figure |
|---|---|---|---|---|
| sampler | 3237.1 | 380.1 | sfdr, at least 68 dB | 100.9 dB at ss |
| tcc_stage | 5032.4 | 477.5 | stage_gain, at least 5 | 5.77 at ss |
| tcc_latch | 256.1 | 67.8 | decision, at most 10 ns | 6.46 ns at ss |

The sampler's two sides are mirrored about the axis that holds the shared
control logic and the calibration join. Each switch sits in a deep n-well tied
to its floating boot n-well, with its own isolated p-wells for the switch, the
gate follower and its cascode, and each 14 x 14 um boot capacitor sits beside
its switch. The script reads every device's size and nets from
`analog/sampler.sp` and checks that the mirrored copies match.

![sampler layout](doc/plots/layout_sampler.png)

The TCC stage draws its 72 unit fingers as one 17 x 5 array with dummy rows and
columns around it, the input pair in the outer rows and the branch pairs in the
middle three. The script asserts that the mean position of each of the eight
finger groups lies at the array's centre. The 5-finger groups are placed with a
zero mean that is not point-symmetric. The select switches, the load and the
node capacitors sit beside the array, drawn at the sizes that
`analog/tcc_stage_gen.py` gives the netlist.

![TCC stage layout](doc/plots/layout_tcc_stage.png)

The TCC latch draws its reset pair, both cross-coupled pairs and its input PMOS
in ABBA order, with the logic rows mirrored about its centre line.

![TCC latch layout](doc/plots/layout_tcc_latch.png)

The planted layout fault (`tests/faults/stage_gate_contact.patch`) draws one
input finger of the stage without its gate contact, and the `lvs` check of
`signoff/tcc_stage.toml` catches it in every CI run. Drawing moved the stage's
sizes (design notes 7.12 and 7.14), and the failures met while drawing are
in `doc/design_notes.rst`, section 7. The findings of a review of the drawn
blocks are in `doc/design_review.rst`, section 6. The top level is not drawn:
the routes between the blocks keep their estimates in
`analog/sugtar_core.sp`, and the stage and the latch are extracted apart.

### 3.3 Model

`sugtar/model.py` converts in Python what the converter does on transistors,
one mechanism a class: the sampler's gain, memory and HD2/HD3, kT/C from the
measured top-plate capacitance, every DAC half's capacitance on both sides
(so each move has its own weight and common-mode step), the three thresholds'
errors and their shift with the top plates' common mode, the comparator's
noise from the `.noise` estimate, and the controller's search, correction and
calibration with CAL_AVG = 8. Its two command benches run their block decks
(`benches/model/`) through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` at the
corner and sample that signoff gives them. `model_enob` prints the ENOB of a
4096-point coherent sine of 0.95 Vpp at bin 1983 (968.26 kHz) after a
calibration, with DNL and INL and every parameter it used. `model_agree`
converts the 8 DC inputs on the whole converter, reads the raw codes from the
decisions, and compares them with the model's. `doc/model.rst` describes the
mechanisms, the block runs and the results of the CI run of commit 6748d2d,
including the ENOB with each error term switched off
(`python3 -m sugtar.model_budget`).

In the CI run above the least ENOB of the 10 samples was 9.09 bit at tt,
9.10 bit at ss and 9.04 bit at ff, and the median 9.24, 9.26 and 9.21 bit.
In the run of commit 6748d2d, removing the comparator noise (332 to 344 uV,
estimate) gained 0.8 bit in the worst samples, more than any other term.
The model's raw codes of the 8 DC inputs differ from the transistors' by 1 LSB
at tt and by 2 LSB at ss and ff: the converter's fine decisions place the
quarter thresholds 0.8 to 2.4 mV nearer zero than the model's threshold run
finds them (design note 8.7). The pictures show the spectrum and the
noise-free DNL and INL of mismatch sample 1 at tt.

![model spectrum, tt sample 1](doc/plots/model_spectrum_tt.png)

![model DNL and INL, tt sample 1](doc/plots/model_linearity_tt.png)

### 3.4 Controller flow

`flow/run.sh` takes `rtl/sugtar_ctrl.sv` (CAL_AVG = 8) through the stock
OpenROAD flow of OpenROAD-flow-scripts on sky130_fd_sc_hd at 32 MHz, with the
slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, 100 C) Liberty as the flow's two
corners, then times the routed design one corner at a time with a 5 % derate
and prints the violations and slacks of the flow rows. `flow/constraint.sdc`
sets the port budgets from the analog core's timing: CMP arrives 10 ns after
the falling edge, and the DAC and comparator controls must leave within
3.5 ns of the rising edge so that the DAC settles before the comparator fires.
In the CI run the flow took 220 s on one core and met every flow row (section
3). Its GDS, DEF and reports stay in `build/flow/`.

### 3.5 Planted faults

Four planted faults, each a patch applied to a copy of the project, check that
the benches catch a designer's slip. The table lists them and the check that
caught each in the CI run above.

| Fault | Slip | Caught by |
|---|---|---|
| `redundant_bit_sign` | the correction adds the redundant bit with the sign of its DAC move instead of its decision | `logic_bench` (23 failures of the controller testbench) |
| `dac_fixed_part_units` | the DAC generator counts one half of each bit's switched units, so the fixed part grows by 383 units a side and the model's top-plate capacitance and LSB move | `lsb_size` (-15.9 % at ff against +/-3 %) |
| `dac_logic_pfet_length` | the second control inverter of every DAC bit loses its 0.25 um pfet length | `powerdown_current` (2587 nA at ff against 1000 nA) |
| `stage_gate_contact` | one TCC input finger drawn without its gate contact | `lvs` of `signoff/tcc_stage.toml` |

The controller testbench also checks codes at both ends of the range and the
CAL_ERR bound for each pair of thresholds on its own. It does not catch a
calibration mean that is truncated instead of rounded, or a quarter-LSB bias
in a stored offset (its calibrations carry no noise, so every conversion of a
calibration is the same and the code check allows 1 LSB), nor `>` written for
`>=` at exactly 112 LSB.

## 4. Building and testing

Two commands do the whole set-up and run on a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the controller, the generated netlists and the drawn blocks' GDS, then runs the whole converter at the typical corner (`adc_dc`) and prints its codes and figures |
| `make test` | what CI runs: the build, the pytest tests, and `signoff run` on each configuration in `signoff/` |
| `make layout` | draws the sampler, the TCC stage and the TCC latch into `build/gds/` (their scripts run with `$PYTHON_EXE`, else `python3`) |
| `make plots` | renders the three layouts into `doc/plots/layout_*.png` |
| `make flow` | takes the controller through the stock OpenROAD flow (`flow/run.sh`) and prints its violations and slacks |
| `make datasheet RUN=build/signoff COMMIT=hash` | types out `doc/datasheet_tables.rst` and the datasheet's curves from a finished sign-off run |
| `make cal_drift` | sweeps the thresholds over temperature and supply at tt for the datasheet's calibration rule (outside CI, about 4 CPU minutes) |
| `make crossings` | runs the block benches once at the crossing corners of `scripts/crossings.toml` and writes `doc/crossings.rst` (outside CI, about 25 CPU minutes) |

`make` takes `CORNER=ss_1v62_m40c` or `CORNER=ff_1v98_85c` for the other
corners. `.ci/run` installs the Python packages that the tests use and calls
`make test`.

The project needs these tools on the path: `signoff` (the sign-off command,
required), ngspice 45 with XSPICE `d_cosim`, Icarus Verilog, Yosys with
`read_slang`, Magic and Netgen (which `signoff` runs for extraction and LVS),
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (the controller's
flow), Python 3 with NumPy and pytest, KLayout's Python module (`klayout.db`,
and `klayout.lay` for the pictures), and the SKY130 PDK under `$PDK_ROOT`.
Matplotlib draws the plots in `doc/plots` (`scripts/plot_adc_dc.py`,
`scripts/plot_tcc_decision.py`, `scripts/datasheet_plots.py` and
`sugtar/model_plots.py`, run with the repository on `PYTHONPATH`) and is not
needed by CI.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the pending list,
`signoff/pending`, which CI prints. That list holds every row not met yet and
every part of the specification not built yet.

## 5. Layout of the repository

The repository holds the following folders.

| Folder | Content |
|---|---|
| `analog/` | one SPICE subcircuit per block, hand-written except `cdac.sp` and `tcc_stage.sp`, which `cdac_gen.py` and `tcc_stage_gen.py` type out |
| `rtl/` | the controller, `sugtar_ctrl.sv` |
| `benches/` | plain ngspice decks, one per row; `include/converter.sp` holds the core, the controller co-simulation and the bench sources; `model/` holds the block decks of the model's benches |
| `sugtar/` | the behavioural model (`model.py`), its block runs (`blocks.py`, `spice.py`), its benches (`model_enob.py`, `model_agree.py`), the budget and plot scripts |
| `sugtar/measure/` | the post scripts that turn waveforms into figures |
| `flow/` | the controller's OpenROAD flow: settings, constraints, the run script and its timing report |
| `layout/` | one klayout.db script per drawn block (`sampler.py`, `tcc_stage.py`, `tcc_latch.py`), the kit's layers and rule values (`sky130.py`) and the picture renderer (`png.py`) |
| `signoff/` | the converter's configuration (`sugtar.toml`), one configuration of kind analog per drawn block, the locked limits and the pending list |
| `tests/` | pytest tests, the controller testbench, the test inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `scripts/` | the crossings run (`crossings.py`, `crossings.toml`), the datasheet's table, curve and drift scripts, and the plot scripts |
| `doc/` | the datasheet (`datasheet.rst` with its generated tables), the model's description (`model.rst`), design notes, design review table, crossings figures and plots |
