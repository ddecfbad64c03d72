The drawn transconductor
========================

One benga_ota, with its benga_adabias and benga_cmfb, is drawn by the Magic Tcl
script layout/benga_ota.tcl, which `make layout` runs in batch into build/layout.
The script places the kit's own generators (magic::gencell of sg13g2
sg13_lv_pmos, sg13_lv_nmos and rppd) in rows and draws its own straight wiring;
layout/extblock.py then adds the EXTBlock layer over the resistors, which Magic
leaves out of its GDS. Neither GDS nor extraction is committed.
doc/img/layout.png is drawn from the GDS by doc/layout_png.py.

Figures below come from `signoff run signoff/benga_ota.toml` on the drawn cell
in the working tree on 2026-12-23, unless a line names another run.

Plan
----

- Eight rows, bottom to top: the resistors; NMOS fold sinks and cascodes; the
  other NMOS; the input pair with its tails and degeneration; loads and their
  cascodes; bias mirrors and the CMFB difference pairs; followers and level
  shifts; the adaptive mirrors.
- Every device has its own guard ring (substrate ring for NMOS and rppd, well
  ring for PMOS), so each PMOS has its own well and its own body net: M1/M2 sit
  on s1/s2, the followers M8A/M8B on xa/xb, MDA/MDB on ga/gb, M9A/M9B on ya/yb,
  and the difference pairs on c1/c2. PMOS rings are 3.2 um apart, which keeps
  wells of different nets 1.8 um apart.
- Wiring: each gate and each ring rises straight up on Metal2, each drain,
  source and resistor end on Metal3, to a Metal4 track of its net in the channel
  above its row; nets in more than one channel, and the ports, have a Metal5
  spine on the right, where the ports are labelled. No two nets meet on one
  layer, so the wiring needs no search.
- Tracks are 0.9 um apart and spines 1.2 um apart. Within each channel, and
  among the spines, the nets of one half of the differential circuit come
  first, then the supplies and shared nets, then the other half, so the two
  members of a pair are never neighbours (doc/failure_pair_coupling.rst).

Matching
--------

Each group below is mirror-symmetric about its own centre, so the two members
of each pair share one centroid along the row.

=====================  =================================================================  ===============================
group                  order in the row                                                   shares the centroid
=====================  =================================================================  ===============================
input pair             RD1a RD2a DP MT1a M1a M2a MT2a MT2b M2b M1b MT1b DP RD2b RD1b       M1/M2, tails MT1/MT2, RD1/RD2
fold sinks             DN MS1a MS2a MF1 MF2 MS2b MS1b DN                                  MS1/MS2 (MF1/MF2 side by side)
NMOS cascodes          DN MK1a MK2a MK2b MK1b DN                                          MK1/MK2
loads                  DP ML1a ML2a ML2b ML1b DP                                          ML1/ML2
PMOS cascodes          DP MQ1a MQ2a MQ2b MQ1b DP                                          MQ1/MQ2
difference pairs       CT1 DP MC1 MC2 MC4 MC3 DP CT2                                      MC1/MC3, MC2/MC4, CT1/CT2
followers              DP M10A M8A M8B M10B DP                                            M8A/M8B, M10A/M10B
level shifts           MHA MDA MP7 MDB MHB                                                MHA/MHB, MDA/MDB
adaptive mirrors       DP M12A M11A M11C M11D M11B M12B DP                                tail copies to s1 (M11A/M11B)
                                                                                          and to s2 (M11C/M11D), M12A/M12B
adaptive sinks         DN M14A M13 M14B DN                                                M14A/M14B about M13
follower sinks         M7A MN7 M7B                                                        M7A/M7B about MN7
=====================  =================================================================  ===============================

DP and DN are dummy devices of the array's finger size with every terminal on
vdd or vss. The halves (a, b) of a split device keep the schematic's finger
width: M1 (28u/1.4u, four fingers) is two halves of two 7 um fingers.
The resistors RS1/RS2, RF1/RF2, RL1/RL2, R14A/R13/R14B, RDY/RDX and R9A/R9B
sit side by side in the resistor row, each array with a dummy segment at each
end tied to its ring; RD1 and RD2 are split in halves around the input pair.

Resistors
---------

Magic's rppd generator draws bends (snake), but its extraction of such a cell
gives one resistor from R1 to R1, both ends on one node (seen on a trial cell).
Each rppd is therefore drawn as straight segments side by side, joined in
series by Metal2 at the bottom and top in turn, so that both ends are at the
top. The segment length comes from the kit's rppd model: the segments together
equal the schematic's bent rppd (leff = (b+1) l + (2 weff/1.85 + 0.18 um) b and
35 ohm um at each head), with the width as Magic reports it (0.63 um for
0.625 um). Segments are 100 to 115 um long (75 um for
R9A/R9B), so a cell holds 102 rppd in place of 242 with 25 um segments; with
25 um segments the thd bench took 3 min at tt where the schematic takes 30 s.

Changes that the drawing made to the schematic
----------------------------------------------

- The estimated wire loads left benga_ota, benga_adabias and benga_cmfb: every
  bench of signoff/benga.toml simulates the capacitance extraction of the drawn
  cell in their place.
- The power-down switches MPD, MPU1, MPU2, MG1 and MG2 grew from 0.5 um to
  1 um wide: at 0.5 um their drain and source strips are under the Metal2 area
  rule (doc/failure_narrow_strips.rst). They are off while the filter runs.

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
