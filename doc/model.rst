========================
Sugtar behavioural model
========================

The model converts in Python (``sugtar/model.py``) what the converter does on
transistors, one mechanism a class, with every parameter taken from block runs
that its own bench makes at the corner and mismatch sample under test. It
calibrates and converts exactly as ``rtl/sugtar_ctrl.sv`` does: the same
decision order, twice the raw code in integers, CAL_AVG = 8 conversions of the
joined top plates a threshold, quarter-LSB offsets and clipping to 0..1023.
Two command benches use it. ``model_enob`` (``python3 -m sugtar.model_enob``)
gives the ENOB of the ``enob`` row, and ``model_agree``
(``python3 -m sugtar.model_agree``) compares its raw codes with the whole
converter's for the ``model_agreement`` row.

1. Mechanisms
=============

The table lists each mechanism of the model and the block run that gives its
parameters.

.. list-table::
   :header-rows: 1

   * - Mechanism
     - Model
     - Parameters and their run
   * - Sampler
     - held = offset + gain (v + a2 v^2 + a3 v^3); a first-order track, so a
       tone loses 1/sqrt(1 + (2 pi f tau)^2) and each sample keeps a share of
       the one before; held common mode a parabola in the input; a separate
       common mode after the CALS join
     - ``sampler_held``: gain and offset from two settled levels of +/-0.45 V,
       the share left one track after the step between them, HD2 and HD3 from
       a fit of three harmonics to 12 held samples of a 968.75 kHz tone, then
       one CALS join
   * - kT/C
     - differential sqrt(kT/Cp + kT/Cn), common mode half of it, drawn at
       every sample and join
     - ``dac_caps``: each whole top plate at 1 MHz
   * - DAC
     - every half's capacitance on both sides over its plate, so each move
       has its own differential weight and common-mode step
     - ``dac_caps``: the capacitance that the simulator built for each half
       and the fixed part, mismatch included
   * - Thresholds
     - each threshold's error and its shift with the top plates' common mode,
       which the DAC's common-mode steps move through the fine search; the
       mid threshold has a second error for C1, the first decision after the
       comparator has been idle
     - ``thresholds``: bisection of a decision that follows another at the same
       threshold, and of a single decision at two common modes
   * - Comparator noise
     - Gaussian, drawn at every decision
     - ``comparator_noise``: the ``tcc_noise`` estimate from ``.noise`` at
       THR 000, an estimate and not a transient figure
   * - Controller
     - C1, C2, the redundant move and F1 to F9, correction, calibration and
       CAL_ERR as the RTL forms them
     - none

Every noise draw comes from numpy Generators seeded with fixed, named seeds
(one stream for the comparator and one for the sampled noise), so switching a
source off leaves the other's draws unchanged.

2. Block runs
=============

The decks are in ``benches/model/``. Each is included after the corner's
header and netlist, in which the sampler, the TCC stage and the TCC latch are
extracted and the DAC, reference generator and clock gate are schematics. The
table lists the fixture of each run and its CPU time in mismatch sample 1
at tt of the CI run in section 4.

.. list-table::
   :header-rows: 1

   * - Run
     - Fixture
     - CPU at tt
   * - ``sampler_held``
     - sampler through 1 kohm, 13 MIM plates a side and a 46 fF gate stand-in
       on each top plate, TRK 93.75 ns in 187.5 ns slots
     - 6.3 s
   * - ``thresholds``
     - stage, latch, reference generator and clock gate as in the core, top
       plates of 13 MIM plates fed through 1 Gohm so that the comparator's
       kickback stays on them, TRK falling 15.6 ns before the first decision
     - 44.1 s
   * - ``dac_caps``
     - DAC, sampler in hold, stage and latch in reset, route estimates of the
       core; operating point, the sum of each half's unit capacitors and a
       1 MHz AC run
     - 3.0 s
   * - ``comparator_noise``
     - the ``tcc_noise`` fixture and method at THR 000 alone
     - 3.7 s

The threshold search is by count: a single decision 40 mV either side of the
ideal in 7 steps, the same 10 mV of common mode higher 8 mV either side of the
expected 1.8 mV/mV shift in 6 steps, and the decision that follows another
16 mV either side of the single result in 7 steps (0.25 mV). The decision that
follows another is the one the fine search makes. A single decision after the
operating point starts with the tail node near VRH - VT, where no conversion
starts it, and at tt it sits 6 mV (low threshold) and 9 mV (high threshold)
further from zero.

3. Test signals
===============

ENOB comes from a 4096-point coherent sine of 0.95 Vpp differential in bin 1983
(968.26 kHz at 2 MS/s) after a calibration, with SINAD not scaled to full
scale. An ideal converter gives 10 + log2(0.95) = 9.926 bits. DNL and INL come
from the noise-free transfer, a ramp of 1/128 LSB steps, with the offsets of
the sine test's calibration. Without noise the eight calibration conversions
agree and the offsets fall on whole LSB, which would leave up to one LSB of
DNL where the kept threshold changes. The raw codes are those of the eight DC
inputs -0.45, -0.255, -0.245, -0.005, +0.005, +0.245, +0.255 and +0.45 V
converted in that order.

4. Results
==========

The table lists what ``model_enob`` printed in the CI run of commit 6748d2d
(model; sampler, stage and latch extracted, other blocks schematic), over the
10 mismatch samples of the ``enob`` row at each corner. CPU is the bench's own
count of its ngspice runs, on the 8 cores that the rest of the run shared.

.. list-table::
   :header-rows: 1

   * - Corner
     - ENOB, least / median / most (bit)
     - SINAD, least (dB)
     - SFDR, least (dB)
     - DNL, INL, most (LSB)
     - Noise (uV rms, estimate)
     - CPU (s)
   * - tt_1v80_27c
     - 9.108 / 9.255 / 9.322
     - 56.59
     - 66.0
     - 0.76, 0.63
     - 331 to 335
     - 57 to 69
   * - ss_1v62_m40c
     - 8.928 / 9.245 / 9.281
     - 55.51
     - 62.0
     - 0.81, 0.82
     - 340 to 344
     - 62 to 66
   * - ff_1v98_85c
     - 9.085 / 9.273 / 9.344
     - 56.45
     - 65.0
     - 1.00, 0.72
     - 307 to 319
     - 52 to 62

Two samples at ss miss the 9.0 bit of the row: sample 4 (8.928 bit) and
sample 8 (8.996 bit). In the CI run of commit 7ff73af, after the sampler's
boot n-well tie was widened (design note 4.17), every sample met 9.0 bit.
The least was 9.092 bit at tt, 9.102 bit at ss and 9.043 bit at ff (sample
10 at each corner), and the median 9.242, 9.259 and 9.207 bit. The same runs printed the block parameters. The
common-mode shift of the low threshold lay between +1.81 and +1.86 mV/mV at
tt, +1.91 and +1.96 at ss and +1.71 and +1.79 at ff, and that of the high
threshold was its mirror within 0.05 mV/mV. Each top plate held 10.16 pF at
tt, 12.78 pF at ss and 7.96 pF at ff, and the LSB lay within 0.70 % of
VREF/1024.

``python3 -m sugtar.model_budget RUN_FOLDER`` rebuilds the model from a run's
``model.json`` and gives its ENOB with each error term switched off in turn,
with the same seeds. The table lists it for the two samples under 9.0 bit and
the least one at tt, all from that CI run. The terms interact: in a mismatch
sample the DAC, the common-mode shift and the calibration residue move the
two halves of the code range against each other, so removing one of them can
raise another's share.

.. list-table::
   :header-rows: 1

   * - Switched off
     - ss sample 4
     - ss sample 8
     - tt sample 6
   * - nothing
     - 8.928
     - 8.996
     - 9.108
   * - comparator noise
     - 9.740
     - 9.841
     - 9.890
   * - kT/C
     - 8.926
     - 9.243
     - 9.104
   * - DAC mismatch
     - 9.197
     - 9.017
     - 9.097
   * - threshold errors
     - 9.214
     - 9.250
     - 9.282
   * - common-mode shift
     - 9.211
     - 9.259
     - 9.291
   * - sampler distortion
     - 8.946
     - 9.024
     - 9.110

The comparator noise costs most in every sample. With the noise of ss
sample 4 set to the 250 uV of the budget, and every other figure of that
run kept, the model gives 9.42 bit (9.30 bit at 300 uV). The row therefore
follows the comparator noise row, ``tcc_noise``, which is pending. The large
swing of sample 8 when kT/C is removed comes from the calibration: with
340 uV of noise, eight conversions leave a residue in each stored offset
that changes with the draws, and it moves the two halves of the code range
against each other.

``python3 -m sugtar.model_plots RUN_FOLDER doc/plots tt`` draws the output
spectrum and the DNL and INL of a run. The pictures below are from mismatch
sample 1 at tt in the CI run of commit 7ff73af.

.. image:: plots/model_spectrum_tt.png

.. image:: plots/model_linearity_tt.png

5. Agreement with the transistors
=================================

``model_agree`` converts the eight DC inputs on the whole converter right
after wake with CAL low, so that the offsets stay cleared and CODE is the raw
code rounded down, which the bench checks for every conversion. It reads each
raw code from THR, DUP/DDN and CMP, runs the block runs above at the same
corner with nominal devices, and converts the same inputs in the same order
with the model's noise off. The table lists the raw codes of the runs made
in the CI run of commit 6748d2d (transistors: sampler, stage and latch
extracted, other blocks schematic, controller RTL in Icarus).

.. list-table::
   :header-rows: 1

   * - Input (V)
     - tt transistors
     - tt model
     - ss transistors
     - ss model
     - ff transistors
     - ff model
   * - -0.450
     - 62.5
     - 63.5
     - 53.5
     - 54.5
     - 72.5
     - 71.5
   * - -0.255
     - 263.5
     - 263.5
     - 252.5
     - 254.5
     - 273.5
     - 272.5
   * - -0.245
     - 273.5
     - 274.5
     - 263.5
     - 264.5
     - 283.5
     - 282.5
   * - -0.005
     - 503.5
     - 503.5
     - 511.5
     - 511.5
     - 492.5
     - 494.5
   * - +0.005
     - 513.5
     - 513.5
     - 522.5
     - 522.5
     - 503.5
     - 504.5
   * - +0.245
     - 760.5
     - 760.5
     - 768.5
     - 767.5
     - 751.5
     - 751.5
   * - +0.255
     - 771.5
     - 770.5
     - 779.5
     - 778.5
     - 761.5
     - 762.5
   * - +0.450
     - 971.5
     - 970.5
     - 979.5
     - 977.5
     - 963.5
     - 962.5
   * - largest difference
     - 1
     - 
     - 2
     - 
     - 2
     - 

In that run the whole converter took 239 s of CPU at tt (242 s at ss, 239 s
at ff) and the bench about 300 s in all at each corner.
At ss and ff the row is missed by one LSB. The top plates' difference at the
last decisions of the whole converter places its low and high thresholds
0.8 mV (ff), 1 mV (tt) and about 2.4 mV (ss) nearer zero than the
``thresholds`` run finds them, and at ss the track starts behind the DAC's
return to its reset state, so a sample keeps about 0.3 % of the step from the
one before, where ``sampler_held`` finds 0.11 %.
