Design failures
===============

Each failure met while building sokmod, with its cause and its fix. Figures are
from the schematic at the corner named.

k0 switch resistance
--------------------

The first k0 switches in retime (0.5 um devices on the refp and refn rails) held
k0p at 0.828 V instead of 0.85 V against one 70 kOhm arm into 0.6 V (retime
bench, tt). The PMOS ran at about 6.7 kOhm, 10 % of the arm, which would have
weakened k0 by the same amount and moved it with process and temperature.
The switches were widened to 4 um (PMOS) and 2 um (NMOS), which brings the
resistance under 1 kOhm, about 1 % of the arm (k0p 0.847 V at tt).

Parameters inside a control block
---------------------------------

``{vddd}`` written in a ``.control`` line is not a parameter there, and the first
retime bench printed a vector of hundreds of values in place of a power figure.
Levels used in measurements are now read from the circuit (``meas ... find
v(vddd)``).

Opamp gain with a resistive load
--------------------------------

A plain two-stage Miller opamp reached only 40 dB of DC gain. The NMOS
intrinsic gain in this kit is 25 to 40 even at L = 1 to 4 um, and the 1.6 kOhm
load that R2 and the summer put on opamp1 holds the second stage near 13 dB.
A telescopic cascode does not fit at 1.08 V, so the first stage is a folded
cascode (60 dB at tt in the opamp bench).

Opamp common-mode loop margin
-----------------------------

The first CMFB loop had 15 to 36 degrees of margin. A pole at the CMFB diode
node near 200 MHz sat close to the 100 MHz crossover, and the shared cascode and
PMOS bias nodes (12 to 38 kOhm) moved in common mode. The top current was split
into a fixed share and a CMFB share, the error pair narrowed, the bias nodes
decoupled and the sense bypass capacitors enlarged, which gives 65 to 71
degrees (stab_int1, stab_int2). The split left the output common mode up to
60 mV from 0.6 V at slow_cold; that offset is still open.

A common-mode return ratio measured with the opamp inputs free peaked near
1/(2 pi Rin C1) and showed right-half-plane poles. The output couples through C1
to the virtual ground and into the tail's output conductance, a positive
common-mode path. The stability benches then held the opamp inputs in the
common-mode copy, and a closed-loop common-mode step was checked by hand at the
three corners.

Trim switch resistance
----------------------

An L = 1 um, W = 40 um switch gave 740 Ohm at slow_cold against the 300 Ohm
limit, and a longer switch was worse (518 Ohm at L = 2 um and twice the width).
The 4-unit switch is L = 0.7 um, W = 120 um (226 Ohm at slow_cold, trim bench).
Its gate capacitance (about 1 pF at the virtual ground) is why the trim search
measures the bank from its output with the virtual-ground side held, not as an
RC low-pass: the first probe read code 1 at tt because it counted that
capacitance.

Stability bench phase
---------------------

Phase taken with cph wrapped by 360 degrees at slow_cold. The stability benches
now take the margin as ``180 - abs(phase)`` at the crossover.

DAC mirror chain
----------------

A plain mirror chain from the replica NMOS to the PMOS master missed the 1 %
unit current budget. The NMOS current moved 4 to 6 % per 0.3 V of drain
voltage even at L = 8 um, and with a diode-connected master the mirror drain sat
at 0.275 V at slow_cold (triode) and 0.70 V at fast_hot. The master is no longer
diode-connected: a second amplifier holds the mirror drain at refn and drives
the unit gate line, and a 15.5 kOhm rppd lifts the master drain to the unit
drain level. The second loop then had two low poles (the 64 pF gate line and
the mirror node), which a 100 kOhm rppd from the mirror node to refn separates
(62 degrees, stab_dac_bias).

Amplifier offsets in dac_bias were systematic until each amplifier's load ran at
the current density of the device it drives. The common-mode sinks were 4.4 %
strong because their drains sit at 0.6 V against the replica's 0.35 V; their
fingers are 4 % narrower.

DAC switches at slow_cold
-------------------------

With their n-well at vdd the switch pairs had little overdrive left at
slow_cold. Each pair's well is tied to its unit drain.

Bias mirror outputs
-------------------

The bias outputs were 7 to 13 % high because the NMOS mirror drain sat 0.35 V
above its diode. NMOS L = 8 um and PMOS L = 4 um bring them within 3 %.

Preamplifier gain and common mode
---------------------------------

A flipped-voltage follower at 126 uA left its shunt device in triode, so the
mirror ratio fell to 2.5 and the gain expanded from 3.25 to 3.48. The follower
now runs at 25 uA with extra PMOS current into its source node. Its gain was
still 0.79 of the resistor ratio, from the follower's body effect, and moves
with corner (qpre gain 2.97 tt, 3.07 slow_cold, 2.68 fast_hot). The row
summer_lsb misses at slow_cold and fast_hot for this reason.

The CMFB first settled the preamplifier outputs at 0.53 to 0.55 V, because the
PMOS load current did not match the NMOS mirror. Matching half the tail current
times the mirror ratio to the output current fixed it.

Summer node names
-----------------

Internal node names of the summer (k0p1 and so on) were the same as its port
names and shorted the k0 segments together, so a k0 step showed 0.16 mV
instead of 62 mV. Internal nodes now have their own names.

Comparator kickback on the thresholds
-------------------------------------

Kickback from seven comparators lands on the preamplifier's shared output while
each ladder tap takes it from one comparator, and the four-input StrongARM turns
the difference into a threshold error. The thresholds were first stretched by
1.2 to 1.6 times. Neutralizing dummies alone made it worse, and a 600 Ohm ladder
unit with a centre-tap capacitor over-compressed them. A 300 Ohm ladder with
1 pF at the preamplifier's centre tap leaves the outer thresholds 12 to 16 mV
out at tt (quantizer bench).

Opamp1 noise
------------

The first opamp1 put 21 nV/rtHz into the front-end noise figure at 85 C
against a budget of 9.5 (noise bench, every corner), and the figure missed the
35 nV/rtHz row (38.2 tt, 35.7 slow_cold, 40.8 fast_hot). Most of it was flicker
and thermal noise of the PMOS fold sources (L = 0.5 um) and the common-mode
share, which together carried 2.7 times the input pair's transconductance. The
input pair was widened to 128 um, the fold sources lengthened to L = 2 um at a
low gm/I with a bias of their own, the cascode current halved and the NMOS
mirrors moved to L = 2 um. opamp1 now gives 7.6 to 7.8 nV/rtHz.

Raising the input transconductance cut the differential margin to 49 to 51
degrees. The Miller capacitors went from 0.49 to 0.86 pF; a larger zero
resistor put a bump in the loop gain and was dropped. The common-mode amplifier
was unbalanced at first (output common mode 0.66 V) until its share devices
were sized against their loads, and the fold reference moved the share with
vdd until it was cascoded.

DAC noise
---------

The DAC put 28.8 to 31.9 nV/rtHz into the front-end noise figure against a
budget of 25. The units, the master, and the common-mode sinks now carry rsil
source resistors (0.19 V and 0.27 V of drop, tracking Rin at every corner), the
sinks have a gate line of their own that both sinks share, so its noise cancels
differentially, and the master loop was slowed to about 200 kHz to keep the
amplifiers' noise out of the band. The DAC then gave 16.8 to 19.7 nV/rtHz. An
rppd version reached only 21.7 nV/rtHz at fast_hot, because its drop falls by
about 27 % from slow_cold to fast_hot.

With the cascode of the new sink bias on its own gate line, the chain had a
zero-current state and stayed off for about 6 us after power-up. A small
start-up PMOS (about 0.15 uA) fixed it. The first copy of the replica gate for
the sinks had its drain at 0.86 V against the replica's 0.35 V, so the sinks
ran 8 % high at fast_hot; a cascode fixed it. Moving the sinks off the replica
gate line cut the replica loop's margin to 56.7 degrees at fast_hot, and a MOS
capacitor on that line restored 68 degrees.

Loop operating point at slow_cold
---------------------------------

The whole-modulator deck stopped at slow_cold with "Transient op failed,
timestep too small". Its operating point is ill-conditioned: the integrators
have no DC feedback of their own, the loop closes at DC only through the
quantizer, and the comparator and register latches are bistable. Starting the
transient from zero with ramped supplies (uic) was tried and failed: the DAC's
master loop, slowed for noise at the time, needed tens of microseconds to
start, and the loop had not settled after 32 clocks (tone error 4.7 dB). The loop benches now
find the operating point with a 1 TOhm shunt on every node (``rshunt=1e12``),
which converged at slow_cold (tone error 0.04 dB in a trial run).

Loop delay bench
----------------

The first eld bench left integrator 1 without a DC path, so the toggling DAC
drove it into saturation and the DAC step was timed with its outputs off the
virtual ground. Two 2 kOhm resistors across the banks now hold it in its linear
range.

Quantizer thresholds across corners
-----------------------------------

The rows quantizer_thresholds and summer_lsb miss, and with them the swing rows
at slow_cold and fast_hot, where the quantizer's effective gain and outer
thresholds are off (CI run: thr_err_lsb 0.71 tt, 0.40 slow_cold, 11.2
fast_hot, where q6 never trips inside the bench's 120 mV ramp). In an ideal
loop with the thresholds measured at fast_hot, integrator 2 reaches 0.47 FS
against 0.13 with nominal thresholds. Three attempts are recorded.

1. First cut. The flipped-voltage-follower preamplifier and a 300 Ohm ladder
   with 1 pF on the preamplifier's centre tap (thresholds at tt -75.0, -41.5,
   -17.4, 1.9, 20.0, 44.1, 78.7 mV against 0, +-21, +-42, +-63 mV).
2. Preamplifier variants and kickback trims. The degeneration (352 Ohm per
   side) is about the follower's own 1/gm, so the follower loop sets the gain
   (2.97 tt, 3.07 slow_cold, 2.71 fast_hot), and at fast_hot the follower's
   drain headroom collapses (0.13 V). A source-degenerated shunt, a PMOS shunt
   and mirror, and an isolated-well follower each failed (gain spread 2.5 to
   2.6, no headroom at slow_cold, an operating point with the sources at
   -1 V). Ladder units of 400 to 500 Ohm and stronger comparator dummies moved
   the outer two thresholds in opposite directions by a few mV, so none closed
   both.
3. A scaled replica of the preamplifier driving the ladder, so that the taps
   follow the preamplifier's gain. At DC a full-size copy tracked to 1e-6 once
   its finger counts matched the preamplifier's (7 % off before), and a
   one-eighth copy to 3 to 6 % once its PMOS loads were widened 1.375 times
   (its output common mode had sat 59 mV low). Clocked, the high-impedance taps dip 170 to
   250 mV at each clock edge against 100 to 125 mV at the preamplifier outputs,
   which scales every threshold by a factor that depends on the tap
   capacitance and differs by corner. The best case (45 fF per tap) gave
   thr_err_lsb 0.37 at tt and 0.62 at fast_hot. The first cut was kept.

The next step is to cut the kickback inside the comparator (dummies that
cancel the tail's gate-source coupling as well) before a tracking ladder is
judged again, and a preamplifier whose gain is a resistor ratio.

ngspice redirection in a let line
---------------------------------

``>`` in a ``let`` line is taken as output redirection, so the quantizer bench
first reported the falling-edge decision time and the first threshold's error
in place of the worst. The comparisons are written with ``gt``.

DAC gate line in the loop
-------------------------

With the master loop slowed to about 200 kHz (a 0.3 uA amplifier tail), the
loop at slow_cold read its output 0.77 dB low at 1 MHz and 0.86 dB at 4 MHz,
and integrator 1 reached 0.47 and 0.54 FS (CI run), although the DAC bench
read every step within 0.5 %. Swapping cells showed the cause: the new opamp1
with the first DAC gave 0.05 dB and 0.31 FS at slow_cold, the first opamp1 with
the new DAC gave 0.82 dB and 0.58 FS. Ammeters at the virtual grounds then
showed 25.6 uA for each unit in the loop against 22.5 uA in the DAC bench, with
the unit gate line 40 mV below its operating point and creeping back over
microseconds. Switching kicks on the unit drains couple into the 30 pF gate
line, and an amplifier with a 0.3 uA tail cannot hold it. The master
amplifier's tail is back at 5 uA with its loads at 8/8 um (crossover 1.2 to
1.5 MHz, 60 to 62 degrees, stab_dac_bias), and the DAC's part of the noise
rises to 17.6 to 21.1 nV/rtHz (total 23.0 to 26.7, noise bench).

Preamplifier follower in an isolated well
-----------------------------------------

The revised preamplifier's follower was first an NMOS in the kit's isolated
p-well with its body tied to its source, which held the gain within 2 to 3.5 %
of the resistor ratio. The operating point then converged to states that
cannot exist at some corners: the source node at -0.6 to -5.6 V and a negative
supply current. A lone current source into a resistor with the isolated well
on the node settled at -5.6 V, and a DC sweep stopped on the well's diode at
slow_cold. The follower now has its body at vss. Body effect puts the gain at
0.88 of the resistor ratio, which tracks within 2.1 % over the corners, and the
ladder is scaled for the mean gain (summer bench).

Preamplifier mirror across corners
----------------------------------

With the shunt drain at 0.2 to 0.35 V and the output at 0.6 V, the
preamplifier's output mirror ratio spread by 5 % over the corners (3.36, 3.56
and 3.21 at L = 1 um), and a PMOS output source of 5 to 10 kOhm loaded the
745 Ohm load. A cascode biased from a copy of the follower brings the ratio
within 1 %. The output current now flows in rppd to vdd, and the
common-mode loop sets the follower current.

Follower loop margin
--------------------

The follower loop first crossed near 375 MHz, above the fold node's pole,
with 25 % overshoot and 38 degrees of margin. 400 fF on the shunt gates gives
55 degrees, and the common-mode loop through the follower sources then needed
3 pF on its gate line. The stability bench first read the last unity crossing
and reported 106 degrees where the worst crossing had 10. It now takes the
worst crossing of every loop.

Quantizer front-end delay
-------------------------

The row front_end_delay asks for at most 0.10 T from the k0 edge to the latch
inputs (first moment of the step, summer bench). First moments of the same
path from a small-signal run agree with the bench within 0.008 T and split it
by node, so the attempts were sized with them. The figures below are
schematic.

1. The revised quantizer as first merged: 0.248 T at tt, 0.233 at slow_cold
   and 0.279 at fast_hot. At tt the summing node took 0.022 T, the
   follower 0.034, the shunt gate line and mirror 0.063, the preamplifier
   output 0.043 and the comparator stage 0.086. The 400 fF on the shunt
   gates, which held the follower loop at 55 degrees, was the largest single
   share.
2. The follower loop's second pole sat at the fold node, where a 90 um PMOS
   source and a cascode carrying 40 uA gave about 1.4 kOhm and 150 fF. The
   source was cut to 30 um and the fold current raised to 100 uA, which moves
   that pole well above the loop, and the shunt-gate capacitors were then
   removed (pm_quantizer 62.0, 70.3 and 59.0 degrees, no encirclement). The
   followers went to L = 0.3 um, the preamplifier gain was lowered from 2.94
   to 2.54 (R_L 1.99 to 1.49 kOhm), the comparator pairs went from L = 1 um to
   0.5 um at the same width, and the stage was scaled to 2.25 kOhm halves, a
   4.33 kOhm load and 52 uA tails, which keeps each pair linear to 1.5 times
   the outer tap. The delay fell to 0.167 T at tt, 0.168 at slow_cold and
   0.180 at fast_hot, and the coefficients are set for 0.56 + 0.1675 T.
   Shortening the shunt and mirror to L = 0.15 or 0.2 um saved another 0.02 T
   but spread the gain by 7 % over the corners and gave the common-mode
   follower loop four encirclements at fast_hot, so it was not kept. The cost
   is offset: comp_offset at tt gives sigma 0.20 to 0.28 LSB against 0.11 to
   0.19 before, because the gain ahead of the latch fell from 2.8 to 2.2 and
   the pairs' gate area halved. Regeneration pairs of 4/0.5 um in place of
   2/0.3 um, which load only the latch's own nodes, bring it to 0.17 to 0.23
   LSB.
3. A common-gate cascode at each stage output, biased at 0.85 V, with the
   gain lowered to 2.17 and the stage scaled to match (small-signal first
   moment only): 0.145 T at tt and 0.158 at fast_hot. The load capacitance
   of the stage does not sit in the pairs' drains alone, and the
   preamplifier's own 0.085 T remains.

The preamplifier's share is set by its topology. The mirror gate line is the
follower loop's dominant node, so the output current follows the input only
as fast as that loop closes (0.044 T at tt), and the output pole into seven
stage inputs adds 0.026 T. At most 0.10 T in all needs a preamplifier with a
single pole at its output, or a stage without a separate load pole, which is
a change of architecture. The row stays pending with its best figure.

Preamplifier gain against the input common mode
------------------------------------------------

The row quantizer_thresholds_cm moves the summing node's common mode to 0.54
and 0.66 V. The follower sources, and with them the shunt drains, follow the
input common mode, while the mirror drains are held by a cascode biased from
the ladder midpoint. The L = 0.3 um mirror then copies with a ratio that moves
with the input: at slow_cold 3.16 at 0.54 V and 2.83 at 0.66 V, a small-signal
gain of 2.70 and 2.40 against 2.51 at 0.6 V. Three attempts are recorded, all
schematic.

1. The revised quantizer as first merged: 0.293 LSB at slow_cold, 0.54 V.
2. The quantizer with the shorter front-end delay (quantizer_cm bench):
   0.213 and 0.121 LSB at tt, 0.291 and 0.285 at slow_cold, 0.122 and 0.121
   at fast_hot (0.54 and 0.66 V). This circuit is the one kept.
3. The cascode bias taken from the input common mode, once from the centre of
   a split R_S and once from a follower copy with one half on each input. At
   slow_cold the gain held within 2.2 % and 0.6 % over 0.54 to 0.66 V
   (small-signal runs). In both, the loop gain of the follower's common-mode
   loop rose in phase from 100 kHz and stab_quantizer counted two
   encirclements at tt, so no margin could be claimed. The path from the
   follower sources to the cascode gates closes a second common-mode loop
   through the output and the CMFB that the follower break does not open.

The next step is a cascode bias that follows the input common mode only below
the common-mode loop's crossover, or shunt and mirror devices long enough that
their drain voltages no longer set the ratio, at the cost of delay.

Comparator memory from the SR latch
-----------------------------------

With the first revised comparator every clocked threshold sat 0.15 LSB high
and the decision came a clock late. The NAND SR latch loaded the StrongARM's
output nodes with a capacitance that depended on its own state, so each
decision favoured the previous one: a single comparator with ideal inputs gave
q = 1 from -8 to +8 mV except at +4 mV. Inverters ahead of a NOR SR latch
removed it (thresholds within 0.06 LSB, quantizer bench).

DAC array via enclosure
-----------------------

The first vias of the array were drawn 0.3 um square on 0.3 um wires. The
kit's rules need metal beyond a via by 0.005 um on every side and 0.045 um in
one direction, so every via failed DRC. Vias are now the 0.2 um minimum with
0.05 um of overhang.

DAC array drain capacitance
---------------------------

With every drain track running the full row and drains beside drains, u0 had
80.9 fF against about 103 fF on u1 to u6, from side coupling to the
neighbouring tracks. Alternating source and drain tracks left u0 at 69.6 fF
against 72.5 fF, because its neighbour was a shorter vdd shield. Each unit's
source and drain tracks are now paired, with the shield beside the master's
drain, and u0 to u6 extract at 72.2 to 73.1 fF.

DAC sinks with an odd finger count
----------------------------------

The common-mode sinks had 21 fingers each, which cannot share a centroid. They
now have 14 fingers (the sink diode 4) at the same width and length.

DAC array supply drop
---------------------

The unit resistors first drew eight unit currents through the 0.3 um metal1
of the n-tap ring, about 75 Ohm and 11 mV by hand, enough to take the
slow_cold headroom under 50 mV. A capacitance-only extraction cannot show
this. The resistor fields now drop onto metal2 bars fed by 1.5 um metal3
straps and metal4 buses.

DAC array headroom bench
------------------------

The first array bench biased the array through dac_bias and dac_switch, and
the analog configuration judged the row on the schematics of those cells,
which have no layout. A fixed 50 mV for the switch drop read 38.9 mV at
slow_cold where the real drop is 30 mV. The bench now drives each unit through
a copy of its switch (58.9 mV at slow_cold). The models configuration's
dac_headroom bench probed devices inside the array by schematic name, which
the extraction renumbers, so it now measures replicas whose terminals copy the
array's nodes.

Excess noise of the first loop
------------------------------

A 2048-clock record of the first circuit gave 53.3 dB SNDR at tt with noise
that rose about 16 dB a decade. Three causes were found (doc/records.rst): the
quantizer's stretched outer thresholds, a memory of the last decision in each
comparator (0.15 LSB either way), and inter-symbol interference in the DAC of
0.3 % of a unit per transition, from a switch drive in which one switch of a
pair moves an inverter delay after the other. The first two are fixed in the
revised quantizer, the third in the switch drive. With both, the same record
gives 60.1 dB at tt, 61.3 dB at slow_cold and 59.0 dB at fast_hot (Long
records, records after the fixes).

DAC switch drive
----------------

The dac_isi bench (retime and the DAC at 128 MHz, the charge of each clock
fitted to its codes and to the number of units that switch) read 0.44 % of a
unit's charge for each transition at tt on the first drive. Each switch pair
was driven by an inverter and a second gate, so one switch moved an inverter
delay after the other and both could be off for a moment, and retime's bits
rose 34 ps earlier than they fell. Each pair is now driven by two
cross-coupled NOR gates, so one switch of a pair is always on, and retime's
slave latch runs on a matched local clock pair from a one-stage clock buffer.
The bench reads 0.021 % at tt, 0.016 % at slow_cold and 0.043 % at fast_hot
against the 0.1 % row, and the excess delay stays at 0.54 to 0.58 T.

Opamp sink stacks in triode
---------------------------

The opamps' cascoded NMOS sinks had to fit under one gate-source voltage of
the second-stage device, 0.36 V at fast_hot, against about 0.4 V for two
saturated devices, and the cascode bias diodes pushed the bias sinks into
triode at slow_cold. The sinks lost their cascode and run at L = 2 um, the
PMOS cascode gate is set by an rppd drop of about 0.3 V over a diode copy, and
the bias tails run at 1.25 uA/um. The least headroom over both opamps is now
72 mV (opamp_headroom, slow_cold).

Opamp output common mode
------------------------

The common-mode error pair balances only when the common-mode share carries
three times its diode's current. The fixed share came from PMOS and NMOS
mirrors whose errors differed by corner, and mirrors with different finger
widths differed by up to 7 %, so the output common mode sat up to 60 mV from
0.6 V. Every mirror now has the same finger width, the fold reference sink is
cascoded from vcm, and the fixed share is about 2.5 times the sink current, so
the common-mode share tracks the tail (within 12.3 mV, opamp_headroom).

Common-mode oscillation with long share devices
-----------------------------------------------

With the share devices and their diode at L = 2 um, about 2.9 pF sat on the
cmfb node, which put a pole near 16 MHz in the common-mode loop, and both
integrators oscillated in common mode in transient. At L = 1 um they settle
(cm_step).

Integrator benches latched at their operating point
---------------------------------------------------

With a 50 Ohm input source, the summer's b3 arm feeds the integrators' outputs
back to the input node, a positive DC loop that only the modulator's own loop
holds. Inductors across the banks latched the common mode through C1 at DC.
The front-end benches now drive the input from 10 Ohm, hold each integrator
with resistors across its bank and sweep the input offset that centres
integrator 2.

DAC start-up at slow_cold
-------------------------

The DAC took 7 us to start at slow_cold. The master amplifier's tail sat at
2 uA in triode, so the 30 pF unit gate line slewed for about 5 us, and the
sink chain's start-up device, whose gate is that line, took 2 us more. The
amplifier pair is now 40/8 um with a 10 uA tail, and the mirror-node resistor
to refn is 22 kOhm to keep the master loop's margin (startup 4.16 us at
slow_cold, pm_dac_bias 62.3 degrees).

Common-mode loop broken at the outputs
--------------------------------------

The first CI run of the whole circuit printed no common-mode margin. Its
stability benches cut the loop at the output devices' gates, and the opened
network had a right-half-plane pair near 27 MHz, because the path from the
outputs through C1 to the virtual grounds and the input pair's tail stayed
closed inside it. The common-mode sense then sat inside the opamp on its output
pins, so no cut at the pins could open the sense path as well. The sense
resistors and capacitors are now a cell of their own (cm_sense) on the network
side of the pins, and stab_int1 and stab_int2 break the loop in series at both
output pins, which every common-mode path crosses. The network's common mode
then follows the test source alone while the pins still deliver their current,
and the differential loop stays closed. A 1 mV, 1 ns kick on the opened network
shows whether it has a right-half-plane pole, and the bench prints no margin and
fails when the answer grows.

The first runs of these benches at slow_cold took the loop gains with
integrator 2 saturated (x2 at -816 mV) and printed a differential margin of
101 degrees for opamp2. The input offset had been read off a 100 uV grid, and
integrator 2's gain from that offset is in the thousands. The benches now refine
it on a 5 uV grid, and stab_int1, stab_int2 and cm_step fail when either
integrator sits more than 50 mV from zero.

The common-mode step at fast_hot took 107.6 ns to settle in that CI run. The
share devices were shortened to L = 0.5 um, the error pair and its tail doubled,
the sense capacitors raised to 1 pF and the fold replica's gates moved from vcm
to the opamp inputs, which brought it to 79 ns. The step then passed 10.4 % of
the step at slow_cold, code 0. While the virtual grounds follow the input, C1's
current flows into the outputs, whose common-mode impedance there is about the
inverse of the error pair's transconductance times the share's mirror ratio. The attempts,
each on a copy of the cm_step deck with the code-0 copy alone at slow_cold
(schematic):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Overshoot
     - Settling
   * - first cut (share 1.5 times its diode)
     - 10.4 %
     - 49 ns
   * - vbf bypass capacitor removed, so that the replica follows the tail
     - 10.3 %
     - 47 ns
   * - error pair twice as wide
     - 10.3 %
     - 43 ns
   * - share 2 times its diode, fixed share narrowed to match
     - 5.7 %
     - 37 ns
   * - share 3 times its diode, fixed share narrowed to match
     - 2.4 %
     - 18 ns

At 3 times its diode the common-mode crossover moved from 41 to 81 MHz and
stab_int1 gave 48.5 degrees at slow_cold. The share is now 1.83 times its diode
(27.5 um against 15 um, fixed share 110 um), which gives 6.9 % and 48 ns in
cm_step and 61.7 degrees in stab_int1 at slow_cold. The share and the fixed
share now carry about half of the fold current each.

Common-mode step at tt
----------------------

With the final opamp1 (common-mode share at 1.83 times its diode), cm_step
finished at slow_cold (6.9 %, 48.5 ns) and fast_hot (4.1 %, 56.5 ns) but not at
tt, where ngspice had not finished the 650 ns transient after 30 minutes in the
CI run on a clean clone. A copy of the deck cut to 100 ns took 12.8 minutes
and showed the cause: the bench finds the input offset that centres
integrator 2 of the code-0 copy and applies it to both copies, and at tt the
code-7 copy's integrator 2 sits saturated at 0.63 V differential, where the
simulator crawls. The next step is one offset source and one offset search
for each copy.

The CI run on a clean clone at b5978f8, with no other run on the machine,
finished cm_step at tt in 16 minutes (5.40 %, 53.0 ns), and both rows passed
at every corner, so they left the pending list. The bench still applies one
offset to both copies, and it saves no differential output of the code-7
copy, so whether that copy's integrator 2 still saturates at tt was not
examined. A loaded machine can again take the bench past its 30 minutes.

DAC bias loops on the extracted array
-------------------------------------

Once the loop benches used the extracted array, stab_dac_bias gave no value:
it read the transconductance of the sink diode MSD and of the mirror output
MPM by their schematic names, and the extraction splits them into fingers with
names of its own (4 and 8). The bench now finds the fingers by model and nets
and sums them (62.8, 62.8 and 66.3 degrees at tt, slow_cold and fast_hot).

Start-up record after zero
--------------------------

The first ``make startup-loop`` run simulated all 8 us, but its figures were
refused: ngspice saved its first point 0.5 ps after zero, and the averaging
windows began at zero, outside the record. The windows now begin at the
record's first point, with a test on such a record.
