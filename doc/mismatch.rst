Mismatch
========

Two seeded Monte Carlo benches give the sigmas that the model draws from.
Each takes 20 samples with the kit's mismatch models and a fixed seed. CI runs
them at tt, and ``make dac-mismatch-corners`` and ``make offset-corners`` run
them at slow_cold and fast_hot.

DAC unit current
----------------

``dac_mismatch`` biases the extracted array through dac_bias and a copy of
each unit's switch, and measures the seven unit currents into 0.6 V. Each
sample gives the spread of its seven units, sigma(I_u)/I_u, and the row
``dac_unit_mismatch`` judges the mean over the samples (at most 0.08 %).

.. list-table::
   :header-rows: 1

   * - Corner
     - Unit current (uA)
     - sigma(I_u)/I_u, mean of 20 (%)
     - Run
   * - slow_cold
     - 22.28 to 22.88
     - 0.0511
     - ``make dac-mismatch-corners``
   * - fast_hot
     - 13.19 to 13.54
     - 0.0513
     - ``make dac-mismatch-corners``

The unit current follows (refp - refn)/(7 Rin), 17.9 uA with nominal rsil,
so it sits about 26 % above that at slow_cold and 25 % below it at fast_hot,
where the passives are at their low and high ends.

Comparator offset
-----------------

``comp_offset`` puts the ladder and the seven comparators under mismatch, drives
each comparator's signal pair through the preamplifier's 660 Ohm output
resistance around its own tap, and finds each offset by bisection, reading
the latch two clocks after each step. The offsets are referred to the summing
node through the preamplifier's gain (2.544), and the rows
``comparator_offset_q0`` to ``q6`` judge their sigma over 20 samples against
0.05 LSB. They miss at every corner and are pending.

.. list-table::
   :header-rows: 1

   * - Comparator
     - slow_cold (LSB)
     - fast_hot (LSB)
   * - q0
     - 0.205
     - 0.241
   * - q1
     - 0.212
     - 0.273
   * - q2
     - 0.204
     - 0.274
   * - q3
     - 0.174
     - 0.236
   * - q4
     - 0.175
     - 0.187
   * - q5
     - 0.173
     - 0.192
   * - q6
     - 0.202
     - 0.231

These come from ``make offset-corners`` at commit 03f1427 (schematic). The
gain ahead of the latch was lowered from 2.8 to 2.2 to shorten the front-end
delay, so the latch's own offset counts more at the summing node (Design
failures, Quantizer front-end delay).
