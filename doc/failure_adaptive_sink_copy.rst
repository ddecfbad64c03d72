Adaptive sink copy out of saturation
====================================

Raising the fold-sink degeneration from about 50 mV to about 100 mV for noise cut the flat Gm range of one transconductor from 300 to 160 mVpp, in a DC sweep of the SPICE prototype at tt with an ideal bias current.

Cause
-----

The adaptive block's copies into the fold sinks had been given the same degeneration as the main sinks.
Their current rises to above 1 uA at a 200 mV input, so their resistor then dropped more than the 0.24 V fold node allows and the copies left saturation.
The tail currents still rose but the sinks no longer followed, so the output common mode moved and Gm fell at large inputs.

Fix
---

The copies keep a light degeneration (eight 12 um rppd segments against 50 um in the main sinks), since their idle current, and so their noise, is small.
The same sweep then gave 360 mVpp at the same Gm.
