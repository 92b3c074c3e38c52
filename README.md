# Sugtar

Sugtar is a 10-bit, 2 MS/s differential SAR ADC hard macro on SKY130 for a
duty-cycled sensor hub. It returns a valid first code within 750 ns of enable:
at most seven clocks of wake-up, then one conversion of 16 clocks at 32 MHz. A
threshold-configuring comparator (TCC) resolves the two coarse bits by switching
reference-driven branch pairs beside its input pair, so no MSB capacitors are
needed. A split capacitor DAC with one redundant 128 LSB bit resolves the fine
bits and corrects coarse decisions, and a calibration mode measures the offset
of each of the three comparator thresholds through that redundant overlap.

The macro is at its first cut: every analog block is on transistors at
schematic level, the controller is synthesisable SystemVerilog, and the whole
converter converts at the typical corner. Nothing is drawn yet.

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

The figures below come from `signoff sim signoff/sugtar.toml BENCH --corner
tt_1v80_27c`, one bench at a time on the schematics with estimated wire loads.
The whole-converter benches (`adc_dc`, `wake`, `power`, `powerdown`) run the
controller RTL in Icarus through `d_cosim`, built with CAL_AVG = 1 (one
conversion a threshold, since transients carry no noise). CPU time is user
plus system time of that `signoff sim` command at tt, for all 30 mismatch
samples where a row has them. The slow and fast corners are run by CI.

| Row | Limit | Figure at tt | Source | CPU at tt |
|---|---|---|---|---|
| conversion_typical (`adc_dc.fit_err_lsb`) | at most 2 LSB | 0.39 LSB | schematic | 133 s |
| first_code_time (`wake.first_code_ns`) | at most 750 ns | 719.1 ns | schematic | 93 s |
| first_code_error (`wake.first_code_err_lsb`) | at most 2 LSB | 0 LSB | schematic | (same run) |
| analog_power (`power.analog_uw`) | at most 60 uW | 50.9 uW (VDDA 41.7, VREF 9.2) | schematic | 869 s |
| powerdown_current (`powerdown.analog_na`) | at most 1000 nA at ff | 4.7 nA at tt | schematic | 14 s |
| sampler_sfdr (`sampler_sfdr.sfdr_db`) | at least 68 dB | 109.4 dB | schematic | 37 s |
| tcc_threshold_low, _mid, _high | within 45 mV, mean and 3 sigma of 30 samples | +4.4, +0.1, -4.4 mV without mismatch | schematic | 50 s |
| tcc_noise (project row) | at most 250 uV | 319 uV, not met (estimate from .noise) | schematic | 7 s |
| hold_droop (project row) | at most 0.25 LSB | 0 LSB (below the simulator's resolution) | schematic | 2 s |
| lsb_size (project row) | within 3 % | +0.19 % | schematic | 25 s |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | RTL in Icarus | 1 s |
| enob, model_agreement | at least 9.0 bit, at most 1 LSB | not built | model | |

The same tt runs on the schematics print these figures too. In
`tcc_threshold` the comparator decides in 6.7 ns at 1 LSB, and in `tcc_noise`
it costs 1.58 pJ a decision (34.8 uW at 2 MS/s) with a worst stage gain of
6.21. With 30 mismatch samples at ss_1v62_m40c, `tcc_threshold` gives
+18.4, +9.5 and -19.6 mV and decides in at most 8.8 ns.
In `sampler_sfdr` the sampler's on-resistance is 102 ohm and its power 0.9 uW.
In `cdac_lsb` the DAC's 128 LSB move settles to 1/4 LSB in 1.5 ns. The hold droop reads zero because the switch model carries almost
no drain-source capacitance when off, so that row will mean more on the
extracted cell.

In the same tt run of `adc_dc` (schematics), the converter first calibrates, which converts zero input (CALS shorts the top
plates) through each kept threshold. The calibration found the comparator's
thresholds at -266.5, +1.0 and +264.7 mV. Then it converts the eight DC inputs
of the plan. The table lists its codes with the ideal code 512 + 1024 vin / VREF.

| Input (V) | Code | Ideal | Quarter of the input | Quarter searched |
|---|---|---|---|---|
| -0.450 | 52 | 51.2 | 0 | 0 |
| -0.255 | 251 | 250.9 | 0 | 1 |
| -0.245 | 261 | 261.1 | 1 | 1 |
| -0.005 | 506 | 506.9 | 1 | 1 |
| +0.005 | 517 | 517.1 | 2 | 2 |
| +0.245 | 762 | 762.9 | 2 | 2 |
| +0.255 | 772 | 773.1 | 3 | 2 |
| +0.450 | 971 | 972.8 | 3 | 3 |

The inputs -0.255 V and +0.255 V took the neighbouring quarter in the coarse
steps and still gave the right code through the redundant bit. The top-plate
common mode 0.5 ns before each of the 11 decisions of every code conversion
stays within 0.52 mV. The picture shows the conversion of -0.255 V: each
decision (dots) is taken after the top plates have settled. The comparator's
kickback dips the common mode by about 6 mV while it evaluates and the dip
recovers in reset, before the next decision.

![adc_dc at tt, one conversion](doc/plots/adc_dc_tt.png)

### 3.1 All three corners

`.ci/run` on a clean clone of this tree took 494 s of wall time on 8 cores
(`make test`: build, pytest and `signoff run signoff/sugtar.toml` at the three
corners, the threshold rows with 30 mismatch samples at each). It ended in
SIGNOFF OPEN, with only pending rows failing. The worst figure of each row over
the corners, from that run, is in the table below (schematics).

| Row | Worst figure | Corner |
|---|---|---|
| conversion (`adc_dc.fit_err_lsb`) | 0.64 LSB | ff_1v98_85c |
| first_code_time | 719.1 ns | ss_1v62_m40c |
| first_code_error | 1 LSB | ff_1v98_85c |
| powerdown_current | 374.6 nA | ff_1v98_85c |
| sampler_sfdr | 103.0 dB | ss_1v62_m40c |
| tcc_threshold_low, _mid, _high | -26.0, -13.9, +27.5 mV | ff, ss, ff |
| hold_droop | 0.0002 LSB | ff_1v98_85c |
| lsb_size | +0.44 % | ss_1v62_m40c |

The TCC row of this table predates the regenerative load and the present unit
fingers. For the present comparator the 30-sample `tcc_threshold` run at
ss_1v62_m40c is given above, and `powerdown` at ff_1v98_85c gives 504.4 nA
(schematic). The other corners of the TCC rows have not been rerun with
mismatch.

Rows not met or not built yet, and parts of the specification still to build
(layouts, the model, the controller's flow, planted faults, the datasheet), are
listed with their reasons in `signoff/pending`.

## 4. Building and testing

Two commands do the whole set-up and run on a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the controller and the generated DAC netlist, then runs the whole converter at the typical corner (`adc_dc`) and prints its codes and figures |
| `make test` | what CI runs: the build, the pytest tests of every measurement, and `signoff run` on each configuration in `signoff/` |

`make` takes `CORNER=ss_1v62_m40c` or `CORNER=ff_1v98_85c` for the other
corners. `.ci/run` installs the Python packages that the tests use and calls
`make test`.

The project needs these tools on the path: `signoff` (the sign-off command,
required), ngspice 45 with XSPICE `d_cosim`, Icarus Verilog, Yosys with
`read_slang`, Python 3 with NumPy and pytest, and the SKY130 PDK under
`$PDK_ROOT`. Matplotlib draws the plot in `doc/plots` (`scripts/plot_adc_dc.py`)
and is not needed by CI.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the pending list,
`signoff/pending`, which CI prints. That list holds every row not met yet and
every part of the specification not built yet.

## 5. Layout of the repository

The repository holds the following folders.

| Folder | Content |
|---|---|
| `analog/` | one hand-written SPICE subcircuit per block; `cdac.sp` is typed out by `cdac_gen.py` |
| `rtl/` | the controller, `sugtar_ctrl.sv` |
| `benches/` | plain ngspice decks, one per row; `include/converter.sp` holds the core, the controller co-simulation and the bench sources |
| `sugtar/measure/` | the post scripts that turn waveforms into figures |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests, the controller testbench and the test inputs in `tests/cases/` |
| `doc/` | design notes, design review table and plots |
