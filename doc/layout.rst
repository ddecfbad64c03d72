The drawn transconductor
========================

One benga_ota, with its benga_adabias and benga_cmfb, is drawn by the Magic Tcl
script layout/benga_ota.tcl, which `make layout` runs in batch into build/layout
in a few seconds. The script places the kit's own generators (magic::gencell of
sg13g2 sg13_lv_pmos, sg13_lv_nmos and rppd, all without their own guard rings),
draws the rings, wells and wiring itself, and writes the GDS, the LEF
(build/layout/benga_ota.lef, by Magic's `lef write -hide`) and the centroid of
every device (build/layout/benga_ota_centroids.txt). layout/extblock.py then adds
the EXTBlock layer over the resistors, which Magic leaves out of its GDS, and
closes the gaps between the resistor parts, which are cells of their own.
Neither GDS nor extraction is committed. doc/img/layout.png is drawn from the
GDS by doc/layout_png.py.

.. image:: img/layout.png

Figures below come from `signoff run signoff/benga_ota.toml` and
`signoff extract signoff/benga_ota.toml benga_ota` on commit 7845bcf: zero DRC
errors in the kit's KLayout deck, an LVS match, the LEF check passed, the
planted fault caught and gm_linear 433.7 mVpp at tt on the extraction. The
area goal is not met, so the run ends SIGNOFF OPEN (see the failure note on the
area of the drawn transconductor). The lag gate MCL was then drawn at one and a half times its
width (see the failure note on the common-mode lag at the output loop's
crossover), which made row 9 8.5 um taller; the boundary, the area and the row
table below are from that drawing, which the clean-clone `.ci/run` of commit
a4e3c18 checked: zero DRC errors, an LVS match, the LEF check and the layout
fault passing, and SIGNOFF OPEN with only the area goal open.
The matching and capacitance tables are from commit 7845bcf, since the change
moves no pair.

=========================  ===========================================
figure                     value
=========================  ===========================================
boundary                   106.58 by 276.87 um
benga_ota.area_um2         29509 (goal: at most 20000, not met)
extracted capacitance      5434 fF, all capacitors (4465 at e684a49)
=========================  ===========================================

Plan
----

The cell is drawn as its left half and the mirror image of that half about
the vertical axis x = 0. The mirror puts each device's partner where the device
is (M1 becomes M2, MS1 becomes MS2) and each net's partner where the net is
(d1 becomes d2). A device shared by both halves is split into two halves, one
each side, or sits on the axis when it cannot be split. Fourteen rows are
stacked from the bottom. Each row is centred on the axis and has one common
ring, and rows 7 and 8 have PMOS in wells of their own beyond it.

=====  ====  ===========================================================  =================  ===========
row    ring  devices, outer end to axis (left half)                       width x height um  y of centre
=====  ====  ===========================================================  =================  ===========
0      vss   RS1/RS2, RFS1/RFS2, R9A/R9B, RD1/RD2                         100.3 x 32.4       16.2
1      vss   RC1/RC2, RLAG (shared)                                       91.4 x 28.1        46.2
2      vss   RL1/RL2, RF1/RF2                                             80.9 x 28.5        74.2
3      vss   R14A/R14B, R13 (shared)                                      77.9 x 28.7        102.5
4      vss   RNB, RNP, RNQ, RPQ, RPL, RNC, RDY, RDX (shared)              104.8 x 28.1       130.6
5      vss   M14A/M14B, M13                                               59.0 x 16.9        152.9
6      vss   MS1/MS2, MF1/MF2, MFS1/MFS2                                  63.6 x 7.9         165.0
7      vss   MK1/MK2, M7A/M7B, MN7; wells: M1/M2 (first half),            100.1 x 9.6        174.3
             M8A/M8B, M9A/M9B
8      vss   MS9A/MS9B; MNB MNP MNQ MNC MDY MDX on the axis; wells:       86.0 x 15.9        189.3
             M2/M1 (second half), MDA/MDB, MC2/MC4, MC1/MC3
9      vss   MCL (shared)                                                 76.8 x 27.4        211.5
10     vdd   MPC, MP7, MCA/MCB, M12A/M12B, M10A/M10B; MPL, MPQ on the     101.3 x 8.8        230.2
             axis
11     vdd   MHA/MHB, CT1A/CT2A, CT1B/CT2B, MPN; MPB on the axis          87.3 x 8.2         239.1
12     vdd   ML1/ML2, MT1/MT2                                             94.0 x 9.6         248.3
13     vdd   MQ1/MQ2, MPU2/MPU1, M11A/M11D, M11B/M11C, MG1/MG2, MPD       65.5 x 7.9         257.5
=====  ====  ===========================================================  =================  ===========

Widths are to the outer rings; heights are the row's extent with its tracks.

- NMOS and resistor rows have a substrate ring on vss. PMOS rows 10 to 13 share
  one NWell on vdd: each row's well runs to its edges and joins the next one's,
  and each has its own ntap ring.
- The PMOS whose body is a signal node get a well and ring of their own body at
  the outer ends of rows 7 and 8: M1/M2 on s1/s2, M8A/M8B on xa/xb, M9A/M9B on
  ya/yb, MDA/MDB on ga/gb, MC1 on c1a, MC2 on c1b, MC3 on c2a and MC4 on c2b.
  These wells are 1.9 um from each other and from the vdd well (NW.b1 asks
  1.8 um), and 0.6 um from a substrate ring.
- A pair alternates, A B A B, one part each: a MOS of NF fingers is drawn in NF
  one-finger parts, a one-finger MOS of 7 um or more in two halves, an rppd of
  SEG segments in SEG/2 parts of two segments joined at the bottom. A pair of
  one part each is drawn as a part and its mirror image.
- Narrower one-finger devices keep the schematic's finger width, since halving
  every one-finger device of 2 um or more took gm_linear at ss_cold from 330.0
  to 269.5 mVpp (narrow-width effect in the kit's model).
- Every row with a common ring has a dummy at each end, the size of the
  outermost part (1 um long in the rows of M14, MS9, MCL and MPC). The resistor
  rows have a dummy segment at each end tied to the ring. Every dummy terminal
  is on the ring's net. The own-body wells have no dummies.
- Two substrate rings of neighbouring rows that reach no further than their
  rings are drawn as one, which joins rows 0 to 6. Other rows are 0.4 um apart,
  vdd rows with their wells joined.

Wiring
------

=========  ===================================================================
layer      use
=========  ===================================================================
Metal1     rings, rppd dummies tied to their ring
Metal2     the generators' source and drain strips; gate risers from a gate
           contact (over the channel where L is 0.5 um or more); rppd heads
           down over their segment; ring sides; the series joins at the
           bottom of each rppd part
Metal3     risers from a strip to a track beyond its end; via pads, joined
           where one pin reaches two tracks
Metal4     tracks, 0.2 um wide at a 0.42 um pitch, over the devices of their
           row; joiners above the rows
Metal5     trunks, 0.3 um wide at a 0.8 um pitch, over everything
=========  ===================================================================

- Each row lists its tracks bottom to top. An entry with a net of a pair draws
  that net in the left half only and its partner at the same height in the
  right half, so every track is its own mirror image. A net's pins in the right
  half are therefore on its partner's entry, and each row lists both. Most
  rows give the lower tracks and the centre ones, and the script draws the
  lower ones again from the top down with every net swapped for its partner.
- A shared net's track runs as far out in one half as in the other, even where
  its pins are on one side only, as at the two ends of a shared resistor.
- The parts of an rppd are joined in series from left to right on link tracks
  ("RS1~"). The one link of a pair resistor that crosses the axis has a track of
  its own ("RS1^"), next to its partner's in the middle of the row, with vss
  shields on either side.
- Trunks run from the axis outwards, the first on the axis (on), each other one
  in the left half with its mirror in the right. A pair's two trunks span the
  same heights, the union of theirs. A net of a pair with pins in both halves
  has a trunk in each half (d1 in the left half and, listed as d2, in the
  right), and the two are joined above the rows by a Metal4 joiner of its own,
  next to its partner's, with vss on either side of the two.
- The script stops with an error when a pin is on no track, when a net drawn in
  more than one piece has a piece that reaches no trunk, or when two tracks
  meet.
- Shields: vss tracks (ties to rings and trunks only) on both sides of every
  track of on, vcm and ibias, and vss trunks on both sides of their trunks.
- Ports are labelled on Metal5 at the top edge, left to right
  inp outn senp vdd vss vcm vss ibias vss on vss ibias vss vcm vss vdd senn outp
  inn, on the first trunk listed for the net or its partner. The boundary
  (FIXED_BBOX, written as prBoundary) is the box of all shapes 0.3 um out, its
  top at the ports' ends. The LEF is a CLASS BLOCK of the boundary's size,
  every pin on Metal5 at the top edge and the rest obstructed.
- The 0.25 um strips of MCA and MCB carry Metal1 and Metal2 flags outwards,
  with 0.4 um of room beside each part for them (M1.d, M2.d and the Via2 end
  cap).

Matching
--------

The centroid of each device is the mean of its parts' centres, as placed by
the script (build/layout/benga_ota_centroids.txt). Every pair's centroids are
at one height, mirrored about the axis. The distance between them is:

===========  =====  =============  ==========================
pair         parts  distance (um)  row
===========  =====  =============  ==========================
M1/M2        4+4    0.00           7 and 8, cross-quad
MK1/MK2      8+8    2.10           7
MQ1/MQ2      4+4    2.10           13
MS1/MS2      4+4    5.10           6
ML1/ML2      4+4    6.70           12
MT1/MT2      2+2    6.70           12
MHA/MHB      2+2    6.70           11
M14A/M14B    2+2    9.10           5
MFS1/MFS2    1+1    3.10           6
MF1/MF2      1+1    9.30           6
M7A/M7B      1+1    10.20          7
M11B/M11C    1+1    12.79          13
M10A/M10B    1+1    22.90          10
MS9A/MS9B    1+1    24.83          8
CT1B/CT2B    1+1    26.80          11
M11A/M11D    1+1    30.99          13
M12A/M12B    1+1    37.10          10
MC1/MC3      1+1    38.96          8, own wells
CT1A/CT2A    1+1    40.20          11
MPU1/MPU2    1+1    42.19          13
MC2/MC4      1+1    49.76          8, own wells
MCA/MCB      1+1    58.16          10
MDA/MDB      1+1    60.56          8, own wells
M9A/M9B      1+1    62.80          7, own wells
M8A/M8B      1+1    74.60          7, own wells
MG1/MG2      1+1    2.46           13
RC1/RC2      16+16  2.22           1
RF1/RF2      8+8    2.22           2
RD1/RD2      2+2    2.22           0
RFS1/RFS2    4+4    2.96           0
RL1/RL2      6+6    3.46           2
R9A/R9B      3+3    5.18           0
R14A/R14B    4+4    5.96           3
RS1/RS2      4+4    6.00           0
===========  =====  =============  ==========================

Shared devices centre on the axis. The one-finger pairs under 7 um are
mirrored, not interleaved, since splitting them moves Gm (above). The own-body
pairs moved to the ends of rows 7 and 8 for area, which took M8A/M8B from 18.2
to 74.6 um apart, M9A/M9B from 6.4 to 62.8 um and MDA/MDB from 20.4 to 60.6 um.
The benches draw mismatch at random and see no gradient, so this is not
covered by any row.

Capacitance of the pairs
------------------------

Total extracted capacitance of each net of a pair (every capacitor in
build/extracted/benga_ota.spice that touches the net, from the extraction of
commit 7845bcf; internal nets of the subcircuits appear as xada_NET and
xcm_NET):

=============  ========  ========  ==========
pair           p (fF)    n (fF)    difference
=============  ========  ========  ==========
inp/inn        91.39     91.38     0.01%
outn/outp      134.85    134.84    0.00%
senp/senn      26.31     26.31     0.00%
d1/d2          172.51    172.51    0.00%
s1/s2          156.24    156.23    0.01%
l1/l2          78.45     78.45     0.00%
rl1/rl2        83.02     83.01     0.01%
rs1/rs2        118.16    118.16    0.00%
rf1/rf2        35.90     35.90     -0.01%
rfs1/rfs2      42.95     42.95     0.00%
xa/xb          39.19     39.20     -0.02%
ka/kb          21.65     21.65     0.00%
ga/gb          109.59    109.57    0.02%
ya/yb          80.23     80.22     0.01%
net1/net2      9.57      9.57      0.01%
rsa/rsb        98.54     98.53     0.00%
c1a/c2a        39.14     39.14     0.00%
c1b/c2b        96.15     96.15     0.00%
=============  ========  ========  ==========

All eighteen pairs are within 0.02%, against up to 1.3% at commit e684a49, and
the whole filter now rejects supply ripple by 100.4 dB at tt (see the failure
note on supply ripple through the unequal halves). The nets carry more wiring
than before (inp 91.4 fF against 42.4 fF, outn 134.9 fF against 72.4 fF), since
each half of a track now runs to a trunk in its own half and the pair nets
have joiners.

Resistors
---------

Magic's rppd generator draws bends (snake), but its extraction of such a cell
gives one resistor from R1 to R1, both ends on one node (seen on a trial cell).
Each rppd is therefore drawn as straight segments, in parts of two segments
joined at the bottom by Metal2. The parts of one resistor are joined in series
from left to right on link tracks (Wiring, above), and its ends are the top
heads of its outermost parts, a left-half net at its left end and its mirror at
the right. The segment length comes from the kit's rppd model: the
segments together equal the schematic's bent rppd (leff = (b+1) l +
(2 weff/1.85 + 0.18 um) b and 35 ohm um at each head), with the width as Magic
reports it (0.63 um for 0.625 um). Segments are 24.6 to 29.6 um long.

Changing the circuit
--------------------

Every size is in the device table at the top of layout/benga_ota.tcl, one line
a device: for a MOS its total W, L and finger count NF as in the schematic; for
an rppd its W, segment length L and bends B as in the schematic and SEG, the
number of straight segments drawn (even). Placement, rings, tracks and trunks
follow from the table, so a new size is a one-line edit: only a new finger or
segment count, or a one-finger W that crosses 7 um, changes the number of
parts, and the rows adjust their width and height themselves.

To add a device (for example an rppd RGA in series with MDA, and RGB with MDB):

1. Add its line to the device table with its nets and its partner
   (`RGA R 0.625 25 3 4 {ga gsa vss} RGB` and `RGB R 0.625 25 3 4 {gb gsb vss} RGA`),
   change the nets of the devices it joins (MDA's source to gsa), and
   add new p/n nets to `pairs` (`gsa gsb`).
2. Add it to a row with the ring of its kind: `{pair RGA RGB}` in a resistor row
   (a MOS in a PMOS or NMOS row; `{single X}` for a shared device, `{wells A B}`
   for PMOS on their own body).
3. Add a track for each new net to that row's `lower` list (its partner is
   mirrored), and for each rppd its link track (`RGA~`) and, in the centre, its
   crossing link beside its partner's (`RGA^ RGB^` between vss shields). A net
   on tracks of more than one row also gets a trunk in `trunks`, and a pair
   net with pins in both halves a second one under its partner's name.
   `make layout` names any pin left without a track and any piece without a
   trunk.
4. Run `signoff extract signoff/benga_ota.toml benga_ota` for the LVS match and
   `signoff run signoff/benga_ota.toml` for the rest.

Changes that the drawing made to the schematic
----------------------------------------------

- The estimated wire loads left benga_ota, benga_adabias and benga_cmfb: every
  bench of signoff/benga.toml simulates the capacitance extraction of the drawn
  cell in their place.
- The power-down switches MPD, MPU1, MPU2, MG1 and MG2 grew from 0.5 um to
  1 um wide: at 0.5 um their drain and source strips are under the Metal2 area
  rule (doc/failure_narrow_strips.rst). They are off while the filter runs.
- Devices are drawn in parts of other finger widths than the schematic's
  (MPN's 7 um finger as two of 3.5 um, for example); LVS merges parallel
  parts and compares the total width.

Simulating the extraction
-------------------------

The extraction gives each rppd body a net that is tied to the rest of the cell
by capacitance only. Both configurations therefore set rshunt=1e12 (1 pA at
1 V from each node to ground), without which every DC point needs gmin
stepping (doc/failure_floating_bodies.rst).

The gm bench measures the followers' saturation margin on two kit PMOS
replicas held at the voltages of M8A and M8B, since the extraction names no
device; on the schematic the replicas give the followers' own figure to the
last digit printed (348.65 mV at tt, `signoff sim signoff/benga_ota.toml gm
--corner tt --schematic`).
