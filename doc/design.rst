Circuit description
===================

Benga is a fully differential second-order Gm-C low-pass near Butterworth (Q about 0.78 in the high range: 0.774 to 0.800 at the crossing points of `Crossing runs <crossings.rst>`__, made on 2026-12-24 with the extracted transconductor), with 0 dB gain, for the ADC inputs of microcontrollers on IHP SG13G2 at 1.2 V.
Four identical transconductors and two integrating capacitors set the response.
A static range pin switches a capacitor bank onto each integrating node, which moves the cutoff from 450 kHz to 112.5 kHz.

Each transconductor is a PMOS pair in weak inversion with rppd degeneration between its sources, folded into NMOS cascodes.
A flipped-voltage-follower block adds current to its tails and to its fold sinks as the pair starts to lose gain, so Gm stays flat over the full-scale input while the idle currents stay low for noise (class-AB adaptive biasing).
The bias is a constant-gm reference on the same rppd as the degeneration, so Gm follows 1/R and the cutoff, which is not trimmed, varies only with the rppd and MIM corners.

We scaled Gm, both capacitors, both banks and every transconductor current by 1.25 over the first circuit to bring the noise under its limit, and this page describes the scaled circuit as the schematics hold it.
Results of the whole filter are in the README and in the `Benga datasheet <datasheet.rst>`__, and the layout of the transconductor is in `The drawn transconductor <layout.rst>`__.

Sources of the figures
----------------------

Sizes are W/L in um with the finger count in brackets, as the schematics and netlists give them.
Operating-point figures come from one ngspice .op on the schematic netlists at tt, 1.2 V and 27 C, run on 2026-12-23.
Its deck held the circuit of the ac bench, two whole filters with their inputs at vcm through 1 kOhm and 0.2 pF on each output, one filter in each range, with the spice options of signoff/benga.toml and an ``op`` in place of the ac analysis.
The same deck held one rppd of each size in the design with 0.1 V across it, and the resistances below are read from those.
The command was ``PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b op.sp``, run in a scratch folder that held the kit's .spiceinit beside the deck.
That deck was written for this page and is not kept in the repository.
Saturation margins are the drain-source voltage less the PSP model's vdss.
MIM capacitances follow from the kit's typical cap_cmim model, 1.5 fF/um2 of area and 40 aF/um of edge.
Figures from other runs name their run.

Cells
-----

============== ======================== ============================================================
cell           language and file        function
============== ======================== ============================================================
benga          SPICE, spice/benga.spice top level, the biquad with its bias, vcm and control
benga_biquad   SPICE, spice/            four transconductors, fixed MIM capacitors, two range banks
               benga_biquad.spice
benga_ota      xschem, xschem/          transconductor, degenerated PMOS pair folded into NMOS
               benga_ota.sch            cascodes, with its local bias mirrors and power-down
benga_adabias  xschem, xschem/          adaptive bias, two flipped voltage followers with shapers,
               benga_adabias.sch        copies into both tails and both fold sinks
benga_cmfb     xschem, xschem/          common-mode feedback, two differential-difference pairs
               benga_cmfb.sch           with diode loads, driving a share of the fold sinks
benga_bias     xschem, xschem/          constant-gm beta multiplier on rppd, start-up, power-down,
               benga_bias.sch           one 0.5 uA ibias per transconductor
benga_vcm      xschem, xschem/          rppd divider at 0.375 vdd with MIM decoupling
               benga_vcm.sch
benga_bank     xschem, xschem/          floating MIM bank in anti-parallel halves, two series
               benga_bank.sch           switches, two clear switches
benga_ctrl     SystemVerilog, rtl/      combinational decode of rst_n, en and range_lo,
               benga_ctrl.sv            synthesised to kit standard cells
============== ======================== ============================================================

The filter
----------

Node A carries the first integrator and node B, the output, the second.
OTA1 drives node A from the input and OTA2 from the output with its inputs crossed, which closes the feedback.
OTA4 senses node A on crossed inputs and drives node A, so it acts as a resistor of 1/Gm that damps the node.
OTA3 integrates node A onto node B.
With four equal transconductors of Gm, and C_A and C_B the total differential capacitances of the two nodes, the response is

::

    H(s) = Gm^2 / (s^2 C_A C_B + s C_B Gm + Gm^2)

    w0 = 2 pi f0 = Gm / sqrt(C_A C_B)        Q = sqrt(C_A / C_B)

The f0_high and f0_ratio rows measure the -3 dB frequency, which lies above w0 / (2 pi) while Q is above 0.707.
The DC gain is the ratio of OTA1 to OTA2, which is 1 for identical cells, and Butterworth (Q = 0.707) needs C_B = 2 C_A.
We damp node A rather than node B because OTA3's noise refers to the input through 1 + s C_A / Gm, while OTA1, OTA2 and OTA4 refer with a weight of one.
Damping node B instead would raise the integrated input noise of the same cells by about a third.

Gm is the current of each output per volt of differential input, as the gm bench measures it, and is 7.05 uS at tt (README, opening section).
C_A and C_B are the MIM between the two sides of each node plus the transconductors' input and output capacitance, the wiring and, at node B, the 0.2 pF load of each output, which counts half between the sides.
The geometric mean of the two totals is about 2.6 pF (README).
Each fixed capacitor is two anti-parallel MIM halves, so that both sides of a node see the same plate parasitics.

=================== ================ ================= ===============================
capacitor           MIM half         one half (pF)     between the sides (pF)
=================== ================ ================= ===============================
C_A, XCA1 and XCA2  23.38 by 23.38   0.824             1.65
C_B, XCB1 and XCB2  32.88 by 32.88   1.627             3.25
bank A, XBA         44.16 by 44.16   2.932             5.86
bank B, XBB         60.15 by 60.15   5.437             10.87
=================== ================ ================= ===============================

Each bank is three times its node's total high-range capacitance, so both totals grow by four in the low range, f0 falls by four and Q does not change.
The bank MIM is 3.56 times the node's MIM at node A and 3.34 times at node B, because the node's total also holds its parasitic capacitance.
The symmetric drawing of benga_ota added about 0.3 pF a side at node A in wiring (three outputs, two inputs and three sense ports of the cells on it), which took f0 at tt from 432 to 406 kHz and the range ratio to 3.81, so the fixed MIM halves were cut from 24.93 and 33.99 um to 23.38 and 32.88 um and the banks kept.
That gives 434.0, 365.7 and 518.8 kHz at tt, ss_cold and ff_hot with ratios of 4.00, 4.04 and 3.96 (``signoff sim signoff/benga.toml ac`` on the working tree of that change).
The ac bench gives a range ratio of 4.030 on the schematic and 3.971 with the drawn transconductor at tt (README).
Its Q, the gain relative to DC where the phase has turned by 90 degrees, lies between 0.742 and 0.759 at the crossing points of `Crossing runs <crossings.rst>`__ on the schematic.
That is a little above 0.707, and in the formula above it corresponds to C_B between 1.74 and 1.82 times C_A rather than 2.

The bias current goes as UT/R, so the pair's gm goes as 1/R, and the degeneration is the same rppd, so Gm goes as 1/R and f0 as 1/(R C).
The kit's corners move the rppd sheet resistance and the MIM area capacitance by 10% each, which moves R C from 0.81 to 1.21 of typical.
We therefore centre the typical cutoff near 435 kHz rather than 450 kHz.
The CI run on the schematic, before the transconductor was drawn, gives 435.7 kHz at tt, 365.1 kHz at ss_cold and 522.6 kHz at ff_hot (`Design review <design_review.rst>`__).
With the drawn transconductor the signoff run gives 427.2, 358.7 and 510.9 kHz (README), all inside the 337.5 to 562.5 kHz window.

benga and benga_biquad
----------------------

benga, the top level, holds benga_ctrl, which turns rst_n, en and range_lo into on, on_n, bank and clear, benga_bias with one ibias per transconductor, benga_vcm, and benga_biquad.
It ties each node's sense ports to the node.
benga_biquad brings the sense ports out separately only so that the cmfb bench can open each common-mode loop between the node and the sense gates, where the loop runs one way (`Common-mode loop probe between two one-ports <failure_loop_probe.rst>`__).
benga_biquad holds the four transconductors, the fixed capacitors and the banks of the table above, and each transconductor has its own ibias leg in benga_bias.
It also holds the estimated loads of the wiring between the cells, taken from a floorplan sketch and kept until the whole filter is drawn (`Floorplan and wire loads <floorplan.rst>`__).

benga_ota
---------

benga_ota turns the differential input into a differential output current of Gm times the input, with a common mode set by its own loop to vcm.
Its schematic carries the operating point at tt beside the devices, and the run above agrees with it to the digits shown there.

Local bias
~~~~~~~~~~

MPB (5.6/5.6) takes the 0.5 uA ibias as a diode at 0.434 V of source-gate voltage.
The unit mirrors MPN, MPC, MP7, MHA, MHB and the cmfb tails are 7/5.6, 1.25 times MPB's width, and carry 0.62 to 0.63 uA at tt.
Every mirror on ibias is 5.6 um long so that the tails match, which was one of the offset measures (`Output offset against the stretch limit <failure_offset_area.rst>`__).
MPN feeds the diode MNB (1.875/4) on one unit resistor RNB (84.2 kOhm, 53 mV), which sets nb at 0.343 V.
Every NMOS on nb sits on a resistor with the same drop, so the sinks copy the unit by their width and resistor ratio.

Input pair and tails
~~~~~~~~~~~~~~~~~~~~

M1 and M2 (28/1.4, four fingers) run in weak inversion at a gm/Id of 23.4 and 2.11 uA each.
Their bulks are tied to their sources s1 and s2, which removes the body effect, and their gate area is set for matching.
RD1 and RD2 (0.625 by 29.4, four segments each) join the two sources and are 49.2 kOhm each.
Gm is about 1/(2 RD + 2/gm1), which gives 7.2 uS with the op's gm1 of 49.4 uS, against 7.05 uS measured.
Because the tails are split, no current flows in RD at idle (s1, s2 and the midpoint sm all sit at 0.806 V), so the degeneration costs no headroom.
The tails MT1 and MT2 (14/5.6, two fingers) are two units, 1.24 uA each, in moderate inversion (gm/Id 14.8) and without degeneration, because of the headroom at ss_cold described below.
At idle the adaptive block adds 0.87 uA to each tail, which gives the 2.11 uA in each pair device.

Fold and output
~~~~~~~~~~~~~~~

The fold was changed for headroom at the full-scale peak, and the sizes below this paragraph describe the circuit before that change (`Fold stack at the full-scale peak <failure_fold_stack.rst>`__).
The schematics now hold these changes:

- MK1/MK2 are 40/1 (eight fingers) and MS1/MS2 are 15/4 (four fingers) on RS1/RS2 of 2.52 um, both in weak inversion, with the nb devices MNB, MNP and MNQ at 3.75/4.
- The ncas resistor RNC has 20 segments of 23.75 um, which puts d1/d2 at 0.22 V at tt.
- MCA/MCB (0.25/10) copy 1/25 of the adaptive current into the ncas diode, so the cascode gates rise with the adaptive current at the peak.
- The common-mode share is 2.1 times the cx diode, about 30% of the fold sinks. MF1/MF2 (1.875/2 on two unit resistors) are the fast part, and MFS1/MFS2 (6/2 on RFS1/RFS2 of 1 um) see cx through the lag RLAG (two units) and the gate MCL (68/17, four fingers).
- The sense pairs of benga_cmfb have split tails (CT1A to CT2B, half a unit each) with RC1/RC2 (four unit resistors) between their sources, and MDX/MDY are 3.75/2.
- M13 and M14A/M14B are 30/8 on 2.5 um resistors, and the loads' RL1/RL2 are 1.25 um wide in twelve segments, with RPL of three units, for about 0.16 V of load degeneration.

The fold sinks MS1 and MS2 (11.25/4, six fingers) are six units on RS1 and RS2 (3.75 wide, 15.9 kOhm), which drop 54 mV for noise, and carry 3.39 uA.
A larger drop would take room from the fold node (`Output common mode below vcm and cascodes out of room <failure_output_common_mode.rst>`__).
The fold node d1 sits at 0.198 V, set by ncas at 0.451 V.
MPC feeds the diode MNC (1.25/1) on RNC, three unit resistors in series (253 kOhm, 0.158 V), so the sinks keep about 0.14 V across the transistor at 27 C.
That voltage is PTAT like the rest of the bias, which leaves the cascodes room at 85 C and 1.14 V.
The sinks then sit at the edge of saturation, 144 mV against a vdss of 135 mV.
They also lead the offset, because their current error refers to the input through 1/(2 Gm), and Gm is small against their 3.39 uA.
The NMOS cascodes MK1 and MK2 (10/1, two fingers) keep 137 mV of margin with the outputs at vcm.
The loads ML1 and ML2 (25/5.6, four fingers) are long for low noise and sit on RL1 and RL2 (1.22 wide, 44.5 kOhm), which drop 0.114 V and cut the load noise by a third.
They copy the replica MPL (6.2/5.6) on RPL (168.7 kOhm), fed by the unit sink MNP, so the loads track their replica at every corner.
The load resistor width was trimmed until the idle common mode sat within 2 mV of vcm at tt (`Degenerated loads that shifted the output common mode <failure_load_replica.rst>`__).
The PMOS cascodes MQ1 and MQ2 (20/1, four fingers) sit on pcas at 0.338 V.
The unit sink MNQ feeds the diode MPQ (0.625/10) on RPQ, which lowers pcas by 53 mV to give the degenerated loads their room.
MPQ stays 0.625 um wide because it sets the cascode bias.

The output branch carries 2.55 uA and is class A, since the adaptive block adds the same current to the sinks as to the tails.
It is sized for the full-scale peak at ss_cold, where the bias delivers about 0.77 of its typical current but the full-scale signal current (Gm times 0.2 V, 1.41 uA at tt) drops only to about 0.92 of its typical value.
At idle the sinks take 3.39 uA, the common-mode share 0.40 uA and the adaptive copy 0.86 uA from d1, which is the 2.11 uA of the pair plus the 2.55 uA of the cascode.

The common-mode share MF1 and MF2 (0.94/2) has the unit W/L at a quarter of the unit area on twice the unit resistor (RF1, RF2, 168.7 kOhm) and carries 0.40 uA.
The quarter area keeps the pole at cx well above node A's loop crossing (`Slow common-mode feedback node <failure_cx_pole.rst>`__).

Power-down
~~~~~~~~~~

With on low, MPD (1/0.13) pulls ibias to vdd, which cuts off every PMOS mirror of the cell, and MPU1 and MPU2 (1/1) pull the outputs to vdd, so no node floats (`Outputs floating in power-down <failure_powerdown_outputs.rst>`__).
MPU1 and MPU2 are 1 um long for low leakage, and all three switches are 1 um wide for the Metal2 area rule of the layout.

=========== ================ ============ ========= ===============
device      size             current (uA) Vds (V)   margin (mV)
=========== ================ ============ ========= ===============
MT1, MT2    14/5.6 (2)       1.24         0.394     252
M1, M2      28/1.4 (4)       2.11         0.607     494
MS1, MS2    11.25/4 (6)      3.39         0.144     9
MF1, MF2    0.94/2           0.40         0.130     1
MK1, MK2    10/1 (2)         2.55         0.252     137
MQ1, MQ2    20/1 (4)         2.55         0.328     211
ML1, ML2    25/5.6 (4)       2.55         0.309     161
=========== ================ ============ ========= ===============

benga_adabias
-------------

benga_adabias is the class-AB part of the transconductor, which adds tail current as the differential input grows and the same current to the fold sinks.
Each input drives a flipped voltage follower, where M8A (5/1, bulk to source) follows inp at its source xa, 0.823 V at idle, and M10A (5/4) is its current source.
The gate of M10A is the port fa, which benga_ota ties to ga, so that the adabias bench can open the loop there.
The follower's drain ka sits on the diode MDA (3/1), fed one unit by MHA, so ga sits one PMOS source-gate voltage (0.389 V) above ka.
M8A then keeps 0.466 V across it and 349 mV of margin at tt.
Without this level shift its source-drain voltage was vin + Vsg8 + Vsg10 - vdd and it sat in triode at tt and ff_hot (`Adaptive-bias followers in triode <failure_follower_triode.rst>`__).
MDA's width balances the follower's room at fast, hot, high supply against the sink's room at slow and cold, and 3 um keeps both (follower_saturation 348.7 mV at tt, 566.6 at ss_cold and 92.6 at ff_hot on the schematic, from the design review).
M7A (3.45/4) sinks two units, 1.35 uA at tt, one for the follower (0.73 uA) and one for the level shift (0.62 uA).
It mirrors the undegenerated diode MN7 (1.875/4), which MP7 feeds with one unit, so that M7A stays saturated at ss_cold with the input at its peak, and it keeps 218 mV at tt.

The shaper M9A (1.25/2) is cross-coupled, with its gate on inn and its source on xa through R9A (0.625 by 150, 61.3 kOhm).
As inp rises above inn it draws current from xa, which M10A must supply, and R9A turns the exponential of the weak-inversion device into a soft rectifier.
At idle it conducts 0.10 uA, so M10A carries 0.83 uA.
The tail copies M11A to M11D (2.5/4, half of M10) take half of each M10 current into each tail, so both tails get the same 0.87 uA at idle.
M12A and M12B make the same sum into the diode M13 (7.5/16 on R13, 41.8 kOhm), and M14A and M14B copy it into the fold nodes d1 and d2 (0.86 uA at idle).
M13 and M14 are sixteen times the unit area for matching, and their resistors drop only 36 mV, so that M14A and M14B stay saturated at the peak adaptive current (`Adaptive sink copy out of saturation <failure_adaptive_sink_copy.rst>`__).
With on low, MG1 and MG2 pull ga and gb to vdd, which turns off M10 and every copy, and MS9A and MS9B open the shaper branches (`Power-down current through the adaptive block <failure_powerdown_current.rst>`__).

At tt one benga_ota holds Gm within 1% over 367.6 mVpp of differential input on the schematic, and its weakest follower loop keeps 80.5 degrees of phase margin at inputs up to 200 mV (design review).

=========== ================ ============ ========= ===============
device      size             current (uA) Vds (V)   margin (mV)
=========== ================ ============ ========= ===============
M10A, M10B  5/4              0.83         0.377     226
M8A, M8B    5/1              0.73         0.466     349
M9A, M9B    1.25/2           0.10         0.816     699
M7A, M7B    3.45/4           1.35         0.357     218
M11A to D   2.5/4            0.43         0.394     242
M14A, M14B  7.5/16           0.86         0.162     16
=========== ================ ============ ========= ===============

benga_cmfb
----------

benga_cmfb holds the output common mode of its transconductor at vcm with two differential-difference pairs, each on a unit tail (MT1, MT2, 0.62 uA).
MC1 and MC3 (5/1) sense senp and senn and MC2 and MC4 (5/1) take vcm, all in weak inversion (gm/Id 25.9) for loop gain.
A try in strong inversion widened the sense range but lowered the loop gain and was not kept (`DC gain compression at hot, low supply <failure_fold_headroom.rst>`__).
The sense drains go to the diode MDY and the reference drains to the diode MDX, each the unit W/L at a quarter of the unit area (0.94/2) on a unit resistor.
MDX sets cx at 0.362 V and drives the share MF1 and MF2 in the fold sinks.
When the output common mode rises, the reference side carries more current, the share sinks more, the cascodes carry more and the outputs fall, so the loop is negative (`Common-mode feedback with the wrong sign <failure_cmfb_sign.rst>`__).

The loop is proportional, so each transconductor acts as a common-mode conductance.
Three cells share node A, and if each loop integrated, the few millivolts between their references would set them against each other and move their currents far from design.
A proportional loop only shifts each cell's current by its conductance times those millivolts.
With three cells on it, node A's loop gain is about three times node B's at a similar capacitance, so the cell's loop is set for node A, and node B's slower loop is enough because it corrects only mismatch.
The weakest of the four loops keeps 71.0 degrees at tt, 72.6 at ss_cold and 70.5 at ff_hot on the schematic (design review), and 61.2 degrees at tt with the drawn cell (README).

benga_bias
----------

benga_bias is a beta multiplier in weak inversion that sets a current of n UT ln 8 / R1 on the same rppd as the degeneration, and mirrors it to one ibias per transconductor.
MP1 (10/2, two fingers) and MP2, eight such devices in parallel, carry the same current through the NMOS mirror MN1 and MN2, and R1 (1 by 60.8, eight segments, 127.3 kOhm) takes their source-gate difference.
R1 drops 63.8 mV at tt, so the current is 0.501 uA and the slope factor n is about 1.19.
MN1, MN2 and the output mirrors are three 1.5/10 devices in series, 45 um2 for 0.5% matching, and the cascodes MC1, MC2 and MCO1 to MCO4 (4/4) are 4 um long for output resistance.
MC2 holds the drain of MN2 at the drain of MN1.
MP3 feeds the narrow diode stack MBA and MBB (0.5/10, two in series), which sets vcn at 0.547 V for the cascodes.
The headers MH1 to MH3 (2/0.5) give each leg the same drop and cut the core off in power-down.
Each output has its own mirror, cascode and switch MW (0.5/0.13, minimum length for the highest threshold when off), and sinks 0.50 uA from its transconductor's MPB.

The multiplier also has a stable state at zero current.
While on_n is low, MPE enables a weak pull-up of six 0.15/10 PMOS in series, gated by vcn, onto node x, and x drives the kick MS1 (0.15/0.13) with the long tail MS2 (0.15/4), which pulls vgp down.
MSD (1/5) senses vgn and takes x low once the core runs, and in the run above x is at 0.8 mV, the kick is off and the pull-up carries 13 nA.
With on low, MPD holds vgp at vdd and MD1 to MD3 (0.3/0.13) take vgn, vcn and x to vss.
The core draws 1.52 uA at tt, and the filter settles within 13.3 us of a supply ramp or enable at tt (startup row, README).

benga_vcm
---------

benga_vcm makes the common-mode reference at 0.375 vdd for the transconductors and the vcm pin.
It is a divider of eight rppd units (0.5 by 97, 99.0 kOhm each), tapped three units from vss, so vcm is 0.4495 V at 1.2 V and the divider draws 1.51 uA.
The header MT (8/0.5, two fingers) is about 0.9 kOhm at ss, 0.1% of the divider, and drops 1.4 mV at tt.
C1, a 36.5 um square MIM of 2.0 pF with its bottom plate on vss, decouples vcm against the gate loads, and with the divider's source resistance of 186 kOhm it gives a time constant of 0.37 us.
With on_n high, MD (0.5/0.13) pulls vcm to vss.

benga_bank
----------

benga_bank is the low-range capacitor of one node, a floating MIM in two anti-parallel halves whose size is the cell's w and l parameters.
The series switches MSP and MSN (12.5/0.18, two fingers) connect the halves to the node when bank is high.
They were widened with the 1.25 scaling so that the switch zero stays put, and L = 0.18 um gives the on-resistance for the least gate area.
In the low range at tt, with the node at vcm, each switch has 0.75 V of gate drive and 158 Ohm, and with bank B that puts the switch zero near 46 MHz, far above the 112.5 kHz cutoff.
Out of circuit, the clear switches MCL1 and MCL2 (0.5/0.13) hold both plates at vss, so the bank holds no charge and no plate floats (`Bank plates without a DC path <failure_bank_plates_float.rst>`__).
The cell carries 5 fF of estimated wiring on each plate and each port.

benga_ctrl
----------

benga_ctrl decodes the three digital inputs, where ``on`` is the AND of rst_n and en, ``bank`` is the AND of on and range_lo, and on_n and clear are their complements, so power-down also opens the bank switches and clears the plates.
rst_n stays an AND term rather than a multiplexer select, so that a 4-state simulation keeps the power-down state with x on en or range_lo.
Yosys maps it to four kit cells (two NAND2, an inverter and an AND2), whose netlist ``make`` writes into build/ctrl for benga.spice.

Currents
--------

The whole filter draws 75.0 uA at tt with no signal, 90.0 uW at 1.2 V, and the power row, taken at full scale, is 92.3 uW on the schematic (README).

============================================= ====================
branch                                        current at tt (uA)
============================================= ====================
one benga_ota, its ibias included             18.0
of which ibias into MPB                       0.50
of which local bias mirrors                   2.54
of which loads ML1 and ML2                    5.10
of which tails MT1 and MT2                    2.47
of which benga_adabias                        6.15
of which benga_cmfb tails                     1.24
four benga_ota                                72.0
benga_bias core                               1.52
benga_vcm divider                             1.51
============================================= ====================

The adaptive block is the largest share at idle.
Its feedback sources M10A and M10B carry 0.83 uA each, and its copies pass 0.87 uA into each tail and 0.88 uA into M13.

Headroom at ss_cold
-------------------

The worst corner for the input stage is ss_cold, with slow transistors, worst-case passives, 1.14 V and -20 C, where vcm is 0.4275 V.
With the source 25 mV above vcm and 100 mV of signal on each side, OTA1's gate reaches 0.4275 + 0.025 + 0.100 V, about 0.55 V.
The pair then needs up to 0.43 V of source-gate voltage, and the tail is left with 0.155 V, as the schematic notes beside the tails.
That is why the tails are two units in moderate inversion with no degeneration, where at tt they keep 0.394 V against a vdss of 0.142 V.
The followers keep 566.6 mV of margin at ss_cold on the schematic (design review), and the level-shift sink M7A stays saturated at the input peak because it sits on its own undegenerated diode.
With mismatch, at slow transistors, best-case passives, 1.14 V and -20 C with the source 25 mV high, one of ten samples keeps 299.7 mVpp of flat Gm on the schematic and 291.9 mVpp extracted, and that case stays open after three tries (`Flat Gm range with mismatch at slow, cold supply <failure_slow_cold_range.rst>`__).
The class-A output branch is sized to keep current at the ss_cold peak, and THD there is -58.8 dB on the schematic (design review) and -59.0 dB with the drawn transconductor (README).

The output side is tightest at hot, low supply instead, where the output swings down to about 0.33 V and the NMOS saturation voltages grow.
A DC full-scale input there compresses the DC gain by up to 0.97% against a 0.5% aim, which left that case open with the old fold (`DC gain compression at hot, low supply <failure_fold_headroom.rst>`__); with the new fold it is 0.33% on the extraction (Crossing runs, point ff_bcs_hot_low).
