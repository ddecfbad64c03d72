Flat Gm range with mismatch at slow, cold supply
================================================

With slow transistors, best-case passives, 1.14 V, -20 C and the source common mode 25 mV above vcm, one of ten fixed-seed mismatch samples of benga_ota keeps less than 300 mVpp of Gm within 1%.
Without mismatch the same point keeps 321.5 mVpp.
The schematic gives 299.7 mVpp in its worst sample, and the extracted cell 291.9 mVpp (``signoff sim crossings/benga.toml gm --corner ss_bcs_cold_low --at vcm_shift=0.025``, with and without ``--schematic``, scratch runs on 2026-12-23).
The specification holds the flat range at the typical corner only, where the extracted cell keeps 333.4 mVpp in its worst sample, so this is a project figure and gates nothing.

Cause
-----

At slow and cold the pair needs more source-gate voltage, and the shapers M9A and M9B start adding tail current later, so the flat range ends sooner.
The shaper resistors R9A and R9B set how early the adaptive current arrives.
A shorter R9 lengthens the range at slow and cold, but it also raises the Gm bump at about +-100 mV.
With fast transistors, worst-case passives, 1.14 V and -20 C that bump already reaches 0.97% in one sample, 0.03% short of the 1% bound, past which the flat range shrinks to the bump's own width.

Tries
-----

Each try below is a 10-sample scratch run on the schematic with the change in a scratch copy, on 2026-12-23.

- M7A and M7B lost their degeneration and sit on their own undegenerated diode, and the level-shift diode was narrowed from 5 um to 3 um (kept, see the design review).
  Three samples under 300 mVpp became one, at 299.7 mVpp.
- M9A and M9B at four times their area (2.5 um by 4 um), for less mismatch in the shapers.
  The spread fell only from 11.4 to 10.3 mVpp sigma, and the longer devices start later, so the worst sample fell to 288.0 mVpp. Not kept.
- R9A and R9B shortened from 150 um to 140, 130 and 120 um.
  The worst sample at the slow, cold point rose to 313.0, 328.8 and 344.6 mVpp.
  At 140 um the bump at fast, worst-case passives, 1.14 V and -20 C reached 1.12% in one sample, whose flat range fell to 167.5 mVpp.
  At 130 um the bump at ss_cold reached 0.98%, and at 120 um it passed 1% there, with a sample of 167.1 mVpp. Not kept.

After three recorded tries the case stays open in signoff/pending, with its best figure of 299.7 mVpp on the schematic and 291.9 mVpp extracted.
One shaper resistor serves both ends of the process spread, so the range at slow and cold and the bump at fast and cold pull it in opposite directions.
A shaper whose threshold tracks the transistors rather than the rppd would move both, and that changes the adaptive bias block.
