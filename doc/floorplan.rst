Floorplan and wire loads
========================

The four transconductors are placed in two rows, mirrored about the filter axis, with a column of integrating capacitors and banks between them.
Row A holds OTA1 and OTA4, which drive node A, beside C_A and bank A.
Row B holds OTA2 and OTA3 beside C_B and bank B, and node B is the output.
OTA4 is the mirror image of OTA1 and OTA3 the mirror image of OTA2, so every transconductor faces the column with the edge that carries its ports.
benga_bias and benga_vcm sit above the column, centred on the axis, and benga_ctrl sits beside them.

This plan is a sketch for wire loads only.
The loads below are in benga_biquad and stand until the whole filter is drawn and its extraction replaces them.

Plan
----

Sizes are in um.
We take benga_ota as 150 by 130, the size of the compact cell that is being drawn, and the MIM halves at the sizes of `Circuit description <design.rst>`__ (C_A 23.38, C_B 32.88, bank A 44.16, bank B 60.15; the plan was drawn at 24.93 and 33.99).
The two halves of each capacitor and bank are stacked across the row's centre line with a 5 um gap, and the node's trunk runs along that gap.

::

       y
     345                        +-----------+
                                | benga_vcm |
     318                      ..+-----------+..
                              ::| benga_bias|::
     285              inp/inn ::+-----------+::
                              ::  ib1..ib4  ::
     275 +-------------------+::+-----------+::+-------------------+
         |                   |::|C_A  bank A|::|                   |
         |      OTA1        >|::|[ ]  [    ]|::|<       OTA4       |
     210 |  -  -  -  -  -  - |===== node A ====|  -  -  -  -  -  - |
         |                   |::|[ ]  [    ]|::|                   |
     145 +-------------------+::+-----------+::+-------------------+
                              ::             ::
     130 +-------------------+::+-----------+::+-------------------+
         |                   |::|C_B  bank B|::|                   |
         |      OTA2        >|::|[  ] [    ]|::|<       OTA3       |
      65 |  -  -  -  -  -  - |===== node B ====|  -  -  -  -  -  - |
         |                   |::|[  ] [    ]|::|                   |
       0 +-------------------+::+-----------+::+-------------------+
                                   outp/outn ::
         0                150 160          260 270               420  x
                            filter axis, x = 210

The drawing is not to scale.
The dashed line across each transconductor is its p/n mirror line, with the p side above it.
The channels at x = 150 to 160 and 260 to 270 carry the vertical routes on Metal4, and the trunks and the runs along the top edge are on Metal3.
The input pair enters at the top of the left channel (y = 285) and the output pair leaves at the bottom of the right channel (y = 0).
Each transconductor's ports are on its inner edge in mirrored p/n order: vcm and ibias at mid-height, the outputs and sense ports 12 um to either side, and the inputs 30 um to either side.

Routes
------

The p and n members of a pair run side by side along one path.
Where the two ports of a pair lie at different distances from the route, as on the drops from row A to row B and on the input route, the shorter member gets a jog to the length of the longer one.
Both members then carry the length below, so the loads on p and n are equal.

======================= ============================================================ ========== ========== =========
net, each side          route                                                        Metal3     Metal4     load (fF)
                                                                                     (um)       (um)
======================= ============================================================ ========== ========== =========
node_ap, node_an        trunk across row A and taps to C_A and bank A (135), stubs   135        380        32.1
                        to OTA1 and OTA4 (20), OTA4 crossed inputs (30), drops to
                        OTA2 outputs (155) and OTA3 inputs (175)
outp, outn              trunk across row B and taps to C_B and bank B (135), stub    135        105        15.3
                        to OTA3 (10), OTA2 crossed inputs (30), to the output pins
                        (65)
inp, inn                input pins down the left channel to OTA1                     0          110        6.7
vcm                     along the top to both channels (110), down each channel      110        505        38.0
                        past row A to row B (about 250 each)
ib1, ib4                benga_bias to the channel (55), down to OTA1 or OTA4 (65)    55         65         7.6
ib2, ib3                benga_bias to the channel (55), down to OTA2 or OTA3 (215)   55         215        16.7
======================= ============================================================ ========== ========== =========

The control lines on, bank and clear get no load, because they are static in every bench.
The sense ports are joined to their node at the transconductor's edge and are counted in the stubs.

Capacitance per length
----------------------

Every route is 0.3 um wide, the width of the drawn transconductor's Metal4 tracks.
The area and fringe capacitance to substrate come from the nominal extraction rules of the kit's Magic technology.

======== ================= ================== ====================
layer    area (aF/um2)     fringe (aF/um)     0.3 um wire (aF/um)
======== ================= ================== ====================
Metal3   11.994            31.352             66.3
Metal4   8.948             29.083             60.9
======== ================= ================== ====================

A wire of width w has w times the area figure plus two fringes for each um of length.
The figures leave out coupling to neighbouring tracks and to the cells' own wiring below the routes, so they read low where a route runs beside a shield or over a cell.

Effect on the cutoff
--------------------

With ``signoff sim signoff/benga.toml ac --corner tt --out build/sim/ac_tt``, extracted transconductors and the other cells from their schematics, the loads move the cutoff as follows.

================ ========================= ======================
figure           commit 6f6754f, no loads  with the loads above
================ ========================= ======================
f0_high_khz      427.22                    426.17
f0_ratio         3.9712                    3.9637
================ ========================= ======================
