===================
Sugtar design notes
===================

Each note records a design failure met while building Sugtar: what failed, its
cause and the fix. Figures come from the run named in the note.

1. Controller
=============

1.1 Held calibration request restarted on every wake
----------------------------------------------------

Failed
   With offsets stored, a CAL request followed by enable bursts shorter than a
   calibration (24 conversions at CAL_AVG = 8) never returned a code. Each
   burst started the held calibration, EN fell before it ended, and the request
   stayed for the next burst.

Cause
   The request was cleared only when a calibration completed.

Fix
   The request is cleared when a calibration starts. An aborted calibration
   keeps the old offsets, and the hub must raise CAL again to recalibrate.
   The burst case in ``tests/logic/sugtar_ctrl_tb.sv`` failed on the old logic
   and passes now.

1.2 Bridged controller outputs one nanosecond late
--------------------------------------------------

Failed
   In the first co-simulation every controller output moved 1 ns after the
   clock edge, which ate into the DAC settling half-period.

Cause
   The XSPICE ``d_cosim`` model defaults its output delay to 1 ns.

Fix
   ``delay=300p`` on the controller model, near the clock-to-output time of the
   sky130_fd_sc_hd flops, and explicit delays on every bridge.

1.3 Synthesis check refused the mapped netlist
----------------------------------------------

Failed
   ``check -assert`` in Yosys stopped on every mapped cell as an unknown
   module.

Cause
   The Liberty cells were not declared to Yosys before the check.

Fix
   The library is read with ``read_liberty -lib`` ahead of the design.

2. Whole converter
==================

2.1 Transient stalled in a track
--------------------------------

Failed
   ``adc_dc`` at tt stopped with "timestep too small" 30 to 50 ns into a
   track phase (at 479 ns, 497 ns, 951 ns and 1449 ns in four runs with the
   trapezoidal rule or Gear, with and without a 2 ns step limit).

Cause
   The kit's well diodes of the sampler (note 4.1). A scratch copy without
   them ran the whole record.

Fix
   The sampler's well diodes are left out (note 4.1). The converter benches
   use Gear integration.

2.2 Codes stuck at the quarter boundaries
-----------------------------------------

Failed
   The first complete ``adc_dc`` run at tt gave codes 16, 257, 257, 512, 512,
   767, 767 and 1008 (fit error 18 LSB).

Cause
   The first TCC stage put its +/-1/4 thresholds more than 120 mV from their
   ideal values in the converter, beyond the redundant bit's reach, so the
   calibration and the fine searches ran to the end of their window
   (note 5.1).

Fix
   The rebuilt stage of notes 5.1 to 5.4. The same bench now reads 0.39 LSB.

2.3 Common mode judged without the first decision
-------------------------------------------------

Failed
   The common-mode spread of ``adc_dc`` read 0.08 mV while the plot showed
   the first decision 0.4 mV away from the others.

Cause
   The post script skipped the first of the 11 comparator clocks.

Fix
   Every decision is counted. The spread reads 0.52 mV at tt.

2.4 Missing controller build ran silently
-----------------------------------------

Failed
   A scratch copy of the converter deck, run without the compiled controller,
   printed only two warnings from ``d_cosim`` and simulated on with no
   controller.

Cause
   ``d_cosim`` treats a missing simulator file as a model with no ports.

Fix
   Every converter bench is judged by its post script, which fails when no
   conversion finishes (no DONE pulse), and the benches are run only through
   ``signoff``, which copies the built controller into each run folder.

3. Build
========

3.1 DAC netlist compared against an empty file
----------------------------------------------

Failed
   ``make build`` stopped at the comparison of the generated DAC netlist.

Cause
   The generator wrote ``analog/cdac.sp`` itself while the Makefile compared
   its standard output.

Fix
   The generator writes only to standard output.

4. Sampler
==========

4.1 Stall at the first gate boost
---------------------------------

Failed
   ``sampler_sfdr`` stopped with "timestep too small" at 20.7 ns, as the first
   gate boost began. The converter benches stalled the same way in later
   tracks.

Cause
   The kit's p-well to deep n-well diodes on the switch wells. The node named
   in the message was only where the step control gave up.

Fix
   The two well diodes (about 16 fF each) are left out of the schematic, with
   the reason beside the well nodes. The deep n-well to substrate diode stays.
   The extracted cell will carry these junctions.

4.2 A failed transient printed a plausible figure
-------------------------------------------------

Failed
   After an aborted transient the sampler bench still printed an
   on-resistance of 11 ohm.

Cause
   ngspice goes on into ``.control`` after a failed ``tran``, and a failed
   ``meas`` keeps its old value.

Fix
   The sampler decks check the last time point and every measure and quit with
   an error on any failure.

4.3 Held samples written against the time scale
-----------------------------------------------

Failed
   ``wrdata`` of the 64 held samples inside the transient plot wrote values
   against the time vector.

Fix
   The samples are copied into a new plot before they are written.

4.4 Droop window ran into the next track
----------------------------------------

Failed
   The first droop window ended 420 ns after the switches opened and read
   912 LSB.

Cause
   The hold lasts 406.25 ns, so the end point fell in the next track.

Fix
   The window ends at the end of clock 13.

4.5 Delay node and boot bottom plate below ground at ff
-------------------------------------------------------

Failed
   At ff the delayed track node undershot to -0.59 V, 2.39 V from VDDA, when
   hold fell, and the boot bottom plate fell to -0.29 V when tracking started.

Cause
   The gate kick of the long-channel delay inverter into about 5 fF, and a
   bottom plate released together with the well, floating while the gate took
   its charge.

Fix
   A 4 x 4 um MIM (about 40 fF) on the delay node, and a separate release of
   the bottom plate once its switch has closed. The excursions are now
   -0.10 V and -0.08 V.

5. TCC comparator
=================

5.1 Stage collapsed at release
------------------------------

Failed
   The first stage (1.5 pF tail capacitor, switches on the drains, drains at
   0 V through reset) gave threshold errors of -77, +25 and +120 mV at tt.

Cause
   At release X and Y were dumped into the tail in 0.2 ns, and the branch gates
   were kicked by 60 to 90 mV during the decision.

Fix
   Drains tied to X and Y, the tail left floating through reset, and a
   current-limiting tail device gated by CKC.

5.2 Offset followed the held decision
-------------------------------------

Failed
   The mid threshold sat 25 mV off, and about 11 mV off after fix 5.1.

Cause
   The NAND hold on the latch outputs loaded one output more while CMPB was
   high.

Fix
   Equal inverters on both latch outputs drive a NOR hold.

5.3 Weak inversion in the unit fingers
--------------------------------------

Failed
   With 1/0.5 um fingers the thresholds compressed by about 30 mV and the
   VRH-driven branches carried about 17 times the current at code 100, which
   gave 871 uV of noise.

Cause
   At the stage's current 1/0.5 um fingers integrate in weak inversion, where
   the current follows the sinh law rather than the width ratio.

Fix
   0.42/2 um fingers, about ten times deeper in inversion.

5.4 Gate switches failed at ss, cold
------------------------------------

Failed
   At ss/1.62 V/-40 C the switches that passed VRH to the branch gates were
   nearly off, the gates kept a 115 mV kick through the decision and the
   +/-1/4 thresholds missed by 135 mV or more.

Fix
   The branch gates are tied to VRH and VRL and THR steers the branch drains
   through cascode switches. The cascodes cost about 5 % of branch weight,
   which 15 input fingers (not 16) make up.

5.5 Noise referred to the source
--------------------------------

Failed
   The first noise bench referred the noise to the source behind 1 kohm and
   5.4 pF and read 3 to 4 mV.

Cause
   The source filter made the gain fall above 30 MHz, which inflated the
   referred noise.

Fix
   The noise is referred to the top-plate difference through the gain that
   the transient measures.

5.6 Noise above its budget
--------------------------

Failed
   ``tcc_noise`` estimates 571 uV at tt (stage 501, reset 113, latch 249 uV)
   against 250 uV. Larger node capacitors gave 399 uV at 1.55 pJ (10 x 10 um)
   and 392 uV at 2.4 pJ (14 x 14 um with a wider tail).

Cause
   X and Y discharge fully each decision, and the latch fires once they fall
   about 0.45 V, so the stage gain stays at 2.5 to 3.4 and the latch's own
   noise is hardly divided.

Fix
   None yet. The row is pending. The charge-limited integration of the plan,
   with a latch that fires on a partial swing or a stage gain above about 6,
   is the next attempt.

5.7 Stage gain held by the threshold branches
---------------------------------------------

Failed
   With 0.84/2 um unit fingers ``tcc_noise`` gave a worst stage gain of 4.24
   at tt, 3.88 at ss and 4.00 at ff against 6 at tt and 5 at every corner.
   Unit fingers of 1.19/1.41 um and 1.4/1.2 um (the same gate area), a weaker
   tail and low-threshold latch reset devices raised the gain at THR 000 to
   6.2 at tt, but the gain at THR 100 stayed at 5.4 at tt and 4.3 to 4.6 at
   ss. Each figure is from ``tcc_noise`` on the schematic.

Cause
   At THR 100 the branch pairs are opposed and carry about two thirds of each
   side's current with no signal. The VRL halves sit near weak inversion, so
   their VRH partners carry almost all of it. A lower overdrive raises the
   input pair's gm/I but not its share of the current, and below X = 0.5 V
   the input pair leaves saturation, so a later trip point adds nothing. The
   weakest tail tried (4/2 um) lowered the gain at THR 100 to 5.2.

Fix
   A cross-coupled PMOS pair of 2.6/0.5 um on X and Y regenerates their
   difference late in the integration (see 5.9 for its header). With unit
   fingers of 1.0/1.68 um the worst gain is 6.21 at tt, 5.60 at ss and 9.39
   at ff (``tcc_noise``, schematic).

5.8 Flicker noise of short fingers and of the tail
--------------------------------------------------

Failed
   Unit fingers of 0.84/1 um raised the stage noise at THR 000 from 306 to
   380 uV at tt. With 1.19/1.41 um fingers, a 2/0.5 um tail device on CKC
   raised it from 311 to 347 uV (``tcc_noise`` at tt, schematic).

Cause
   Flicker noise counted from 1 kHz grew to 57 % of the stage's noise power
   with the halved gate area. At THR 000 one side is carried by the VRH
   branches and the other by the input pair. Their transconductances differ,
   so the tail's flicker noise turns into a difference, 22 % of the stage's
   noise power with the small tail device. The shares come from a per-device
   split of the ``.noise`` analysis of the ``tcc_noise`` deck at tt.

Fix
   The unit fingers keep the 1.68 um2 gate area of 0.84/2 um. The integrating
   current is set by a 6/1.5 um device with its gate on VDDA, below a 4/0.15 um
   CKC switch, so its area does not load the clock. The stop device is
   4/0.3 um. The tail's share is now under 3 %.

5.9 Regenerative load recharged X and Y after the stop
------------------------------------------------------

Failed
   With the PMOS pair on VDDA, X and Y rose from 0.33 to 0.65 V after RUN fell,
   and the held latch output fell from 1.8 to 1.2 V by the end of the half
   period (energy run of ``tcc_noise`` at tt, schematic).

Cause
   Both PMOS devices are fully on once X and Y are low, and the latch's reset
   devices conduct again as X and Y rise. A falling output would also raise
   RUN and restart the tail.

Fix
   A 2/0.15 um header, driven from RUN through an inverter, opens the load once
   the latch fires. X and Y now stay at 0.27 V, and the energy a decision fell
   from 1.64 to 1.55 pJ.

5.10 Earlier stop left the overshoot
------------------------------------

Failed
   RUN taken from a NOR of the latch outputs, one gate instead of three, still
   let X and Y fall to 0.22 V, about 0.3 V past the trip point, and saved only
   0.03 pJ a decision (``tcc_noise`` at tt, schematic).

Cause
   After the stop the tail node, which carries the sources and much of the
   gate capacitance of all 72 fingers, keeps drawing charge from X and Y until
   the fingers cut off.

Fix
   None. The NOR is kept for its lower gate count. The overshoot costs about a
   fifth of the energy spent on X and Y.

5.11 Noise above its budget at the power limit
----------------------------------------------

Failed
   ``tcc_noise`` estimates 319 uV at tt, 318 uV at ss and 305 uV at ff
   against 250 uV, at 1.58 pJ a decision (34.8 uW at tt).

Cause
   The stage noise falls only slowly with the node capacitance, because about
   39 % of its power at THR 000 is flicker noise (mostly of the VRH branches),
   which a longer integration does not reduce. The table below gives the
   design of 5.7 to 5.9 at four node capacitor sizes, each from ``tcc_noise``
   at tt_1v80_27c on the schematic. Power is the stage and latch at 11
   decisions a conversion and 2 MS/s.

   =============  ==========  =====  ===========  ==========
   MIM side (um)  Noise (uV)  Gain   Energy (pJ)  Power (uW)
   =============  ==========  =====  ===========  ==========
   6 x 6          352.8       6.51   1.28         28.1
   8.2 x 8.2      319.3       6.21   1.58         34.8
   11 x 11        285.2       5.95   2.10         46.1
   14 x 14        257.6       5.80   2.79         61.5
   =============  ==========  =====  ===========  ==========

   Even 14 x 14 um misses 250 uV. It would need about 61 uW for the comparator,
   which with the rest of the converter (about 20 uW at tt) breaks the 60 uW
   ``analog_power`` row. The gain falls with the capacitance because the
   regenerative load sees a larger node.

Fix
   None within the power. The 8.2 x 8.2 um point keeps the comparator below
   36 uW, and the ``power`` bench gives 50.9 uW for the converter at tt
   (schematic), 9.1 uW below its row. The ``tcc_noise`` row stays pending.
