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
table lists the fixture of each run and its CPU time in the tt run of
section 4.

.. list-table::
   :header-rows: 1

   * - Run
     - Fixture
     - CPU at tt
   * - ``sampler_held``
     - sampler through 1 kohm, 13 MIM plates a side and a 46 fF gate stand-in
       on each top plate, TRK 93.75 ns in 187.5 ns slots
     - 5.8 s
   * - ``thresholds``
     - stage, latch, reference generator and clock gate as in the core, top
       plates of 13 MIM plates fed through 1 Gohm so that the comparator's
       kickback stays on them, TRK falling 15.6 ns before the first decision
     - 42.2 s
   * - ``dac_caps``
     - DAC, sampler in hold, stage and latch in reset, route estimates of the
       core; operating point and a 1 MHz AC run
     - 1.3 s
   * - ``comparator_noise``
     - the ``tcc_noise`` fixture and method at THR 000 alone
     - 4.5 s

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

The table lists what ``model_enob`` printed in runs through ``signoff sim``
on a scratch configuration that includes ``signoff/sugtar.toml`` (model;
sampler, stage and latch extracted, other blocks schematic): tt with nominal
devices, and mismatch samples 1 and 2 at ss and ff. The 10 samples at each
corner of the ``enob`` row were not run. CPU is the bench's own count of its
ngspice runs, on a machine that other jobs shared.

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - ENOB (bit)
     - SINAD (dB)
     - SFDR (dB)
     - DNL (LSB)
     - INL (LSB)
     - CPU (s)
   * - tt, nominal
     - 9.298
     - 57.73
     - 81.4
     - 0.04
     - 0.04
     - 53.8
   * - ss, sample 1
     - 9.114
     - 56.62
     - 66.7
     - 0.32
     - 0.80
     - 55.4
   * - ss, sample 2
     - 9.159
     - 56.90
     - 69.9
     - 0.60
     - 0.65
     - 54.6
   * - ff, sample 1
     - 9.163
     - 56.92
     - 67.5
     - 0.35
     - 0.83
     - 57.6
   * - ff, sample 2
     - 9.015
     - 56.03
     - 64.3
     - 0.65
     - 1.00
     - 54.3

The same runs printed these parameters.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt, nominal
     - ss, samples 1 and 2
     - ff, samples 1 and 2
   * - low, mid, high threshold error (mV)
     - -12.06, -3.69, +2.81
     - -4.56, -1.81, -5.31; -8.56, -8.31, -7.19
     - -21.69, -2.19, +10.06; -23.19, -5.31, +10.19
   * - mid threshold error at C1 (mV)
     - -6.56
     - -3.44; -9.69
     - -5.31; -8.44
   * - common-mode shift, low, mid, high (mV/mV)
     - +1.84, +0.01, -1.84
     - +1.96, +0.01, -1.91; +1.94, +0.04, -1.91
     - +1.74, +0.01, -1.71; +1.76, +0.01, -1.76
   * - comparator noise (uV rms, estimate)
     - 332.3
     - 340.8; 339.5
     - 319.4; 318.2
   * - top plates (pF)
     - 10.16, 10.16
     - 12.77, 12.78; 12.82, 12.81
     - 7.95, 7.96; 7.99, 7.98
   * - LSB against VREF/1024 (%)
     - -0.34
     - -0.12; -0.42
     - -0.69; -1.02
   * - sampler gain, memory
     - 0.99919, 2.7e-4
     - 0.99965, 1.13e-3; 0.99973, 1.13e-3
     - 0.99890, 1.0e-4; 0.99904, 1.0e-4
   * - sampler HD2, HD3 (dB)
     - -100.8, -99.9
     - -91.1, -84.4; -97.3, -86.3
     - -102.1, -106.1; -94.5, -105.9
   * - held and joined common mode (mV from VCM)
     - -1.69, -1.78
     - -1.62, -1.62; -1.67, -1.73
     - -2.01, -2.14; -2.09, -2.24

``python3 -m sugtar.model_budget RUN_FOLDER`` rebuilds the model from a run's
``model.json`` and gives its ENOB with each error term switched off in turn.
The table lists it for the runs above. The terms interact: in a mismatch
sample the DAC, the common-mode shift and the calibration residue move the two
halves of the code range against each other, so removing one of them can
lower the ENOB.

.. list-table::
   :header-rows: 1

   * - Switched off
     - tt
     - ss 1
     - ss 2
     - ff 1
     - ff 2
   * - nothing
     - 9.298
     - 9.114
     - 9.159
     - 9.163
     - 9.015
   * - comparator noise
     - 9.922
     - 9.598
     - 9.650
     - 9.244
     - 9.308
   * - kT/C
     - 9.304
     - 9.114
     - 9.160
     - 9.169
     - 9.009
   * - DAC mismatch
     - 9.298
     - 9.286
     - 9.277
     - 9.082
     - 9.337
   * - threshold errors
     - 9.289
     - 9.121
     - 9.062
     - 9.014
     - 8.861
   * - common-mode shift
     - 9.308
     - 9.228
     - 9.229
     - 9.236
     - 9.289
   * - sampler distortion
     - 9.297
     - 9.133
     - 9.166
     - 9.164
     - 9.013

``python3 -m sugtar.model_plots RUN_FOLDER doc/plots tt`` draws the output
spectrum and the DNL and INL of a run. The pictures below are from the tt run
above.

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
through ``signoff sim`` (transistors: sampler, stage and latch extracted,
other blocks schematic, controller RTL in Icarus).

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

The whole-converter run took 175 s of CPU at tt (213 s at ss, 206 s at ff)
and the bench 236 s in all at tt.
At ss and ff the row is missed by one LSB. The top plates' difference at the
last decisions of the whole converter places its low and high thresholds
0.8 mV (ff), 1 mV (tt) and about 2.4 mV (ss) nearer zero than the
``thresholds`` run finds them, and at ss the track starts behind the DAC's
return to its reset state, so a sample keeps about 0.3 % of the step from the
one before, where ``sampler_held`` finds 0.11 %.
