Noise figure that was not input-referred
========================================

The noise row read 211.7 uVrms at tt in the first CI run, 30% under its 300 uVrms limit.
The same run's noise.dat and gain.dat, integrated as the input-referred density, give 319.5 uVrms.

Cause
-----

The post step integrated the output noise from 1 kHz to 1 MHz and divided it by the gain at 1 kHz.
That weights the band above the cutoff by ``|H(f)|`` squared, where the filter attenuates its own noise, while an input-referred figure divides the density at each frequency by ``|H(f)|``.
With the damping on node A, OTA3's noise refers to the input through 1 + s C_A / Gm, so more than half of the input-referred integral lies between 450 kHz and 1 MHz (245 uVrms of the 319.5).

Fix
---

benga.noise now divides onoise(f) by ``|H(f)|`` at each noise frequency, with ``|H|`` interpolated from the bench's own .ac run, and integrates the square of that density.
A test puts white noise through a 450 kHz Butterworth low-pass, where the right figure is the input density times the root of the bandwidth and the old definition reads 1.43 times lower.
In a hand run of the noise deck at tt, ngspice's own inoise_spectrum agreed with onoise(f) over ``|H(f)|`` to 5e-9 at every point and gave the same integral.

Measured this way, the circuit missed the row, so the transconductor was reworked (see the design review): degenerated loads, then the plan's 1.25 scaling of Gm, capacitors, banks and currents.
