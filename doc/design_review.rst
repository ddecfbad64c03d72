Design review
=============

Before design, readers who had no part in the plan worked concrete cases through it by hand.
A second reading of the plan added two cases.
Each finding is kept here with its fix and the run that now covers it.
Figures come from the signoff run that ``.ci/run`` made on a clean clone on 2026-12-23 for the circuit as it stood before benga_ota was drawn, on the schematic netlists, unless a row names another record; the README gives the figures with the drawn cell.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Noise integral used the node-B weight for every transconductor, so the margin was 10%, not 20%
     - medium
     - Budget of about 105 nV/rtHz per transconductor, loads degenerated and sinks degenerated, and the 1.25 scaling lever taken on a measured miss (see the second reading below)
     - noise row, input-referred: 274.8 uVrms at tt
   * - Input stage headroom at ss_cold left out the 25 mV input common-mode tolerance
     - medium
     - Tails are two units in moderate inversion, sized for 0.155 V
     - thd_high at ss_cold (-58.8 dB); doc/crossings.rst records thd and gm at ss_cold with the source 25 mV above and below vcm
   * - Three common-mode loops on node A, tuned at node B, cross near 11 MHz with 25 to 41 degrees
     - medium
     - The loop is set at node A and node B runs at about 2 MHz
     - cmfb_pm, weakest of both nodes in both ranges: 71.0 deg at tt, 72.6 at ss_cold, 70.5 at ff_hot
   * - Class-A output branch cut off at the ss_cold peak
     - medium
     - Output branch carries about 2.55 uA at typical after the 1.25 scaling (at least 1.75 uA before it)
     - thd_high at ss_cold (-58.8 dB)
   * - Output node cannot drive a switched-capacitor ADC input
     - high for that use
     - Output interface stated as a high-impedance input of at most 0.2 pF per side, which every bench loads; a driver comes later
     - job bench with 0.2 pF per side (function rows)
   * - Offset budget of 1.5 mV per transconductor sits exactly on the stretch limit
     - medium, stretch
     - Budget of 1.2 mV per transconductor; not reached after three attempts by area (doc/failure_offset_area.rst)
     - offset row (stretch): sigma of 30 samples is 3.70 mV at tt, above the 3 mV limit, listed in signoff/pending
   * - Planted common-mode fault by exchanging outp and outn could not be caught
     - medium
     - The fault exchanges one pair's sense gate with its vcm gate
     - fault ``cmfb_sense_swap`` on cmfb_pm (the loop falls below unity gain, so no margin)
   * - No DRC or LVS for the drawn transconductor
     - high
     - A second configuration of kind analog for the drawn cell, signoff/benga_ota.toml, which includes its own locked limits file
     - signoff/benga_ota.toml: zero DRC errors, an LVS match and gm_linear of 367.9 mVpp on the extraction, with the layout fault pair_drain_cut caught (CI run of 8767d0e)
   * - Power measured with no signal
     - low
     - Power is the mean supply power over the full-scale THD run; idle power is printed beside it
     - power row: 92.3 uW at tt
   * - THD row ran without mismatch, while adaptive tail copies in weak inversion could give -38 dB of second harmonic
     - medium
     - A ten-sample fixed-seed mismatch run of the thd bench is held to -40 dB as a project row (thd_mismatch) at every corner
     - thd_mismatch: worst of 10 samples -62.4 dB at tt, -48.0 dB at ss_cold, -61.3 dB at ff_hot
   * - Adaptive-bias loop margin was asked only at balanced inputs, where it is highest
     - medium
     - The adabias bench measures both follower loops at 0, +-100 and +-200 mV differential and reports the lowest margin
     - adabias_pm: 80.5 deg at tt, 81.2 at ss_cold, 79.8 at ff_hot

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
     - thd_high at the CI corners; doc/crossings.rst (its schematic run of 2026-12-23): -51.3 dB at ff_hot with 1.14 V and -56.5 dB at ss_cold with 85 C
   * - Power-down left 11 uA flowing through the adaptive followers and shapers, whose inputs fall to 0 V with vcm
     - medium
     - benga_ota and benga_adabias take ``on``; off, the follower gates are pulled to vdd and switches open the shaper branches
     - off_ua printed by the startup bench during its en-low window: 0.12 uA at tt, 0.60 uA at ff_hot (a printed figure, no limit)
   * - The follower transistors M8A/B sit in triode at tt and ff_hot, so the adaptive shaping is tuned to that state and weakens at ff_hot
     - medium
     - Fixed in the second reading below (finding 11)
     - gm_linear_corners and follower_saturation
   * - Offset: the adaptive sink copies M14A/B contributed 1.2 mV of the 2.1 mV per transconductor
     - medium, stretch
     - M13, M14A/B and their resistors drawn at four times the area
     - offset row (stretch): still above 3 mV, see finding 6
   * - The crossing runs were not recorded, and the cmfb bench keeps its own copy of the biquad wiring
     - low
     - ``make crossings`` runs them and writes doc/crossings.rst; the cmfb bench now instantiates benga_biquad, whose sense ports are brought out, so no copy of the wiring is left
     - doc/crossings.rst and the cmfb bench

The first recorded crossing runs then found the common-mode loop at 48.7 deg at ss_cold with 85 C, after the unit resistors were halved.
The cx node was the slow pole, loaded by unit-sized diode and share devices, so those four devices were cut to a quarter of the unit area at the same W/L, which gave 72.3 deg there.

Second reading of the first circuit
-----------------------------------

A further reading of the first circuit, by a reviewer and by outside measurements on the netlists of its first CI run, found five more cases.
The fixes changed the transconductor, and a reader who had no part in them then worked cases through the reworked circuit (the next section).

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The noise figure was the output integral over the gain at 1 kHz, not the input-referred density integrated; measured right it was 319.5 uVrms at tt against 300
     - high, binding row
     - The post step divides onoise(f) by ``|H(f)|`` at each frequency (doc/failure_noise_definition.rst). The loads got rppd degeneration with a degenerated replica (128 nV/rtHz per transconductor at 1 MHz, from 138), and then Gm, both capacitors, both banks and every current of benga_ota were scaled by 1.25, the plan's lever, since the miss still needed it. Gm is now 7.05 uS and the geometric mean of the node capacitances about 2.6 pF, away from the specification's 5.7 uS and 2 pF; this is the recorded deviation
     - noise row: 274.8 uVrms at tt; a test with white noise behind a 450 kHz Butterworth, where the old definition reads 1.43 times low
   * - The adaptive followers M8A/B sat in triode at tt and ff_hot, and the flat Gm range was 205.7 mVpp at ff_hot
     - high for the technique
     - A PMOS diode level shift between the follower's drain and the gate of its current source, and an undegenerated sink on its own diode (doc/failure_follower_triode.rst)
     - gm_linear_corners: 367.6 mVpp at tt, 330.4 at ss_cold, 391.0 at ff_hot; follower_saturation: 348.7, 566.6 and 92.6 mV; gm_linear_mismatch: at least 349.5 mVpp over ten samples at tt
   * - No operating point at tt, 1.26 V and -20 C in any operating-point bench
     - medium
     - No node lacked a DC path there. The failure followed the followers' triode state, and with the level shift alone the first circuit converged
     - doc/crossings.rst (its schematic run of 2026-12-23): offset, ac and thd find their operating point at tt, ss_cold and ff_hot with 1.26 V and -20 C
   * - The outputs floated in power-down, and the job bench reached its operating point only through the transient fallback
     - medium
     - PMOS pull-ups MPU1/MPU2 take the outputs and node A to vdd while on is low, and MPD takes ibias to vdd (doc/failure_powerdown_outputs.rst)
     - startup bench prints both output levels with en low (1.2 V at tt); the job bench converges by source stepping, and signoff no longer notes the fallback
   * - A DC full-scale input compressed the DC gain by 0.87% at ff_hot with 1.14 V
     - low
     - A dc_transfer bench now prints the compression and the output common mode. A wider common-mode sense and a larger fold-node margin were tried and not kept (doc/failure_fold_headroom.rst)
     - open after three recorded tries: 0.97% at ff_hot with 1.14 V against the 0.5% aim (0.96% extracted), and two more hot, low-supply crossings above 0.5% (doc/crossings.rst), then listed in signoff/pending; 0.01% at tt, 0.35% at ss_cold and 0.13% at ff_hot. With the new fold (finding 21) it is 0.33% at ff_hot with 1.14 V on the extraction (doc/crossings.rst, run of 2026-12-24), and the item is closed

Review of the reworked transconductor
-------------------------------------

A reader who had no part in the changes above worked cases through them with scratch simulations (operating points, sweeps and mismatch runs of the project's benches at the CI corners and at the crossings), on the circuit as it stood before the last two fixes below.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The level shift's sink M7A left saturation at large input at slow, cold points (-42 mV of margin at vid = +0.2 V with slow transistors, best-case passives, 1.14 V, -20 C and the source 25 mV high), and three of ten mismatch samples there fell under 300 mVpp of flat Gm
     - medium
     - M7A/B lost their degeneration and sit on their own undegenerated diode MN7, fed one unit by MP7, which gives the sink about 50 mV more room; the level-shift diode was then narrowed from 5 um to 3 um
     - doc/crossings.rst (gm at that point and with the source moved); in a scratch 10-sample run at that point the lowest flat range is 299.7 mVpp (291.9 mVpp extracted), open after three recorded tries (Flat Gm range with mismatch at slow, cold supply) and listed in signoff/pending
   * - follower_saturation missed at fast transistors, worst-case passives, 1.26 V and 85 C with the source 25 mV low (7.5 mV)
     - medium
     - The narrower level-shift diode above; the same point now keeps 31.4 mV (scratch gm run)
     - doc/crossings.rst
   * - The larger common-mode share and diodes cost about 17 degrees of common-mode loop margin for almost no offset
     - low
     - MF1/MF2 and MDX/MDY went back to a quarter of the unit area
     - cmfb_pm: 71.0 deg at tt, 72.6 at ss_cold, 70.5 at ff_hot
   * - Turning the bank switches on in power-down put the integrator nodes 0.15 V below vss at enable and dipped node A by 0.24 V at a range change
     - low
     - The bank decode went back to its first form, and the pull-ups of the previous section hold the nodes instead
     - startup rows at every corner; doc/crossings.rst (startup at every point)
   * - The load degeneration takes about 60 mV of the PMOS cascode's room at fast transistors, worst-case passives, 1.14 V and 85 C, and the compression there rose from 0.56% to 0.64%
     - low
     - Kept for its noise; the compression case is listed with finding 14
     - doc/failure_fold_headroom.rst
   * - The datasheet and this review still said that the 1.25 lever was not used
     - low
     - Both now record the scaling as a deviation
     - this page and doc/datasheet.rst

Found sound in this review: every mirror ratio and capacitor follows the 1.25 scaling (capacitor areas within 0.02%); f0 is 435.7, 365.1 and 522.6 kHz at tt, ss_cold and ff_hot with a ratio of 4.02 to 4.04; the adaptive loops keep at least 78.8 deg over +-200 mV at ff_hot and at fast transistors, worst-case passives, 1.14 V and 85 C; the load replica tracks its loads within 0.3% between ss_cold and ff_hot; THD is -61.7 dB at ss_cold with the source 25 mV high; start-up settles within 15 us at five crossings with no second stable state.
Not checked in that review: THD and ac at the crossings (the crossing runs cover them), supply ramps slower than 10 us, range changes at ss_cold, and mismatch other than at the points named.

Review of the signed-off design
-------------------------------

The design that first ended SIGNOFF PASS on both configurations was read again by a circuit reviewer and a layout reviewer.
Figures in the fix column come from runs on the working tree on 2026-12-23, each named; the CI run of the same tree is recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15. One-sided channels and spines in the drawn cell turned supply ripple into a differential output 43.7 dB down at 398 kHz
     - high
     - benga_ota redrawn as one mirrored half in which every track is its own mirror image: a pair net in the left half and its partner at the same height in the right, pair nets with pins in both halves joined above the rows, shared tracks equally long both sides; p/n capacitances now match within 0.02%
     - psrr and psrr_mismatch rows; 99.6 dB at tt, 100.0 dB at ss_cold and 99.6 dB at ff_hot on the extraction, and 51.8, 48.9 and 55.8 dB in the worst of ten samples (clean-clone ``.ci/run`` of commit a4e3c18); psrr_mismatch listed in signoff/pending
   * - 16. One transconductor took 73,022 um2
     - high for the product
     - One well and one ring per matched group, dummies at array ends, routing over the devices: 19,963 um2 before the new fold devices, 30,208 um2 with them, 28,603 um2 with the symmetric wiring and three recorded attempts at the area, 29,509 um2 with the lag gate widened by half for common-mode loop margin
     - the area goal of signoff/benga_ota.toml, still open and listed in signoff/pending
   * - 17. Pairs drawn whole sat 20 to 44 um apart
     - medium
     - Every pair split and interleaved or mirrored about the axis; centroid distances are tabled in The drawn transconductor
     - The drawn transconductor, matching table
   * - 18. No boundary, no abstract, ports inside the cell, no wiring between cells in any bench
     - medium-high
     - prBoundary, ports on the top edge in mirrored order, a LEF checked by signoff, and estimated wire loads in benga_biquad from the floorplan sketch
     - lef check of signoff/benga_ota.toml; Floorplan of the filter
   * - 19. Signal nodes unshielded beside on, vcm and ibias
     - medium
     - vss shields beside those nets; on now couples 0.20 fF into gb
     - The drawn transconductor, coupling figures
   * - 20. Output common mode up to 56 mV off vcm with THD following it
     - medium
     - Common-mode share of 30% (2.1 times the cx diode), split into a fast part and a lag-filtered slow part, sense pairs degenerated by 337 kOhm; the fold recentred
     - cm_full and cm_full_hot_low rows; 12.0, 20.5 and -11.7 mV at tt, ss_cold and ff_hot and -19.7 mV at ff_hot with 1.14 V (clean-clone ``.ci/run`` of commit a4e3c18), cm_full listed in signoff/pending
   * - 21. Fold devices out of saturation at the full-scale peak
     - medium
     - Weak-inversion cascodes and sinks, a cascode bias that follows the adaptive current, wider adaptive copies; the stack does not fit at 85 C (Fold stack at the full-scale peak)
     - peak_saturation rows; 28.5 mV at tt and 32.5 mV at ss_cold, -36.5 mV at ff_hot and -80.5 mV at ff_hot with 1.14 V (the same run), both rows listed in signoff/pending after three tries
   * - 22. The common-mode loop was measured only at idle
     - low
     - The cmfb bench runs at idle and with 200 mV of DC input in both ranges, one filter at a time, and the row takes the worse; the degenerated sense keeps the loop gain at the peak
     - cmfb_pm row; on the extraction 52.6 deg at tt (peak) and 54.9 deg at ff_hot (idle), and 53.2 deg at ss_cold idle (clean-clone ``.ci/run`` of commit a4e3c18); the ss_cold peak reaches no operating point and is listed in signoff/pending (Transient fallback with node A near ground, Common-mode lag at the output loop's crossover)
   * - 23. Four ss_cold mismatch samples of the thd bench reached their operating point only by the transient fallback
     - low
     - Traced on the extraction: Newton, gmin and source stepping fail there, and ngspice's 10 us transient stops with node A near ground, a state that the filter leaves within 40 us. The filter nodes start at vcm (.nodeset) and the fallback runs for 100 us, so it reaches the state of a supply ramp. The cmfb bench simulates one filter at a time, with which the tt peak converges by source stepping, and takes no fallback; the ss_cold peak of the cmfb bench and some ss_cold samples of the thd and psrr benches still find no operating point by stepping (Transient fallback with node A near ground)
     - cmfb_pm, thd_mismatch and psrr_mismatch rows; signoff's note on the fallback stays for the thd and psrr benches
