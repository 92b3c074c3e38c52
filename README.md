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

RESULTS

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
