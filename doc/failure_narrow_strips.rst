Narrow devices under the Metal2 area rule
=========================================

The first drawing of benga_ota failed the kit's DRC deck with 12 Metal2 area
errors (M2.d, at least 0.144 um2) and 24 Metal2 spacing errors (M2.b) around
the power-down switches MPD, MG1 and MG2 (0.5 um by 0.13 um) and MPU1 and MPU2
(0.5 um by 1 um), and, once those were wide enough, 2 area errors on MPQ
(0.625 um by 10 um).

Cause
-----

The generator covers each drain and source strip with Metal2 as long as the
finger is wide. Under about 0.7 um that strip is below the Metal2 area rule,
and beside a 0.13 um gate it cannot be lengthened: the gate contact's Metal2
is 0.055 um away.

Fix
---

- The five switches are 1 um wide in the schematic and the layout. They are off
  while the filter runs, so only their leakage and a few fF change; the
  extraction and every bench now carry them.
- MPQ keeps its 0.625 um, which sets the cascode bias: the script gives each of
  its strips a Metal2 flag to the side, and moves its ring's via to the top
  left corner, out of the flag's way (with an end cap for M2.c1).

The drawn cell then has no DRC error (`signoff run signoff/benga_ota.toml`).
The crossing runs of doc/crossings.rst were made before this change, on the
0.5 um switches.
