Benga datasheet
===============

Benga is a fully differential second-order Gm-C Butterworth low-pass filter for the ADC inputs of microcontrollers on IHP SG13G2.
It runs from 1.14 to 1.26 V and from -20 to 85 C, has 0 dB passband gain, and its cutoff is 450 kHz or, with ``range_lo`` high, 112.5 kHz.
Each of its four identical transconductors is a degenerated PMOS pair whose tail current is raised by a flipped-voltage-follower adaptive bias block only as the pair starts to lose gain.
That keeps Gm within 1% over 368 mVpp of differential input at tt, and over at least 330 mVpp at every CI corner, at a quiescent tail current of 1.25 uA.

The figures in the text come from the signoff run that ``.ci/run`` made on a clean clone on 2026-12-23 on the schematic netlists, before benga_ota was drawn.
The curves come from ``make plots`` (``signoff sim`` at tt) with the extracted benga_ota, as their titles say, and the README gives every row with the extracted transconductor.
Gm, both integrating capacitors, both banks and every transconductor current are 1.25 times the first design's, for noise, so Gm is 7.05 uS at tt rather than the specification's 5.7 uS.

Response
--------

.. image:: img/response.png

The typical cutoff is centred near 435 kHz (435.7 kHz in the CI run), so the resistor and MIM corners leave it inside 337.5 to 562.5 kHz (365.1 kHz at ss_cold, 522.6 kHz at ff_hot).
The low range adds floating MIM banks three times each node's capacitance, for a ratio of 4.

Transconductor linearity
------------------------

.. image:: img/gm.png

One benga_ota with its outputs held at vcm, swept through 1 kOhm per side.
The adaptive block holds Gm within 1% up to about +-184 mV at tt, beyond which the tail copies no longer keep up.

Distortion
----------

.. image:: img/spectrum.png

Whole IP, 10 kHz, 400 mVpp differential through 1 kOhm per side, 0.2 pF per output, FFT over the last two whole periods.
Without mismatch the circuit is symmetric, so only odd harmonics appear.
With mismatch the second harmonic shows, and ten fixed-seed samples give -62.4 dB at tt, -48.0 dB at ss_cold and -61.3 dB at ff_hot in the worst case.

Noise
-----

The whole filter's input-referred noise, the output density divided by the gain at each frequency and integrated from 1 kHz to 1 MHz, is 274.8 uVrms at tt (noise row, CI run).
One benga_ota on its own, outputs held at vcm (``signoff sim signoff/benga.toml ota_noise --corner tt`` on 2026-12-23), refers 364 nV/rtHz to its input at 1 kHz, 161 at 10 kHz, 124 at 100 kHz and 120 at 1 MHz.
Its loads are degenerated and the 1.25 scaling lowers every density by about 1.12.
The band above the cutoff carries most of the integral, because OTA3's noise refers to the input through 1 + s C_A / Gm.

Power-down and start-up
-----------------------

With en or rst_n low the IP draws 0.05 uA at tt and 0.95 uA at ff_hot, and small PMOS switches in each transconductor hold the outputs and node A at vdd.
After a supply ramp with en high, or after en rises, the bias and the output common mode settle within 14.4 us at every CI corner (startup row).
