Degenerated loads that shifted the output common mode
=====================================================

The first degenerated load (rppd resistors of about 0.2 V under the PMOS loads, with a replica diode fed by two unit sinks) cut the transconductor's noise from 138 to 128 nV/rtHz at 1 MHz (ota_noise bench at tt).
In a scratch ``signoff sim`` run of the thd bench at ss_cold, after the 1.25 scaling, the whole filter then sat 53 mV above vcm at idle and 90 mV at full scale, and THD fell to -33.1 dB.

Cause
-----

The proportional common-mode loop corrects only a small current error between the loads and the fold branch.
The two-unit replica mirrored the sink bias with a different current error from one corner to the next, and 0.2 V across the loads left them at the edge of saturation at ss_cold.
So the branch balance moved by about 5% between ss_cold and ff_hot, which is beyond what the share of the common-mode loop can absorb.

Fix
---

The replica MPL is fed by one unit sink, as before, and its resistor is four times the load's, so the loads mirror it at the same ratio at every corner.
The drop is about 0.11 V at tt, which keeps the loads and their cascodes saturated with the output at its peak.
The load resistors were then trimmed in width until the idle common mode sat within 2 mV of vcm at tt and 10 mV at ss_cold, and THD at ss_cold came back to -55.5 dB in the same kind of run.
