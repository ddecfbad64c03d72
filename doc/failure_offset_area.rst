Output offset against the stretch limit
=======================================

The untrimmed output offset is a stretch row of 3 mV sigma over 30 mismatch samples at tt.
The first circuit gave 5.21 mV, and the 1.25 scaling alone brought it to 4.16 mV (``signoff sim signoff/benga.toml offset --corner tt``, 30 samples, on 2026-12-23).

Contributors
------------

A scratch sensitivity run on the transconductor as it now stands put one Pelgrom sigma of threshold voltage (the kit's 3.9 mV um for NMOS and 2.2 mV um for PMOS) on each device's gate in turn, and each resistor its sigma of sheet resistance, in the gm bench at tt with the outputs held at vcm.
The input-referred offset of one transconductor sums to 1.98 mV, and since all four add at the output the filter's estimate is 3.96 mV.

.. list-table::
   :header-rows: 1

   * - Devices
     - One sigma each
     - Offset of one transconductor
     - Share of the variance
   * - fold sinks MS1, MS2
     - 0.58 mV
     - 1.59 mV
     - 64%
   * - common-mode share MF1, MF2
     - 2.8 mV
     - 0.84 mV
     - 18%
   * - input pair M1, M2
     - 0.35 mV
     - 0.50 mV
     - 6%
   * - adaptive tail copies M11A to M11D
     - 0.70 mV
     - 0.39 mV
     - 4%
   * - tails MT1, MT2
     - 0.25 mV
     - 0.31 mV
     - 3%
   * - adaptive sink copies M14A, M14B
     - 0.36 mV
     - 0.28 mV
     - 2%

The sinks dominate because their current error refers to the input through 1/(2 Gm), and Gm is small against their 3.4 uA.

Attempts by area
----------------

Each attempt is a 30-sample run of the offset bench at tt, plus the thd bench at the three CI corners without mismatch.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Offset sigma
     - Outcome
   * - 1: every device on the sink bias nb (MNB, MNP, MNQ, M7A/B, MS1/2) at L = 8 um, the sinks at four times their area
     - 3.05 mV
     - rejected: the longer sinks, at the edge of saturation, carry a different share of their unit, so the idle common mode sat 56 mV above vcm at ss_cold and THD fell to -15.7 dB there
   * - 2: the common-mode share and its diodes at twice their area, M13/M14 at four times, the input pair at twice, and every mirror on ibias at L = 5.6 um so that the tails double their area
     - 3.77 mV
     - kept: THD -58.6 dB at ss_cold, -78.3 dB at tt and -66.6 dB at ff_hot, and the noise stays at 275 uVrms
   * - 3: attempts 1 and 2 together, with the load resistors re-centred at tt
     - 2.49 mV
     - rejected: the common mode still spreads by 80 mV between ss_cold and ff_hot, and THD is -38.1 dB at ss_cold, which misses the binding thd_high row

A later review found that the larger common-mode share of attempt 2 cost about 17 degrees of common-mode loop margin for almost no offset, so MF1/MF2 and MDX/MDY went back to a quarter of the unit area, and the follower sinks moved onto their own diode.
The circuit as it now stands gives 3.70 mV in the CI run, and the stretch row stays unmet there.
The sinks could reach it only with more headroom at the fold node, where they sit at the edge of saturation (see the design review), or with a common-mode loop that corrects a larger branch error.

On the redrawn cell
-------------------

With the new fold and the symmetric drawing the row gives 4.33 mV on the extraction, sigma of 30 samples with a mean of 1.63 mV (the spec group of `.ci/run` on a clean clone of commit eeac501), and 4.26 mV with a mean of -0.69 mV on the one-sided drawing of the new fold (``signoff run signoff/benga.toml --only spec`` on commit 17eaae2).
The rise from 3.70 to 4.52 mV and now 4.33 mV is mostly the spread of a sigma taken from 30 samples, about 13% at one standard error, because the schematic and the extraction draw their samples over different device lists and so never share a draw.
We ran the row with other seeds (``signoff sim signoff/benga.toml offset --seed N``) to see that spread:

=========================  ======  ==========
netlist                    seed    sigma (mV)
=========================  ======  ==========
schematic                  1       3.50
schematic                  2       2.83
schematic                  3       3.24
extraction, one-sided      1       4.26
extraction, symmetric      2       3.58
extraction, symmetric      1       4.33
extraction, final          1       3.86
=========================  ======  ==========

The last line is the clean-clone `.ci/run` of commit 4bd2c82, whose DC circuit differs from that of eeac501 only in the lag gate's width: its MIM halves were resized, and the kit draws their mismatch too, so every later draw moves. The four extracted draws still sit about 0.8 mV above the mean of the three schematic ones.
The kit draws threshold mismatch per instance scaled by its area, so splitting a device into fingers leaves its sigma as it was, and the absolute width and length terms per finger are two orders smaller.
The remaining gap was not traced.
