Design review
=============

Before design, readers who had no part in the plan worked concrete cases through it by hand.
A second reading of the plan added two cases.
Each finding is kept here with its fix and the run that now covers it.
Figures come from the signoff run that ``.ci/run`` made on a clean clone on 2026-12-23, on the schematic netlists, unless a row names another record.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Noise integral used the node-B weight for every transconductor, so the margin was 10%, not 20%
     - medium
     - Budget of about 105 nV/rtHz per transconductor, loads moved to strong inversion and sinks degenerated; the 1.25 scaling lever was not needed
     - noise row: 211.7 uVrms at tt
   * - Input stage headroom at ss_cold left out the 25 mV input common-mode tolerance
     - medium
     - Tails are two 0.5 uA units in moderate inversion, sized for 0.155 V
     - thd_high at ss_cold (-55.1 dB); doc/crossings.rst: -57.2 dB at ss_cold with the source 25 mV above vcm
   * - Three common-mode loops on node A, tuned at node B, cross near 11 MHz with 25 to 41 degrees
     - medium
     - The loop is set at node A (8.4 MHz, 76.5 deg at tt) and node B runs at about 2 MHz
     - cmfb_pm, weakest of both nodes in both ranges: 76.5 deg at tt, 74.9 at ss_cold, 85.8 at ff_hot
   * - Class-A output branch cut off at the ss_cold peak
     - medium
     - Output branch carries about 2.1 uA at typical (the loads are four 0.5 uA units, set a little above the cascodes)
     - thd_high at ss_cold (-55.1 dB)
   * - Output node cannot drive a switched-capacitor ADC input
     - high for that use
     - Output interface stated as a high-impedance input of at most 0.2 pF per side, which every bench loads; a driver comes later
     - job bench with 0.2 pF per side (function rows)
   * - Offset budget of 1.5 mV per transconductor sits exactly on the stretch limit
     - medium, stretch
     - Budget of 1.2 mV per transconductor; not yet reached
     - offset row: sigma of 30 samples is 5.21 mV at tt, above the 3 mV stretch limit (unmet, see the README)
   * - Planted common-mode fault by exchanging outp and outn could not be caught
     - medium
     - The fault exchanges one pair's sense gate with its vcm gate
     - fault ``cmfb_sense_swap`` on cmfb_pm (the loop falls below unity gain, so no margin)
   * - No DRC or LVS for the drawn transconductor
     - high
     - A second configuration of kind analog for the drawn cell
     - not built yet: listed in signoff/pending as benga_ota_layout and layout_fault
   * - Power measured with no signal
     - low
     - Power is the mean supply power over the full-scale THD run; idle power is printed beside it
     - power row: 68.0 uW at tt, idle 66.1 uW
   * - THD row ran without mismatch, while adaptive tail copies in weak inversion could give -38 dB of second harmonic
     - medium
     - A ten-sample fixed-seed mismatch run of the thd bench is held to -40 dB as a project row (thd_mismatch); the measured second harmonic is far below the estimate
     - thd_mismatch: worst of 10 samples -56.3 dB at tt
   * - Adaptive-bias loop margin was asked only at balanced inputs, where it is highest
     - medium
     - The adabias bench measures both follower loops at 0, +-100 and +-200 mV differential and reports the lowest margin
     - adabias_pm: 80.8 deg at tt, 77.5 at ss_cold, 86.5 at ff_hot

Review of the first circuit
---------------------------

The first circuit departs from the plan in a few places: the common-mode feedback drives a share of the NMOS fold sinks instead of the PMOS output sources, benga_ota has its own common-mode sense pins and benga_adabias brings its follower loops out to ports (both for the loop probes), and the adaptive block uses cross-coupled degenerated shapers.
A reader who had no part in the design worked cases through these changes with scratch simulations of the schematic netlists.
Its five findings, with what was done:

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Output common mode 25 to 51 mV below vcm and the fold node rising with temperature left the NMOS cascodes in triode at the negative peak; THD was -41.5 dB at 1.14 V and 85 C
     - high
     - Unit resistors halved (50 mV in the sinks), the ncas diode on three unit resistors, and the load replica re-centred so that the branch balances with the common-mode share on
     - thd_high at the CI corners; doc/crossings.rst: -51.3 dB at ff_hot with 1.14 V and -56.5 dB at ss_cold with 85 C
   * - Power-down left 11 uA flowing through the adaptive followers and shapers, whose inputs fall to 0 V with vcm
     - medium
     - benga_ota and benga_adabias take ``on``; off, the follower gates are pulled to vdd and switches open the shaper branches
     - off_ua printed by the startup bench during its en-low window: 0.12 uA at tt, 0.60 uA at ff_hot (a printed figure, no limit)
   * - The follower transistors M8A/B sit in triode at tt and ff_hot, so the adaptive shaping is tuned to that state and weakens at ff_hot
     - medium
     - Not fixed in this circuit. gm_linear binds at tt only and is met; the shaping at the other corners is recorded, not held
     - gm_linear at tt (385.2 mVpp); gm at ss_cold with the source 25 mV above vcm, 379 mVpp (doc/crossings.rst)
   * - Offset: the adaptive sink copies M14A/B contributed 1.2 mV of the 2.1 mV per transconductor
     - medium, stretch
     - M13, M14A/B and their resistors drawn at four times the area
     - offset row (stretch): 5.21 mV, still above 3 mV
   * - The crossing runs were not recorded, and the cmfb bench keeps its own copy of the biquad wiring
     - low
     - doc/crossings.rst records them; a test holds the bench's capacitors and banks equal to benga_biquad's
     - tests/test_bench_wiring.py

The first recorded crossing runs then found the common-mode loop at 48.7 deg at ss_cold with 85 C, after the unit resistors were halved.
The cx node was the slow pole, loaded by unit-sized diode and share devices, so those four devices were cut to a quarter of the unit area at the same W/L, which gave 72.3 deg there.
