Slow common-mode feedback node
==============================

After the unit resistors were halved for headroom, the cmfb bench gave 51.7 deg at ss_cold and 48.7 deg at ss_cold with 85 C (``signoff sim`` runs on the schematic), against 59.8 deg before.

Cause
-----

The diode MDX at node cx and the two share devices MF1 and MF2 were unit-sized (1.5 um by 4 um), and their gate capacitance put the cx pole near 7 MHz, close to node A's loop crossing.
Halving the share's degeneration raised the loop gain and moved the crossing onto that pole.

Fix
---

MDX, MDY, MF1 and MF2 are 0.75 um by 2 um, the same W/L at a quarter of the area, which keeps the currents and so the common-mode balance.
The same runs then gave 74.9 deg at ss_cold and 72.3 deg at ss_cold with 85 C.
