# Sugtar

Sugtar is a 10-bit, 2 MS/s differential SAR ADC hard macro on SKY130 for a
duty-cycled sensor hub. It returns a valid first code within 750 ns of enable:
at most seven clocks of wake-up, then one conversion of 16 clocks at 32 MHz. A
threshold-configuring comparator (TCC) resolves the two coarse bits by switching
reference-driven branch pairs beside its input pair, so no MSB capacitors are
needed. A split capacitor DAC with one redundant 128 LSB bit resolves the fine
bits and corrects coarse decisions, and a calibration mode measures the offset
of each of the three comparator thresholds through that redundant overlap.

Every analog block is on transistors at schematic level with estimated wire
loads, and the controller is synthesisable SystemVerilog. The whole converter
calibrates and converts at the three corners, with and without mismatch. The
comparator's noise estimate is still above its budget, the calibration join
between the top plates is still a low-threshold pair, which the specification
does not list (both in `signoff/pending`), and nothing is drawn yet.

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
calibration that EN cuts short keeps the old offsets and drops the request, so
CAL must be raised again.

## 3. Results

The figures below are those of the nominal runs at tt, on the schematics with
estimated wire loads, from `signoff sim signoff/sugtar.toml BENCH --corner
tt_1v80_27c --samples 0` one bench at a time and from the CI run of section
3.1, which runs the same decks. The whole-converter benches (`adc_dc`, `wake`,
`power`, `cal_input`, `powerdown`) run the controller RTL in Icarus through
`d_cosim`, built with CAL_AVG = 1 (one conversion a threshold, since
transients carry no noise). CPU time is the user plus system time of that one
nominal run. Rows with mismatch samples run the same bench once a sample (30
for the threshold, decision and DNL rows, 3 for `conversion_mismatch`); their
statistics come from CI (section 3.1).

| Row | Limit | Figure at tt | Source | CPU at tt |
|---|---|---|---|---|
| conversion_typical (`adc_dc.fit_err_lsb`) | at most 2 LSB | 0.19 LSB | schematic | 193 s |
| first_code_time (`wake.first_code_ns`) | at most 750 ns | 719.1 ns | schematic | 122 s |
| first_code_error (`wake.first_code_err_lsb`) | at most 2 LSB | 1 LSB | schematic | (same run) |
| analog_power (`power.analog_uw`) | at most 60 uW | 50.3 uW (VDDA 41.1, VREF 9.2) over the sine | schematic | 537 s |
| sine_error (`power.sine_err_lsb`, project row) | at most 0.40 LSB | 0.36 LSB | schematic | (same run) |
| calibration_with_input (`cal_input.code_shift_lsb`, project row) | at most 1 LSB | 1 LSB | schematic | 306 s |
| powerdown_current (`powerdown.analog_na`) | at most 1000 nA at ff | 5.1 nA at tt | schematic | 21 s |
| sampler_sfdr (`sampler_sfdr.sfdr_db`) | at least 68 dB | 106.4 dB | schematic | 73 s |
| join_resistance (`sampler_sfdr.join_ohm`, project row) | at most 700 ohm | 204 ohm | schematic | (same run) |
| sampler_stress (project row) | at most 50 mV over the supply | 38.3 mV | schematic | 13 s |
| hold_droop (project row) | at most 0.25 LSB | 0 LSB (below the simulator's resolution) | schematic | 2 s |
| lsb_size (project row) | within 3 % | +0.13 % | schematic | 35 s |
| dac_dnl (project row) | at most 1 LSB, mean + 3 sigma of 30 samples | see section 3.1 | schematic | about 16 s a sample |
| tcc_threshold_low, _mid, _high | within 45 mV, 30 samples | +4.4, +0.1, -4.4 mV without mismatch | schematic | 52 s a sample |
| tcc_decision (project row) | at most 10 ns, 30 samples | 6.56 ns without mismatch | schematic | (same run) |
| tcc_noise (project row) | at most 250 uV | 316 uV, not met (estimate from .noise) | schematic | 7 s |
| tcc_gain_typical, tcc_gain (project rows) | at least 6 at tt, 5 at every corner | 6.20 | schematic | (same run) |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | RTL in Icarus | 1 s |
| enob, model_agreement | at least 9.0 bit, at most 1 LSB | not built | model | |

The same tt runs print these figures too. The comparator costs 1.50 pJ a
decision (33.0 uW at 11 decisions a conversion), and its thresholds move by
1.73 mV for each mV of top-plate common mode at the +/-1/4 thresholds and by
less than 0.01 mV/mV at the middle one (`tcc_threshold`). The sampler's
on-resistance is 103 ohm and its own power 2.7 uW (`sampler_sfdr`). The DAC's
128 LSB move settles to 1/4 LSB in 1.6 ns (`cdac_lsb`). The hold droop reads
zero because the switch model carries almost no drain-source capacitance
when off, so that row will mean more on the extracted cell. In `cal_input` the
calibration during the touch edge put the middle threshold 1 LSB lower than
the zero-input one, and one code moved by that LSB, so that row sits at its
1 LSB limit.

The picture shows one comparator decision at +1 LSB from the `tcc_noise` run
at tt (schematic). X and Y fall together while the latch outputs are held in
reset, the latch fires once they near one NMOS threshold, and RUN then stops
the stage, so X and Y stay near 0.3 V until the clock resets them.

![tcc_noise at tt, one decision](doc/plots/tcc_decision_tt.png)

In the `adc_dc` run at tt (nominal devices, schematics) the converter first
calibrates, converting zero input (CALS joins the top plates) through each
kept threshold. It found the thresholds at -253.4, +0.5 and +253.4 mV. Then it
converts the eight DC inputs of the plan. The table lists its codes with the
ideal code 512 + 1024 vin / VREF.

| Input (V) | Code | Ideal | Quarter of the input | Quarter searched |
|---|---|---|---|---|
| -0.450 | 51 | 51.2 | 0 | 0 |
| -0.255 | 251 | 250.9 | 0 | 0 |
| -0.245 | 261 | 261.1 | 1 | 1 |
| -0.005 | 507 | 506.9 | 1 | 1 |
| +0.005 | 517 | 517.1 | 2 | 2 |
| +0.245 | 763 | 762.9 | 2 | 2 |
| +0.255 | 774 | 773.1 | 3 | 3 |
| +0.450 | 973 | 972.8 | 3 | 3 |

The top-plate common mode 0.5 ns before each of the 11 decisions of every code
conversion stays within 0.43 mV, and the first conversion after wake sits
0.04 mV below the others. The picture shows one conversion of that run: each
decision (dots) is taken after the top plates have settled, and the
comparator's kickback dips the common mode by a few mV while it evaluates.

![adc_dc at tt, one conversion](doc/plots/adc_dc_tt.png)

The `conversion_mismatch` row runs the same bench on three fixed-seed mismatch
samples at tt. The table lists where each sample's calibration put the three
thresholds, and the fit error of its eight codes (CI run of section 3.1).

| Sample | Low (mV) | Middle (mV) | High (mV) | Fit error (LSB) |
|---|---|---|---|---|
| 1 | -253.4 | +0.5 | +256.3 | 0.72 |
| 2 | -255.4 | -1.5 | +254.4 | 0.68 |
| 3 | -251.5 | +0.5 | +254.4 | 0.59 |

### 3.1 All three corners

`.ci/run` on a clean clone of commit d2fcfb8 with an empty HOME took 1840 s
of wall time on 8 cores (`make test`: build, pytest and `signoff run
signoff/sugtar.toml` at the three corners, with 30 mismatch samples at each
corner for the threshold and decision rows, 30 at tt for `dac_dnl` and 3 at tt
for `conversion_mismatch`), with `make crossings` running two jobs beside it
for its first 20 minutes. It ended in SIGNOFF OPEN, with only pending rows
failing. The same run on a clean clone of commit 5b7a097, which changed only
documents and a pending reason, took 1476 s with nothing beside it and ended
in SIGNOFF OPEN. The table lists the worst
figure of each row over its corners and samples, from that run (schematics).

| Row | Worst figure | Corner | Range over the runs | Verdict |
|---|---|---|---|---|
| sampler_sfdr | 105.6 dB | ss_1v62_m40c | 105.6 to 107.2 | met |
| tcc_threshold_low | 20.21 mV | ss_1v62_m40c, 3 sigma of 30 samples | -7.289 to 20.21 | met |
| tcc_threshold_mid | 11.19 mV | ss_1v62_m40c, 3 sigma of 30 samples | -9.344 to 11.19 | met |
| tcc_threshold_high | -20.11 mV | ss_1v62_m40c, 3 sigma of 30 samples | -20.11 to 10.4 | met |
| first_code_time | 719.1 ns | ss_1v62_m40c | 719.1 to 719.1 | met |
| first_code_error | 1 LSB | tt_1v80_27c | 0 to 1 | met |
| analog_power | 50.29 uW | tt_1v80_27c |  | met |
| powerdown_current | 503.3 nA | ff_1v98_85c |  | met |
| conversion_typical | 0.1887 LSB | tt_1v80_27c |  | met |
| conversion | 0.9157 LSB | ss_1v62_m40c | 0.1887 to 0.9157 | met |
| logic_bench | 0  | tt_1v80_27c |  | met |
| logic_reset | 0  | tt_1v80_27c |  | met |
| hold_droop | 0.0001024 LSB | ff_1v98_85c | 0 to 0.0001024 | met |
| lsb_size | 0.2705 % | ss_1v62_m40c | -0.06328 to 0.2706 | met |
| tcc_noise | 316.4 uV | tt_1v80_27c | 313 to 316.4 | not met (pending) |
| tcc_gain_typical | 6.198  | tt_1v80_27c |  | met |
| tcc_gain | 5.547  | ss_1v62_m40c | 5.547 to 8.285 | met |
| tcc_decision | 9.012 ns | ss_1v62_m40c sample 3 | 5.931 to 9.011 | met |
| dac_dnl | 0.1024 LSB | tt_1v80_27c, 3 sigma of 30 samples | -0.01475 to 0.1024 | met |
| join_resistance | 611.9 ohm | ss_1v62_m40c | 92.42 to 612 | met |
| sampler_stress | 46.12 mV | ss_1v62_m40c | 38.34 to 46.12 | met |
| sine_error | 0.3618 LSB | ff_1v98_85c | 0.3256 to 0.3618 | met |
| calibration_with_input | 1 LSB | tt_1v80_27c | 0 to 1 | met |
| conversion_mismatch | 0.7154 LSB | tt_1v80_27c sample 1 | 0.5871 to 0.7154 | met |

The block benches were also run once at the crossings of the ranges (ff at
1.62 V and 85 C, ff at 1.98 V and -40 C, ss at 1.98 V and 85 C, and the
passives against the transistors) by `make crossings`, outside CI. Their
figures are in `doc/crossings.rst`. Every row met there except `tcc_noise`
(291 to 350 uV, listed as pending).

Rows not met or not built yet, and parts of the specification still to build
(layouts, the model, the controller's flow, planted faults, the datasheet), are
listed with their reasons in `signoff/pending`.

## 4. Building and testing

Two commands do the whole set-up and run on a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the controller and the generated DAC netlist, then runs the whole converter at the typical corner (`adc_dc`) and prints its codes and figures |
| `make test` | what CI runs: the build, the pytest tests of every measurement, and `signoff run` on each configuration in `signoff/` |
| `make crossings` | runs the block benches once at the crossing corners of `scripts/crossings.toml` and writes `doc/crossings.rst` (outside CI, about 25 CPU minutes) |

`make` takes `CORNER=ss_1v62_m40c` or `CORNER=ff_1v98_85c` for the other
corners. `.ci/run` installs the Python packages that the tests use and calls
`make test`.

The project needs these tools on the path: `signoff` (the sign-off command,
required), ngspice 45 with XSPICE `d_cosim`, Icarus Verilog, Yosys with
`read_slang`, Python 3 with NumPy and pytest, and the SKY130 PDK under
`$PDK_ROOT`. Matplotlib draws the plots in `doc/plots` (`scripts/plot_adc_dc.py` and
`scripts/plot_tcc_decision.py`, run with the repository on `PYTHONPATH`)
and is not needed by CI.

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
| `benches/` | plain ngspice decks, one per row; `include/converter.sp` holds the core, the controller co-simulation and the bench sources |
| `sugtar/measure/` | the post scripts that turn waveforms into figures |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests, the controller testbench and the test inputs in `tests/cases/` |
| `scripts/` | the crossings run (`crossings.py`, `crossings.toml`) and the plot scripts |
| `doc/` | design notes, design review table, crossings figures and plots |
