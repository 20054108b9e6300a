# sokmod

sokmod is a second-order continuous-time delta-sigma modulator for one receive
channel of an ultrasound imaging chip, in IHP SG13G2 with the 1.2 V sg13_lv
devices. It samples at 128 MHz over a 4 MHz band (OSR 16) and is specified for
58 dB SNDR at -3 dBFS, with a full scale of 1.0 V peak-to-peak differential,
from 1.08 to 1.32 V and 0 to 85 C. A resistive feed-in carries part of the input
to the second integrator and straight to the quantizer's summing node, so the
integrators carry mostly quantization noise and the opamps stay linear at
1.2 V.

```
 inp/inn ─┬─ Rin ──►(vg1)─[opamp1, C1 trim]── x1 ─┬─ R2 ──►(vg2)─[opamp2, C2 trim]── x2
          ├─ Rf2, b2 = -0.1 ────────────────────────────────►(vg2)                      │
          │            ▲                          └─ c1 ─┐                               │
          └─ b3 ───────┼─────────────────────────────────┼───────────── c2 ──────────────┘
                       │                                 ▼
                       │                  summing node (rppd) ◄── k0 (refp/refn) ◄──┐
                       │                                 ▼                          │
                       │               qpre ──► 7 x (stage, StrongARM, SR latch)    │
                       │                                 │ rising edge              │
                  DAC, 7 units NRZ ◄── retime (falling edge) ◄─────────────────────┘
                       └────────────── dout[6:0] ──────────────────────────────────►
```

## Results

The figures below come from one run of `.ci/run` on a clean clone at commit
cc684f8 (`signoff run signoff/sokmod.toml`, eight jobs on 8 cores). Every
block is simulated at transistor level from its schematic, and the DAC array
from its extracted layout. The rows judged on the Python model (SNDR, THD,
agreement) have no model yet and are pending. Noise is a .noise estimate at
85 C at every corner, because ngspice has no periodic noise analysis.
The function, swing and power figures of each corner use the trim code that
its loop run searched at that corner's own temperature.
That run ended in SIGNOFF OPEN: every row that it failed is on the pending
list.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function: output against input fundamental, 1 MHz, -3 dBFS | at most 1 dB | 0.054 | 0.064 | 0.006 | met |
| swing_int1_1mhz: integrator 1 peak, 1 MHz | at most 0.4 FS | 0.234 | 0.223 | 0.242 | met |
| swing_int2_1mhz: integrator 2 peak, 1 MHz | at most 0.4 FS | 0.124 | 0.119 | 0.125 | met |
| swing_int1_4mhz: integrator 1 peak, 4 MHz | at most 0.4 FS | 0.200 | 0.226 | 0.203 | met |
| swing_int2_4mhz: integrator 2 peak, 4 MHz | at most 0.4 FS | 0.230 | 0.233 | 0.206 | met |
| power, clock pin included | at most 6.5 mW at tt | 5.61 | 4.66 | 6.60 | met |
| noise, input-referred, 1 kHz to 4 MHz, 85 C | at most 35 nV/rtHz | 25.6 | 23.9 | 27.3 | met |
| pm_diff_opamp1 | at least 55 deg | 67.6 | 65.0 | 69.8 | met |
| pm_cm_opamp1, broken at both outputs | at least 55 deg | 65.9 | 61.7 | 69.0 | met |
| pm_diff_opamp2 | at least 55 deg | 76.6 | 74.8 | 75.8 | met |
| pm_cm_opamp2, broken at both outputs | at least 55 deg | 74.3 | 70.0 | 77.4 | met |
| pm_dac_bias, worst of three loops | at least 55 deg | 62.8 | 62.8 | 66.3 | met |
| pm_quantizer, worst loop | at least 55 deg | 62.0 | 70.3 | 59.0 | met |
| startup, slowest self-biased block | at most 5 us | 1.94 | 4.01 | 0.73 | met |
| sndr, thd, agreement (model) | 58 dB, -64 dBc, 0.3 dB | | | | model not built, pending |

The project's own rows:

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| cm_step_overshoot | at most 10 % | 5.40 | 6.91 | 4.12 | met |
| cm_step_settling | at most 100 ns | 53.0 | 48.5 | 56.5 | met |
| summer_k0_weight | at most 5 % | 0.93 | 1.72 | 0.14 | met |
| summer_lsb | at most 2 % | 0.88 | 1.54 | 0.68 | met |
| summer_k0_settling | at least 98 % | 96.7 | 97.3 | 95.8 | missed, pending |
| summer_pole | at most 0.06 T | 0.017 | 0.016 | 0.019 | met |
| front_end_delay | at most 0.10 T | 0.167 | 0.168 | 0.180 | missed, pending |
| qpre_gain_ratio | at most 5 % | 13.0 | 14.8 | 13.5 | missed, pending |
| qpre_linearity | at most 0.05 LSB | 0.001 | 0.013 | 0.005 | met |
| qpre_common_mode | at most 20 mV | 12.9 | 14.9 | 13.5 | met |
| quantizer_thresholds | at most 0.25 LSB | 0.024 | 0.059 | 0.023 | met |
| quantizer_thresholds_cm, 0.54 and 0.66 V | at most 0.25 LSB | 0.213 | 0.291 | 0.122 | missed at slow_cold, pending |
| quantizer_power | at most 3.0 mW at tt | 2.94 | 2.40 | 3.52 | met |
| comparator_offset_q0 to q6, sigma of 20 | at most 0.05 LSB | 0.17 to 0.23 | 0.17 to 0.21 | 0.19 to 0.27 | missed, pending |
| trim_capacitance | at most 1 % | 0.012 | 0.062 | 0.056 | met |
| trim_switch | at most 300 Ohm | 87 | 226 | 66 | met |
| dac_headroom | at least 50 mV | 89.4 | 59.2 | 65.8 | met |
| dac_unit_current | at most 1 % | 0.16 | 0.70 | 0.50 | met |
| dac_unit_mismatch, mean of 20 | at most 0.08 % | 0.051 | 0.051 | 0.051 | met |
| dac_isi, per switching unit | at most 0.1 % | 0.021 | 0.015 | 0.044 | met |
| eld_delay | 0.53 to 0.59 T | 0.556 | 0.581 | 0.542 | met |
| opamp1_gain | at least 50 dB | 55.0 | 53.8 | 55.1 | met |
| opamp2_gain | at least 45 dB | 57.1 | 56.8 | 56.4 | met |
| opamp_headroom | at least 50 mV | 121 | 72.5 | 74.3 | met |
| opamp_out_cm | at most 20 mV | 7.7 | 17.1 | 5.8 | met |

The slow_cold and fast_hot figures of the Monte Carlo rows come from `make
offset-corners` and `make dac-mismatch-corners` (doc/mismatch.rst). The
2048-clock records, which carry no mismatch, give 60.1, 61.3 and 59.0 dB SNDR
at tt, slow_cold and fast_hot (doc/records.rst). The misses at the crossing
corners are in doc/crossings.rst, and every attempt at a missed row is in
doc/failures.rst.

## Using it

Two commands do the whole set-up on a machine that has the kit and the tools
(ngspice 45, xschem, Magic, and the `signoff` sign-off tool, which the project
needs and does not carry):

    make sim     # the main job: loop_1mhz at the typical corner, with its figures
    make test    # the tests: pytest, then signoff run on dac_array.toml and sokmod.toml

`make test` is what `.ci/run` calls. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that everything that fails is
on the pending list (`signoff/pending`), which `make test` prints.

Runs too long for CI are make targets, and their results are in doc/:

| Target | Run | Recorded in |
|---|---|---|
| `make record CORNER=tt` | 2048 clocks of the whole modulator, SNDR and noise by band | doc/records.rst |
| `make startup-loop CORNER=tt` | the whole modulator from zero, clock running | doc/records.rst |
| `make offset-corners` | comparator offset, 20 draws at slow_cold and fast_hot | doc/mismatch.rst |
| `make dac-mismatch-corners` | DAC unit mismatch, 20 draws at slow_cold and fast_hot | doc/mismatch.rst |
| `make crossings` | each block's shortest bench at four corners beyond the lock's | doc/crossings.rst |
| `make picture` | doc/dac_array.png from the array's GDS | |

## Ports

| Port | Direction | Level |
|---|---|---|
| inp, inn | in | differential input, 0.6 V common mode, 1.0 V peak-to-peak full scale |
| refp, refn | in | 0.85 V and 0.35 V from the bench, low impedance |
| ibias | in | 10 uA into a diode-connected NMOS |
| clk | in | 128 MHz, vddd levels |
| trim[2:0] | in | RC trim code, static vddd levels |
| dout[6:0] | out | thermometer code as driven into the DAC, changes after the falling clock edge |
| vdd, vddd, vss | supply | analog 1.2 V, digital (1.08 to 1.32 V), ground |

The trim code must be chosen for the part: code 3 is nominal, and the
time constant Rin C1 should land within 8 % of T/0.75 (10.42 ns). The code
depends on temperature as well as on the part, because Rin (rsil) drifts with
temperature and the MIM bank hardly does. Choose it at the operating
temperature, and choose it again when the temperature moves. A code chosen at
27 C and held can leave the loop below 58 dB SNDR at 85 C. The loop benches
search the code with a replica of Rin against one trim bank before each run.

## Loop coefficients

The DAC edge reaches VG1 0.56 T after the rising clock edge (eld_delay), and
the summing node, the preamplifier and the comparator stages add 0.1675 T
before the latch inputs (front_end_delay, 0.167 T at tt). The coefficients are
set for the sum, 0.7275 T, by `model/ideal_loop.py`: w1 = 0.75, w2 = 1.0,
c1 = 2.970, c2 = 1.333, k0 = 1.356, b2 = -0.1 and b3 = 1 + k0 + c1 b2 = 2.059.

Rin is 4 kOhm of rsil per side, and both integrators use the same trim bank
(C_nom = 2.6 pF, 0.68 to 1.41 of it in seven equal steps), so R2 is 3.0 kOhm
rather than 8 kOhm with a 0.98 pF bank. The feed-in to integrator 2 is
30 kOhm per side, crossed to give the negative b2. The summer's unit is
10 kOhm of rppd for a weight of 1 (b3 4.86 kOhm, c1 3.37 kOhm, c2 7.50 kOhm,
k0 51.6 kOhm for each of the seven bits), so the summing attenuation is
1/7.718 and one LSB is 18.51 mV differential at the summing node.

## Files

| Folder | Contents |
|---|---|
| cells | leaf cells, xschem schematics, netlisted to build/netlist by make |
| spice | hand SPICE above the leaves: integrator1, integrator2, quantizer, dac, sokmod |
| layout | the DAC array drawn by a Magic Tcl script (dac_array.tcl, devices.tcl) and the picture script |
| benches | ngspice decks and command benches; startup/ holds one start-up deck per self-biased block |
| model | product scripts: loop bench and figures, spectrum and ideal loop, stability, noise, ISI and start-up figures |
| signoff | sokmod.toml (whole modulator), dac_array.toml (the drawn array), the copied locked limits and the pending list |
| crossings | crossings.toml, four corners beyond the lock's three, run by `make crossings` |
| tests | pytest tests of the scripts; tests/cases holds inputs the project wrote, tests/faults the planted faults |
| doc | design review, failures, long records, mismatch, crossings, and the layout picture |

## Simulation cost

The whole modulator has 449 MOS devices, 171 kit resistors and 71 MIM
capacitors. The loop benches run ngspice with gear integration, reltol 1e-3
and the KLU solver; KLU does not serve .noise, which the noise bench runs
without it.

| Run | Time |
|---|---|
| 32 clocks of the whole modulator at tt, transient alone | 98 s (3.1 s a clock, one core) |
| the same 32 clocks with the default solver and reltol 1e-4 | 492 s |
| the same 32 clocks with KLU and reltol 1e-4 | 167 s |
| loop_1mhz at tt: trim search, operating point, 288 clocks | 13 min 17 s (one core) |
| one whole `.ci/run` on a clean clone, eight jobs on 8 cores (commit cc684f8) | 28 min 48 s wall, 171 min CPU |
| 2048-clock record at tt (`make record`), one core shared | about 2 h 40 min |

The 32-clock and loop_1mhz timings were taken on the first cells, before
opamp1 and the DAC were reworked for noise, which added about 20 devices.

The CI run at cc684f8 had the machine to itself. Its longest bench is
cm_step at tt, 16 of its 30 minutes, and the six loop runs take 8 to 9
minutes each. An earlier run at 14dbfd8 shared the machine with four
single-core runs of the whole modulator and took 106 minutes and 408
CPU-minutes, with cm_step at tt stopped by its 30-minute limit.

The tolerance was checked once at tt with the same netlist: reltol 1e-4 gave
a tone error of 0.011 dB, 4.152 mW and swings of 0.261 and 0.211 FS, against
0.014 dB, 4.151 mW, 0.319 and 0.214 FS at 1e-3. The swing is the peak of one
256-clock record, so it moves by this much whenever the bit sequence does.

The operating point of the whole loop is found with a 1 TOhm shunt on every
node (`rshunt`). Without it the Newton steps of the closed loop, whose
integrators have no DC feedback of their own, fail at slow_cold.

Junction areas and perimeters come from the kit's sg13_lv subcircuits: in a
check deck, a 3 um, two-finger PMOS of retime showed as = 1.02 pm2 and
ad = 0.57 pm2. The rsil and rppd models make thermal noise in .noise (a lone
rsil and rppd divider gave 2.27 nV/rtHz against 2.33 computed), and the noise
bench lists the Rin network's part (13.6 nV/rtHz at tt, 85 C).
