Benga datasheet
===============

Benga is a fully differential second-order Gm-C Butterworth low-pass filter for the ADC inputs of microcontrollers on IHP SG13G2.
It runs from 1.14 to 1.26 V and from -20 to 85 C, has 0 dB passband gain, and its cutoff is 450 kHz or, with ``range_lo`` high, 112.5 kHz.
Each of its four identical transconductors is a degenerated PMOS pair whose tail current is raised by a flipped-voltage-follower adaptive bias block only as the pair starts to lose gain.
That keeps Gm within 1% over about 490 mVpp of differential input at a quiescent tail current of 1.5 uA.

All figures and curves here are from ``signoff sim`` runs of the project's benches on the schematic netlists (no layout is drawn yet), made on 2026-12-23 with ``make plots`` for the curves.

Response
--------

.. image:: img/response.png

The typical cutoff is centred at 435 kHz, so the resistor and MIM corners leave it inside 337.5 to 562.5 kHz.
The low range adds floating MIM banks three times each node's capacitance, for a ratio of 4.

Transconductor linearity
------------------------

.. image:: img/gm.png

One benga_ota with its outputs held at vcm, swept through 1 kOhm per side.
The adaptive block holds Gm within +0.9% up to about +-245 mV, after which the tail copies can no longer keep up.

Distortion
----------

.. image:: img/spectrum.png

Whole IP, 10 kHz, 400 mVpp differential through 1 kOhm per side, 0.2 pF per output, FFT over the last two whole periods.
Without mismatch the circuit is symmetric, so only odd harmonics appear.
With mismatch the second harmonic shows, and ten fixed-seed samples at the typical corner give -58.6 dB in the worst case.
