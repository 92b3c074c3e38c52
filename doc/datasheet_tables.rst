.. Generated file: do not edit.
.. Typed out by scripts/datasheet_tables.py from the CI run of commit
.. 7ff73afae340b0a340e9273301dcbc5b7bf79891 (signoff/sugtar.toml and the block configurations
.. signoff/sampler.toml, signoff/tcc_stage.toml, signoff/tcc_latch.toml).

.. begin-provenance

The figures were typed out by ``scripts/datasheet_tables.py`` from the CI run of commit 7ff73af on the four configurations (``signoff/sugtar.toml`` OPEN, ``signoff/sampler.toml`` PASS, ``signoff/tcc_stage.toml`` PASS, ``signoff/tcc_latch.toml`` PASS). A cell reads n/a at a corner where the row or bench is not run by design.

.. end-provenance

.. begin-converter

The table lists the whole converter's figures at each corner.

.. list-table::
   :header-rows: 1
   :widths: 28 14 12 12 12 12 12

   * - Parameter
     - Limit
     - ``tt_1v80_27c``
     - ``ss_1v62_m40c``
     - ``ff_1v98_85c``
     - Source
     - Bench
   * - Fit error of the 8 calibrated DC codes (LSB)
     - at most 2 LSB at tt
     - 0.50
     - n/a
     - n/a
     - extracted + schematic
     - ``adc_dc``
   * - Fit error of the 8 calibrated DC codes (LSB)
     - at most 2 LSB
     - 0.50
     - 0.95
     - 0.49
     - extracted + schematic
     - ``adc_dc``
   * - The same, worst of the mismatch samples (LSB)
     - at most 2 LSB at tt
     - 0.76 (3 samples)
     - n/a
     - n/a
     - extracted + schematic
     - ``adc_dc``
   * - RMS code error over a 0.95 Vpp sine (LSB)
     - at most 0.4 LSB
     - 0.326
     - 0.351
     - 0.245
     - extracted + schematic
     - ``power``
   * - Code shift after a calibration during an input edge (LSB)
     - at most 1 LSB
     - 0
     - 1
     - 0
     - extracted + schematic
     - ``cal_input``
   * - EN to first valid code, latest EN phase (ns)
     - at most 750 ns
     - 719.1
     - 719.1
     - 719.1
     - extracted + schematic
     - ``wake``
   * - EN to first valid code, earliest EN phase (ns)
     - none
     - 688.0
     - 688.0
     - 688.0
     - extracted + schematic
     - ``wake``
   * - First code against a settled code (LSB)
     - at most 2 LSB
     - 0
     - 0
     - 0
     - extracted + schematic
     - ``wake``
   * - ENOB after calibration, worst sample (bit)
     - at least 9 bit (stretch at least 9.5 bit)
     - 9.09 (10 samples)
     - 9.10 (10 samples)
     - 9.04 (10 samples)
     - model
     - ``model_enob``
   * - SINAD after calibration, worst sample (dB)
     - none
     - 56.5 (10 samples)
     - 56.6 (10 samples)
     - 56.2 (10 samples)
     - model
     - ``model_enob``
   * - SFDR after calibration, worst sample (dB)
     - none
     - 65.8 (10 samples)
     - 65.5 (10 samples)
     - 63.8 (10 samples)
     - model
     - ``model_enob``
   * - DNL, worst sample (LSB)
     - none
     - +0.81 (10 samples)
     - +0.85 (10 samples)
     - +1.00 (10 samples)
     - model
     - ``model_enob``
   * - INL, worst sample (LSB)
     - none
     - +0.67 (10 samples)
     - +0.57 (10 samples)
     - +0.81 (10 samples)
     - model
     - ``model_enob``
   * - Raw codes of the 8 DC inputs, model against transistors (LSB)
     - at most 1 LSB
     - 1.00
     - 2.00
     - 2.00
     - model
     - ``model_agree``

.. end-converter

.. begin-comparator

The table lists the TCC comparator's figures at each corner.

.. list-table::
   :header-rows: 1
   :widths: 28 14 12 12 12 12 12

   * - Parameter
     - Limit
     - ``tt_1v80_27c``
     - ``ss_1v62_m40c``
     - ``ff_1v98_85c``
     - Source
     - Bench
   * - Threshold error at -1/4 FS, mean -/+ 3 sigma (mV)
     - -45 to 45 mV
     - -9.03 to +4.66
     - -3.39 to +12.76
     - -14.53 to -2.29
     - extracted
     - ``tcc_threshold``
   * - Threshold error at 0, mean -/+ 3 sigma (mV)
     - -45 to 45 mV
     - -10.23 to +5.93
     - -11.41 to +6.92
     - -9.32 to +5.51
     - extracted
     - ``tcc_threshold``
   * - Threshold error at +1/4 FS, mean -/+ 3 sigma (mV)
     - -45 to 45 mV
     - -11.94 to +2.82
     - -17.97 to -2.47
     - -4.72 to +7.20
     - extracted
     - ``tcc_threshold``
   * - Calibrated threshold at -1/4 FS (mV)
     - none
     - -263.2
     - -253.4
     - -273.9
     - extracted + schematic
     - ``adc_dc``
   * - Calibrated threshold at 0 (mV)
     - none
     - -3.4
     - -3.4
     - -3.4
     - extracted + schematic
     - ``adc_dc``
   * - Calibrated threshold at +1/4 FS (mV)
     - none
     - +254.4
     - +245.6
     - +264.2
     - extracted + schematic
     - ``adc_dc``
   * - Decision time at 1 LSB, worst sample (ns)
     - at most 10 ns
     - 6.39 (30 samples)
     - 8.87 (30 samples)
     - 6.44 (30 samples)
     - extracted
     - ``tcc_threshold``
   * - Input-referred noise (estimate from .noise) (uV)
     - at most 250 uV
     - 332.3
     - 340.8
     - 314.1
     - extracted
     - ``tcc_noise``
   * - Stage gain at the latch's firing instant
     - at least 6 at tt
     - 6.15
     - n/a
     - n/a
     - extracted
     - ``tcc_noise``
   * - Stage gain at the latch's firing instant
     - at least 5
     - 6.15
     - 5.63
     - 9.94
     - extracted
     - ``tcc_noise``
   * - Stage gain, stage configuration
     - at least 5
     - 6.35
     - 5.77
     - 11.70
     - extracted + schematic
     - ``tcc_noise`` (``tcc_stage.toml``)
   * - Decision time, latch configuration (ns)
     - at most 10 ns
     - 4.31
     - 6.46
     - 4.00
     - extracted + schematic
     - ``tcc_threshold`` (``tcc_latch.toml``)
   * - Energy a decision (pJ)
     - none
     - 1.653
     - 1.502
     - 2.240
     - extracted
     - ``tcc_noise``
   * - Power at 11 decisions a conversion (uW)
     - none
     - 36.4
     - 33.0
     - 49.3
     - extracted
     - ``tcc_noise``

.. end-comparator

.. begin-sampler

The table lists the sampler's figures at each corner. The sampler_sfdr bench loads each top plate with about 10.2 pF of MIM capacitors in place of the DAC and the comparator, so this is the sampler's SFDR into a linear load.

.. list-table::
   :header-rows: 1
   :widths: 28 14 12 12 12 12 12

   * - Parameter
     - Limit
     - ``tt_1v80_27c``
     - ``ss_1v62_m40c``
     - ``ff_1v98_85c``
     - Source
     - Bench
   * - SFDR, 968.75 kHz at 0.95 Vpp (dB)
     - at least 68 dB (stretch at least 74 dB)
     - 106.0
     - 100.9
     - 103.5
     - extracted
     - ``sampler_sfdr``
   * - SFDR, sampler configuration (dB)
     - at least 68 dB
     - 106.0
     - 100.9
     - 103.5
     - extracted
     - ``sampler_sfdr`` (``sampler.toml``)
   * - On-resistance while tracking (ohm)
     - none
     - 106.8
     - 109.3
     - 103.0
     - extracted
     - ``sampler_sfdr``
   * - CALS join resistance (ohm)
     - at most 700 ohm
     - 204.5
     - 622.3
     - 92.0
     - extracted
     - ``sampler_sfdr``
   * - Hold droop after a full-scale step (LSB)
     - at most 0.25 LSB
     - 0.128
     - 0.115
     - 0.145
     - extracted
     - ``hold_droop``
   * - Largest terminal difference over the supply (mV)
     - at most 0 mV
     - 40.1
     - 34.6
     - 44.3
     - extracted + schematic
     - ``sampler_stress``
   * - Power at 2 MS/s (uW)
     - none
     - 4.17
     - 3.22
     - 6.27
     - extracted
     - ``sampler_sfdr``

.. end-sampler

.. begin-dac

The table lists the capacitor DAC's figures at each corner.

.. list-table::
   :header-rows: 1
   :widths: 28 14 12 12 12 12 12

   * - Parameter
     - Limit
     - ``tt_1v80_27c``
     - ``ss_1v62_m40c``
     - ``ff_1v98_85c``
     - Source
     - Bench
   * - LSB against VREF/1024 (%)
     - -3 to 3 %
     - +0.003
     - +0.175
     - -0.226
     - extracted + schematic
     - ``cdac_lsb``
   * - DNL of the fine search, mean -/+ 3 sigma (LSB)
     - at most 1 LSB at tt
     - -0.004 to +0.089
     - n/a
     - n/a
     - extracted + schematic
     - ``dac_dnl``
   * - Settling of the 128 LSB move to 1/4 LSB (ns)
     - none
     - 1.62
     - 9.16
     - 0.92
     - extracted + schematic
     - ``cdac_lsb``
   * - Settling of every move to 1/4 LSB (ns)
     - none
     - 1.80
     - 9.14
     - 0.99
     - extracted + schematic
     - ``cdac_lsb``
   * - Top-plate common-mode shift (mV)
     - none
     - -0.002
     - -0.002
     - -0.003
     - extracted + schematic
     - ``cdac_lsb``
   * - Power of DAC and sampler over a fine search (uW)
     - none
     - 15.4
     - 15.5
     - 16.8
     - extracted + schematic
     - ``cdac_lsb``
   * - Idle leakage of DAC and sampler (nA)
     - none
     - 2.20
     - 0.14
     - 348.69
     - extracted + schematic
     - ``cdac_lsb``

.. end-dac

.. begin-power

The table lists the analog power and the power-down current.

.. list-table::
   :header-rows: 1
   :widths: 28 14 12 12 12 12 12

   * - Parameter
     - Limit
     - ``tt_1v80_27c``
     - ``ss_1v62_m40c``
     - ``ff_1v98_85c``
     - Source
     - Bench
   * - Analog power over the sine (VDDA and VREF) (uW)
     - at most 60 uW at tt
     - 57.9
     - 53.9
     - 72.2
     - extracted + schematic
     - ``power``
   * - The VDDA part (uW)
     - none
     - 48.6
     - 42.5
     - 64.6
     - extracted + schematic
     - ``power``
   * - The VREF part (uW)
     - none
     - 9.3
     - 11.4
     - 7.6
     - extracted + schematic
     - ``power``
   * - Power-down current (VDDA and VREF) (nA)
     - at most 1000 nA at ff
     - n/a
     - n/a
     - 571.5
     - extracted + schematic
     - ``powerdown``
   * - The VDDA part (nA)
     - none
     - n/a
     - n/a
     - 570.9
     - extracted + schematic
     - ``powerdown``
   * - The VREF part (nA)
     - none
     - n/a
     - n/a
     - 0.57
     - extracted + schematic
     - ``powerdown``

.. end-power

.. begin-logic

The table lists the controller's figures, which no corner bears on.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Figure
     - Source
     - Bench
   * - Testbench failures
     - at most 0
     - 0
     - RTL in Icarus
     - ``logic``
   * - Unknown outputs after reset
     - at most 0
     - 0
     - RTL in Icarus
     - ``logic``
   * - Routing and antenna violations
     - at most 0
     - 0
     - OpenROAD flow
     - ``flow``
   * - Setup slack, slow corner (ns)
     - at least 0 ns
     - +0.634
     - OpenROAD flow
     - ``flow``
   * - Hold slack, slow corner (ns)
     - at least 0 ns
     - +0.704
     - OpenROAD flow
     - ``flow``
   * - Setup slack, fast corner (ns)
     - at least 0 ns
     - +2.643
     - OpenROAD flow
     - ``flow``
   * - Hold slack, fast corner (ns)
     - at least 0 ns
     - +0.225
     - OpenROAD flow
     - ``flow``

.. end-logic

.. begin-layout

The table lists each drawn block's area and wiring capacitance from its extracted layout, with the verdicts of its own configuration.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Wiring (fF)
     - DRC
     - LVS
     - Verdict
   * - ``sampler``
     - 3237.1
     - 380.1
     - pass
     - pass
     - PASS
   * - ``tcc_stage``
     - 5032.4
     - 477.5
     - pass
     - pass
     - PASS
   * - ``tcc_latch``
     - 256.1
     - 67.8
     - pass
     - pass
     - PASS

.. end-layout

.. begin-netlists

The table lists the netlist of every block in each bench of the run, as the run's own cell files name them.

.. list-table::
   :header-rows: 1

   * - Bench
     - Extracted (capacitance only)
     - Schematic
   * - ``sampler_sfdr``
     - sampler
     - none
   * - ``hold_droop``
     - sampler
     - none
   * - ``tcc_threshold``
     - tcc_latch, tcc_stage
     - none
   * - ``tcc_noise``
     - tcc_latch, tcc_stage
     - none
   * - ``cdac_lsb``
     - sampler
     - cdac
   * - ``adc_dc``
     - sampler, tcc_latch, tcc_stage
     - cdac, clkgen, refgen
   * - ``wake``
     - sampler, tcc_latch, tcc_stage
     - cdac, clkgen, refgen
   * - ``power``
     - sampler, tcc_latch, tcc_stage
     - cdac, clkgen, refgen
   * - ``cal_input``
     - sampler, tcc_latch, tcc_stage
     - cdac, clkgen, refgen
   * - ``powerdown``
     - sampler, tcc_latch, tcc_stage
     - cdac, clkgen, refgen
   * - ``dac_dnl``
     - sampler
     - cdac
   * - ``sampler_stress``
     - sampler
     - cdac

.. end-netlists

.. begin-open-rows

The table lists every row that the run did not meet, with the reason that the pending list gives.

.. list-table::
   :header-rows: 1
   :widths: 14 14 22 50

   * - Row
     - Limit
     - Figures
     - Reason
   * - ``model_agreement``
     - at most 1 LSB
     - worst 2 LSB at ``ss_1v62_m40c``, best 1 LSB
     - model against transistors, raw codes of the 8 DC inputs: 1 LSB at tt, 2 LSB at ss and at ff (model_agree, CI run of commit 6748d2d); the converter's fine-search thresholds sit 0.8 mV (ff), 1 mV (tt) and about 2.4 mV (ss) nearer zero than the threshold run of the model finds, and at ss a sample keeps about 0.3 % of the previous step against the 0.11 % that the sampler run measures; three threshold fixtures were tried (design notes 8.1, 8.2 and 8.7)
   * - ``tcc_noise``
     - at most 250 uV
     - worst 340.8 uV at ``ss_1v62_m40c``, best 314.1 uV
     - 332 uV at tt, 341 uV at ss, 314 uV at ff with the stage and latch drawn and extracted (estimate from .noise; 1.65 pJ and 36.4 uW at tt; CI runs of commits 2dd7c1c and 6748d2d), 316 uV at tt on the schematics before drawing; noise against energy a decision at tt with the earlier latch (design note 5.11): 353 uV at 1.28 pJ, 319 uV at 1.58 pJ, 285 uV at 2.10 pJ, 258 uV at 2.79 pJ; about 39 % of the stage noise is flicker noise of the branch and input fingers, which node capacitance does not reduce; 250 uV needs more than 2.8 pJ (over 61 uW for the comparator alone), which breaks the 60 uW analog_power row; the drawn wiring cost decision time and power, so the node capacitors were cut to 2 x 2 um to hold the 10 ns decision and 60 uW rows (design notes 7.12 and 7.14)
   * - ``sampler_stress``
     - at most 0 mV
     - worst 44.35 mV at ``ff_1v98_85c``, best 34.55 mV
     - 44.3 mV over the supply at ff, 40.1 mV at tt, 34.6 mV at ss (extracted sampler; CI run of commit 79f0053); the boot n-well tie now leaves 5.9 to 9.2 mV, and the worst pair at every corner is the control node track against pd_int at the start of track; a node held at a rail by one MOS passes that rail whenever charge is injected into it, by its own gate's input (Miller) or a neighbouring wire, so 0 mV is out of reach for the CMOS control logic; three attempts (design note 4.17): a wider n-well tie (kept), stronger pull-downs with a slower hold_late fall (35.7 mV at ff, but sine_error read 0.412 LSB at ss, left out), and MIM capacitors or wider pull-ups on the kicked nodes (worse, left out)
   * - ``enob_stretch`` (stretch)
     - at least 9.5 bit
     - 9.04299 bit (at least 9.5) at ff_1v98_85c sample 10; 30 values from 9.043 to 9.3346, 30 outside
     - a stretch row, printed and gating nothing

.. end-open-rows

.. begin-open-parts

The table lists the parts of the specification that the pending list names as not built yet.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part
     - Reason
   * - ``join_regular_devices``
     - the CALS join between the top plates is a low-threshold pair (nfet_01v8_lvt, pfet_01v8_lvt), which the specification does not list; a bootstrapped regular NMOS join (design notes 4.12 to 4.16) met every sampler row but moved the common mode of the calibration conversions by -0.95 mV at ss and +0.81 mV at ff, so conversion read 2.23 LSB and sine_error 0.80 LSB at ss; tests/test_devices.py lists sampler.sp as a known miss
   * - ``sampler_well_junction``
     - the p-well to deep n-well and deep n-well to substrate junctions of the sampler are not in the simulated netlists: the kit's Magic extraction writes no deep n-well junction, and in the schematic the kit's diode model stalled the sampler_sfdr transient even with the switch wells alone (design note 4.10)

.. end-open-parts
