Fold stack at the full-scale peak
=================================

With 200 mV of DC differential input, which stands for the 400 mVpp peak, the fold of the signed-off transconductor left saturation at every corner.
The peak bench on the extracted cells gave -25.0 mV at tt (M14B of OTA1), -20.2 mV at ss_cold, -60.6 mV at ff_hot (M8B of OTA2) and -88.4 mV at ff_hot with 1.14 V (MK2 of OTA3), and the output common mode sat 43 to 61 mV off vcm at the slow and fast corners (``signoff sim signoff/benga.toml peak`` at each corner, working tree of the peak bench before the fold changed).

Cause
-----

Two things added up.

- The output common mode wandered. The fold's balance was trimmed at tt, and the common-mode share carried 10% of the fold current through an undegenerated sense that steers fully at 100 mV per side, so the loop lost most of its gain at the peak and the outputs drifted to wherever the branch error pushed them.
- The NMOS stack under the output does not fit at hot, low supply. The output's low peak is 0.375 vdd - 100 mV, 327.5 mV at 1.14 V, and it must hold the sink's resistor, the sink and the cascode, each transistor 25 mV above its saturation voltage. PSP gives an NMOS in deep weak inversion a saturation voltage of at least 131 mV at 85 C and 110 mV at 27 C, whatever its width (a sweep of W/L from 1 to 320 at 3.3 and 4.5 uA, scratch run on 2026-12-23). Two such devices and two margins take 312 mV at 85 C, which leaves 15 mV for the sink's degeneration, the common-mode error and the cascode's extra gate drive at the peak current together.

Tries
-----

Each try ran the whole filter at an operating point with the input stepped to +-200 mV (scratch decks on the schematic netlists, 2026-12-23).

1. No NMOS cascode: the sinks, the common-mode share and the adaptive copy sit on the output, which the PMOS cascode MQ still feeds. Every margin held, but an NMOS of 4 um length has an output conductance of 1.0 uS at 2.5 uA, so the output resistance fell to about 2 MOhm and the filter's DC gain to 0.924 (-0.68 dB). Not kept, because the gain error and the lower Q would move every row of the response.
2. A current-mirror fold into the PMOS cascode: each pair drain drives a degenerated NMOS mirror whose output pulls on the PMOS cascode's source. The common-mode path through the pair then has the wrong sign, and the operating point of the whole filter settled with every output at 1.15 V and the pairs cut off. Not kept.
3. Kept: the stack as before, with every part of it changed.

   - The output cascodes MK1/MK2 are 40/1 in weak inversion, and the sinks MS1/MS2 are four units at twice the unit width.
   - The cascode bias follows the adaptive current: MCA/MCB copy 1/25 of M12A/M12B into the ncas diode, so ncas rises at the peak by about the cascodes' extra gate drive and d1/d2 stay where they were at idle.
   - The adaptive copies M14A/M14B are 30/8 on 2.5 um resistors, so they stay saturated as their current rises at the peak.
   - The common-mode share carries 30% of the fold sinks (2.1 times the cx diode), and the sense pairs have split tails with 168 kOhm between their sources, so they stay linear to about +-150 mV.
   - A share that large crossed node A's loop at 13.6 MHz with 29 degrees. The share is therefore split: MF1/MF2 (half the diode's current) act at all frequencies, and MFS1/MFS2 (1.6 times) see cx through the lag RLAG and the gate capacitance of MCL. A thin-oxide PMOS gate to vdd there leaked enough current into RLAG to move the output common mode by 18 mV at ff_hot, so MCL is an NMOS gate at about 0.3 V. A lag resistor of six units made the operating point at the ss_cold peak fall back to ngspice's transient solution, so RLAG has two units on a larger gate.
   - A level-shift resistor in series with MDA/MDB gave the followers M8A/M8B their room at ff_hot, but it took M7A out of saturation at ss_cold and cut the flat Gm range there to 226 mVpp, so it was not kept.

With the kept circuit drawn and extracted, the peak bench gives 28.3 mV of least margin at tt and 32.9 mV at ss_cold, -34.9 mV at ff_hot and -79.2 mV at ff_hot with 1.14 V, as the stack arithmetic above predicts (``signoff sim signoff/benga.toml peak``, working tree of 2026-12-23, on a drawing whose fold devices and sizes equal the final one's).
The output common mode at the peak is 11.1, 19.3 and -12.3 mV off vcm at tt, ss_cold and ff_hot, and -20.3 mV at ff_hot with 1.14 V.
The DC gain compression at ff_hot with 1.14 V fell from 0.97% to 0.26% on the schematic (``signoff sim signoff/benga.toml dc_transfer --schematic --corner ff_hot --at vdd=1.14``), under the 0.5% aim.

The peak rows at ff_hot and at ff_hot with 1.14 V stay open in signoff/pending after these three tries, with the figures of the drawn cell.
An output common mode above 0.375 vdd, or a lower full-scale swing at node B, would move the stack, and both change the specification's interface.
