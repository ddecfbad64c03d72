Adaptive-bias followers in triode
=================================

The followers M8A and M8B of benga_adabias sat in triode at tt and ff_hot.
At idle M8A had 76 mV across it against a saturation voltage of 118 mV at tt, and 20 mV against 176 mV at ff_hot (scratch operating points of the gm bench on the first circuit).
One benga_ota then held its Gm within 1% over 385 mVpp at tt but only 206 mVpp at ff_hot (gm bench, ``signoff sim`` at each corner), and the whole filter had no operating point at tt, 1.26 V and -20 C (ngspice's gmin stepping, source stepping and transient fallback all failed).

Cause
-----

In a flipped voltage follower the follower's drain drives the gate of its own current source M10A, so its source-drain voltage is vin + Vsg8 + Vsg10 - vdd.
With the input near 0.375 vdd that leaves almost nothing, and less at ff_hot, where vdd is highest and both Vsg are smallest.
In triode the follower needs a larger Vsg for its bias current, so the source node xa rose and the shaper M9A conducted 0.35 uA at idle at ff_hot, which bent the Gm curve.

Fix
---

The follower's drain now sits on its own node ka, a diode-connected PMOS MDA below ga.
MHA feeds one unit into the diode from vdd and M7A sinks two units, so the follower keeps its bias of one unit.
The source-drain voltage of M8A grows by one PMOS Vsg, to about 0.45 V at tt, with the sink M7A still saturated at ss_cold.
The gm bench prints the smaller follower margin (source-drain voltage less saturation voltage) at idle, and the project row follower_saturation holds it to at least 25 mV at every corner.

The diode's width sets the balance between the two ends of the range.
At 5 um the follower kept only 24 mV at fast transistors with worst-case passives, 1.26 V and 85 C, while at 2.5 um the sink M7A lost its room at ss_cold and the flat Gm range fell to 325 mVpp there.
At 4.2 um the worst crossing keeps 32 mV on the follower and 303 mVpp of flat Gm at slow transistors with best-case passives, 1.14 V and -20 C (scratch gm runs).

With this change alone, on the otherwise unchanged first circuit, the whole filter found its operating point at tt, 1.26 V and -20 C.
The failing point had no floating node: a 1 TOhm shunt on every node made it converge and moved no node by more than 1 mV, and 10 MOhm to vss on every inner node of the transconductor did not.
So the failure followed the followers' triode state rather than a node without a DC path.

At the negative input peak the follower on the falling side still enters triode at ff_hot.
Its shaper is then off, so the tail current does not depend on it there.
