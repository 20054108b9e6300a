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
