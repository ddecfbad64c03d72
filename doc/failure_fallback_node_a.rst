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

What is left
------------

The fallback is still taken at the ss_cold peak of the cmfb bench and in some ss_cold mismatch samples, so signoff's note on it stays.
Finer gmin and source stepping and more Newton iterations (gminsteps, srcsteps, itl1) were tried at the ss_cold peak and did not converge either.
With the final circuit (lag gate 102/17 and the resized MIM halves) the fallback at the tt and ss_cold peaks of the cmfb bench did not finish in 32 minutes in a clean-clone `.ci/run` of commit 4bd2c82, nor in 8 minutes alone on an idle machine, while with the first gate (68/17) it took 2.4 minutes at the ss_cold peak. A supply ramp in the fallback (the last optran setting at 10 us) did not finish in that time either. Those two points of cmfb_pm are therefore not measured, and the row is listed in signoff/pending.
