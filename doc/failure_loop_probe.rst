Common-mode loop probe between two one-ports
============================================

The first plan for the cmfb bench opened the loop between each transconductor's output pins and the integrating node.
Tried first on a scratch ngspice deck of a linear circuit with the same structure (a transconductance that senses its own output through a pole, driving a capacitor and a resistor), the two-run probe gave a zero denominator and no return ratio, where the true return ratio was 16.7 at low frequency.

Cause
-----

Each transconductor sensed its common mode on the same pins that it drove.
Cut there, the loop becomes two one-ports (the transconductor's output admittance and the node's impedance) and no controlled path crosses the probe, so the method has nothing to measure.

Fix
---

benga_ota takes its common-mode sense on its own pins, senp and senn. benga_biquad brings them out as ports, and the top level benga ties them to the nodes.
The bench places the probe between the node and those gates, where the loop is one-way.
On a scratch linear circuit with such a one-way break the probe matched the true return ratio in every printed digit, and on the SPICE prototype of the transconductor at tt it gave 30 dB of loop gain at node A with a 6.5 MHz crossing.
The adaptive-bias loops are opened the same way at the ga/fa and gb/fb ports of benga_adabias, which benga_ota joins.
