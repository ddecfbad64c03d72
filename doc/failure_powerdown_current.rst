Power-down current through the adaptive block
=============================================

With en low, a scratch operating point of the whole IP at tt drew 24.5 uA from vdd, and the startup bench measured 9.6 uA averaged over its en-low window.

Cause
-----

In power-down vcm falls to 0 V, so a source referenced to it holds the inputs near 0 V.
The shaper M9A then conducts from the follower's source node through R9A to vss, and with no sink current the follower feedback source M10A turns into a diode that feeds it.
A first fix that only pulled the follower gates to vdd moved the path rather than cutting it: the follower M8A then conducted backwards from the pulled-up gate node into R9A.

Fix
---

benga_adabias takes ``on``. Off, MG1 and MG2 pull the follower gates to vdd, which turns off M10 and every copy, and MS9A and MS9B open the shaper branches.
The same operating point then drew 22 nA, and the startup bench printed off_ua = 0.12 at tt.
