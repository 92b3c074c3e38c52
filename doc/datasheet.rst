================
Sugtar datasheet
================

1. Description
==============

Sugtar is a 10-bit, 2 MS/s differential SAR ADC hard macro on SKY130 for a
duty-cycled sensor hub. The hub enables it in short bursts, and it returns a
valid first code within 750 ns of EN rising. A conversion takes 16 clocks of
a 32 MHz clock.

The two coarse bits are resolved by a threshold-configuring comparator (TCC).
Beside its input pair, the TCC switches in branch pairs driven from the
reference, so each of its thresholds at -1/4, 0 and +1/4 of full scale is a
width ratio times VREF and no MSB capacitors are needed. The TCC keeps the
quarter threshold that it chose while a split capacitor DAC resolves the fine
bits. The DAC carries one redundant bit of 128 LSB, which corrects a coarse
decision taken on the wrong side of a quarter boundary. A calibration measures
the offset of each threshold through that redundant overlap, and the
controller subtracts the offset of the kept threshold from every code.

The macro has the following features:

- differential input of 1 Vpp full scale at 0.9 V common mode, sampled by a
  pair of constant-VGS bootstrapped NMOS switches
- 10-bit code every 16 clocks, with a DONE pulse of one clock
- wake-up from power-down to the first code in at most 23 clocks of CLK
- calibration of the three comparator thresholds on request, with the
  offsets kept through power-down
- power-down by EN with CLK running, and no bias current in the core
- supply of 1.62 to 1.98 V over -40 to 85 C, and a 1.0 V reference

The specification sets the limits in the table below, and section 4 lists
the figures against them. The stretch goals gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 45 30 25

   * - Parameter
     - Limit
     - Judged on
   * - ENOB after calibration, worst corner with mismatch
     - at least 9.0 bit (stretch 9.5 bit)
     - model
   * - First valid code after EN rises
     - at most 750 ns
     - transistors
   * - First code against a settled conversion
     - within 2 LSB
     - transistors
   * - Analog supply and reference power at tt, 2 MS/s
     - at most 60 uW
     - transistors
   * - Power-down current at ff, 1.98 V, 85 C
     - at most 1 uA
     - transistors
   * - Sampler SFDR, 968.75 kHz at 0.95 Vpp
     - at least 68 dB (stretch 74 dB)
     - extracted layout
   * - TCC threshold error before calibration, mean and 3 sigma
     - within 45 mV
     - extracted layout

2. Pins
=======

The macro has the pins listed in the table. Logic pins swing between VSSA and
VDDA. Outputs in the CLK domain change just after a rising edge of CLK.

.. list-table::
   :header-rows: 1
   :widths: 14 10 22 54

   * - Pin
     - Direction
     - Domain
     - Function
   * - VINP, VINN
     - in
     - analog
     - Differential input. The ideal code is 512 + 1024 (VINP - VINN) / VREF,
       clipped to 0 and 1023. The common mode must stay at its value during
       the last calibration (section 5.2).
   * - VREF
     - in
     - analog
     - 1.0 V reference for the DAC and the comparator thresholds, decoupled on
       chip by sixteen 20 x 20 um MIM plates.
   * - CLK
     - in
     - clock
     - 32 MHz clock, which may keep running in power-down.
   * - RST_N
     - in
     - asynchronous
     - Reset, active low. Clears the stored offsets and CAL_ERR and powers the
       core down.
   * - EN
     - in
     - asynchronous, two-flop synchroniser
     - Enable. Low powers the core down and aborts a conversion or a
       calibration.
   * - CAL
     - in
     - asynchronous, two-flop synchroniser
     - A rising edge requests a calibration, which starts at the next
       conversion boundary or at the end of wake-up.
   * - CODE[9:0]
     - out
     - CLK
     - Calibrated code. Changes only at the edge that raises DONE and holds
       until the next one.
   * - DONE
     - out
     - CLK
     - High for one clock after each finished conversion.
   * - BUSY
     - out
     - CLK
     - High while a calibration runs.
   * - CAL_ERR
     - out
     - CLK
     - Set at the end of a calibration when adjacent threshold offsets differ
       by more than 112 LSB.
   * - VDDA
     - supply
     - supply
     - Supply, 1.62 to 1.98 V.
   * - VSSA
     - supply
     - supply
     - Ground.

3. Timing
=========

3.1 Conversion
--------------

A conversion takes 16 clocks of 31.25 ns, numbered 0 to 15 from the rising
edge that starts tracking. The controller acts on rising edges. The DAC settles
in the high half of each clock, and the comparator fires on the falling edge
and decides in the low half. Its clock is gated off outside the 11 decisions.
The table lists what happens in each clock.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Clock
     - Action
   * - 0 to 2
     - Track. The bootstrapped switches join VINP and VINN to the DAC top
       plates, and the bottom plates sit at their reset state. The input is
       sampled at the rising edge that ends clock 2.
   * - 3
     - C1, the first coarse decision, at threshold 0. During a calibration
       CALS joins the two top plates for this clock.
   * - 4
     - C2 at the threshold that C1 chose (-1/4 or +1/4 of full scale). The TCC
       keeps this threshold to the end of the conversion.
   * - 5 to 13
     - Fine search. The DAC moves the redundant bit by 128 LSB toward the
       centre of the chosen quarter, then each of the decisions F1 to F8 moves
       the next bit by 128, 64, 32 and so on down to 1 LSB. F9 resolves the
       last half LSB.
   * - 14
     - Correction. The raw code 512 + T + 128 s2 + sum(s_k w_k) + d9/2, with T
       of -256 or +256 LSB, has the kept threshold's offset subtracted and is
       clipped to 0 and 1023.
   * - 15
     - CODE and DONE. Both change at the rising edge that starts clock 15,
       and DONE falls at the edge that ends it, where the next conversion
       starts tracking.

CODE can be read at the rising edge that ends clock 15, while DONE is high,
or at any later edge before the next DONE. With EN held high, conversions
follow each other without a gap, one every 500 ns.

3.2 Wake-up
-----------

EN passes a two-flop synchroniser before the controller acts on it. The
table counts the rising edges of CLK from the first one after EN rises.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Edge
     - Event
   * - 1 and 2
     - EN passes the synchroniser.
   * - 3
     - PD falls. The boot capacitors charge and the core leaves power-down.
   * - 4
     - One idle track of one clock, which refreshes VRL and the boot
       capacitors as a conversion would.
   * - 5
     - One idle comparator clock, which settles the comparator's tail as a
       conversion would.
   * - 6 and 7
     - Wait.
   * - 8
     - Clock 0 of the first conversion.
   * - 23
     - CODE and DONE of the first conversion.

The worst EN phase is a rise just after a rising edge of CLK, which leaves a
whole period before edge 1, so the first code comes 23 periods (718.75 ns)
plus the controller's clock-to-output delay after EN. A rise just before an
edge that the synchroniser still catches saves one period. The ``wake`` bench
converts the same input after EN at both phases, with the boot capacitors
discharged and the offsets stored, and section 4.1 lists both delays. When a
CAL request is pending at wake-up, the first conversions are the calibration's
(section 5), and the first code comes after it.

4. Electrical characteristics
=============================

Every figure in the tables of this section was taken from one sign-off run,
which the next paragraph names. Each table lists a figure at each corner (tt_1v80_27c,
ss_1v62_m40c and ff_1v98_85c) beside its limit, with the bench that printed
it and its source.

.. include:: datasheet_tables.rst
   :start-after: .. begin-provenance
   :end-before: .. end-provenance

The source column names the netlists that the bench ran. "extracted" means
that every block of the bench came from its extracted layout (Magic,
capacitance only). "extracted + schematic" means that the drawn blocks
(sampler, TCC stage, TCC latch) were extracted and the others (DAC, reference
generator, clock gate) were schematics with the estimated route loads of the
core. "model" is the behavioural model, whose parameters come from block runs
at the same corner and sample. Section 4.7 lists the netlists of every bench.
The benches drive VREF through 20 ohm, each input through 1 kohm at 0.9 V
common mode, and CLK with 300 ps edges through 50 ohm. The whole-converter
benches run the controller's RTL in Icarus with CAL_AVG = 1, because
transients carry no noise and one conversion a threshold measures the same
offset as eight.

4.1 Converter
-------------

.. include:: datasheet_tables.rst
   :start-after: .. begin-converter
   :end-before: .. end-converter

The two pictures below are drawn by the model's own plot script
(``sugtar/model_plots.py``) from the ``model_enob`` run of mismatch sample 1
at tt_1v80_27c in the CI run of commit 7ff73af.

.. figure:: plots/model_spectrum_tt.png
   :width: 640

   Output spectrum of the calibrated model at tt_1v80_27c, mismatch sample 1,
   4096 points of a 0.95 Vpp, 968.26 kHz sine (model).

.. figure:: plots/model_linearity_tt.png
   :width: 640

   DNL and INL of the calibrated model at tt_1v80_27c, mismatch sample 1,
   from the noise-free transfer (model).

4.2 Comparator
--------------

The threshold errors are taken before calibration. The noise is an estimate
from .noise, because ngspice has no periodic noise analysis and its devices are
silent in transient. The calibrated thresholds are those that the ``adc_dc``
calibration found, including the systematic part.

.. include:: datasheet_tables.rst
   :start-after: .. begin-comparator
   :end-before: .. end-comparator

.. figure:: plots/datasheet_thresholds.png
   :width: 640

   Error of each threshold before calibration in every mismatch sample of the
   ``tcc_threshold`` runs at each corner, with the bars at the mean and
   3 sigma and the 45 mV limits dashed (extracted stage and latch). The run
   is named in the picture.

4.3 Sampler
-----------

.. include:: datasheet_tables.rst
   :start-after: .. begin-sampler
   :end-before: .. end-sampler

4.4 Capacitor DAC
-----------------

.. include:: datasheet_tables.rst
   :start-after: .. begin-dac
   :end-before: .. end-dac

4.5 Power
---------

The analog power is taken from VDDA and VREF over a 0.95 Vpp sine at 2 MS/s
after a calibration at wake-up. Only the tt figure is judged. These figures
are the analog core's. The controller, which also runs from VDDA, is not
included, and its power has not been characterised.

.. include:: datasheet_tables.rst
   :start-after: .. begin-power
   :end-before: .. end-power

.. figure:: plots/datasheet_power_tt.png
   :width: 640

   Analog power by block at tt_1v80_27c, each bar from the tt run of its
   bench in the sign-off run named in the picture. The comparator is
   ``tcc_noise`` (power_uw, three decisions at 1 LSB scaled to 11 a
   conversion, extracted). The sampler is ``sampler_sfdr`` (power_uw,
   extracted). The DAC is ``cdac_lsb`` (power_uw of the DAC schematic and the
   extracted sampler over one fine search) less the sampler's bar. The
   remainder is ``power`` (analog_uw) less the three bars. It holds the
   reference generator, the clock gate and the difference between the block
   benches' activity and the converter's over the sine.

4.6 Controller
--------------

.. include:: datasheet_tables.rst
   :start-after: .. begin-logic
   :end-before: .. end-logic

4.7 Netlists of each bench
--------------------------

.. include:: datasheet_tables.rst
   :start-after: .. begin-netlists
   :end-before: .. end-netlists

5. Calibration
==============

5.1 Operation
-------------

A calibration measures the offset of each comparator threshold. It runs
CAL_AVG conversions (8 in the product) at each threshold in turn, -1/4, 0 and
+1/4 of full scale, so it takes 24 conversions (12 us). In each of them TRK
falls as usual and CALS joins the two top plates for clock 3, so the DAC holds
zero input. C1 and C2 still run, but their results are replaced by the values
that keep the threshold under test, so zero input lies inside the fine
window. The mean raw code less 512 is stored as that threshold's offset with
two fractional bits. No DONE is given during a calibration, and BUSY is high
from its first conversion to its last.

A rising edge on CAL is held as a request, also while EN is low, and the
calibration starts at the next conversion boundary or at the end of
wake-up. EN must stay high until BUSY falls. A calibration that EN cuts short
keeps the offsets of the thresholds that it finished and the old offsets of
the others, leaves CAL_ERR unchanged and drops the request, so CAL must be
raised again. The offsets hold while EN is low and are cleared to zero only by
RST_N.

At the end of each calibration CAL_ERR is set when the offset at 0 differs
from the offset at -1/4 or at +1/4 by more than 112 LSB, and cleared
otherwise. The fine window reaches 128 LSB beyond each quarter, so beyond this
bound a coarse decision near a quarter boundary may no longer be corrected.
The hub should raise CAL again, and should not use codes while CAL_ERR stays
high.

5.2 When the hub should raise CAL
---------------------------------

Only the two quarter thresholds are kept through a fine search. Their stored
offsets enter every code one for one, so a move of a kept threshold after a
calibration is a code error of the same size, one LSB for each 0.98 mV at a
VREF of 1.0 V. The threshold at 0 decides only the first coarse bit, and the
redundant bit absorbs its drift. The hub should raise CAL:

- after every RST_N and at power-up, since the offsets are zero until the
  first calibration
- whenever the temperature or VDDA has moved since the last calibration by
  more than the step that moves a kept threshold by half an LSB, given below
- whenever the input common mode has moved since the last calibration, since
  each kept threshold moves about 1.85 mV per mV of input common mode

.. include:: datasheet_drift.rst
   :start-after: .. begin-drift-source
   :end-before: .. end-drift-source

.. include:: datasheet_drift.rst
   :start-after: .. begin-drift-temp
   :end-before: .. end-drift-temp

.. include:: datasheet_drift.rst
   :start-after: .. begin-drift-vdd
   :end-before: .. end-drift-vdd

.. include:: datasheet_drift.rst
   :start-after: .. begin-drift-rule
   :end-before: .. end-drift-rule

Each of these two steps is the smallest anywhere in its swept range, and the
thresholds move fastest at the cold end and at the top of the supply range.
The sweeps cover the comparator alone at one corner with nominal devices. VRL
was held at 0.8 VREF by an ideal source, so the move of the reference
generator's VRL with temperature and supply is not included, and the
converter's thresholds move more than these tables show. The two steps are
therefore not a safe interval for a new calibration. A mismatched part, the
other process corners and the converter's other contributions (the DAC and the
top-plate common mode) were not swept either. A hub that can spare the 12 us
should calibrate more often to keep a margin.

6. Power-down
=============

The core is powered down while EN is low and while RST_N is low. EN falling
reaches the controller through its synchroniser, and PD rises at the third
rising edge of CLK after EN falls. A conversion in progress is then aborted
without DONE. A calibration that EN cuts short keeps the offsets of the
thresholds that it finished and the old offsets of the others, leaves CAL_ERR
unchanged and drops the request, so CAL must be raised again.

In power-down the sampler's switches are open and PD discharges their boot
capacitors, the DAC's bottom plates rest at their reset state, and the first
gate of the clock generator is a NOR of CLK and PD with the PD device at the
rail, so a running CLK moves no charge into the core. No block has a bias
current, so only leakage flows. CLK may keep running or stop once PD is high. The stored offsets,
CODE and CAL_ERR hold, and CAL edges are still taken as requests. Section 4.5
lists the power-down current at ff, 1.98 V and 85 C, taken from a transient
with CLK running. The controller's leakage and, with CLK running, its clock
power are not included in it. Section 3.2 describes the wake-up.

7. Rows not met
===============

A release needs every binding row of the specification met. The rows that the
sign-off run of section 4 did not meet are listed with their figures and the
reasons from the project's pending list (``signoff/pending``). Stretch rows
are printed and gate nothing.

.. include:: datasheet_tables.rst
   :start-after: .. begin-open-rows
   :end-before: .. end-open-rows

.. include:: datasheet_tables.rst
   :start-after: .. begin-open-parts
   :end-before: .. end-open-parts

8. Layout
=========

The sampler, the TCC stage and the TCC latch are drawn by klayout.db scripts
(``layout/``), pass the kit's DRC decks and LVS, and stand in every bench as
their extracted netlists. The DAC, the reference generator and the clock gate
are schematics, and the top level is not drawn, so the routes between the
blocks keep the estimates of ``analog/sugtar_core.sp``.

.. include:: datasheet_tables.rst
   :start-after: .. begin-layout
   :end-before: .. end-layout

The sampler's two sides are mirrored about the axis that holds the shared
control logic and the calibration join. Each switch sits in its own deep
n-well with its boot capacitor beside it.

.. figure:: plots/layout_sampler.png
   :width: 640

   Sampler layout (``make plots`` from ``layout/sampler.py``).

The TCC stage draws its unit fingers as one common-centroid array with dummy
rows and columns around it, the input pair in the outer rows and the branch
pairs in the middle three.

.. figure:: plots/layout_tcc_stage.png
   :width: 640

   TCC stage layout (``make plots`` from ``layout/tcc_stage.py``).

The TCC latch draws its reset pair, both cross-coupled pairs and its input
PMOS in ABBA order, with the logic rows mirrored about its centre line.

.. figure:: plots/layout_tcc_latch.png
   :width: 640

   TCC latch layout (``make plots`` from ``layout/tcc_latch.py``).
