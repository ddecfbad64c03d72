Benga datasheet
===============

Benga is an anti-alias filter for the ADC inputs of microcontrollers on IHP SG13G2 at 1.2 V.
It is a fully differential second-order Gm-C low-pass near Butterworth (Q about 0.78 in the high range: 0.774 to 0.800 at the crossing points of `Crossing runs <crossings.rst>`__, made on 2026-12-24 with the extracted transconductor), with 0 dB gain.
A static pin selects a cutoff of 450 kHz or 112.5 kHz, so that the ADC can run at either of two sample rates.

Each of its four identical transconductors is a PMOS pair in weak inversion with rppd degeneration between its sources, folded into NMOS cascodes.
A flipped-voltage-follower block raises the tail current only as the pair starts to lose gain (class-AB adaptive biasing).
Gm therefore stays within 1% over 368 mVpp of differential input at tt while the idle current stays low.
The whole IP draws 92 uW at full scale at tt.

::

    inp/inn ─► OTA1 ─┬─ node A ──► OTA3 ──► node B ─┬─► outp/outn
                     │  C_A + bank A   C_B + bank B  │
                     ├◄─ OTA4 (damping, A to A)      │
                     └◄─ OTA2 (feedback) ◄───────────┘
    benga_bias ─► one ibias per OTA     benga_vcm ─► vcm pin and every OTA
    benga_ctrl (rst_n, en, range_lo) ─► bias and vcm enable, bank select, bank clear

The circuit of each cell, with its sizes and operating point, is described in `Circuit description <design.rst>`__.

Sources of the figures
----------------------

Every figure of a row below comes from the ``.ci/run`` on a clean clone of commit 8767d0e on 2026-12-23, which ended SIGNOFF PASS for both configurations in 10.6 minutes.
A second ``.ci/run`` on a clean clone of 70f7c64, after a refactor of the model bench, printed the same figures for every row in 9.5 minutes.
The circuit has since changed: a new fold for headroom at the peak, the transconductor redrawn as one mirrored half, and MIM halves resized for its wiring. Those tables are not yet redone from a run of the present circuit, whose figures are in the Results of the README (the clean-clone ``.ci/run`` of commit a4e3c18, which ended SIGNOFF OPEN with only the items of signoff/pending failing).
In that run the four transconductors are the capacitance extraction of the drawn benga_ota, and benga_bias, benga_vcm and benga_bank are simulated from their schematics with estimated wire loads.
signoff labels such rows "met on the schematic", because those three cells have no layout.
The control logic is the Yosys netlist of kit standard cells in every analog bench.
A figure marked model comes from the Verilog-A model of benga_ota, characterised from the extraction at the same corner.

The curves come from ``make plots``, run in the working tree on 2026-12-23 on the signed-off design, before the new fold and the symmetric drawing, except the THD curve, which comes from ``make sweeps`` on the model of that design. They are not yet redrawn for the present circuit.

Ports
-----

========== ========= ===========================================================================
port       direction function
========== ========= ===========================================================================
vdd, vss   supply    1.14 to 1.26 V
inp, inn   input     differential signal about vcm, 400 mVpp differential full scale
outp, outn output    filtered signal about vcm
vcm        output    0.375 vdd reference for the signal source, gate loads only
en         input     1 enables the filter, 0 powers it down with the outputs at vdd
range_lo   input     1 selects 112.5 kHz, 0 selects 450 kHz, static
rst_n      input     0 powers the filter down whatever en and range_lo are
========== ========= ===========================================================================

The digital inputs are CMOS levels of the vdd domain.

Operating conditions
--------------------

======================================== ================================================
condition                                range
======================================== ================================================
supply                                   1.14 to 1.26 V
temperature                              -20 to 85 C
input common mode                        vcm within +-25 mV
differential input                       up to 400 mVpp for the THD limit
source impedance                         1 kOhm per side, as in every bench
output load                              high-impedance input of at most 0.2 pF per side
======================================== ================================================

The CI corners are tt (1.2 V, 27 C, typical passives), ss_cold (ss, 1.14 V, -20 C, worst-case rppd and MIM) and ff_hot (ff, 1.26 V, 85 C, best-case rppd and MIM).
Runs at the crossings between them are recorded in `Crossing runs <crossings.rst>`__, now on the extraction of the drawn benga_ota.

Results
-------

=================================================== ================ ======== ======== ======== ==========
row                                                 limit            tt       ss_cold  ff_hot   source
=================================================== ================ ======== ======== ======== ==========
f0_high, -3 dB cutoff in the high range (kHz)       337.5 to 562.5   427.2    358.7    510.9    extracted
f0_ratio, ratio of the -3 dB cutoffs                3.6 to 4.4       3.971    3.988    3.951    extracted
thd_high, 10 kHz, 400 mVpp (dB)                     at most -40      -77.4    -59.0    -66.7    extracted
gm_linear, one benga_ota (mVpp)                     at least 300     367.9                      extracted
noise, input-referred, 1 kHz to 1 MHz (uVrms)       at most 300      279.3                      extracted
power at full scale (uW)                            at most 400      92.2                       extracted
cmfb_pm, weakest common-mode loop (deg)             at least 45      61.2     62.1     61.6     extracted
adabias_pm, weakest follower loop (deg)             at least 45      80.6     81.3     79.9     extracted
startup, supply ramp or enable (us)                 at most 50       13.7     14.8     14.7     extracted
function_tt and function, rejection at 4 f0 (dB)    at least 18      25.5     28.6     22.2     extracted
thd_high_typ, stretch (dB)                          at most -50      -77.4                      extracted
offset, stretch, sigma of 30 samples (mV)           at most 3        **4.52**                   extracted
model_f0, model against transistors (%)             -3 to 3          -0.07    -0.03    -0.17    model
model_f0_high, the model's own cutoff (kHz)         337.5 to 562.5   426.9    358.6    510.1    model
ctrl_bench, failed checks                           0                0                          logic
ctrl_slack, worst slack at slow and fast (ns)       at least 0       0.261                      logic
ctrl_routed, routing and DRC violations             0                0                          logic
thd_mismatch, worst of 10 samples (dB)              at most -40      -61.9    -48.5    -61.6    extracted
gm_linear_corners (mVpp)                            at least 300     367.9    330.0    391.2    extracted
gm_linear_mismatch, worst of 10 samples (mVpp)      at least 300     333.4                      extracted
follower_saturation, M8A/B margin at idle (mV)      at least 25      348.1    566.1    91.8     extracted
=================================================== ================ ======== ======== ======== ==========

Rows that the specification names at the typical corner only have one figure.
The last four rows and model_f0_high are project rows.
The offset stretch row is missed and gates nothing; it stays open after three recorded attempts.
The same run printed these figures beside the rows, with no limit of their own:

=================================================== ======== ======== ========
figure                                              tt       ss_cold  ff_hot
=================================================== ======== ======== ========
cutoff in the low range (kHz)                       107.6    89.9     129.3
Q in the high range                                 0.775    0.771    0.777
passband gain, high range (dB)                      -0.04    -0.03    -0.09
idle supply power (uW)                              89.9     63.7     126.0
supply current with en low (uA)                     0.08     0.05     0.95
output level with en low (V)                        1.20     1.14     1.26
output common mode minus vcm, idle (mV)             0.4      8.7      -22.2
output common mode minus vcm, full scale (mV)       1.0      24.3     -34.2
Gm of one benga_ota (uS)                            7.06     6.47     7.68
=================================================== ======== ======== ========

Response
--------

.. image:: img/response.png

We centred the typical cutoff near 435 kHz on the schematic, so that the rppd and MIM corners, which move R C from 0.81 to 1.21 of typical, leave it inside the limits.
The wiring of the drawn transconductor lowers it by 2%, to 427.2 kHz.
The low range adds floating MIM banks of three times each node's capacitance, which gives a ratio within 1.3% of 4.
Q is 0.77 to 0.78 rather than 0.707.
The model bench shows that about 0.02 of it comes from the transconductors' excess phase, and the rest follows from the node capacitances, whose ratio with the transconductors' own capacitance is about 1.8 rather than 2 (`Circuit description <design.rst>`__).

Transconductor linearity
------------------------

.. image:: img/gm.png

One benga_ota with its outputs held at vcm, swept through 1 kOhm per side.
Gm rises by about 0.5% near +-100 mV, where the adaptive current arrives, and falls by 1% at about +-184 mV at tt.

Distortion
----------

.. image:: img/thd_amplitude.png

At 400 mVpp and 10 kHz the transistor filter gives -77.4 dB at tt, -59.0 dB at ss_cold and -66.7 dB at ff_hot.
Without mismatch only odd harmonics appear, and with mismatch the second harmonic shows.
Ten fixed-seed mismatch samples give a worst of -48.5 dB at ss_cold.

The curve above runs the filter with its transconductors replaced by the Verilog-A model (``make sweeps``, 2026-12-23, 2 minutes).
The model holds each transconductor's Gm compression against its differential input, but not the output branch's.
It therefore reads lower than the transistors at full scale, -81.9, -75.7 and -83.2 dB against -77.4, -59.0 and -66.7 dB, most at ss_cold, where the class-A output branch sets the distortion.
The model's records mark where the input stage alone runs out: above -40 dB at 700 mVpp and more at ss_cold, and at 800 mVpp in the low range at tt.
Every point, with THD against frequency from 1 to 200 kHz, is in `Distortion sweeps on the model <sweeps.rst>`__.

Noise
-----

.. image:: img/noise.png

The input-referred noise is the output density divided by the gain at each frequency, integrated from 1 kHz to 1 MHz, and is 279.3 uVrms at tt.
The band above the cutoff carries most of the integral, because OTA3's noise refers to the input through 1 + s C_A / Gm.

Power-down and start-up
-----------------------

.. image:: img/startup.png

With en low the IP draws 2.52 uA at ff_hot with 1.14 V and 0.42 to 0.48 uA at the cold points (off_ua of the startup bench in `Crossing runs <crossings.rst>`__, made on 2026-12-24 with the extracted transconductor; the ff_hot point is ff_bcs_hot_low).
The bias and vcm cells are off, every mirror of the transconductors is cut off, and small PMOS switches hold the outputs and node A at vdd, so no node floats.
After a supply ramp with en high, or after en rises, the bias and the output common mode settle within 2 mV in 44.8 us at ss_cold and 48.6 us at ss with 1.26 V and -20 C, counted from the start of a 10 us supply ramp or from the en edge (startup row, extracted transconductor; 44.8 us in the clean-clone ``.ci/run`` of commit a4e3c18, 48.6 us at point ss_wcs_cold_high of `Crossing runs <crossings.rst>`__, made on 2026-12-24).
The curve shows the ramp to 10 us and en low from 60 to 80 us at tt.

The bank switches move the cutoff only while the filter is on. With en low, benga_ctrl clears both banks.

Control logic
-------------

benga_ctrl is combinational:

====== ==== ======== ==== ===== ===== ======
rst_n  en   range_lo on   on_n  bank  clear
====== ==== ======== ==== ===== ===== ======
0      x    x        0    1     0     1
1      0    x        0    1     0     1
1      1    0        1    0     0     1
1      1    1        1    0     1     0
====== ==== ======== ==== ===== ===== ======

Its self-checking Icarus bench (tb/benga_ctrl_tb.sv, ``python3 -m benga.ctrl``) drives every input state and every order of changes of the three inputs, then holds rst_n low while en and range_lo take 0, 1, x and z.
It runs 448 checks on the RTL and 448 on the Yosys netlist with the kit's Verilog cell models, and fails on any unknown, floating or wrong output. Both gave 0 failures in the CI run.

The stock OpenROAD flow (``make flow``) places and routes it in 11 standard cells on a 140 by 140 um die, which the platform's power ring sets.
The constraints give 4 ns from any input to any output, with a 5% derate.

=================== ================= ================
corner              setup slack (ns)  hold slack (ns)
=================== ================= ================
slow, 1.08 V, 125 C 3.108             0.599
fast, 1.32 V, -40 C 3.607             0.261
=================== ================= ================

The router left no DRC violation, and the flow reports no antenna, slew or capacitance violation.

Verilog-A model
---------------

model/benga_ota.va describes one transconductor for OpenVAF:

::

    vl = vd / (1 + |vd / knee|^sharpness)^(1 / sharpness)
    id = gm (vl + cubic vl^3 + quintic vl^5 + beyond (vd - vl)), through a lag of tau
    each output also carries icm - gcm (v(sense common mode) - v(vcm)),
    gout between the outputs and cin, cout from each pin to ground

The model bench fits these at each corner from the extracted benga_ota, with the compression fitted over +-0.6 V, and then simulates the filter with the model and with transistors.
The CI run gave:

============================= ======== ======== ========
parameter                     tt       ss_cold  ff_hot
============================= ======== ======== ========
gm (uS)                       7.057    6.468    7.680
knee (mV)                     392      313      476
sharpness                     28.4     19.5     56.7
beyond                        0.00     0.18     0.00
tau (ns)                      4.25     4.38     4.34
gout (nS)                     31.1     21.5     48.7
gcm (uS)                      4.08     3.64     4.50
cin, each input (fF)          140      136      146
cout, each output (fF)        118      117      120
worst fit error (% of peak)   0.25     0.44     0.08
============================= ======== ======== ========

In a development run at tt without tau, the model filter's Q was 2% low and its cutoff 1.5% low, so the lag is part of the model.
The model leaves out the output branch's compression and power-down.

Layout
------

.. image:: img/layout.png

benga_ota is drawn by a Magic script from the kit's device generators as one half and its mirror, 106.58 by 276.87 um (29509 um2, over the 20000 um2 goal) with the lag gate widened, and 106.58 by 268.37 um with 5434 fF of extracted capacitance in all before that (`signoff run signoff/benga_ota.toml` on commit 7845bcf).
Its DRC in the kit's KLayout deck is clean, its LVS matches, its LEF passes signoff's check, and each p/n pair of nets has its partner's extracted capacitance within 0.02%.
The rows, the matched groups with their centroid distances and the pairs' capacitances are in `The drawn transconductor <layout.rst>`__.
The filter results on this page were simulated with the previous drawing (73022 um2).

Application notes
-----------------

- **Output load.** The outputs are the second integrator's nodes, with about 3.5 pF of MIM between them. Every figure here includes a load of 0.2 pF per side. A larger load adds to node B and lowers the cutoff, and a resistive load adds damping and loss.
- **Driving an ADC.** A switched-capacitor ADC input must not sit on the outputs directly, because its charge kicks would land on the integrator. Put a buffer between them, and sample after the filter has settled.
- **Input common mode.** Feed the signal about the vcm pin, within +-25 mV. vcm is 0.375 vdd, high impedance, and must see gate loads only.
- **Range pin.** range_lo is static. Every bench holds it through its run, and none measures the settling after a change.
- **Reset and enable.** rst_n low or en low powers the IP down. Allow 50 us after both are high again, the limit of the startup row.

Open items
----------

For the signed-off design, signoff/pending held three items, each still missed after three recorded attempts (the present list is in the README's Open items):

- The offset stretch row, 4.52 mV sigma with the extracted transconductors (3.70 mV on the schematic) against 3 mV.
- DC gain compression at hot, low supply, 0.96% extracted at ff_hot with 1.14 V against our own 0.5% aim (`DC gain compression at hot, low supply <failure_fold_headroom.rst>`__).
- The flat Gm range with mismatch at slow, cold supply with the source 25 mV high, 291.9 mVpp extracted in one of ten samples (`Flat Gm range with mismatch at slow, cold supply <failure_slow_cold_range.rst>`__).
