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
`signoff extract signoff/benga_ota.toml benga_ota` on the drawn cell in the
working tree on 2026-12-23: SIGNOFF PASS, with zero DRC errors in the kit's
KLayout deck, an LVS match, the LEF check passed, the planted fault caught and
gm_linear 390.4 mVpp on the extraction at tt (367.9 with the previous drawing).

=========================  ===========================================
figure                     value
=========================  ===========================================
boundary                   109.88 by 181.68 um
benga_ota.area_um2         19963 (goal: at most 20000)
benga_ota.wiring_fF        3162 (4202 in the previous drawing)
=========================  ===========================================

Plan
----

The cell is drawn as its left half and the mirror image of that half about
the vertical axis x = 0. The mirror puts each device's partner where the device
is (M1 becomes M2, MS1 becomes MS2) and each net's partner where the net is
(d1 becomes d2). A device shared by both halves is split into two halves, one
each side, or sits on the axis when it cannot be split. Thirteen rows are
stacked from the bottom; each row is centred on the axis and has one ring.

=====  ====  =========================================================  =================  ===========
row    ring  devices, outer end to axis (left half)                     width x height um  y of centre
=====  ====  =========================================================  =================  ===========
0      vss   RS1/RS2, R9A/R9B, RD1/RD2                                  98.8 x 32.4        16.2
1      vss   RL1/RL2, RF1/RF2, R14A/R14B, R13 on the axis               108.1 x 28.4       47.1
2      vss   RNB, RNP, RNQ, RPQ, RPL, RNC, RDY, RDX (shared)            100.3 x 28.1       75.7
3      vss   M14A/M14B, M13                                             107.0 x 5.7        93.1
4      vss   MS1/MS2, MF1/MF2                                           77.8 x 5.8         99.2
5      vss   MK1/MK2, M7A/M7B, MN7 on the axis                          28.1 x 6.9         105.9
6      vss   MS9A/MS9B; MNB MNP MNQ MNC MDY MDX on the axis             30.4 x 8.8         114.2
7      vdd   MPC, MP7, M12A/M12B, M10A/M10B; MPL, MPQ on the axis       78.6 x 9.3         123.8
8      vdd   MHA/MHB, CT1/CT2, MPN; MPB on the axis                     87.3 x 8.2         132.9
9      vdd   ML1/ML2, MT1/MT2                                           94.0 x 9.6         142.1
10     vdd   MQ1/MQ2, MPU2/MPU1, M11A/M11D, M11B/M11C, MG1/MG2, MPD     49.5 x 9.3         151.9
11     own   wells: M1/M2 (first half), M8A/M8B, M9A/M9B                43.7 x 9.6         163.5
12     own   wells: M2/M1 (second half), MDA/MDB, MC1 MC2 / MC3 MC4      45.9 x 10.3        175.6
=====  ====  =========================================================  =================  ===========

Widths are inside the rings; heights are the row's extent with its tracks.

- One ring a row. NMOS and resistor rows have a substrate ring on vss. PMOS rows
  7 to 10 share one NWell on vdd: each row's well runs to its edges and joins
  the next one's, and each has its own ntap ring.
- The PMOS whose body is a signal node get a well and ring of their own body in
  rows 11 and 12: M1/M2 on s1/s2, M8A/M8B on xa/xb, M9A/M9B on ya/yb, MDA/MDB on
  ga/gb, and MC1 MC2 on c1, MC3 MC4 on c2. These wells are 1.9 um apart, and
  1.9 um or more from the vdd well (NW.b1 asks 1.8 um).
- A pair alternates, A B A B, one part each: a MOS of NF fingers is drawn in NF
  one-finger parts, a one-finger MOS of 7 um or more in two halves, an rppd of
  SEG segments in SEG/2 parts of two segments joined at the bottom. The left
  half holds as many items as A has parts, so the whole row holds every part of
  A and of B. A pair of one part each is drawn as a part and its mirror image.
- Narrower one-finger devices keep the schematic's finger width. Halving every
  one-finger device of 2 um or more (M11, M12, MDA, M7A, M8A, M10A, MC1 among
  them) gave 4% less Gm and took gm_linear at ss_cold from 330.0 to 269.5 mVpp
  (narrow-width effect in the kit's model); with halves at 7 um and up only it
  is 347.6 mVpp at ss_cold, 390.4 at tt and 418.6 at ff_hot, against 330.0,
  367.9 and 391.2 with the previous drawing.
- Every row with a shared ring has a dummy at each end, the size of the
  outermost part (L of 1 um in row 3, where L is 16 um, and in rows 6 and 10,
  whose outermost parts are the 0.13 um switches); the resistor rows have a
  dummy segment at each end tied to the ring. Every dummy terminal is on the
  ring's net. The own-body wells of rows 11 and 12 have no dummies.
- Rows are 0.4 um apart, vdd rows 0.4 um with their wells joined, an NWell
  0.6 um from a substrate ring, and the own-body rows 2.2 um from the others.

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
Metal3     risers from a strip to a track beyond its end; via pads
Metal4     tracks, 0.2 um wide at a 0.5 um pitch, over the devices of their row
Metal5     trunks, 0.3 um wide at a 0.8 um pitch, over everything
=========  ===================================================================

- Each row lists its tracks bottom to top. For most rows the script is given
  the lower tracks and the centre ones, and draws the lower ones again from the
  top down with every net swapped for its partner, so each net of a pair has
  its partner's neighbours: row 4 is vss rs1 d1 rf1 nb | cx | nb rf2 d2 rs2 vss.
  Rows 2 and 6 (shared nets only but net1/net2 on one height) and row 10 (whose
  0.13 um switches need their gate track above them and their strips' tracks
  below) are written out whole, with their pairs at mirrored places.
- A track reaches every pin of its net in its row; the span follows from the
  pins, so the wires of the right half are the mirror image of the left's.
- Trunks run from the axis outwards, the first on the axis (on), each other one
  in the left half with its mirror in the right. A pair's two trunks span the
  same heights, the union of theirs. Nets on more than one row, and the ports,
  have trunks; the script stops with an error when one is missing, when a net
  of a row has no track, or when two tracks meet.
- Shields: vss tracks (ties to rings and trunks only) on both sides of every
  track of on, vcm and ibias, and vss trunks on both sides of their trunks.
- Ports are labelled on Metal5 at the top edge, left to right
  inp outn senp vdd vss vcm vss ibias vss on vss ibias vss vcm vss vdd senn outp
  inn. The boundary (FIXED_BBOX, written as prBoundary)
  is the box of all shapes 0.3 um out, its top at the ports' ends. The LEF is a
  CLASS BLOCK of the boundary's size, every pin on Metal5 at the top edge and
  the rest obstructed.

Matching
--------

The centroid of each device is the mean of its parts' centres, as placed by
the script (build/layout/benga_ota_centroids.txt). Every pair's centroids are
at one height, mirrored about the axis; the distance between them is:

=====================  =====  ==============  =====================
pair                   parts  distance (um)   arrangement
=====================  =====  ==============  =====================
M1/M2                  4+4    0.00            cross-quad in rows 11 and 12, own wells
ML1/ML2                4+4    6.70            interleaved
MT1/MT2                2+2    6.70            interleaved
MQ1/MQ2                4+4    2.10            interleaved
MK1/MK2                2+2    2.10            interleaved
MS1/MS2                6+6    5.10            interleaved
MF1/MF2                1+1    3.10            beside the axis
CT1/CT2                2+2    6.70            interleaved
MHA/MHB                2+2    6.70            interleaved
M14A/M14B              2+2    17.10           interleaved about M13 (L = 16 um)
M10A/M10B              1+1    22.90           mirrored, beside MPL and MPQ on the axis
M12A/M12B              1+1    33.10           mirrored
M11B/M11C              1+1    8.79            mirrored
M11A/M11D              1+1    18.99           mirrored
M7A/M7B                1+1    10.20           mirrored about MN7
M8A/M8B                1+1    18.20           mirrored, own wells
MDA/MDB                1+1    20.40           mirrored, own wells
M9A/M9B                1+1    6.40            beside the axis, own wells
MC1/MC3                1+1    9.60            mirrored, own wells (c1, c2)
MC2/MC4                1+1    5.40            beside the axis, own wells
MPU1/MPU2              1+1    26.19           switches
MG1/MG2                1+1    2.46            switches
MS9A/MS9B              1+1    24.83           switches, outside the shared bias devices
RS1/RS2                4+4    8.46            interleaved parts of two segments
RL1/RL2                4+4    3.40            interleaved
RF1/RF2                8+8    2.22            interleaved
R14A/R14B              4+4    3.46            interleaved, R13 on the axis
R9A/R9B                3+3    5.18            interleaved
RD1/RD2                2+2    2.22            interleaved
=====================  =====  ==============  =====================

Shared devices centre on the axis: M13, MN7, R13 and the split bias devices
(MPB, MPN, MPC, MP7, MPL, the bias resistors) at x = 0. The previous drawing
had CT1/CT2 43.8 um apart, M12A/B 43.0, M14A/B 37.8, MHA/B 31.6, M10A/B 19.8 and
RS1/RS2 19.1. The one-finger pairs under 7 um are mirrored, not interleaved,
since splitting them moves Gm (above); the farthest is M12A/M12B at 33.1 um.
M14A/M14B are one 16.6 um part pitch apart; a cross-quad of two rows would
bring them to zero for about 5 um more height.

Capacitance of the pairs
------------------------

Total extracted capacitance of each net of a pair (every capacitor in
build/extracted/benga_ota.spice that touches the net; internal nets of the
subcircuits appear as xada_NET and xcm_NET), aim within 2%:

=============  ========  ========  ==========
pair           p (fF)    n (fF)    difference
=============  ========  ========  ==========
inp/inn        40.66     40.41     0.60%
outn/outp      48.63     49.25     -1.28%
senp/senn      11.30     11.29     0.13%
d1/d2          121.20    121.02    0.15%
s1/s2          93.87     93.31     0.59%
l1/l2          54.92     54.95     -0.05%
rl1/rl2        47.05     47.30     -0.53%
rs1/rs2        36.97     36.65     0.87%
rf1/rf2        25.87     25.57     1.13%
xa/xb          43.46     42.94     1.22%
ka/kb          30.74     30.74     -0.01%
ga/gb          62.60     62.98     -0.60%
ya/yb          44.11     43.77     0.78%
net1/net2      17.77     17.71     0.37%
rsa/rsb        33.61     33.44     0.50%
c1/c2          34.96     34.86     0.28%
=============  ========  ========  ==========

All sixteen pairs are within 1.3% (the previous drawing had outn 61.8 fF
against outp 85.5 fF, and 15 of 16 pairs one-sided). What is left comes from
the vertical order: a pair's tracks sit at mirrored heights of their row, so
the two see the rows below and above it differently. The largest one-sided
coupling between a pair member and a third net is s2-vss 16.9 fF against
s1-vss 16.0 fF.

The control and reference lines now couple little into the signal nets:
on into gb and ga 0.20 fF each (11.2 fF into gb before), vcm into
outp/outn under 0.05 fF (10 fF before), vcm into senn 0.05 fF,
ibias into senp/senn under 0.05 fF (8.3 fF before); the largest ones are
ibias into ga/gb 1.62/1.57 fF and vcm into c1/c2 1.23/1.27 fF, through the
devices MHA/MHB and MC2/MC4 that join them.

Resistors
---------

Magic's rppd generator draws bends (snake), but its extraction of such a cell
gives one resistor from R1 to R1, both ends on one node (seen on a trial cell).
Each rppd is therefore drawn as straight segments, in parts of two segments
joined at the bottom by Metal2; the parts of one resistor are joined in series
from left to right on a link track of its own ("RS1~"), and its ends are the
top heads of its outermost parts, a left-half net at its left end and its
mirror at the right. The segment length comes from the kit's rppd model: the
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
   mirrored), and for each rppd its link track (`RGA~`). A net on tracks of
   more than one row also gets a trunk in `trunks`. `make layout` names any net
   left without a track or trunk.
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
