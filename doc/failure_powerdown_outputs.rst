Outputs floating in power-down
==============================

With en low the outputs rose to about 1.08 V within 2 us and then drifted to 0.15 V, and the job bench, which starts in power-down, reached its operating point only through ngspice's transient fallback.

Cause
-----

In power-down every transconductor is off, so the integrator nodes and the outputs were held by nothing but leakage.
The transconductors' ibias nodes were also left to the PMOS diode MPB with no current in it.

Fix
---

Each benga_ota has two small PMOS switches, MPU1 and MPU2 (1 um long for low leakage when off; 0.5 um wide at first, 1 um since the cell was drawn, doc/failure_narrow_strips.rst), that pull its outputs to vdd while on is low, and a third, MPD, that pulls ibias to vdd, so every PMOS mirror is cut off.
Node A and the outputs then sit at vdd in power-down, and the startup bench prints both output levels during its en-low window (1.2 V at tt).
The job bench's power-down operating point now converges by ngspice's source stepping instead of the transient fallback.

A first fix turned the bank switches on in power-down, so that the nodes reached vss through the cleared bank plates.
That needed no new device, but at the falling edge of en the nodes dumped their charge into the banks at the same instant as the transconductors turned off, and the startup bench stopped with 'timestep too small' at ss_cold with 1.26 V (and at ss with best-case passives, 1.26 V and -20 C) in the crossing runs.
The decode went back to its first form, and the pull-ups replaced it.
