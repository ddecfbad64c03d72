Gm hump under mismatch
======================

With the new fold drawn and extracted, the row gm_linear_mismatch failed in one of its ten samples: 221.6 mVpp of flat Gm against at least 300, while the other nine gave 453.6 to 508.8 mVpp (CI run of the fold's first submission, and ``signoff sim signoff/benga.toml gm --samples 10`` on the same drawing).

Cause
-----

The adaptive bias lifts Gm above its small-signal value before the pair compresses, and the flat range is where Gm stays within 1% of its value at zero input.
On the extraction the lift peaked at +0.75% near +-120 mV at tt, so a sample whose lift rose by a third of a percent on one side left the band there: sample 1 reached +1.05% at -150 mV and its flat range ended at -111 mV.
Scaling single groups of the extracted sample showed where the lift's spread comes from: the four tail copies M11A to M11D and the fold-sink copies M12A/M12B, at 2.5/4, carry the adaptive current into the tails, and a copy that runs high on one side lifts Gm on that side alone.
Drawn at four times their area with the same W/L (5/8), sample 1 peaked at +0.83% and kept 428 mVpp; the same area at 5.25/8, which keeps the nominal lift, still peaked at +1.07%, so the lift also has to come down (scratch runs on the extracted sample, 2026-12-24).

Fix
---

M11A to M11D and M12A/M12B are 5/8: a quarter of their mismatch variance, and a slightly lower adaptive current, since the longer channel loses a little of its drive.
The cascode bias copies MCA/MCB keep 1/25 of M12's W/L.
On the redrawn extraction the ten samples give 408.9 to 446.6 mVpp, and the corners 433.7 (tt), 346.2 (ss_cold) and 529.1 mVpp (ff_hot) (``signoff sim signoff/benga.toml gm --samples 10``, working tree of this fix).
The cell keeps its size: the copies fit in the rows that held them.
