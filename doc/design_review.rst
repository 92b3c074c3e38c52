=====================
Sugtar design review
=====================

1. Scope
========

The plan was read against the specification before design by reviewers who had
no part in it. Each finding below has a concrete failing case, a severity, the
change made to the plan, and the test or run that covers it in this project.
Cases 12 and 13 come from a second reading of the plan. No requirement was
eased by any fix.

2. Findings
===========

The table lists every finding with its cover. A cover marked pending is listed
in ``signoff/pending`` until it runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A stage that discharges X and Y fully needs 2.2 to 4.9 pJ a decision
       for 200 uV of noise (47 to 107 uW); held to its power share the noise is
       430 to 700 uV and ENOB falls to 8.4 to 9.0.
     - fatal
     - Charge-limited integration into a tail capacitor, at most 0.9 pJ a
       decision; comparator noise budget 250 uV; block shares re-costed to
       40 uW.
     - ``tcc_noise`` bench (noise estimate, energy a decision), ``power`` bench
   * - R2
     - DAC bits of minimum MIMs with a fixed part of large MIMs: at the low
       capacitance corner the LSB is 0.89 to 0.92 of nominal, calibration does
       not correct gain, and the 0.95 Vpp tone clips.
     - serious
     - Every DAC capacitor, fixed part too, from one unit cell; non-MIM
       top-plate parasitics at most 3 %; LSB within 3 % at every corner.
     - ``cdac_lsb`` bench, row ``lsb_size`` at every corner
   * - R3
     - CALS held through the fine search cancels every DAC move and gives an
       offset of -127.5 LSB; opening it on the first move's edge loses part of
       that move into the offset.
     - serious
     - CALS is a pulse in clock 3, open at the rising edge of clock 4, a full
       clock before the first DAC move; its short is at most 1.3 kohm.
     - controller testbench (fails on any DAC move while CALS is high);
       ``adc_dc`` calibrates on transistors
   * - R4
     - With the switch bulk tied to the input, a full-scale step after
       sampling forward-biases the drain junction on the top plate at
       ff/85 C and loses 7.5 to 14.5 LSB.
     - serious
     - The p-well follows the input only while tracking and is pulled to VSSA
       while holding.
     - ``hold_droop`` bench, row ``hold_droop`` (0.25 LSB)
   * - R5
     - An inverter on CLK ahead of the gating draws about 0.36 uA at
       ff/1.98 V in power-down with the clock running.
     - serious
     - The first gate of ``clkgen`` is a NOR of CLK and PD with the PD device
       at the rail.
     - ``powerdown`` bench with CLK running
   * - R6
     - The threshold budget left out the latch: with a stage gain of about
       1.2 the threshold error reaches 53.6 mV against the 45 mV row.
     - serious
     - Input pair of 16 fingers 1/0.5 um, branches 10/5/5, latch nfet at least
       2/0.5 and pfet at least 4/0.5, budget 33.5 mV.
     - ``tcc_threshold`` rows, 30 samples at each corner
   * - R7
     - Whole-converter transients with full calibration, three corners and
       mismatch rows cost 330 to 950 CPU minutes, far over the CI aim.
     - serious
     - CAL_AVG is a parameter (8 in the product, 1 in whole-converter
       benches); thresholds found by bisection; faults on short benches.
     - CI wall time and CPU time of each bench in the README
   * - R8
     - A raw code built from 256 s1 has no value for a kept threshold of 0, so
       calibrating T = 0 always gives offset 255.5 and CAL_ERR.
     - minor
     - raw = 512 + T + 128 s2 + sum + d9/2 with T in {-256, 0, +256}.
     - controller testbench, calibration of each threshold
   * - R9
     - CAL_ERR on each offset against 96 LSB passes e0 = +90, e- = -90 LSB,
       where correction fails.
     - minor
     - CAL_ERR on the adjacent differences, over 112 LSB.
     - controller testbench (180 LSB apart sets CAL_ERR)
   * - R10
     - EN just before a clock edge costs an extra edge; CAL had no
       synchroniser.
     - minor
     - Synchronisation and wake within 7 clocks of the first edge after EN;
       CAL through two flops and held as a request.
     - ``wake`` bench (EN 0.1 ns after and before an edge); controller
       testbench (EN at eight phases)
   * - R11
     - VREF's source impedance was not stated; DAC pull-ups with n-well at
       VDDA lose drive at ss cold.
     - minor
     - Benches drive VREF through 20 ohm; driver n-wells at VREF; VREF
       decoupled on chip.
     - every whole-converter bench
   * - 12
     - A held CAL request after a temperature change, with CAL_AVG = 8 and
       10 us bursts: the 12 us calibration is aborted at every burst and kept
       as a request, so no burst ever returns a code.
     - serious
     - A calibration aborted by EN drops its request and keeps the old
       offsets. CAL must be raised again, and EN must stay high until BUSY
       falls for a calibration to complete.
     - controller testbench, four 10 us bursts after a request
   * - 13
     - The latch's own kT/C noise reaches the input divided only by the
       stage gain of about 1.2 and was missing from the 250 uV comparator
       entry; with it the ENOB falls to about 8.9 bits.
     - serious
     - The 250 uV limit holds for stage, reset and latch noise together,
       referred to the input through the simulated gain.
     - ``tcc_noise`` bench, row ``tcc_noise`` (estimate from .noise)

3. Review of the comparator as built
====================================

The TCC stage was rebuilt during design (unit fingers of 0.42/2 um, 15 input
fingers, branch gates tied to VRH and VRL with THR steering the branch drains,
a current-limiting tail device in place of the tail capacitor, equal buffers
and a NOR hold on the latch). The sampler's well diodes were left out of the
schematic, and the converter benches use Gear integration. This change was
read against the specification and the plan by a reviewer who had no part in
it, with short scratch decks of the reviewer's own to check numbers. The table
lists its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The comparator noise estimate of 571 uV, put into the noise budget,
       gives 656 uV in all and an ENOB of 8.71 bits at tt, under the 9.0 row.
       Latch and reset noise alone (273 uV) exceed 250 uV, because the gain
       at the firing instant stays near 2.7 whatever the X/Y capacitance.
     - fatal
     - Not fixed yet. The gain at the firing instant must reach about 5
       (X/Y falling further before the latch fires, or a larger input share),
       then the node capacitance is sized for at most 250 uV.
     - ``tcc_noise`` row (pending, 571 uV); ``enob`` row on the model
       (pending)
   * - C2
     - 1.06 pJ a decision against 0.9 pJ, 23.2 uW for stage and latch
       against 20 uW, because X/Y discharge fully after the latch decides.
       The 60 uW row still holds.
     - minor
     - Not fixed yet; it goes with the fix of C1.
     - ``tcc_noise`` prints ``energy_pj`` and ``power_uw``; ``power`` row
   * - C3
     - The +/-1/4 thresholds move by about 1.85 mV per mV of top-plate common
       mode against (VRH + VRL)/2; the block bench holds the input common mode
       at exactly 0.9 V. A 24 mV common-mode difference uses up the 45 mV row.
     - minor
     - Calibration removes the static part. A common-mode budget of 5 mV and
       the VRL gate load in the refgen ratio are open.
     - ``adc_dc`` at tt: calibration found the kept thresholds at -266.5 and
       +264.7 mV with the top plates 10 mV under 0.9 V
   * - C4
     - 15 input fingers a side cannot form an exact common centroid in a full
       array with an even side.
     - minor
     - The pair now has 16 fingers a side. The drawn array is 17 x 5 with
       dummies around it, and the 5-finger branch groups take a zero-mean
       placement that the layout script asserts.
     - ``layout/tcc_stage.py`` (centroid assertion in every build); ``lvs``
       of ``signoff/tcc_stage.toml``
   * - C5
     - The p-well to deep n-well junctions (about 16 fF each) are missing from
       the schematic. A copy of the kit's diode model with its series
       resistance at zero ran cleanly in a scratch deck.
     - minor
     - Not fixed yet.
     - pending (``sampler_well_junction``)
   * - C6
     - Fast and hot at low supply (ff, 1.62 V, 85 C) has not been run.
     - minor
     - Run each block's shortest bench at the crossings.
     - pending (``crossings``)

The reviewer found these parts holding: the kickback onto VRL (13.6 fC a
decision, recovered in reset), the threshold row at tt and ff, the drain
steering and its timing, the 15:20 finger ratio, the tail and precharge levels
after reset at each corner, the power-down leakage of stage and latch, the SR
hold and the decision time. The boot capacitor's release order was not
checked.

4. Review of the first converter
================================

The first whole converter (schematics at the three corners) was read against
the plan: its netlists, the ``adc_dc`` waveform, the pending list and a CI run
on a clean clone. The budgets were then computed again with the kit's MIM
mismatch model and a Python model of the fine search. The plan was fixed and
no requirement was eased. The table lists the findings and what covers each in
this project.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R12
     - Comparator noise of 571 uV at tt (stage 501, latch 249, reset 113 uV,
       .noise estimate). The latch fired once X and Y had fallen about
       0.27 V, so the stage gain at that instant was 2.7 and the latch's own
       noise was hardly divided. ENOB would sit near 8.5 bits in the worst of
       ten samples.
     - fatal
     - A latch stage whose outputs are held in reset while X and Y are high,
       so X and Y fall to near one NMOS threshold before it fires (gain at
       least 6 at tt and 5 at ss), with the X and Y capacitance sized for
       250 uV at every corner.
     - ``tcc_noise`` at every corner (noise, gain and energy a decision);
       rows ``tcc_gain_typical`` and ``tcc_gain`` met, row ``tcc_noise``
       pending at 316 uV with the noise against energy of design note 5.11
   * - R13
     - The fine DAC's 1 x 1 um units carry 2.9 % mismatch each by the kit's
       model; the DAC error in a typical worst of ten samples is about
       380 uV rms, and with a 250 uV comparator ENOB falls to about 8.9.
     - serious
     - One 1 x 2 um MIM a unit and two units an LSB, about 10.5 pF a side.
     - ``dac_dnl`` bench, row ``dac_dnl`` (30 samples at tt)
   * - R14
     - At 250 uV a stage that discharges X and Y fully costs about 2 pJ a
       decision (44 uW), and the converter would draw about 63 uW. A
       comparator with two noise modes moves its offset between modes by
       about 1.2 LSB at 3 sigma, which the fine search cannot absorb.
     - serious
     - The stage stops discharging X and Y once the latch has decided; budget
       of 36 uW for the comparator, 11 uW for VREF and 9 uW for the rest; one
       noise mode.
     - ``tcc_noise`` prints ``energy_pj`` and ``power_uw``; ``power`` bench
       over a sine (row ``analog_power``)
   * - R15
     - A CALS join of 1.3 kohm on 10.5 pF sides leaves 1 % of the sampled
       difference after one clock. A touch edge during calibration gives
       offsets of -4.7 and +4.7 LSB and folds the codes by 9.4 LSB at
       mid-scale.
     - serious
     - Join of at most 700 ohm at ss, 1.62 V, -40 C, on low-threshold
       devices (design note 2.6). A bootstrapped NMOS on regular devices met
       the join and stress rows but failed ``conversion`` at ss and ff
       (design notes 4.12 to 4.16), so the regular join stays pending.
     - ``sampler_sfdr`` prints the join resistance (row ``join_resistance``
       at every corner); ``cal_input`` bench, row ``calibration_with_input``
       at every corner
   * - R16
     - The noise budget left out the threshold's shift with the top-plate
       common mode (1.85 mV/mV at the +/-1/4 thresholds) against the common
       mode steps of mismatched DAC halves (about 79 uV for a 128 LSB move).
     - serious
     - Budget rewritten (485 uV, 9.14 bits, at risk); the shift is measured
       and kept low, and the model carries each half's capacitance on both
       sides and the measured shift.
     - ``model_enob`` measures each threshold's shift per mV of common mode
       at every sample it runs (10 a corner) and carries it into the
       model's ENOB; row ``enob``
   * - R17
     - A comparator sized for R12 puts about 300 fF of gate on each top plate
       (2.9 % of a side) and kicks VRL by about 13.6 mV during evaluation.
     - minor
     - The gate capacitance counts in the DAC's 3 % parasitic share and the
       kick in the threshold's systematic share.
     - row ``lsb_size`` at every corner; ``tcc_threshold`` rows
   * - R18
     - The power row converted one DC input, and the DAC's energy depends on
       the code.
     - minor
     - Power averaged over the 16 conversions of a full-scale sine.
     - ``power`` bench, row ``analog_power``
   * - R19
     - Nothing measured the sampler's device stress, and signoff does not
       check voltages across devices. The boot capacitor's top plate reaches
       VDDA plus the input.
     - minor
     - The largest terminal difference over every MOS of the sampler, bulk
       included, through every mode.
     - ``sampler_stress`` bench, row ``sampler_stress`` (0 mV) at every
       corner; pending, since control nodes still pass a rail by up to
       44.3 mV (design note 4.17)
   * - R20
     - The whole converter had run only on nominal devices, so calibration and
       redundancy had never met a mismatched comparator.
     - minor
     - ``adc_dc`` with three fixed-seed mismatch samples at tt.
     - row ``conversion_mismatch``
   * - R21
     - The sampler's p-well to deep n-well junctions were left out because the
       kit's diode stalled the transient.
     - minor
     - The kit's diode with the wells' area and perimeter, or three recorded
       attempts before it stays pending.
     - Three attempts with the kit's pw2dn diode in ``hold_droop`` and
       ``sampler_sfdr`` stalled (design note 4.10); ``sampler_well_junction``
       stays in ``signoff/pending``
   * - R22
     - A 0.95 Vpp sine converted after calibration gave 9.19 bits at ff: the
       first conversion after EN rose ran with the top-plate common mode
       0.6 mV lower than later ones, the kept threshold moved 1.85 mV per mV,
       and calibration's first block started with that conversion.
     - serious
     - The first conversion after wake runs at the same common mode as later
       ones, and the threshold's common-mode shift is kept low.
     - ``power`` bench, row ``sine_error`` at every corner; ``adc_dc`` prints
       the first conversion's common-mode step

5. Review of the rebuilt comparator, join and boot wells
========================================================

The rebuilt TCC stage and latch, the calibration join and the boot n-well
ties were read on paper by a reviewer who had read only the specification, the
plan and those netlists. No simulation was part of the review. The sizes in
the failing cases are the reviewer's estimates. The table lists each finding
and what covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - The join's channel charge lands on both top plates when a calibration
       conversion releases it, and normal conversions never see that step.
       Estimated at about 1.3 mV of common mode, so about 2.4 mV on the
       +/-1/4 thresholds kept by calibration and about 0.5 bit of ENOB.
     - serious
     - None needed for the low-threshold join, whose offsets the runs below
       meet at every corner. The bootstrapped join that replaced it moved
       the calibration common mode by about 0.9 mV at ss and ff and failed
       ``conversion`` (design note 4.16), as this finding predicted.
     - ``adc_dc`` at every corner (codes on both sides of each threshold,
       rows ``conversion`` and ``conversion_mismatch``), ``power`` (row
       ``sine_error``) and ``cal_input`` at every corner
   * - N2
     - The join holds the plates together while the first coarse decision of
       a calibration conversion kicks them, and releases the kick when it
       opens. Estimated at about 1.6 mV of differential offset common to the
       three calibrated offsets.
     - minor
     - None. A common offset of the three thresholds is a converter offset,
       which the specification does not bound.
     - ``adc_dc`` prints the calibrated thresholds at every corner
   * - N3
     - The specification names nfet_01v8, pfet_01v8 and cap_mim_m3_1 for the
       analog blocks. The join and six latch devices were low-threshold
       devices.
     - serious
     - The latch is rebuilt on regular devices (design note 5.12). The join
       is still a low-threshold pair (pending as ``join_regular_devices``).
     - ``tests/test_devices.py`` fails on any other kit device in
       ``analog/``, with ``sampler.sp`` a listed known miss
   * - N4
     - The boot n-well tie (gate on the switch gate) could see the boot top
       plate at VIN + VDDA with its gate at VSSA if the switch gate fell
       before the boot bottom plate.
     - serious
     - None needed: the top plate falls with the gate, through the charge
       PMOS.
     - ``sampler_stress`` at every corner and at the five crossings
       (``make crossings``)
   * - N5
     - The boot n-well could lag the top plate at the start of track and
       forward-bias the charge PMOS, taking charge from the boot capacitor.
     - serious
     - None needed: the well selector ties the well to the top plate while
       the capacitor is charged.
     - ``sampler_stress`` (terminal differences include the bulk) and
       ``sampler_sfdr`` at every corner
   * - N6
     - The regenerative PMOS load on X and Y conducts late at 1.62 V, so the
       stage gain at firing could fall back towards that of the plain
       integrator.
     - serious
     - None beyond the gain rows.
     - Rows ``tcc_gain`` at every corner and ``tcc_noise``; ``tcc_noise`` at
       the 1.62 V crossings in ``make crossings``
   * - N7
     - The load pair's mismatch enters the thresholds, estimated at 7 to
       13 mV at 3 sigma, and its active window moves with VDDA.
     - minor
     - None. The threshold rows carry it.
     - Rows ``tcc_threshold_low``, ``_mid`` and ``_high`` with 30 samples at
       every corner; ``tcc_threshold`` at the crossings
   * - N8
     - With the tail's current device on VDDA, a 1 LSB decision at ss,
       1.62 V, -40 C was estimated at 13 to 17 ns.
     - serious
     - None beyond the row.
     - Row ``tcc_decision`` with 30 samples at every corner
   * - N9
     - If CKC rested at evaluate in power-down, X and Y would stay low and the
       latch would draw current.
     - serious if so
     - None needed: the clock gate holds CKC in reset while PD is high.
     - Row ``powerdown_current`` at ff, 1.98 V, 85 C
   * - N10
     - The join adds capacitance to the top plates, inside the 3 % parasitic
       share.
     - minor
     - The DAC generator trims its fixed part by the measured sampler and
       comparator loads.
     - Row ``lsb_size`` at every corner

6. Review of the drawn blocks
=============================

The drawn sampler, TCC stage and TCC latch were read by a reviewer who had
read only the specification, the plan and the layout scripts. The reviewer
drew each block from its script and measured nets, diffusion and neighbouring
wires in the GDS with klayout.db. No simulation and no extraction were part of
the review, and the capacitances and offsets in the failing cases below are the
reviewer's estimates unless the case says measured. The table lists each
finding and what covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The stage's threshold-select switches and cross-coupled load were each
       drawn as one strip ending in X at both ends, so X carried 1.74 um2 more
       n-diffusion and 1.89 um2 more p-diffusion than Y (measured), a
       systematic offset on every threshold.
     - serious
     - Each is drawn as two strips, one ending X and Y, the other Y and X.
       The extracted drain areas on X and Y are equal (15.27 um2 each).
     - Rows ``tcc_threshold_low``, ``_mid`` and ``_high`` with 30 samples at
       every corner on the extracted stage and latch; ``tcc_threshold`` at
       ss nominal moved the mid threshold from +3.3 to -2.0 mV
   * - L2
     - Y runs beside thr1b and drain1h in the stage periphery, X has no such
       neighbours, so Y's load changes with the code.
     - minor
     - None yet. Extracted, Y carries 46.3 fF of wiring and X 42.8 fF.
     - The threshold rows on the extracted stage
   * - L3
     - VRL runs 58 um beside drain0l, VRH has other neighbours, so VRL's
       kick depends on the code.
     - minor
     - None yet.
     - The threshold rows (``tcc_threshold`` drives VRL from a floating MIM
       divider, as the reference generator does)
   * - L4
     - TOPP runs beside the tail track in the input rows, TOPN does not,
       estimated at 0.1 mV of offset.
     - note
     - None.
     - The threshold rows
   * - L5
     - The latch's RUN column runs beside X alone, and outx and outy carry
       unequal metal (measured 11.8 and 12.4 fF extracted).
     - minor
     - None yet. Mirroring the tracks cost 0.1 ns of decision time (design
       note 7.11).
     - Rows ``tcc_decision`` and the threshold rows with 30 samples
   * - L6
     - The stage's X, Y and RUN ports do not line up with the latch's, so the
       top level must cross RUN over X and Y with unequal wire. Neither cell
       draws a boundary.
     - minor
     - None yet. The top level is not drawn, and ``analog/sugtar_core.sp``
       keeps no wire estimate on X, Y and RUN (see the README, section 3.2).
     - Open: the stage and latch are extracted apart
   * - L7
     - The ports differ from the plan's table: stage and latch carry RUN, the
       latch no CKC.
     - note
     - None. The netlists are the reference, and LVS matches them.
     - ``lvs`` of ``signoff/tcc_stage.toml`` and ``signoff/tcc_latch.toml``
   * - L8
     - Each sampler deep n-well is tied to its floating boot n-well, so its
       junction to the substrate sees up to VIN + VDDA and loads the boot
       node. At wake, well_p could rise above nwell_p.
     - minor
     - None. The extraction gives the deep n-well's 17 fF to the substrate
       as capacitance but writes no junction (pending item
       ``sampler_well_junction``). The extracted boot n-well load is design
       note 7.8.
     - Rows ``sampler_stress`` (which reads every MOS bulk through wake) and
       ``first_code_time`` on the extracted sampler
   * - L9
     - The 5-finger branch groups are mirrored in x rather than
       point-symmetric, so their xy moments are +5 and -5 slot units and a
       saddle-shaped gradient shifts the +/-1/4 thresholds.
     - note
     - None. The first moments are zero, which the script asserts.
     - None: signoff's mismatch samples draw no gradients
   * - L10
     - TOPP and TOPN have different quiet neighbours in the sampler (VSSA
       and VDDA).
     - note
     - None needed. The extracted top plates carry 11.86 and 11.84 fF.
     - Row ``sampler_sfdr``
   * - L11
     - Tap distances of up to 11.5 um in the stage could not be checked
       against the kit's latch-up rule from the scripts alone.
     - note
     - None needed. Magic's full rules (LU.2, 15 um) pass.
     - ``drc`` of the three configurations
