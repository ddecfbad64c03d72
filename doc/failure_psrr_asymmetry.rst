Supply ripple through the unequal halves of the drawn cell
==========================================================

With the extracted benga_ota in all four places, the whole filter rejected
1 V of vdd ripple by only 61.2 dB at 421.7 kHz at tt, against the
specification's 80 dB and the 170 dB of the schematic transconductors. The
figure is from `signoff sim signoff/benga.toml psrr --corner tt --samples 0 -j 1`
on the drawing of commit e684a49. signoff/pending held 63.6 dB at 375.8 kHz
from an earlier run of the same row.

Cause
-----

We traced the path on copies of build/extracted/benga_ota.spice run in the psrr
deck of that run folder. The mirror image of every net was found from the
devices on it and its position, and a capacitor and its mirror image were
replaced by their mean.

========================================================  ===========
capacitors left unequal, all others made equal            rejection
========================================================  ===========
none                                                      163.0 dB
all (the extraction as drawn)                             61.2 dB
those of the named nets of a pair                         58.1 dB
those of l1/l2 only                                       64.9 dB
those of s1/s2 only                                       69.0 dB
those of rl1/rl2 only                                     73.9 dB
those of outn/outp only                                   77.9 dB
those of d1/d2 only                                       83.6 dB
those of ga/gb only                                       85.1 dB
those of the rppd body nets only                          70.6 dB
those of the rppd chain nets of the pair resistors only   67.8 dB
========================================================  ===========

The devices of the two halves matched, so the whole path was capacitance, and
it was spread over many pairs. Each row drew a net of a pair on one track
across the whole row, low in the row, and its partner across the whole row
high in it. The two tracks had the same neighbours but not the same
surroundings: l1 had 1.89 fF to vss and l2 3.03 fF, s1 had 5.33 fF to vdd and
s2 4.47 fF, and in the row of MQ1/MQ2, where ga and gb share two middle tracks,
l1 had 0.58 fF to gb but l2 only 0.15 fF to ga. The links of the rppd pairs and
the resistor bodies under them were unequal in the same way.

Tries
-----

All figures are from `signoff sim signoff/benga.toml psrr --samples 0 -j 1`
on the working tree, with `make layout` first.

1. Every track of a pair net was split at the axis: at each height the left
   half carries a net and the right half its partner, so each track is the
   mirror image of itself. A net with pins in both halves got a second trunk in
   the right half, and its two trunks are joined by a Metal4 track of its own
   above the rows. The rppd link that joins a resistor's two halves across the
   axis got a track of its own, the two of a pair at mirrored heights. This
   gave 78.2 dB at 450 kHz at tt.
2. The two crossing links of each rppd pair were put on adjacent tracks in the
   middle of their row with vss shields on either side (commit 2b7ab89). This
   gave 82.9 dB at 354.8 kHz at tt, 83.5 dB at ss_cold and 82.3 dB at ff_hot.
   With the same tracing, the capacitors of the pair nets to the ends of the
   shared bias resistors (rpl, rpq, rnq, rnp, rnb, rnc, ry, rx) gave 77.8 dB on
   their own. Those tracks ran from the resistor's end, at one side of the row,
   to the trunks, so a pair trunk crossed them in one half only.
3. A track of a shared net now runs as far out in one half as in the other,
   even when its pins are on one side only (commit 31b8f5e). This gave
   108.1 dB at 251.2 kHz at tt, 107.5 dB at ss_cold and 109.1 dB at ff_hot.

Fix
---

We kept the third try. The area tries that followed (see the failure note on
the cell's area) moved rows and tracks but kept every rule above, and the
drawing they left gives:

=======  =========  =========
corner   rejection  worst at
=======  =========  =========
tt       100.4 dB   398.1 kHz
ss_cold  101.0 dB   354.8 kHz
ff_hot   100.3 dB   446.7 kHz
=======  =========  =========

These are from `signoff sim signoff/benga.toml psrr --samples 0 -j 1` on
commit 7845bcf. With mismatch the rejection is set by the devices, not by the
drawing. In `signoff sim signoff/benga.toml psrr --samples 10 -j 2` on the same
commit the worst of ten samples was 52.6 dB at tt, 50.7 dB at ss_cold and
53.6 dB at ff_hot, just above the 50 dB of the mismatch row. Every pair of nets now has the same extracted capacitance to
within 0.02%. Three parts are still not mirror images:

- the two crossing links of each rppd pair, on adjacent tracks
- the joiners above the rows, on adjacent tracks between vss shields
- the chains of the shared resistors, whose left and right halves sit at
  different voltages

They cost about 60 dB against the equalised extraction. The longer tracks and
the joiners add wiring as well. inp carries 91.4 fF against 42.4 fF at commit
e684a49, and outn 134.9 fF against 72.4 fF.

The mismatch path
-----------------

The mismatch row psrr_mismatch stays below its 50 dB at ss_cold: 48.9 dB in
sample 5, the worst of ten (signoff/pending). Its path was traced in copies of
the run folder of that sample from the clean-clone `.ci/run` of commit 54e1f58,
with the same seed and the extracted cell, at 100 kHz to 1 MHz:

======================================================  =====================
ripple on                                               least rejection
======================================================  =====================
vdd of the four transconductors only                    47.8 dB at 251 kHz
vdd of the vcm generator only                           62.3 dB at 251 kHz
vdd of the bias generator only                          69.7 dB at 251 kHz
vdd of the control logic only                           88.6 dB at 316 kHz
======================================================  =====================

The bias and vcm generators, which are not drawn yet and could change without a
new drawing, are not the path: it is in the transconductors' own supply. Their
PMOS bias gates (ibias, pl and pcas) are diodes to vdd inside each cell, and
a rejection that falls as the frequency rises towards the peak of the filter
suggested that those gates lag vdd through their capacitance to ground. A
capacitor from each of the three nets to vdd in every transconductor, in the
same copy with all supplies rippled, moved the worst point from 48.9 dB to
49.4 dB with 0.3 pF and to 50.0 dB with 1 pF. So that is not the main path
either, and this first try was not carried into the cell. 
A second trace measured how much each device turns the ripple into a
differential output: on the schematic cells at ss_cold without mismatch (worst
point 167.5 dB from 1 kHz to 450 kHz), one device at a time was made 1% wider
in all four transconductors (scratch runs of the psrr deck, 2026-12-24):

==========================================  ================
device made 1% wider                        least rejection
==========================================  ================
M14A or M14B (adaptive sink copies)         57.4 dB
RL1 or RL2 (load degeneration)              57.7 dB
R14A or R14B (sink copy degeneration)       60.1 dB
RF1 or RF2 (common-mode share)              60.9 dB
RFS1 or RFS2 (lag-filtered share)           61.7 dB
M11A to M11D (adaptive tail copies)         62.7 dB
RS2 (fold sink degeneration)                64.5 dB
MT1 or MT2 (input tails)                    66.9 dB
MF, MS and MFS pairs                        70.7 to 71.2 dB
M1 or M2, ML1 or ML2, MK1 or MK2            76.5 to 80.5 dB
MQ, RD, the cmfb pairs and the followers    above 89 dB
==========================================  ================

(RS1 gave 25.0 dB, but that run found its operating point only by ngspice's
10 us transient fallback and is not counted.) The currents that reach the
fold from the sinks and the loads carry the ripple, so that a mismatch of the
sink and load pairs, not of the input pair, sets the rejection. Since
bypassing the PMOS gates did little, the ripple current most likely enters
through the capacitance of the PMOS wells and drains to vdd and through the
adaptive bias, whose copies M11, M12 and M14 follow the gates ga and gb. No
change to the cell was made from this yet.

With M14A 1% wider, the PMOS wells were then given a supply of their own in
the same copy: ripple on everything gives 57.4 dB, on the wells alone
49.6 dB and on everything but the wells 47.4 dB. The body path (a well at
vdd under a PMOS whose source sits below vdd, such as the cascodes MQ1/MQ2
and the loads behind RL) and the path through sources and gates are each
8 to 10 dB worse than their sum: the two partly cancel. A fix therefore
has to treat both, or keep their cancellation over corners and samples; it
is not drawn yet.
