Area of the drawn transconductor
================================

The cell is to be placed four times in one macro, and its area goal is at most
20000 um2. At commit e684a49 it took 30241 um2 (110.72 by 273.13 um) in
`signoff run signoff/benga_ota.toml`, which also failed DRC there (Metal1 and
Metal2 area and a Via2 end cap on the 0.25 um strips of MCA and MCB). The
symmetric wiring of the supply-rejection fix (see the failure note on supply
ripple through the unequal halves) and the flags that cleared those DRC errors
took it to 112.32 by 290.33 um, 32610 um2 by the boundary that `make layout`
prints.

Cause
-----

Five rows of rppd take 146 um of the height. Their straight segments are 24 to
30 um long, and the number of bars may not grow, since every bar adds nets and
coupling to the extraction that the whole-filter benches simulate. Most MOS
rows are 30 to 65 um wide in a cell about 105 um wide. The joiners of the pair
nets above the rows add about 14 um.

Tries
-----

Each figure is from `signoff run signoff/benga_ota.toml` on the commit named.
The rejection is from `signoff sim signoff/benga.toml psrr --corner tt --samples 0 -j 1`.

=====  ========  ================  ========  ===============================  ============
try    commit    boundary (um)     area um2  drc / lvs / lef / fault          psrr at tt
=====  ========  ================  ========  ===============================  ============
1      f77bed0   106.58 x 282.88   30149     pass / pass / pass / caught      105.8 dB
2      511ae25   106.58 x 275.15   29325     pass / pass / pass / caught      101.2 dB
3      7845bcf   106.58 x 268.37   28603     pass / pass / pass / caught      100.4 dB
=====  ========  ================  ========  ===============================  ============

1. Metal4 tracks at a 0.42 um pitch instead of 0.5 um (0.2 um wide, 0.21 um
   apart). At that pitch the two Via3 pads of a pin on two tracks left a Metal3
   notch (42 M3.b errors), so such pads are joined on Metal3. The end dummies
   beside MCL and MPC are 1 um long, as in the rows of M14 and MS9. The cell
   lost 5.7 um of width and 7.5 um of height.
2. The own-body wells of the first half of the input pair, of M8A/M8B and of
   M9A/M9B were moved out of their own row to the ends of the row of MK1/MK2.
   Those of the second half of the input pair, of MDA/MDB and of MC1 to MC4
   went to the ends of the row of MS9A/MS9B. Both rows were under 55 um wide, and the tracks of the moved
   devices were added to theirs. The rows of own-body wells are gone.
3. Two substrate rings of rows that reach no further than their rings are
   drawn as one, which joins the five resistor rows and the rows of M14 and
   MS1/MS2. An NWell of its own now sits 0.6 um from the substrate ring of the
   next row, instead of 1.9 um, which is the spacing needed between two NWells.

What is left
------------

The goal is not met. The drawing of the third try is kept, at 28603 um2 with
every check of the run passing and the goal open. Widening the lag gate MCL by half
for the common-mode loop's margin then made its row 8.5 um taller, and the cell
is now 106.58 by 276.87 um, 29509 um2 (`signoff run signoff/benga_ota.toml` on the
working tree of that change). Fitting into 20000 um2 at
this height and width would take a different plan:

- two narrow MOS rows side by side, one in the middle and the other split into
  halves outside it
- longer rppd segments with fewer bars, in taller and narrower resistor rows
  that leave room beside them for MOS rows

The script gives each row one common ring and one set of tracks, so neither
was tried.
