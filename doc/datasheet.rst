Benga datasheet
===============

Benga is a fully differential second-order Gm-C Butterworth low-pass filter for the ADC inputs of microcontrollers on IHP SG13G2.
It runs from 1.14 to 1.26 V and from -20 to 85 C, has 0 dB passband gain, and its cutoff is 450 kHz or, with ``range_lo`` high, 112.5 kHz.
Each of its four identical transconductors is a degenerated PMOS pair whose tail current is raised by a flipped-voltage-follower adaptive bias block only as the pair starts to lose gain.
That keeps Gm within 1% over 385 mVpp of differential input at a quiescent tail current of 1.5 uA.

The figures here come from the signoff run that ``.ci/run`` made on a clean clone on 2026-12-23, and the curves from ``make plots`` (``signoff sim`` at tt) on the same design, both on the schematic netlists; no layout is drawn yet.

Response
--------

.. image:: img/response.png

The typical cutoff is centred near 435 kHz (432 kHz in the CI run), so the resistor and MIM corners leave it inside 337.5 to 562.5 kHz.
The low range adds floating MIM banks three times each node's capacitance, for a ratio of 4.

Transconductor linearity
------------------------

.. image:: img/gm.png

One benga_ota with its outputs held at vcm, swept through 1 kOhm per side.
The adaptive block lifts Gm by at most 0.5% near +-100 mV and holds it within 1% up to about +-190 mV, beyond which the tail copies no longer keep up.

Distortion
----------

.. image:: img/spectrum.png

Whole IP, 10 kHz, 400 mVpp differential through 1 kOhm per side, 0.2 pF per output, FFT over the last two whole periods.
Without mismatch the circuit is symmetric, so only odd harmonics appear.
With mismatch the second harmonic shows, and ten fixed-seed samples at the typical corner give -56.3 dB in the worst case.

Noise
-----

The whole filter's output noise from 1 kHz to 1 MHz, over its passband gain, is 211.7 uVrms at tt (noise row, CI run).
One benga_ota on its own, outputs held at vcm (``signoff sim signoff/benga.toml ota_noise --corner tt`` on 2026-12-23), refers 519 nV/rtHz to its input at 1 kHz, 209 at 10 kHz, 146 at 100 kHz and 138 at 1 MHz.
That is above the plan's 105 nV/rtHz budget, and its flicker corner sits near 14 kHz rather than under 5 kHz, but the filter keeps 30% margin on its 300 uVrms limit, so the 1.25 scaling lever was not used.
