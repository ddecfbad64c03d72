Output common mode below vcm and cascodes out of room
=====================================================

An operating point of the whole IP at tt (scratch deck on the schematic netlists) put both integrator nodes at 0.424 V with vcm at 0.449 V.
The NMOS cascodes then kept only about 80 mV at the negative signal peak, and the first whole signoff run gave -46.2 dB of THD at ff_hot.
A later recorded run at 1.14 V and 85 C gave -45.9 dB, with the fold node at 0.28 V and the cascode in triode at every negative peak.

Cause
-----

The branch budget left out the common-mode share of the fold sinks.
With the transconductor's outputs held at vcm, its cascodes drew 2.11 uA against 2.03 uA from the PMOS loads, so the proportional loop had to pull the share down by 84 nA, which costs 25 mV of common-mode error at its gain.
The fold node also sat two unit resistor drops above vss, about 0.2 V at 27 C and PTAT, which left too little room at 1.14 V and 85 C, where the output swings down to 0.33 V.

Fix
---

The unit resistors were halved, so the sinks drop about 50 mV, and the ncas diode sits on three of them, which puts the fold node near 0.195 V at 27 C and 0.23 V at 85 C.
The load replica was then 0.83 um wide against the loads' 0.84 um fingers, which balances the branch with the share on. After the loads were degenerated and every current scaled by 1.25, the same balance is a 6.2 um replica against 6.25 um fingers.
The idle output common mode is now within 2 mV of vcm at tt and within 31 mV at the crossings, and THD is -51.3 dB at 1.14 V and 85 C (doc/crossings.rst).
Sink noise rose, and the filter's input-referred noise went from 203 to 212 uVrms at tt.
