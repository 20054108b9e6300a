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
                       │                        qpre ──► 7 StrongARM + SR latch     │
                       │                                 │ rising edge              │
                  DAC, 7 units NRZ ◄── retime (falling edge) ◄─────────────────────┘
                       └────────────── dout[6:0] ──────────────────────────────────►
```

## Results

Every figure below comes from the schematic (transistor level, kit passives,
estimated wire loads) and names the run that made it. No layout is drawn yet, so
nothing here is from an extracted layout, and the model rows are not built yet.

RESULTS_TABLE

## Using it

Two commands do the whole set-up on a machine that has the kit and the tools
(ngspice 45, xschem, and the `signoff` sign-off tool, which the project needs
and does not carry):

    make sim     # the main job: loop_1mhz at the typical corner, with its figures
    make test    # the tests: pytest, then signoff run signoff/sokmod.toml

`make test` is what `.ci/run` calls. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that everything that fails is
on the pending list (`signoff/pending`), which `make test` prints.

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
time constant Rin C1 should land within 8 % of T/0.75 (10.42 ns). The loop
benches search it with a replica of Rin against one trim bank before each run.

## Files

| Folder | Contents |
|---|---|
| cells | leaf cells, xschem schematics, netlisted to build/netlist by make |
| spice | hand SPICE above the leaves: integrator1, integrator2, quantizer, dac, sokmod |
| benches | ngspice decks; loop.inc, trim_pins.inc and trim_search.inc serve the loop benches |
| model | product scripts: the loop bench and its figures (loop_bench, loop_post), noise figures (noise_post) |
| signoff | sokmod.toml, the copied locked limits, and the pending list |
| tests | pytest tests of the scripts; tests/cases holds inputs the project wrote |
| doc | design_review.rst and failures.rst |

## Simulation cost

CPU_TIME_TEXT
