Pair nets side by side in the first drawing
===========================================

The first drawing of benga_ota lowered the high-range cutoff from 435.7 kHz
(schematic) to 401.3 kHz at tt, and the range ratio from 4.030 to 3.784
(`signoff sim signoff/benga.toml ac --corner tt` on that drawing). Scaled by
the same factor, the 365.1 kHz of ss_cold becomes 336 kHz, under the 337.5 kHz
limit.

Cause
-----

The spines were in alphabetical order and the tracks in the order the nets were
listed, 0.6 um and 0.8 um apart, so the two members of each differential pair
ran side by side over most of the cell. The extraction had 54.3 fF between
outp and outn, 48.4 fF between inp and inn, 63.0 fF between d1 and d2 and
58.6 fF between s1 and s2. A capacitor between the two sides of a pair counts
twice in the differential half circuit, and at the integrator nodes it adds to
the integrating capacitors.

Fix
---

The script orders every channel and the spines as one half of the differential
circuit, then the supplies and shared nets, then the other half, and spaces
tracks 0.9 um and spines 1.2 um apart. No coupling between the two members of a
pair is then among the five largest on outp, inp, d1 or s1, and the total on
outp fell from 111.0 fF to 79.5 fF (extractions of the two drawings by
`signoff extract signoff/benga_ota.toml benga_ota`).
With this order and the resistors in 100 um segments, the ac bench gives
427.2 kHz and a ratio of 3.971 at tt (`signoff sim signoff/benga.toml ac
--corner tt`); the README has the figures of every corner from a whole `signoff run`.
