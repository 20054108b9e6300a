Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases
through it: headroom, range, stability and start-up at the worst corner, the
retiming sequence and the CPU time of the longest run. Every finding below was
shown with a failing case, and the plan was changed to remove it. A second
reading of the plan against the specification added the last two findings.
The column on coverage names the row of ``signoff/sokmod.toml`` or the
recorded run that now exercises the finding, and says where that is still
open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - k0 switched between logic levels and sized from the stated attenuation
       came out 2.4 times too strong: an NTF pole outside the unit circle and
       a quantizer input of more than four times full scale.
     - blocks the loop
     - k0 arms switch between refp and refn, 7 R_unit/k0 per bit per side,
       and the summing attenuation counts k0 in full.
     - rows summer_k0_weight and summer_lsb (summer bench, every corner),
       then function_tt.
   * - R2
     - k0 resistors of several hundred kOhm form an RC line of about 3 T, so
       less than half of a k0 step arrives by the next sample and the
       integrators swing past full scale. A lumped resistor model hides this.
     - blocks the loop
     - R_unit = 10 kOhm, every summer arm drawn as four or more series rppd
       segments, summing pole at most 0.06 T, k0 step 98 % settled at the
       sample.
     - rows summer_k0_settling and summer_pole (summer bench), then the swing
       rows.
   * - R3
     - With b3 = 1 the direct paths leave 0.875 of the input in the
       integrators, and int1 reached 0.40 FS at 4 MHz before any
       non-ideality.
     - misses a row
     - b3 = 1 + k0 + c1 b2 (1.725 with b2 = -0.1), coefficients fitted to the
       measured delay, and the model reads the circuit's ratios.
     - rows swing_int1_4mhz and swing_int2_4mhz (loop_4mhz, every corner);
       the model check at 0.30 FS waits for the model and is listed as
       pending.
   * - R4
     - Untrimmed comparator offset of 0.25 LSB gave THD of -56.8 dBc (worst of
       20 draws) and SNDR down to 55.5 dB. Seven comparators large enough for
       0.05 LSB would load the summing node with about 2 pF.
     - misses thd and sndr
     - One shared preamplifier (qpre, gain about 3 from an rppd ratio) ahead
       of the comparators, comparator offset at most 0.05 LSB referred to the
       summing node, DAC unit sigma 0.08 %.
     - row quantizer_thresholds (quantizer bench, every corner) and the
       comparator offset rows (comp_offset, still missed and pending); rows
       thd and sndr wait for the model and are listed as pending.
   * - R5
     - An NMOS trim switch between nodes at 0.6 V with its gate at 1.08 V is
       off at slow_cold, so the code that corner needs is open and the loop
       falls to 24 dB SNDR.
     - blocks at slow_cold
     - Switches on the virtual-ground side, sized for at most 300 Ohm at
       slow_cold, their junctions counted in the loop-gain bench.
     - rows trim_capacitance and trim_switch (trim bench, every corner), and
       the trim code that loop_1mhz prints at slow_cold.
   * - R6
     - The retiming path moves the DAC edge from 0.55 T (fast) to 0.61 T
       (slow) while k0 followed vddd, and int1 at 4 MHz reached 0.41 FS at
       both extreme corners.
     - misses a row
     - k0 from refp and refn, coefficients for the delay measured at tt, and
       the delay at every corner within 0.03 T of it.
     - row eld_delay (eld bench, every corner); the model sweep over vddd
       waits for the model and is listed as pending.
   * - R7
     - At slow_cold the unit current is 1.27 of nominal, so a PMOS unit at
       0.35 V overdrive and its switch need more than the 0.43 V between vdd
       and the virtual ground, and a replica forced from refp runs in triode
       (full scale 16 % high).
     - misses function at slow_cold
     - Units at 0.26 V overdrive, switches allowed in triode, replica forced
       from the refn side by an NMOS with its drain at 0.35 V.
     - rows dac_headroom and dac_unit_current (dac_headroom bench, every
       corner), and function at slow_cold.
   * - R8
     - About 600 devices at 300 to 800 time points a clock put nine loop runs
       and the model's runs at 55 to 65 minutes of CI.
     - CI too long
     - The agreement run at tt only, the cost of 32 clocks measured and
       written in the README, ``minutes`` on the loop benches, trim code from
       a separate short deck.
     - README (measured cost per clock and the wall time of one CI run).
   * - R9
     - sokmod_logic samples dout on the same falling edge that changes it, so
       with clock skew two bits of one step can be taken from different
       clocks and give a code the DAC never received.
     - misses logic at system level
     - sokmod_logic takes dout[6:0], encodes it directly and registers the
       code on the rising edge, with input delays constrained from retime's
       clock-to-output range (0.21 to 0.57 ns after the falling edge).
     - not built yet; listed as pending under sokmod_logic.
   * - R10
     - The SNDR row run without mismatch has seven identical comparators, so
       comparator offset is absent rather than untrimmed, and two rows that
       each pass can together miss 58 dB.
     - misses sndr
     - The model applies a fixed set of comparator-offset and DAC-unit draws,
       with sigmas from the block Monte Carlo at that corner, in the run that
       gives sndr_db, and reports the worst.
     - not built yet; listed as pending under the model.

Review of the first circuit
---------------------------

The first whole circuit was then reviewed from its netlists, benches and logs,
and its CI run was repeated on a clean clone. The quantizer, the stability
benches and the long-record SNDR were reworked for these findings.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - #
     - Failing case
     - Covered by
   * - C1
     - qpre's linear range: the outer thresholds sat 12 to 16 mV out at tt,
       and at fast_hot the top comparator never tripped.
     - rows quantizer_thresholds and summer_lsb (quantizer and summer
       benches, every corner), qpre_linearity, and the swing rows on the
       loop benches.
   * - C2
     - qpre's common mode followed the summing node while the ladder sat at
       0.6 V.
     - row quantizer_thresholds_cm (quantizer_cm bench with the summing
       node's common mode at 0.54 and 0.66 V), qpre_common_mode, and
       opamp_out_cm (within 20 mV of 0.6 V).
   * - C3
     - Seven latches kicked qpre's shared outputs.
     - a never-clocked double-differential stage ahead of each latch, judged
       by quantizer_thresholds at 128 MHz at every corner.
   * - C4
     - A comparator that never tripped inside the ramp was reported as a
       number.
     - the quantizer bench covers +-5 LSB at the summing node and fails with
       a message when a comparator has no transition; the fault
       ``ladder_end_segment_short`` (top tap next to refp) is caught by it
       (faults check of the CI run).
   * - C5
     - Common-mode margins were taken with the opamp inputs held.
     - rows pm_cm_opamp1 and pm_cm_opamp2 (loop broken in common mode at both
       opamp outputs with the inputs free, no margin counted where the opened
       network grows), cm_step_overshoot and cm_step_settling.
   * - C6
     - qpre's loops, two of dac_bias's three loops and start-up had no
       bench.
     - rows pm_quantizer (stab_quantizer), pm_dac_bias (smallest margin over
       the replica, master and sink gate-line loops, on the extracted array)
       and startup (one deck per self-biased block).
   * - C7
     - The opamps' sink stacks sat in triode at slow_cold.
     - row opamp_headroom (at least 50 mV over every device of both opamps).
   * - C8
     - power_mw left out the clock pin.
     - the loop bench counts the clock source through its ammeter in
       power_mw.
   * - C9
     - A failed operating point could pass silently.
     - the loop bench fails on a failed operating point or a transient
       operating point start, with pytest cases on such logs.
   * - C10
     - A 2048-clock record gave 53.5 dB SNDR at tt with excess noise rising
       about 16 dB a decade.
     - ``make record`` at tt, slow_cold and fast_hot, recorded in
       records.rst with the causes found (threshold errors, comparator
       memory, DAC inter-symbol interference) and the row dac_isi.
   * - C11
     - Whole-circuit runs missed 58 dB SNDR at 85 C with a trim code chosen
       at 27 C and held, and missed SNDR and THD at tt under one mismatch
       draw.
     - the README's trim paragraph; rows sndr and thd, pending.
   * - S1
     - qpre's budget with seven comparator stages as load.
     - rows front_end_delay and quantizer_power.
   * - S2
     - An undegenerated comparator pair counts the latch offset several times
       at the outer taps.
     - rows comparator_offset_q0 to q6 (comp_offset, 20 seeded draws at each
       tap's own slope, tt in CI, ``make offset-corners`` recorded).
   * - S3
     - Summing node, qpre and stage in series exceeded 0.10 T.
     - rows front_end_delay (first moment at the latch inputs),
       summer_k0_settling and eld_delay.
   * - S4
     - A whole-modulator start-up cost about 53 minutes a corner in CI.
     - row startup (one short deck per block, clock stopped) and ``make
       startup-loop``, recorded in records.rst.
   * - S5
     - A return ratio with right-half-plane poles can read 55 degrees.
     - as C5, and stab_quantizer counts a margin only where the closed loop
       settles and no loop gain encircles -1.
