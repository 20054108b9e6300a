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
