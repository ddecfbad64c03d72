Common-mode feedback with the wrong sign
========================================

The first operating point of the biquad (the SPICE prototype of the transconductor, before its schematic entry, at tt with ideal 0.5 uA bias currents) put node A at 0.78 V and node B at 0.14 V, with vcm at 0.45 V.

Cause
-----

The common-mode share of the fold sinks was driven from the diode that collects the sense transistors' drains.
A rise of the output common mode lowers that current, so the share sank less, the cascodes carried less, and the output rose further.
In a folded cascode more sink current means more cascode current, which pulls the output down, so the loop was positive.

Fix
---

The share is now mirrored from the diode on the reference side (the vcm gates' drains), whose current rises with the output common mode.
The next run of the same prototype deck settled both nodes at 0.463 V.
