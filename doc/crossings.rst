Runs outside CI
===============

These runs sit between or beyond the three CI corners.
Each is one ``signoff sim signoff/benga.toml BENCH --corner CORNER --at ...`` on the schematic netlists of 2026-12-23, without mismatch, on the design as committed with this note.
A ``--at`` setting replaces one value of the named corner, so ``ff_hot --at vdd=1.14`` is fast transistors and best-case passives at 1.14 V and 85 C, and ``ss_cold --at temp=85`` is slow transistors and worst-case passives at 1.14 V and 85 C.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner and change
     - Figure
     - Limit it is held to
   * - thd
     - ff_hot, vdd 1.14 V
     - -51.3 dB, output common mode 31 mV below vcm at idle
     - -40 dB (thd_high)
   * - thd
     - ss_cold, 85 C
     - -56.5 dB, 24 mV below vcm
     - -40 dB
   * - thd
     - ss_cold, source common mode vcm + 25 mV
     - -57.2 dB
     - -40 dB
   * - gm
     - ss_cold, source common mode vcm + 25 mV
     - 379 mVpp at 5.22 uS
     - 300 mVpp (gm_linear binds at tt only)
   * - cmfb
     - ff_hot, vdd 1.14 V
     - 85.9 deg
     - 45 deg (cmfb_pm)
   * - cmfb
     - ss_cold, 85 C
     - 72.3 deg
     - 45 deg

Not run yet: fast transistors with worst-case passives and the reverse (signoff's corners fix the passives per corner, so these need corners of their own), mismatch at any crossing, and the ac, noise, job, adabias and startup benches at the crossings.
The bias, reference and bank cells were run by scratch decks at three crossings while they were designed, and those figures are not kept here.
