Transient fallback with node A near ground
==========================================

In the first CI run of the new fold, the cmfb bench gave 0 deg of margin at tt and ss_cold, with a loop gain of 0.004 and 2.6e-5 at the 200 mV peak, and signoff noted that the cmfb, thd and psrr benches reached an operating point only by ngspice's transient fallback.
With KLU and the same drawing, the thd bench fell back in ss_cold samples 3, 5, 8 and 10, the psrr bench in ss_cold samples 3, 5 and 8, and the cmfb bench at the tt and ss_cold peaks (``signoff run signoff/benga.toml --only spec`` on commit 17eaae2).

Cause
-----

On the extracted filter, Newton's method, gmin stepping and source stepping all fail at these points, and ngspice then runs a transient of 10 us from its own starting state and takes where it ends as the operating point.
There it ends with node A near ground and the outputs near 1 V: at the ss_cold peak node A sat at 0.09 and 0.06 V with the outputs at 1.06 and 0.88 V, and in ss_cold sample 3 at 0.07 V with both outputs at 1.02 V.
Every common-mode loop that senses node A is then saturated, which is why the loop gain measured there is near zero.

That state is not one that the filter keeps.
Started from node A held at 0.07 V and the outputs at 1.0 V and then released, the filter returns to node A at 0.458 V at tt and 0.446 V in ss_cold sample 3 within 40 us, and a 10 us supply ramp with the 200 mV input applied settles at 0.458 V on both the schematic and the extraction (scratch transients, 2026-12-24).
So the fallback simply stops too early.

Fix
---

- The cmfb, thd and psrr benches start the filter nodes at vcm with .nodeset. This alone lets the tt peak of the cmfb bench converge by source stepping.
- The transient fallback runs for 100 us (optran in the spice init of signoff/benga.toml), long enough to reach the state that a supply ramp reaches. The ss_cold peak of the cmfb bench then gives node A at 0.443 V and outputs at 0.547 and 0.348 V, and a margin that agrees with the idle one.

Second fix: one filter at a time
--------------------------------

With the final circuit (lag gate 102/17 and the resized MIM halves) the fallback at the tt and ss_cold peaks of the cmfb bench did not finish in 32 minutes in a clean-clone `.ci/run` of commit 4bd2c82, nor in 8 minutes alone on an idle machine, while with the first gate (68/17) it took 2.4 minutes at the ss_cold peak.
A supply ramp in the fallback (the last optran setting at 10 us) did not finish in that time either.
The CI of commit c2544d0 took 3753 s, 1806 s of them in the faults group, where the cmfb_sense_swap fault ran the same cmfb bench again.

Scratch operating points of the cmfb deck at the tt peak (2026-12-24, ngspice 45, KLU) pointed to the size of the circuit:

- both filters, all eight transconductors extracted: Newton, gmin and source stepping fail;
- the same with the extraction swapped for the schematic in all but one or two transconductor positions of each filter: dynamic gmin stepping converges; with three of four extracted it fails again;
- one filter alone, four transconductors extracted: source stepping converges, and at tt the peak margin is 52.6 deg.

The cmfb bench therefore simulates one filter, its range set by a parameter, and runs each probe in each range in turn (16 operating points a corner instead of 8 of a circuit twice the size).
At ff_hot all 16 points converge by gmin stepping, and at tt the 8 idle points by gmin stepping and the 8 peak points by source stepping (signoff sim signoff/benga.toml cmfb on the working tree of c2544d0).

What is left
------------

At the ss_cold peak one filter still finds no operating point: at ss_cold the extraction converges by plain Newton with 50 mV of DC input and by gmin stepping with 100 mV, and fails from 150 mV.
These were tried there on one filter, without success: spice3 gmin and source stepping in 20 steps (gminsteps, srcsteps), 300 and 500 Newton iterations (itl1), ngspice's node damping with 200 iterations a step (nodedamping, itl2), the sparse solver instead of KLU, looser tolerances (reltol 1e-3, abstol 1e-10, vntol 1e-5), and nodesets on all 192 named nets of the four transconductors at the schematic's solution of the same point.
Before the split, at the tt peak with both filters, finer dynamic gmin steps (gminfactor 1.5, 2 and 3), 500 Newton iterations and a stronger pivot (pivrel 0.1) failed too; 1 GOhm from every node to ground (rshunt 1e9) converged by source stepping but moved the output common mode by 53 mV, so it was not used.
The nodesets cannot help gmin or source stepping, which start again from zero, and plain Newton from them fails within 500 iterations; in the run with them source stepping stopped with node ga of the first transconductor's adaptive bias near 2 mV instead of about 0.69 V.
The schematic converges at the same point by dynamic gmin stepping and gives 60.0 deg.
The extracted OTA differs from the schematic in its split devices, its resistors drawn as 314 rppd segments instead of 26 rppd devices, and the nets between them; which of them traps the stepping was not found.

The cmfb bench now turns ngspice's transient fallback off (optran with a zero step) and stops with an error where no operating point is found, so the ss_cold corner of cmfb_pm is not measured and stays in signoff/pending, and with it the cmfb_sense_swap fault, whose row fails without the fault there.
The thd and psrr benches keep the 100 us fallback; signoff's note on it stays for their ss_cold mismatch samples (in the clean-clone `.ci/run` of commit a4e3c18, samples 4, 5, 8, 9 and 10 of the thd bench and 3, 4, 5, 8, 9 and 10 of the psrr bench). That run took 25.1 minutes: 16.5 for the spec group and 7.7 for the faults.
