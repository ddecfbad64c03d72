DC sweeps on the extraction stepping gmin at every point
========================================================

On the first extraction, the gm bench took 2 min 10 s at tt where the
schematic takes seconds, and its log showed gmin stepping at each point of the
DC sweep.

Cause
-----

The extraction gives each rppd body a net that is joined to the rest of the
cell by capacitance only, and signoff ties each such net to ground through
1e15 ohm. At DC these nets are all but floating, so the matrix is
ill-conditioned and ngspice falls back to gmin stepping at every point.

Fix
---

Both configurations set rshunt=1e12 in [spice] options: 1 TOhm from every
node to ground, 1 pA at 1 V, far below the 0.6 uA unit current. Run by hand
with ngspice on the gm bench's run folder at tt, the sweep took 129.0 s
without it and 8.0 s with it, and gave 367.907 and 367.886 mVpp of flat Gm,
348.116 and 348.113 mV of follower margin.
