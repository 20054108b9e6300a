Long records
============

``make record CORNER=tt`` runs the whole modulator, every block at transistor
level with the extracted DAC array, for 32 clocks to settle and 2048 clocks of
record (bench ``record_1mhz``, about two hours on one core). The tone is moved
from 1 MHz to the nearest prime bin of the record, 1.0625 MHz (bin 17), so
that the input is not periodic within the record. A tone at exactly
fs/128 makes the loop's pattern repeat every 128 clocks, which concentrates
the quantization noise on a few bins and flatters an ideal reference by 1 to
3 dB. The DAC levels of the record are scored with a Hann window over 4 MHz
(``model/spectrum.py``): SNDR, SNR without harmonics 2 to 5, H2, H3, and the
mean noise per bin relative to the tone in three bands (0.2 to 0.5, 1.3 to
1.9 and 3.1 to 3.9 MHz).

The reference is the ideal loop of ``model/ideal_loop.py``, integrated
exactly within each clock with the DAC at 0.56 T. With nominal thresholds it
gives 63.3 dB SNDR on the same record, with noise of -121.5, -88.6 and
-75.7 dB per bin in the three bands. A sampled loop with NTF (1 - z^-1)^2
gives 64.5 dB on the same tone, and the closed form for an 8-level second-order
loop at OSR 16 gives 63.0 dB.

Excess noise of the first circuit
---------------------------------

The first circuit gave 53.3 dB SNDR at tt on this record (SNR 59.0 dB, H3
-54.8 dBc) with noise of -89.8, -85.0 and -71.7 dB per bin, which rises about
16 dB a decade instead of 40. Three diagnostic runs of 2048 clocks at tt, each
with one part of the loop replaced by an ideal model in a deck outside the
project, located the excess:

.. list-table::
   :header-rows: 1

   * - Run
     - SNDR
     - SNR
     - Noise per bin (dB)
   * - first circuit
     - 53.3
     - 59.0
     - -89.8, -85.0, -71.7
   * - ideal opamps (one pole, 300 MHz), real quantizer
     - 52.2
     - 57.8
     - -83.8, -85.5, -69.7
   * - ideal quantizer (summer kept, ideal comparators), real opamps
     - 61.0
     - 61.2
     - -88.5, -87.5, -72.4

Ideal opamps change nothing, so the excess does not enter through the
integrators. With an ideal quantizer the mid and upper bands fall to the
ideal loop's, and only a flat floor near -89 dB per bin remains below 1 MHz.

The records were then taken apart clock by clock, from the summing node at
each rising edge, the decisions and the DAC current into the virtual grounds:

- The comparators' thresholds in the loop sit where the quantizer bench put
  them, the outer two 8 to 17 mV beyond their nominal 63 mV, and each
  comparator remembers its last decision. Its threshold is 6 to 10 mV lower
  after a 1 than after a 0 (hysteresis of about 0.15 LSB either way), from
  latch kickback on the preamplifier's shared outputs and on the ladder taps
  that has not died away by the next edge.
- The DAC's charge per clock, fitted against the codes of that clock and the
  one before, leaves a residue that is almost all proportional to the number
  of units that switch: 0.3 % of a unit's charge for each transition. This is
  inter-symbol interference from the switch drive, where one switch of a pair
  moves an inverter delay after the other and retime's outputs rise 34 ps
  earlier than they fall. Without that term the DAC's in-band error falls from
  -89 to -100 dB per bin.

The ideal loop with the measured in-loop thresholds, their hysteresis and the
measured transition error gives 56.0 dB SNDR, 59.6 dB SNR and noise of
-90.3, -85.6 and -72.6 dB per bin, within 1 dB of the circuit in every band.
The thresholds alone give 54.4 dB and SNR 59.4 dB: non-uniform steps put
higher harmonics and intermodulation of the quantization noise in band, which
count as noise. An error at the loop input that counts transitions is flat,
and a flat floor under second-order shaped noise reads as about 16 dB a
decade. The earlier conclusion that the thresholds explain the distortion but
not the noise came from an ideal record at exactly 1 MHz.

The fixes are at these causes: the revised quantizer (a linear preamplifier
and a stage ahead of each latch that keeps kickback off the shared nodes) and
a switch drive whose rising and falling units move the same charge, with the
row ``dac_isi`` on it.

Revised quantizer
-----------------

The same record at tt with the revised quantizer's first cut (preamplifier
and comparator stages as merged first, front-end delay about 0.25 T and
coefficients set for it, extracted DAC array left out of this diagnostic deck,
first-round opamps) gave 61.4 dB SNDR, SNR 62.6 dB, H3 -68.2 dBc and noise of
-85.0, -83.7 and -75.9 dB per bin, with integrator peaks of 0.26 and 0.16 FS.
Taking the summing node 1.5 to 2 ns ahead of each edge, to allow for the front
end's delay, the inner five comparators' thresholds after a 0 and after a 1
agree within 1 mV (0.03 LSB): the memory is gone. The DAC's transition error
is still there (1.1e-3 of the full-scale charge for each unit that switches)
and sets the floor below 2 MHz.

Records after the fixes
-----------------------

The same record was run at the three locked corners with both fixes in place:
the revised quantizer (front-end delay about 0.25 T, coefficients for it) and
the switch drive in which one switch of a pair is always on (dac_isi 0.02 to
0.04 % per transition). Every block is at transistor level with the extracted
DAC array (``make record``, commit 125c3dd).

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR (dB)
     - SNR (dB)
     - H2 (dBc)
     - H3 (dBc)
     - Noise per bin (dB)
     - int1, int2 peak (FS)
     - Power (mW)
   * - tt
     - 60.1
     - 62.2
     - -81.3
     - -64.3
     - -97.5, -85.0, -76.5
     - 0.239, 0.142
     - 5.26
   * - slow_cold
     - 61.3
     - 62.2
     - -79.8
     - -68.9
     - -94.2, -85.6, -74.9
     - 0.254, 0.155
     - 4.41
   * - fast_hot
     - 59.0
     - 59.5
     - -71.9
     - -71.9
     - -92.7, -82.8, -70.5
     - 0.237, 0.160
     - 6.13

Every locked corner is above 58 dB on these records, which carry no
mismatch. Under a fixed-seed mismatch draw at tt the circuit fails the SNDR
and THD rows.

Against the first circuit at tt the noise fell by 7.7 dB in the lowest band,
and the mid and upper bands are within 4 dB of the ideal loop's. The noise
now rises about 21 dB a decade over the band. A floor near -95 dB per bin
remains below 1 MHz, about 24 dB above the ideal loop there, and was not
traced further in this round.

Start-up with the clock running
-------------------------------

``make startup-loop CORNER=tt`` starts the whole modulator from zero, with
the supplies, references and bias ramped over 1 us and the clock running,
for 1024 clocks with the 1 MHz tone at the input (schematic with the
extracted DAC array, commit 03f1427). The power, averaged over windows of
16 clocks, stays within 1 % of its final value from 0.50 us after the ramp,
and both integrators are back inside 0.4 FS from 0.63 us after it. Over the
last 256 clocks the tone error is 0.048 dB, the integrator peaks are 0.233
and 0.131 FS and the power is 5.61 mW, as in loop_1mhz. The run's own
post-processing stopped on its first saved point, which lies 0.5 ps after
zero; the figures above are from the same post-processing, corrected for
that, applied to the run's saved waveforms.
