Common-mode lag at the output loop's crossover
===============================================

With the symmetric drawing of benga_ota, the common-mode loop at node B (the filter output) kept 46.6 deg at idle and 44.0 deg at the 200 mV peak at ss_cold, under the specification's 45 deg for cmfb_pm (``signoff sim signoff/benga.toml cmfb --corner ss_cold`` on the working tree after the drawing was merged).
Before that drawing the same loop had 49.7 deg at idle there.

Cause
-----

The common-mode share is split: MF1/MF2 act at every frequency, and MFS1/MFS2, with about three times their current, see cx through the lag of RLAG and the gate of MCL.
Their sum is a pole-zero pair in the loop, the zero about four times above the pole, and it takes up to about 38 deg of phase midway between them.
With the 68/17 gate the pair sat around the crossover of the node B loop (0.35 MHz), so most of that phase was lost exactly there.
The symmetric drawing added capacitance to the sense and output nets (senp 12.5 to 26.3 fF, outp 72 to 135 fF, the vcm-side sense tails 66 to 96 fF), and the loop lost 3 deg with that drawing; which net took them was not traced.

Tries
-----

Each try edited the extracted netlist of the ss_cold run at idle and ran its deck again (scratch runs, 2026-12-24):

=====================================  ==================  =============
change                                 node B margin       loop gain
=====================================  ==================  =============
none                                   46.6 deg            82.3
MFS1/MFS2 at 4.5/2 instead of 6/2      48.4 deg            73.0
MF1/MF2 at 2.5/2 instead of 1.875/2    48.3 deg            84.5
MCL at twice its width                 58.6 deg            82.1
=====================================  ==================  =============

A smaller slow share or a larger fast one narrows the pole-zero pair only a little.
Moving the pair down, below the crossover, recovers most of the phase and keeps the DC loop gain.

Fix
---

MCL at twice its width (136/17) gave 58.9 deg at tt, 58.0 deg at ss_cold and 59.7 deg at ff_hot at idle, 60.2 deg at the ff_hot peak and 55.1 deg at the ss_cold peak (``signoff sim signoff/benga.toml cmfb`` on the working tree of that change).
It also doubled the slow part of the common-mode settling, and the start-up row missed its 50 us at ss_cold with 53.3 us, against 35.1 us before (the spec group of `.ci/run` on a clean clone of commit eeac501, stopped after that group).
MCL is therefore 102/17, in four fingers of 25.5/17, one and a half times its first width, which splits the difference:

=========  ==============  =========
corner     idle            peak
=========  ==============  =========
tt         54.2 deg        not measured
ss_cold    53.2 deg        not measured
ff_hot     54.9 deg        55.3 deg
=========  ==============  =========

The start-up row then gives 30.2, 44.8 and 23.1 us (``signoff sim signoff/benga.toml cmfb startup peak`` on the working tree of commit 405e1d2).
The peaks at tt and ss_cold reach their operating point only by ngspice's transient fallback, and with this gate the fallback did not finish (see Transient fallback with node A near ground), so the row stays open in signoff/pending.

The lag gate's row is 8.5 um taller, so the cell grew from 28603 to 29509 um2.
