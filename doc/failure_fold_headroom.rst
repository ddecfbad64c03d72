DC gain compression at hot, low supply
======================================

With a DC input stepped to +-200 mV differential, the whole filter at ff_hot with 1.14 V compresses its DC gain by 0.97% (dc_transfer bench, ``signoff sim signoff/benga.toml dc_transfer --corner ff_hot --at vdd=1.14``, scratch run on the final circuit).
The output common mode sits 33 mV below vcm at idle and 61 mV below at full scale, and at the negative output peak OTA3's NMOS cascode MK1 keeps 54 mV against a saturation voltage of 142 mV.
At the CI corners the same bench gives 0.01% at tt, 0.35% at ss_cold and 0.13% at ff_hot.
The crossing runs (doc/crossings.rst) put two more hot, low-supply points above 0.5%: 0.87% with slow transistors and best-case passives, and 0.64% with fast transistors and worst-case passives, both at 1.14 V and 85 C.

Cause
-----

At 85 C the NMOS saturation voltages grow to 0.14 V for the cascode and 0.17 V for the sink, and with 1.14 V the output swings down to about 0.33 V.
The sink's resistor, its transistor and the cascode then need more than the output leaves, and the common-mode error at hot pulls the output lower still.
The proportional common-mode loop corrects only part of the branch error, and that error spreads between ss_cold (output high) and ff_hot (output low).

Tries
-----

- A wider common-mode sense: the differential-difference pairs MC1 to MC4 moved from weak to strong inversion (1.25 um by 4 um). The compression stayed at 0.96% and the idle common mode fell to 66 mV below vcm, since the loop gain dropped. Not kept.
- More fold-node room: every resistor on the sink bias at half its value, so the sinks drop 25 mV instead of 50 mV. The compression fell to 0.30%, but the idle common mode rose to 31 mV above vcm at ss_cold. With the loads re-centred so that ss_cold held its THD (-48.7 dB, 17 mV above vcm), the compression came back to 0.79%, and the filter's noise rose from 275 to 283 uVrms at tt. Not kept.

- A third try moved the NMOS cascodes, in two ways (scratch runs of ``signoff sim signoff/benga.toml dc_transfer --schematic`` on 2026-12-23, with the change in a scratch copy).
  MK1 and MK2 at four times their width (40 um, eight fingers) lower their saturation voltage, but the compression at ff_hot with 1.14 V rose to 1.80% and the idle common mode fell to 50 mV below vcm.
  The ncas diode on two unit resistors instead of three lowers the cascode gates and gives MK1 more room, and the compression there fell to 0.04%.
  The same change moved the idle common mode to 40 mV above vcm at ss_cold, where the compression rose to 2.28% and THD at full scale to -41.7 dB, 1.7 dB from the binding limit. Not kept.

After three recorded tries the case stays open in signoff/pending with its best figure, 0.96% with the extracted transconductors (``signoff sim signoff/benga.toml dc_transfer --corner ff_hot --at vdd=1.14``, scratch run on 2026-12-23) and 0.97% on the schematic.
Each try trades hot, low supply against ss_cold, because the fold stack and the output common mode share one bias across both corners.
A common-mode loop with more static gain at node A, or an output common mode a little above 0.375 vdd, would move it, and both change the architecture.

Closed with the new fold
------------------------

The fold of finding 21 of the design review (weak-inversion cascodes and
sinks, a cascode bias that follows the adaptive current) gives 0.33% at
ff_hot with 1.14 V, 0.27% at fast transistors, worst-case passives, 1.14 V and
85 C, and 0.23% at slow transistors, best-case passives, 1.14 V and 85 C, all
on the extraction of the drawn cell (`make crossings` of 2026-12-24, Crossing
runs), inside the 0.5% aim. The case is no longer in signoff/pending.
