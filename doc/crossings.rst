Crossings
=========

The lock's three corners pair slow transistors with cold, low-supply
conditions and fast ones with hot, high-supply conditions. ``make crossings``
runs each block's shortest bench once at four corners that the
specification's ranges also allow (``crossings/crossings.toml``), outside CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - slow_hot_low
     - ss
     - 1.08
     - 85
     - bcs
   * - fast_hot_low
     - ff
     - 1.08
     - 85
     - wcs
   * - slow_passives_high
     - ss
     - 1.08
     - 0
     - wcs
   * - fast_passives_low
     - ff
     - 1.32
     - 85
     - bcs

The benches are opamp, opamp_headroom, summer, quantizer, trim, dac, retime
and stab_dac_bias, on the schematic with the extracted DAC array, at commit
03f1427. Every bench ran to its end at every corner, and every block kept
working: the quantizer's seven thresholds all trip inside the ramp, both
opamps keep 52 dB or more of gain, the DAC steps stay equal within 0.01 %, and
retime's clock-to-output stays at 155 to 343 ps.

Results
-------

Rows that are met at all four corners: pm_dac_bias (60.2 degrees at least),
summer_k0_weight, summer_pole, qpre_linearity, trim_capacitance,
trim_switch (226 Ohm at most), opamp1_gain, opamp2_gain, opamp_out_cm and
quantizer_thresholds (0.227 LSB at most, at fast_hot_low).

Rows that miss at a crossing corner:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow_hot_low
     - fast_hot_low
     - slow_passives_high
     - fast_passives_low
   * - summer_lsb
     - 2 %
     - 7.12
     - 5.15
     - 0.35
     - 0.74
   * - qpre_common_mode
     - 20 mV
     - 38.3
     - 14.6
     - 11.6
     - 16.1
   * - opamp_headroom
     - 50 mV
     - 52.5
     - 37.3
     - 14.3
     - 74.3
   * - quantizer_power (judged at tt)
     - 3.0 mW
     - 2.38
     - 2.29
     - 2.17
     - 3.95
   * - front_end_delay
     - 0.10 T
     - 0.197
     - 0.203
     - 0.182
     - 0.165
   * - qpre_gain_ratio
     - 5 %
     - 19.9
     - 18.5
     - 13.6
     - 14.4
   * - summer_k0_settling
     - 98 %
     - 96.7
     - 95.3
     - 95.8
     - 97.3

The last three miss at the lock's corners too and are pending there. The
preamplifier's gain falls to 2.36 and 2.40 at 85 C and 1.08 V against the 2.544
the ladder is scaled for, so the summing node's LSB and the ladder's step part
by 7.1 and 5.1 %, and at slow_hot_low its output common mode sits 38 mV from
the ladder's midpoint. The opamps' least headroom falls to 37 mV at
fast_hot_low and to 14 mV at slow_passives_high. Which device sets it there
was not examined in this run. The
quantizer's 3.95 mW at fast_passives_low is at 1.32 V and with low-value
resistors. The power row is stated at tt and 1.2 V, where it is 2.94 mW.
These misses are listed in ``signoff/pending`` until the preamplifier and the
opamp bias are mended.
