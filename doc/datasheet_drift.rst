.. Generated file: do not edit.
.. Typed out by scripts/cal_drift.py from the runs in build/cal_drift that make cal_drift made
.. on commit cec4079.

.. begin-drift-source

These figures come from ``make cal_drift`` on commit cec4079, which runs the ``tcc_threshold`` bench at tt_1v80_27c with nominal devices (extracted stage and latch), once over temperature at 1.8 V and once over VDDA at 27 C. The bench resolves each threshold to 0.1 mV. VRL was held at 0.8 VREF by an ideal source, so the move of the reference generator's VRL with temperature and supply is not included, and the converter's thresholds move more than these tables show.

.. end-drift-source

.. begin-drift-temp

The table lists the threshold errors of the temperature sweep and the move of each kept threshold from its value at 27 C.

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - -1/4 FS (mV)
     - 0 (mV)
     - +1/4 FS (mV)
     - Move at -1/4 FS (mV)
     - Move at +1/4 FS (mV)
   * - -40
     - +0.54
     - -2.49
     - -7.08
     - +2.34
     - -2.15
   * - -25
     - -0.34
     - -2.49
     - -6.30
     - +1.46
     - -1.37
   * - -10
     - -1.03
     - -2.39
     - -5.62
     - +0.78
     - -0.68
   * - 5
     - -1.51
     - -2.29
     - -5.22
     - +0.29
     - -0.29
   * - 27
     - -1.81
     - -2.20
     - -4.93
     - 0.00
     - 0.00
   * - 45
     - -1.81
     - -2.10
     - -4.93
     - 0.00
     - 0.00
   * - 65
     - -1.90
     - -2.00
     - -4.93
     - -0.10
     - 0.00
   * - 85
     - -2.20
     - -2.10
     - -4.74
     - -0.39
     - +0.20

.. end-drift-temp

.. begin-drift-vdd

The table lists the threshold errors of the supply sweep and the move of each kept threshold from its value at 1.8 V.

.. list-table::
   :header-rows: 1

   * - VDDA (V)
     - -1/4 FS (mV)
     - 0 (mV)
     - +1/4 FS (mV)
     - Move at -1/4 FS (mV)
     - Move at +1/4 FS (mV)
   * - 1.62
     - -0.24
     - -2.10
     - -6.20
     - +1.56
     - -1.27
   * - 1.71
     - -1.12
     - -2.10
     - -5.42
     - +0.68
     - -0.49
   * - 1.80
     - -1.81
     - -2.20
     - -4.93
     - 0.00
     - 0.00
   * - 1.89
     - -2.59
     - -2.29
     - -4.25
     - -0.78
     - +0.68
   * - 1.98
     - -3.86
     - -2.39
     - -3.27
     - -2.05
     - +1.66

.. end-drift-vdd

.. begin-drift-rule

The smallest temperature change that moves a kept threshold by 0.488 mV (linear between the swept points) is 8 C, at -1/4 FS between -40 and -31.6 C. The smallest VDDA change that moves a kept threshold by 0.488 mV (linear between the swept points) is 35 mV, at -1/4 FS between 1.889 and 1.924 V.

.. end-drift-rule
