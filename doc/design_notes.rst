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

2.5 First conversion after wake at a lower common mode
------------------------------------------------------

Failed
   A 0.95 Vpp sine converted after a calibration started at wake gave 9.19
   bits at ff with nominal devices and no noise, the two halves of the code
   range about 1.1 LSB apart. The first conversion after EN rose ran with the
   top plates' common mode 0.6 mV lower than every later one, and the -1/4
   block of the calibration started with that conversion.

Cause
   After a long power-down the first conversion met a risen comparator tail,
   an unrefreshed VRL and fully charged boot capacitors. The kept threshold
   moves about 1.5 mV per mV of top-plate common mode.

Fix
   The controller gives one idle track and one comparator clock during wake,
   six clocks ahead of the first conversion, as every later conversion has.
   ``adc_dc`` prints the first conversion's common-mode step against the
   others: -0.04 mV at tt (schematic). The ``power`` bench converts a sine
   after a calibration started at wake (row ``sine_error``).

2.6 Calibration folded by a touch edge
--------------------------------------

Failed
   ``cal_input`` at tt, calibrating while the input stepped between -0.45 V
   and +0.45 V, moved the kept thresholds by 10.7 to 11.7 mV and the codes
   by 11 LSB against a calibration with zero input.

Cause
   The CALS join between the top plates was 1.9 kohm at 0.9 V at tt and
   257 kohm at ss, 1.62 V, -40 C, where both devices of the regular pair are
   nearly off at mid-rail. One clock of join left about 2.4 % of the sampled
   difference.

Fix
   A join on low-threshold devices (24 um NMOS, 36 um PMOS), 612 ohm at ss,
   97 ohm at tt and 58 ohm at ff at 0.9 V. Off, it leaks about 10 pA with
   0.5 V across it at ff, 85 C. ``cal_input`` at tt now reads 0 LSB, and
   ``sampler_sfdr`` prints the join resistance (row ``join_resistance``).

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

3.2 A netlist change drawn with the old layout
----------------------------------------------

Failed
   A resized sampler device was simulated with the old drawing after
   ``make layout``.

Cause
   The GDS rule depended only on the layout scripts, while the sampler's
   script reads every size and net from ``analog/sampler.sp``.

Fix
   Each drawn block's GDS also depends on its netlist in ``analog/``.

3.3 CI over its 30 minute aim with the extracted blocks
-------------------------------------------------------

Failed
   ``.ci/run`` on clean clones took 2087 s (commit 2dd7c1c) and 2017 s
   (commit a031d39) of wall time on 8 cores, against 1476 s on the schematics
   and an aim of 30 minutes.

Cause
   The whole-converter benches take about 2.2 times as long with the
   sampler, stage and latch extracted (``power`` at tt 1265 s against 537 s),
   and the three ``power`` runs, about 21 to 26 minutes each, set the wall
   time. The block configurations add about 150 s around the converter's.

Fix
   A 100 ps step ceiling took ``tcc_threshold`` to a third of its time with
   the same thresholds. In ``power`` a 0.5 ns ceiling saved no time at tt and
   moved ``sine_error`` from 0.36 to 0.50 LSB, and KLU in a copy of ``wake``
   saved no time (3 min 48 s against 3 min 54 s at tt), so both were dropped.
   The model's two benches then added about 40 CPU minutes. A 1.3 us copy of
   ``wake`` at tt showed where the time goes: 70 % in loading the devices,
   and 14 % of the run in the DAC's 4058 unit capacitors (note 6.3). The
   trapezoidal rule took 13 % less, and was not taken because every figure
   of the converter would move. These changes brought CI to 1639 s on commit
   6748d2d (1581 s and 1739 s on two later commits with the same circuits
   and benches):

   - ``tcc_threshold`` searches each threshold in ten runs over +/-50 mV
     (0.1 mV), and the common-mode shift is measured by ``model_enob``
     instead (15 s a sample against 26 s).
   - ``power`` converts a 16-sample sine (bin 7, 875 kHz) instead of 32
     samples (about 500 s a run against 1100 s). ``sine_error`` read
     0.362 LSB at ss against 0.365 LSB.
   - ``cal_input`` compares the offsets that the two calibrations store
     instead of converting six inputs after each (174 s at ss against
     665 s), with the same thresholds at ss.
   - The project rows with the longest runs come first, since the runs start
     in row order, and the three block configurations run beside the
     converter's on two cores.

3.4 Sign-off run not tied to its commit
---------------------------------------

Failed
   The datasheet's tables could not name the commit that a sign-off run
   folder came from.

Cause
   ``report.json`` holds hashes of the input files but not the commit.

Fix
   ``scripts/datasheet_tables.py`` takes the commit as an argument and checks
   the hashes of the run's inputs against that commit's files.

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

4.6 Fast logic edges kicked nodes past the rails
------------------------------------------------

Failed
   ``sampler_stress`` at tt read 78 mV over the supply on the schematic. When
   TRK fell, trk_b lifted ``track`` 76 mV above VDDA. Other nodes went 45 mV to
   70 mV past a rail: the stack node ``track_s`` and the boot plates at PD's
   edges, ``join`` when CALS fell, and ``bottom_hold`` and ``track_late`` at
   the edges of hold. A long input inverter on TRK (l = 0.5 um) made it
   worse, because TRK's own edge then lifted trk_b (206 mV).

Cause
   Minimum inverters switch these nodes in about 0.1 ns, and the gate-drain
   capacitance of the next stage moves its output before that stage pulls
   the other way.

Fix
   MIM capacitors on trk_b (2 x 2 um), cal_b and pd_int (3 x 3 um), pd_b
   (7 x 7 um), ``track`` (4 x 4 um), ``bottom_hold`` (3 x 3 um) and ``join``
   (2 x 2 um), and the delay capacitor grown from 6 x 6 to 7 x 7 um. Each
   MIM's capacitance, measured at tt, is given beside it in the netlist.

4.7 Boot bottom plate below VSSA as the gate boosts
---------------------------------------------------

Failed
   In ``sampler_stress`` at ff the bottom plate fell 60 mV below VSSA when
   tracking started.

Cause
   The gate drew its charge from the top plate in about 0.2 ns, faster than
   the bottom-plate pull-down could hold the plate.

Fix
   The starter of the gate rise (XDRP2, XDRN2) is long (l = 0.5 um), so the
   pull-up opens gradually. A long gate pull-up (XGUP at l = 0.3 um) also
   cured the dip, but at hold the gate then fell ahead of its n-well and read
   79 mV at tt, so it was not kept.

4.8 Gate discharge cascode overstressed at ss
---------------------------------------------

Failed
   ``sampler_stress`` at ss read 204 mV over the supply, drain to source of
   the gate discharge cascode at the start of hold, and 111 mV between the
   switch gate and the boot n-well. A weaker pull-down under the cascode and
   an unfingered cascode brought it only to 160 mV. A weaker pull-down also
   let the gate fall 56 mV below VSSA at tt.

Cause
   With its gate on VDDA the cascode conducts only once its source is a
   threshold below VDDA. At ss, cold the threshold is near 0.65 V, so with the
   gate boosted to 2.70 V (input 1.15 V) the drain-source voltage must exceed
   1.67 V before any charge leaves the gate.

Fix
   A follower with its gate on the boot top plate (XGDP1) drives the clamp
   node, which now stays about a threshold under the switch gate, and a
   cascode with its gate on VDDA (XGDP3) sits between the clamp node and the
   pull-down. The clamp node reaches about 2.1 V while tracking, so the
   follower's p-well is placed in a deep n-well tied to ``nwell_p``.

4.9 Switch gate below VSSA with the follower
--------------------------------------------

Failed
   With the follower of note 4.8 at 6 um, ``sampler_stress`` at ss read
   168 mV, the switch gate going 0.16 V below VSSA at wake. The bottom plate
   was dragged 0.11 V below VSSA at the start of hold. With a 0.42 um
   pull-down, the well pull-down later in hold still took the gate 54 mV
   below VSSA.

Cause
   At wake the bottom plate is pulled down with the capacitor empty, so the
   top plate falls from VDDA to about 0.2 V. The follower's gate is then low,
   and its own gate capacitance couples the fall into the switch gate.

Fix
   The follower is 2 um wide, a 0.42 um device with its gate on VDDA (XGDP4)
   holds the switch gate while the top plate is low, the pull-down (XGDP2) is
   1 um, and the larger pd_b capacitor of note 4.6 slows the plates at PD's
   edges. ``sampler_stress`` now reads 37.6 mV at tt, 47.2 mV at ss and
   39.5 mV at ff over the supply (schematic, runs ``build/stress_tt4``,
   ``build/stress_ss4`` and ``build/stress_ff4``).

4.10 Well junctions still stall the transient
---------------------------------------------

Failed
   The p-well to deep n-well junctions were tried again on the sampler of
   note 4.9 with the kit's ``sky130_fd_pr__model__parasitic__diode_pw2dn``,
   at tt, in ``hold_droop`` and ``sampler_sfdr``, the benches unchanged. The
   switch wells were given 44 um2 and 27 um (20.3 fF at 0.9 V reverse bias, tt)
   and the follower and cascode islands 12 um2 and 14 um (7.5 fF), each
   island's deep n-well on ``nwell_p`` for the follower and on VDDA for the
   cascode.

   1. All six junctions. ngspice printed "Timestep too small; time =
      2.0953e-08, timestep = 2.5e-22: trouble with node "vpd#branch"" in
      ``hold_droop`` and "time = 2.08298e-08, timestep = 6.25e-22: trouble
      with node "vjcal#branch"" in ``sampler_sfdr``.
   2. Without the cascode islands. "time = 2.2146e-08, timestep = 2.5e-22"
      in ``hold_droop`` and "time = 2.09317e-08, timestep = 6.25e-22: trouble
      with node "xjoin.boot_bot_n"" in ``sampler_sfdr``. A cascode island
      alone, on either side, also stopped ``hold_droop`` at 20.96 ns to
      21.13 ns, with the island 0.12 V reverse biased, and so did all six
      junctions with the cascode island's deep n-well moved to ``nwell_p``
      (21.08 ns).
   3. The switch wells alone. ``hold_droop`` ran to the end (0 LSB), and
      ``sampler_sfdr`` stopped with "time = 2.79621e-08, timestep = 6.25e-22:
      trouble with node "xjoin.boot_bot_n"".

Cause
   Not found. Every stop came within 8 ns of the first gate boost. The
   single-island stops of attempt 2 were traced in a copy of the
   ``hold_droop`` deck cut at 21.2 ns, and there every junction was reverse
   biased and every node voltage was smooth up to the stop, so no circuit
   event was found.

Fix
   None yet. The junctions stay out of the schematic, with the reason beside
   the well nodes, and stay listed as pending.

4.11 Stress over the limit at the cold crossings
------------------------------------------------

Failed
   ``make crossings`` read ``sampler_stress`` at 53.1 mV at ff, 1.98 V,
   -40 C and at 55.7 mV at ss, 1.62 V, -40 C with the passives low. At ff the
   boot n-well sat 45 mV above VDDA through power-down while the switch gate
   was at VSSA (XCHP gate to bulk). At ss the rise of ``track`` kicked
   ``drive_p`` and ``drive_n`` 56 mV above VDDA.

Cause
   The floating boot n-well follows the higher of VDDA and the top plate, and
   nothing pulled it back after the top plate overshot at PD's rise. With the
   MIM low, the 34 fF capacitor on ``track`` no longer slowed its edge enough.

Fix
   XNWP4 and XNWN4 tie each boot n-well to its top plate while the switch
   gate is low, and the ``track`` capacitor is 5 x 5 um (about 52 fF). Two
   other tries failed: tying the well in power-down only (gate on ``pd_b``)
   moved the overshoot to the start of hold at ss (62.8 mV), and 9 fF on
   ``drive_p`` and ``drive_n`` slowed the gate discharge, so the boot bottom
   plates fell 57 to 115 mV below VSSA at the start of hold at tt, ff and
   the hot crossings. The stress then read 32.5 to 47.3 mV at the three
   corners and the five crossings.

4.12 Bootstrapped join drained the top-plate common mode
--------------------------------------------------------

Failed
   The join was rebuilt on regular devices as a bootstrapped NMOS (XJSW,
   3 um), its boot bottom plate lifted from TOPN and held at VSSA until
   join_late rose, as in the sampler switches. In ``sampler_stress`` at tt
   (schematic, run ``build/jstress_tt3``) the top-plate common mode fell from
   899.9 mV to 870.7 mV over the CALS clock and the plates were left 0.45 mV
   apart after release. The calibrated +/-1/4 thresholds move about 1.7 mV for
   each mV of common mode, so this would have moved them by some 50 mV.

   1. A lift device 2 um long cut the drop to 11.5 mV (``build/jstress_tt6``).
   2. Releasing the bottom plate with the well cut it to 2.4 mV
      (``build/jstress_tt7``), but the bottom plate then fell 0.23 V below
      VSSA while the gate took its charge (stress 231 mV over the supply).
   3. Lift devices to both top plates and a slow gate rise gave 2.5 mV and
      46.1 mV of stress at tt (``build/jstress_tt8``), but at ss, 1.62 V,
      -40 C the bottom plate still fell 0.11 V below VSSA
      (``build/jstress_ss8``).

Cause
   While the bottom plate was held, the lift device already conducted with
   its gate at VDDA and ran a current from TOPN to VSSA for the whole
   join_late delay. Without the hold, the gate's charge came out of the
   bottom plate's few femtofarads. Any charge that lifts the bottom plate and
   boosts the gate comes from the floating top plates.

Fix
   The bottom plate is released with the well and lifted from both plates
   (XJBTN, XJBTP), and XJKC, about 43 fF from the bottom plate to join_late,
   holds the plate near VSSA during the slow gate rise and gives the plates
   their charge back when join_late rises. From CALS's rise to 38 ns later,
   the join now moves the common mode by -0.65 to +0.67 mV and leaves the
   plates 0.06 to 0.11 mV apart at tt, ss, ff and the five crossings
   (``sampler_stress``, runs ``build/jstress_tt19``, ``build/jstress_ss19``,
   ``build/jstress_ff19`` and ``build/jstress_x1`` to ``x5``). In the
   converter this balance did not hold (note 4.15).

4.13 Join boot plates and edges past the rails
----------------------------------------------

Failed
   ``sampler_stress`` on the bootstrapped join read 49.7 mV at tt, the boot
   n-well 50 mV above VDDA as power-down lifted the bottom plate
   (``build/jstress_tt1``). Once the bottom plate carried XJKC, its fall at
   wake pulled join_late 0.32 V below VSSA (``build/jstress_tt9``). Other
   runs read 47.6 mV at tt, ``join_casc`` lifted by join_b at release, and
   62.6 mV at ss, ``join_drive`` lifted by the rise of join
   (``build/jstress_tt2``, ``build/jstress_ss3``).

Cause
   The same fast edges and plate moves as in notes 4.6 and 4.11.

Fix
   The join's bottom plate stays at VSSA in power-down, so it has no pull-up
   and makes no step at wake. join carries 4 x 4 um of MIM, join_b and
   join_start_b 3 x 3 um, ``join_casc`` 2 x 2 um and join_late 7 x 7 um. The
   drive's starter now takes the slow join_start of note 4.15.

4.14 Boot n-well above the falling join gate
--------------------------------------------

Failed
   With the bottom plate lifted by XJKC, ``sampler_stress`` read 277 mV at tt
   at join release (``build/jstress_tt10``), XJCH gate to n-well. A 1 um
   XJCH left 135 mV at tt, and with a slower gate fall, 103 mV at ss
   (``build/jstress_tt11``, ``build/jstress_ss14``).

Cause
   The gate falls a full supply below the boot top plate before the plate can
   come down, and the floating n-well follows the top plate.

Fix
   XJCH is 2 um, XJNW4 0.84 um, and the gate discharge is slowed by a long
   pull-down (XJGD2, l = 0.6 um) with 9 fF on ``join_casc``. With the
   changes of note 4.15 as well, the stress reads 38.4 mV at tt, 46.8 mV at
   ss and 39.3 mV at ff, and 32.5 to 47.3 mV at the five crossings, all on
   sampler devices outside the join (``build/jstress_tt23``,
   ``build/jstress_ss23``, ``build/jstress_ff23``, ``build/jstress_y1`` to
   ``y5``).

4.15 Calibrated thresholds moved by the bootstrapped join
---------------------------------------------------------

Failed
   ``adc_dc`` at tt (schematic, run ``build/jdc_tt2``) read a fit error of
   3.55 LSB with the join of notes 4.12 to 4.14. The calibrated thresholds
   were -249.5, +0.5 and +248.5 mV, and every code stood 3 to 6 LSB nearer
   mid-scale than the input. At the fine decisions the calibration
   conversions held a top-plate common mode of 899.6 mV against 897.6 mV for
   the code conversions. ``cal_input`` at tt still read 0 LSB
   (``build/jcal_tt2``).

Cause
   CALS rises with the fall of TRK. The lift took its charge while the
   switches still conducted, so the inputs gave it, and XJKC then returned it
   to the held plates. In ``sampler_stress`` CALS comes long after the
   switches open, so the balance found there did not hold in the converter.

Fix
   The bootstrapped part starts from join_start, a copy of join delayed by a
   long-gate inverter with 52 fF, so the lift begins once the switches are
   open. This alone left 3.06 LSB and thresholds of -249.5, +0.5 and
   +249.5 mV, the calibration common mode still 1.9 mV high
   (``build/jdc_tt3``). XJBG, from the boot bottom plate to VSSA, makes the
   lift take more charge from the plates. At 3 x 3 um (about 20 fF) the fit
   error was 1.58 LSB (``build/jdc_tt4``), and at 4.5 x 4.5 um (about 43 fF)
   it is 0.10 LSB with thresholds of -252.4, +0.5 and +252.4 mV. The
   calibration conversions make their fine decisions at 897.7 mV of common
   mode and the code conversions at 897.6 mV (``build/jdc_tt6``).
   ``cal_input`` at tt reads 0 LSB (``build/jcal_tt6``). In
   ``sampler_stress`` the join now lowers the common mode by 0.8 to 2.8 mV at
   tt, ss, ff and the five crossings (the runs named in note 4.14). XJBD1,
   the bottom-plate pull-down, is now 0.42/0.5 um. At 2 um its pull at release dragged the boot top plate below
   VDDA, and the gate went 48 mV below VSSA at ff (``build/jstress_ff22``).
   With these changes ``sampler_sfdr`` reads a join of 267 ohm at tt,
   268 ohm at ss and 291 ohm at ff, 178 to 400 ohm at the five crossings,
   and 102.6 to 108.8 dB of SFDR (schematic, runs ``build/ksfdr_*``).
   ``hold_droop`` at ff reads 0.0004 LSB (``build/kdroop_ff``) and
   ``powerdown`` at ff, 1.98 V, 85 C reads 507 nA (``build/kpd_ff``).

4.16 Bootstrapped join off balance at ss and ff
-----------------------------------------------

Failed
   With the bootstrapped join of notes 4.12 to 4.15 and the DAC allowance set
   for it, a CI run of ``signoff run`` (commit e433b20, schematics) read
   ``conversion`` at 2.23 LSB at ss and 2.11 LSB at ff and ``sine_error`` at
   0.80 LSB at ss and 0.73 LSB at ff. ``adc_dc`` printed the first
   conversion's common mode 0.95 mV below the others at ss and 0.81 mV above
   at ff, and calibrated thresholds of -246.6/+245.6 mV at ss and
   -261.2/+261.2 mV at ff against -253.4/+253.4 mV at tt.

Cause
   The lift capacitors of the join's boot bottom plate return a charge that
   follows VDDA, and their balance was set at tt only (note 4.15). The
   calibration conversions then run at another top-plate common mode than
   the code conversions, and the +/-1/4 thresholds move about 1.7 mV for each
   mV of it.

Fix
   None in the time of this work. The low-threshold join, which met every row
   at the three corners and the crossings, is back in the schematic, and the
   join on regular devices stays listed as pending (join_regular_devices).
   A join whose charge does not depend on the supply (for example a lift that
   takes no charge from the plates) is the next attempt.

4.17 Boot n-well and control nodes past the supply
--------------------------------------------------

Failed
   With the ``sampler_stress`` row at the specification's 0 mV, the
   extracted sampler read 40.1 mV at tt, 43.2 mV at ss and 44.3 mV at ff over
   the supply. At ss the worst device was the boot n-well tie XNWN3: within
   2 ns of the start of track the n-well stood 43 mV over VDDA above the boot
   bottom plate. At tt and ff, and at ss once the tie was mended, the worst
   pairs were control nodes kicked 15 to 35 mV past a rail (``track``,
   ``hold``, ``pd_int``, ``join``, ``track_late``, ``casc_p`` and
   ``pd_b``), with ``track`` against ``pd_int`` the worst.

Cause
   The switch gate rises about 1.7 V in 0.5 ns and couples into the floating
   n-well through the PMOS devices whose gates it drives (XCHP, XNWP4), while
   the bottom plate is still held at VSSA. The 1.5 um tie could not pull the
   well back to the top plate within the edge. The control nodes are the
   outputs of gates held at a rail by one MOS. Charge injected by the gate's
   own input or by a neighbouring wire can leave only once the node has
   passed the rail, so each such node goes past it at some edge. The size of
   a Miller kick does not fall with the width of the gate, because the
   injected charge grows as the holding resistance falls.

Fix
   Three attempts, each run with ``sampler_stress`` on the extracted sampler
   at the three corners:

   1. The tie XNWP3 and XNWN3 widened from 1.5 to 6 um, drawn in two
      fingers (note 4.18). The n-well pair fell from 43 to 8.1 mV over the
      supply at ss, and the worst pair at ss from 43.2 to 34.6 mV. The worst
      at tt (40.1 mV) and ff (44.3 mV) did not move, because it was
      ``track`` against ``pd_int`` there.
   2. On top of the first, the pull-downs of ``pd_int``, ``join`` and
      ``bottom_hold`` widened from 0.42 to 1 um and ``hold_late`` made to
      fall more slowly (XHLN1 0.42 um by 0.3 um), so that its falling edge
      at the start of track kicks the low nodes less. The worst pairs became
      30.7 mV at tt, 26.3 mV at ss and 35.7 mV at ff. The CI run of commit
      d77da64 then read ``sine_error`` at 0.412 LSB at ss (limit 0.40 LSB,
      0.362 LSB before): several of the 16 codes moved by one LSB. With
      either the slower ``hold_late`` or the wider pull-downs taken out the
      ``power`` bench at ss still read 0.424 and 0.421 LSB, and with the tie
      alone 0.351 LSB. The attempt was left out. Wider pull-ups on ``hold``,
      ``hold_late`` and the cascode nodes had been tried in it before and
      lifted ``casc_p`` to 37.2 mV at ss.
   3. Two variants on top of the second. MIM capacitors of 2 x 2 um on
      ``hold``, ``hold_late``, ``casc_p`` and ``casc_n`` and of 3 x 3 um on
      trk_b, with ``hold`` rising fast or slowly, read 36.1 to 41.5 mV at ss,
      because the wires to the new capacitors coupled into ``casc_p``, and
      cost 0.5 uW. Wider pull-ups on ``pd_b`` and ``cal_b`` read 53.5 mV at
      ff: the faster rise of ``pd_b`` at wake pulled the switch gate below
      VSSA, and CALS's falling edge lifted trk_b 38.8 mV over VDDA. Both were
      left out.

   The first attempt is kept. The row stays pending at its figures. The
   control nodes that remain are set by the converter's timing at the
   start of track, where the second attempt showed that small changes
   move the codes at ss.

4.18 Wider n-well tie raised the hold droop
-------------------------------------------

Failed
   With the tie XNWP3 drawn as one 6 um finger, ``hold_droop`` at ff read
   0.233 LSB against 0.145 LSB before (limit 0.25 LSB).

Cause
   The 6 um device made the boot row taller, so the rows below moved and the
   router's tracks with them. The extracted coupling from VINP to TOPP rose
   from 1.37 to 2.13 fF, and the input step of the droop bench reached the
   held plates through it. The schematic read the same droop both ways.

Fix
   The tie is drawn as two 3 um fingers, which keeps the row height. The
   droop at ff is back at 0.145 LSB.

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

5.12 Latch too slow on regular devices
--------------------------------------

Failed
   With every low-threshold device of the latch swapped for a regular one of
   the same size, a 1 LSB decision took 11.96 ns at ss_1v62_m40c against
   10 ns (``tcc_threshold``, schematic). The energy a decision at tt rose from
   1.58 to 1.67 pJ, or 36.7 uW against the stage and latch budget of 36 uW
   (``tcc_noise`` at tt_1v80_27c, schematic).

Cause
   At ss, 1.62 V and -40 C the outputs start to rise while the regular NMOS
   pair is still off, and the 4/0.5 um PMOS pair regenerated alone. In a
   single-decision copy of the ``tcc_threshold`` deck at ss, the time from an
   output reaching 10 % of VDDA to the fall of RUN grew from about 1.5 to
   4.8 ns. The tail ran on through that time and drew X and Y further down,
   which cost the extra energy.

Fix
   Both regenerative pairs are at minimum length (NMOS 2/0.15 um, PMOS
   4/0.15 um). A reset pair of 4/0.15 um holds the outputs a little longer
   and restores the gain at tt, which 2/0.15 um left at 6.09. On the
   schematic, ``tcc_threshold`` gives a decision of 8.82 ns at ss and
   ``tcc_noise`` gives 316.4 uV, a gain of 6.20 and 1.50 pJ (33.0 uW) at tt.
   With 30 mismatch samples at ss the slowest decision is 9.01 ns and the
   threshold errors reach +20.2, +11.2 and -20.1 mV at 3 sigma.

5.13 Kept thresholds move with the supply
-----------------------------------------

Failed
   A kept quarter threshold moves by half an LSB (0.49 mV) for 35 mV of VDDA
   near the top of the supply range, and for 8 C of temperature near -40 C
   (``make cal_drift`` on commit 243557a, ``tcc_threshold`` at tt with
   nominal devices, stage and latch extracted). Its stored offset then no
   longer matches, and every code through it moves one for one.

Cause
   Not analysed. The -1/4 and +1/4 thresholds move in opposite directions,
   which points at the operating point of the branch pairs against the input
   pair moving with VDDA.

Fix
   None in the circuit. The datasheet gives the hub a rule for raising CAL
   again after such a move.

6. Capacitor DAC
================

6.1 Unit capacitors too small to match
--------------------------------------

Failed
   The fine DAC's 1 x 1 um MIM units carry 2.9 % mismatch each by the kit's
   formula (2.8 % of the capacitance over the square root of the area).
   With a 250 uV comparator that DAC error alone would take the converter to
   about 8.9 bits in a typical worst of ten samples.

Cause
   The error budget had been set with the matching of larger capacitors.

Fix
   One 1 x 2 um unit (2.0 %) and two units an LSB, about 10.5 pF a side, with
   the drivers resized for 1/4 LSB in 12 ns at ss and the comparator's gate
   capacitance counted in the 3 % parasitic share. ``dac_dnl`` prints every
   half's weight on both sides and judges the worst DNL over 30 samples.

6.2 Unit spread in the mismatch samples below the kit's formula
---------------------------------------------------------------

Failed
   ``dac_dnl`` read 0.094 LSB at mean + 3 sigma of 30 samples at tt, where
   the kit's formula gives a sigma of about 0.16 LSB for the worst fine
   transition (bit 7 against bits 6 to 0 and one LSB, 510 units a side, the
   two sides' errors averaging). A scratch
   deck of 40 separate 1 x 2 um units, run through ``signoff sim`` with three
   mismatch samples at tt, spread by 0.26 to 0.33 % against 2.0 % from the
   formula.

Cause
   Not found. The simulator builds a smaller unit spread than the formula in
   the kit's model file, so the row judges less mismatch than the kit
   describes.

Fix
   None in the circuit. The figure of ``dac_dnl`` is kept as the
   simulator's, and the hand estimate from the kit's formula (0.5 to 0.7
   LSB at 3 sigma, under the 1 LSB limit) is the one the error budget
   uses.

6.3 One capacitor instance a half spread like one unit
------------------------------------------------------

Failed
   With each DAC half written as one ``cap_mim_m3_1`` instance with m and mf
   equal to its unit count (to cut the 4058 instances, which took 14 % of a
   1.3 us converter run at tt), ``dac_dnl`` read 0.34 to 1.08 LSB on four
   mismatch samples at tt, against 0.044 LSB mean and 0.017 LSB sigma on 30
   samples with one instance a unit.

Cause
   In the mismatch samples mf leaves the draw unchanged: a scratch deck at tt
   with 8 samples gave one 1 x 2 um instance a spread of 0.29 %, the same
   instance with mf = 128 0.26 %, and m = 128 a spread of 0.22 % on its 128
   units, where 128 separate instances spread by 0.03 %. A half then varies
   as much as one unit.

Fix
   The netlist keeps one instance a unit, so every unit draws on its own.


7. Layout
=========

7.1 N-diffusion too far from a substrate tap in the finger array
----------------------------------------------------------------

Failed
   Magic's full rules flagged LU.2 (n-diffusion more than 15 um from a p-tap)
   in the first ``tcc_stage`` layout.

Cause
   The 45 um rows of unit fingers had taps only at their ends.

Fix
   A tap column as wide as one finger at the centre of the array, so the
   finger pitch stays even and every diffusion is within 15 um of a tap.

7.2 Poly contact too close to p+ diffusion
------------------------------------------

Failed
   Magic's licon.9 and psdm.5a in the stage's n-well row.

Cause
   The PMOS poly contacts sat 0.19 um from the diffusion, the KLayout deck's
   minimum, where Magic's rules need 0.235 um next to p+.

Fix
   PMOS poly contacts at 0.235 um from the diffusion.

7.3 Stage gain lost to the branch drain wiring
----------------------------------------------

Failed
   The first extracted ``tcc_stage`` gave a worst stage gain of 4.44 at tt
   (``tcc_noise`` through ``signoff/tcc_stage.toml``, stage extracted, latch
   schematic), against 6.20 on the schematic.

Cause
   The branch drain tracks ran side by side in the channels. At THR 100 pair 2
   steers to the other side, so about 37 fF of track coupling became X to Y
   coupling. The wiring also added about 100 fF on X and about 50 fF on each
   branch drain. With the drain wiring cut from a scratch copy of the
   extracted netlist the gain went back to 6.1 and 6.4.

Fix
   Drain tracks kept apart, the input pair alone in the outer rows, the
   periphery moved next to the lanes, and 0.14 um tracks and lanes with pads
   only at contacts. The gain rose to 5.30 at tt, still short of the 6 of
   ``tcc_gain_typical``.

7.4 Metal 2 spacing between via pads
------------------------------------

Failed
   m2.2 in both DRC decks on the stage.

Cause
   A notch between two close via pads on one lane, and a 0.37 um via2 pad
   0.115 um from the next lane's pad.

Fix
   Close pads are joined at full width, and via2 pads are 0.28 x 0.37 um.

7.5 N-select spacing at the boot n-well tap
-------------------------------------------

Failed
   KLayout's nsdm.1 (0.38 um) in the first ``sampler`` layout.

Cause
   The nwell_p tap at the end of the boot PMOS strip put its n-select 0.27 um
   from the n-select of the neighbouring p-well NMOS, across the strip edge.

Fix
   The n-well tap moved to the middle of the strip.

7.6 Join fingers in another model bin
-------------------------------------

Failed
   With the join drawn as 3 um fingers, ``sampler_sfdr`` through
   ``signoff/sampler.toml`` read join_ohm 682 ohm at ss, against 612 ohm on
   the schematic and a 700 ohm limit.

Cause
   The kit's models are binned by finger width. Fingers of 3 um fall in the
   3.01 to 5 um bin for the NMOS and the 1 to 3 um bin for the PMOS, while the
   schematic's single 24 and 36 um devices use the bin of 7 um and up.

Fix
   XJOINN drawn as 2 x 12 um and XJOINP as 4 x 9 um, 622 ohm at ss
   (extracted). The centre of the block grew and its area went from 2745 to
   3237 um2.

7.7 Unequal gate wiring on the two sides
----------------------------------------

Failed
   The first extraction gave gate_p 8.26 fF and gate_n 8.84 fF of wiring.

Cause
   The join net's trunk rose from XJNC at the right end of the capacitor row
   and ran past gate_n only.

Fix
   XJNC moved to the axis, and mirrored nets share one track index where they
   do not overlap. The gates carry 8.42 and 8.41 fF.

7.8 Boot PMOS overstressed after extraction
-------------------------------------------

Failed
   With the drawn sampler extracted, ``sampler_stress`` read 287 mV over the
   supply at tt, 390 mV at ss and 194 mV at ff, against 38 mV on the
   schematic. The worst device was the boot charge PMOS XCHP/XCHN, gate to
   n-well, just after the track falls: the switch gate reached 0.2 V while
   the boot top plate and the floating n-well were still at 2.07 and 2.18 V
   (tt).

Cause
   The wiring adds about 17 fF on each boot bottom plate, 8 fF on each top
   plate and 29 fF on each floating n-well, 17 fF of it from the deep n-well
   to the substrate. On the schematic XGUP stays on while the gate falls, so
   the discharge pulls both boot plates down about 1.1 V. With the extra
   wiring the same charge moves them only about 0.7 V, and the rest had to go
   through a 1 um XCHP and 0.42 um n-well ties, about 0.3 ns. Speeding up the
   track edge made it worse (290 mV). At ss, cold, the gate fell faster than
   the ties could bring the plates and n-well down. Once the devices were
   resized, the new routing put trk_b and hold beside cal_b and hold beside
   track_late, and their 2 to 5 fF of coupling kicked those nodes 50 to 68 mV
   past the rails.

Fix
   XCHP/XCHN widened to 3 um, the n-well ties XNW*3 to 1.5 um and XNW*4 to
   3 um. The gate pull-down is split: a 0.5 um XGDP2/XGDN2 on hold sets a
   slower gate fall, and a new 1.5 um XGDP5/XGDN5 on hold_late holds the gate
   at VSSA once it has fallen. XGDP4/XGDN4 and XGCP/XGCN went to 0.84 um. The
   layout keeps the kicking pairs of control nets off neighbouring tracks.
   Extracted, ``sampler_stress`` reads 40.1, 43.2 and 44.3 mV at tt, ss and
   ff, ``sampler_sfdr`` 100.4, 101.8 and 101.5 dB, and ``hold_droop`` rose
   from about 0.10 to 0.13 LSB (0.145 at ff, limit 0.25). Each figure is from
   one ``signoff sim`` run of its bench at that corner.

7.9 Implant and tap rules in the latch rows
-------------------------------------------

Failed
   The first ``tcc_latch`` layouts failed psdm.1 between the PMOS cross-pair
   islands, and licon.1, ct.1, difftap.3 and the n-well spacing of a p-tap at
   the side taps.

Cause
   One implant box per island left 0.27 um gaps between them. The side taps
   overlapped the tap rows, so their cut arrays were drawn twice, and one side
   tap sat under the widest PMOS row's implant.

Fix
   One implant box per row. The side taps butt onto the tap rows through li
   and met1 and sit 0.40 um outside the widest row.

7.10 Via enclosure on short metal stubs
---------------------------------------

Failed
   m1.6 and via.5a after the latch's met1 stubs were narrowed to 0.26 um, and
   m2.2 notches on its 0.14 um tracks.

Cause
   via.5a needs 0.085 um on the two ends along a stub, and the gate stub was
   0.30 um long. Via pads sat closer than 0.3 um to a via2 pad on the same
   track.

Fix
   Each stub ends 0.16 um past its via centre. Pads closer than 0.3 um are
   joined at full width. Four narrower enclosures on the short sides of a via
   (via.4a, m2.4, via2.4, m3.4) were added to ``layout/sky130.py``.

7.11 Latch decisions slowed by the output wiring
------------------------------------------------

Failed
   With the first drawn latch extracted (stage on its schematic), the
   decision at ss, 1.62 V, -40 C took 11.07 ns in ``tcc_threshold`` through
   ``signoff/tcc_latch.toml``, against 8.82 ns on the schematic and a 10 ns
   limit.

Cause
   outx and outy carried 18 fF of wiring, 6.6 fF of it between them on
   neighbouring columns, and the CMP and setx columns ran the full height of
   the cell. Each fF on outx costs about 0.11 ns at ss, and the latch with
   no wiring capacitance decides in about 8.3 ns.

Fix
   The logic rows moved next to the well edge and the outx and outy columns
   apart, tracks thinned to 0.14 um, neighbouring gates of one net share a
   contact over a 0.29 um drain, one mcon a drain, and the X and Y escapes
   run above the output columns. The decision fell to 9.96 ns at ss nominal
   (extracted latch, schematic stage), but 11 of 30 mismatch samples at ss
   still took 9.71 to 10.31 ns. Mirroring the track lengths evened the loads
   of outx and outy (11.8 and 12.4 fF) but cost 0.1 ns and was not kept.

7.12 Gain and decision time lost to the drawn wiring
----------------------------------------------------

Failed
   With the stage, then the latch too, extracted, ``tcc_noise`` gave a worst
   stage gain of 5.71 at tt against the 6 of ``tcc_gain_typical``, and
   ``tcc_threshold`` a decision of 10.43 ns at ss nominal against 10 ns
   (stage 2.6/0.5 um load, 8.2 um node capacitors, then 7/0.5 um and 5.4 um
   after the stage's first repair). Each figure is from one ``signoff sim``
   run of the bench on the extracted blocks.

Cause
   On scratch copies of the extracted stage netlist, each fF between nets
   that end on opposite sides (X and Y, an h and an l drain, drains steered
   apart by a code) cost about 0.045 of gain, and each fF of drain wiring to
   ground about 0.007. The node's total capacitance sets the decision time
   but not the gain. The drawn latch adds about 12 fF on each output and
   about 1.1 ns a decision at ss.

Fix
   Drain tracks separated by quiet nets, the h and l lanes of a pair on
   either side of a VSSA lane, a stronger cross-coupled load, a shorter
   integration and more current. The stage now has a 13/0.5 um load,
   4 x 4 um node capacitors and a 7/1.5 um limiter, and the layout draws
   the generator's sizes. Extracted, the gain is 6.16 at tt, 5.73 at ss and
   12.2 at ff, the decision at ss 9.37 ns nominal and 9.21 to 9.54 ns over six
   mismatch samples, and the noise estimate 319 uV at tt (316 uV on the
   schematics before drawing). A 7 um load with 5.4 um capacitors gave 6.25
   at tt with the latch on its schematic, and 8/1.5 um limiters lowered the
   gain to 5.57.

7.13 Noise bench stopped at its first step
------------------------------------------

Failed
   ``tcc_noise`` stopped with "timestep too small" at 3 fs on node bias_x at
   ss, and stalled for minutes at tt, with the 7/1.5 and 8/1.5 um limiters.

Cause
   The 1 kH chokes that bias X and Y for ``.noise`` were cut off in the
   transients by 1e15 ohm resistors, a 1 ps time constant on a node with no
   capacitance.

Fix
   The cut-off resistors are 1e12 ohm (a 1 ns time constant, and 1 pA into
   X and Y at most). The figures at tt did not move (noise 321.04 uV, gain
   6.0187 before and after).

7.14 Converter power over its limit after drawing
-------------------------------------------------

Failed
   With the three blocks extracted and the stage of 7.12 (4 x 4 um node
   capacitors), ``power`` at tt read 60.24 uW against 60 uW (VDDA 50.9 uW,
   VREF 9.3 uW), from 50.3 uW on the schematics.

Cause
   The comparator's energy rose from 1.50 to 1.79 pJ a decision (the drawn
   wiring on X, Y and the branch drains, the stronger cross-coupled load),
   about 6 uW at 22 million decisions a second, and the sampler's wider boot
   and gate devices and drawn control wiring added about 3 uW.

Fix
   The node capacitors went to 2 x 2 um, since the drawn wiring now carries
   most of each node's capacitance. The stage's energy fell to 1.65 pJ a
   decision (36.4 uW) at tt, the decision at ss to 8.68 ns, and the noise
   estimate rose to 332 uV (``tcc_noise`` and ``tcc_threshold``, one run
   each, extracted).

7.15 Threshold imbalance amplified by the stronger load
-------------------------------------------------------

Failed
   With the 7/0.5 um load and the first lane order, the +1/4 threshold at ff
   went from 18.2 to 27.1 mV (``tcc_threshold`` at ff nominal, stage
   extracted, latch schematic).

Cause
   The l drains carried 4 to 6 fF more wiring than the h drains, and the
   stronger regeneration amplifies that imbalance.

Fix
   The h and l lanes of each pair placed symmetrically about a VSSA lane and
   the select tracks ordered in h and l pairs. The threshold read 4.7 mV.

7.16 Capacitance read from a stale extraction
---------------------------------------------

Failed
   A reading of the stage's wiring showed 15 to 21 fF between X and drain0h
   and other nets that do not run together.

Cause
   ``build/extracted/tcc_stage.spice`` was left from an earlier layout, since
   ``signoff extract`` had not been run again after the redraw.

Fix
   Wiring is read from the netlist that ``signoff run --only pex`` writes in
   ``build/signoff/tcc_stage/netlists/``, or after a fresh ``signoff
   extract``.


8. Model
========

8.1 Raw codes far from the transistors' with single-decision thresholds
-----------------------------------------------------------------------

Failed
   With thresholds from a single decision after the operating point, the
   model's raw codes of the 8 DC inputs missed the whole converter's by up to
   10 LSB at tt.

Cause
   In the converter a fine decision follows other decisions, with the
   comparator's floating tail near 0.44 V rather than 0.71 V, VRL from the
   reference generator at 781 mV rather than 800 mV, and floating top plates.

Fix
   ``benches/model/thresholds.sp`` runs the reference generator and the clock
   gate, feeds the top plates through 1 Gohm and searches the decision that
   follows another at the same threshold. The codes then agree to 1 LSB at tt.

8.2 C1 put -0.005 V in the wrong quarter
----------------------------------------

Failed
   With the fine-search mid threshold (-3.7 mV) the model sent the -0.005 V
   input to the low quarter, where the transistor C1 decided high at about
   -4.7 mV.

Cause
   C1 is the first decision after six idle clocks of the comparator, and its
   threshold differs from that of a decision that follows another.

Fix
   The model keeps a separate C1 threshold from the single-decision search.

8.3 DNL of 0.79 LSB with nominal devices
----------------------------------------

Failed
   The model's DNL read 0.79 LSB at code 505 at tt with nominal devices.

Cause
   A noise-free calibration puts every offset on a whole LSB, so the step
   where the kept threshold changes is off by up to one LSB.

Fix
   DNL and INL use the offsets of the sine test's calibration, which carries
   the comparator noise (0.04 LSB at tt).

8.4 Switching one error term off moved the others
-------------------------------------------------

Failed
   Switching kT/C off moved ENOB by 0.14 bit, through the comparator noise.

Cause
   Both noise sources drew from one random stream, so removing one re-drew
   the other.

Fix
   Separate fixed-seed streams for the comparator and for the sampled noise.

8.5 Sampler gain wrong from the tone fit
----------------------------------------

Failed
   The DC gain inferred from a tone was 0.9986, where the converter showed
   0.9998.

Cause
   A first-order track does not explain the tone's loss.

Fix
   Two settled levels of +/-0.45 V give the gain, offset and memory, and one
   unread tone slot keeps the last level's step out of the harmonic fit,
   which had read an HD3 of -85 dB.

8.6 Model bench over its CPU aim
--------------------------------

Failed
   ``model_enob`` took 65 to 72 s of CPU a run against an aim of 60 s.

Cause
   Longer threshold searches, and the whole ``tcc_noise`` deck (13 s).

Fix
   Search steps of 7, 6 and 7 with the shift search centred on 1.8 mV/mV, and
   the noise estimate at THR 000 alone (54 to 58 s a run).

8.7 Model agreement missed at ss and ff
---------------------------------------

Failed
   ``model_agree`` read 2 LSB at ss and at ff against 1 LSB, and 1 LSB at tt.

Cause
   The whole converter's fine decisions place its low and high thresholds
   0.8 mV (ff), 1 mV (tt) and about 2.4 mV (ss) nearer zero than the
   ``thresholds`` run finds them. At ss the track starts behind the DAC's
   return to reset, so a sample keeps about 0.3 % of the step before it, where
   ``sampler_held`` finds 0.11 %.

Fix
   Not found. Three decisions instead of two in the threshold search brought
   ss 0.75 mV closer at 13 s more CPU a run, which the CI time does not allow.
   The row stays pending.

8.8 ENOB under 9.0 bit in two mismatch samples
----------------------------------------------

Failed
   ``model_enob`` gave 8.93 bit at ss sample 4 and 9.00 bit at ss sample 8,
   against 9.0 bit, and 9.08 to 9.34 bit in the other 28 samples of the row
   (CI run of commit 6748d2d).

Cause
   The comparator noise (340 uV at ss, an estimate from ``.noise``, against
   the 250 uV budget). Without it the worst sample gives 9.74 bit, and at
   250 uV 9.42 bit (``python3 -m sugtar.model_budget`` and the model with
   ``noise_uv`` set, on the run's ``model.json``). The same noise leaves a
   residue in the offsets of a CAL_AVG = 8 calibration, which moves the two
   halves of the code range against each other. That residue changes from
   one sample to the next with the noise draws, so the ENOB of a sample moves
   by up to 0.25 bit for a change of noise under 1 uV.

Fix
   None in the comparator. In the CI run of commit 7ff73af, with the wider
   boot n-well tie of note 4.17, every sample met 9.0 bit (the least
   9.043 bit at ff sample 10). That margin is smaller than the 0.25 bit that
   a sample moves with the noise draws of its calibration, and the
   ``tcc_noise`` row stays pending (note 5.11).
