Bank plates without a DC path
=============================

In the first whole signoff run on 2026-12-23, the operating points of the ac, thd, noise, cmfb and offset benches converged only through ngspice's transient fallback, after gmin and source stepping had failed.

Cause
-----

In the high range the bank's series switches are off, and the clear switch shorted its two plate nodes to each other.
The plates then had no DC path to any supply, only the off switches' leakage, and the matrix was close to singular.

Fix
---

benga_bank has two clear switches, one from each plate to vss.
Out of circuit both plates sit at vss, so the bank holds no charge and no node floats.
In the next whole run only the job bench still needed the fallback, because it starts in power-down, where the transconductors' inner nodes carry no current.
