# Benga

Benga is an anti-alias filter IP for microcontrollers on IHP SG13G2 at 1.2 V.
It is a fully differential second-order Gm-C Butterworth low-pass with 0 dB gain, whose cutoff is 450 kHz or 112.5 kHz by a static range pin, so that the MCU's ADC can run at either of two sample rates.
Each transconductor is a degenerated PMOS pair in weak inversion, linearised by class-AB adaptive biasing: a flipped-voltage-follower block raises the tail current only as the pair starts to lose gain.
The whole circuit is transistors, closed over the CI corners and mismatch on its schematics and run at every crossing between them.
One transconductor, benga_ota with its adaptive bias and common-mode loop, is drawn by a Magic script, checked and extracted, and its extraction stands for all four transconductors in every bench (doc/layout.rst); the other cells are simulated from their schematics with estimated wire loads.
The cases still open are listed in signoff/pending.

```
 inp/inn ─► OTA1 ─┬─ node A ──► OTA3 ──► node B ─┬─► outp/outn
                  │  C_A + bank A   C_B + bank B  │
                  ├◄─ OTA4 (damping, A to A)      │
                  └◄─ OTA2 (feedback) ◄───────────┘
 benga_bias ─► one ibias per OTA    benga_vcm ─► vcm pin and every OTA
 benga_ctrl (rst_n, en, range_lo) ─► bias and vcm enable, bank select, bank clear
```

We scaled Gm, both integrating capacitors, both banks and every transconductor current by 1.25 over the first circuit, to bring the input-referred noise under its limit with margin.
Gm is therefore 7.05 uS at tt and the geometric mean of the node capacitances about 2.6 pF, where the specification names about 5.7 uS and 2 pF.
This is a deviation that the design review records with its reason.

## Results

Every figure below comes from a `signoff run signoff/benga.toml` in the working tree on 2026-12-23, on the design as committed with the drawn cell (SIGNOFF OPEN); it was not yet repeated by `.ci/run` on a clean clone, with the four transconductors simulated from the capacitance extraction of the drawn benga_ota and benga_bias, benga_vcm and benga_bank from their schematics.
signoff labels such rows 'met on the schematic', because those three cells have no layout.
Corners are tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -20 C, resistors and MIM worst case) and ff_hot (ff, 1.26 V, 85 C, best case).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| f0_high, cutoff in the high range (kHz) | 337.5 to 562.5 | 427.2 | 358.7 | 510.9 | met |
| f0_ratio, high over low range | 3.6 to 4.4 | 3.971 | 3.988 | 3.951 | met |
| thd_high, 10 kHz, 400 mVpp, extracted core (dB) | at most -40 | -77.4 | -59.0 | -66.7 | met |
| gm_linear, flat Gm range of one benga_ota (mVpp) | at least 300 | 367.9 | | | met at tt, the only corner the specification names |
| noise, input-referred, 1 kHz to 1 MHz (uVrms) | at most 300 | 279.3 | | | met |
| power at full scale (uW) | at most 400 | 92.2 | | | met |
| cmfb_pm, weakest common-mode loop (deg) | at least 45 | 61.2 | 62.1 | 61.6 | met |
| adabias_pm, weakest follower loop, inputs up to +-200 mV (deg) | at least 45 | 80.6 | 81.3 | 79.9 | met |
| startup, supply ramp or enable to settled (us) | at most 50 | 13.7 | 14.8 | 14.7 | met |
| function_tt and function, rejection at 4 f0 (dB) | at least 18 | 25.5 | 28.6 | 22.2 | met |
| thd_high_typ, stretch (dB) | at most -50 | -77.4 | | | met |
| offset, stretch, sigma of 30 samples (mV) | at most 3 | 4.52 | | | **unmet** (stretch, gates nothing) after three recorded attempts |
| thd_mismatch, project row, worst of 10 samples (dB) | at most -40 | -61.9 | -48.5 | -61.6 | met |
| gm_linear_corners, project row (mVpp) | at least 300 | 367.9 | 330.0 | 391.2 | met |
| gm_linear_mismatch, project row, worst of 10 samples at tt (mVpp) | at least 300 | 333.4 | | | met |
| follower_saturation, project row, M8A/B margin at idle (mV) | at least 25 | 348.1 | 566.1 | 91.8 | met |
| model_f0, Verilog-A model against transistors (%) | -3 to 3 | | | | **pending**: the model is not built |
| ctrl_bench, ctrl_slack, ctrl_routed | 0 failures, slack at least 0, 0 violations | | | | **pending**: the logic bench and flow are not built |

The adaptive-bias loop (adabias_pm) is opened in a second benga_adabias that the bench draws from its schematic beside the extracted transconductor, whose tail and fold voltages it follows.

At tt, the schematic with its estimated wire loads (the CI run on a clean clone of 2026-12-23 before the cell was drawn, with 0.5 um power-down switches) and the extracted transconductor (this run) give:

| row | schematic | extracted |
|---|---|---|
| f0_high (kHz) | 435.7 | 427.2 |
| f0_ratio | 4.030 | 3.971 |
| thd_high (dB) | -77.5 | -77.4 |
| gm_linear (mVpp) | 367.6 | 367.9 |
| noise (uVrms) | 274.8 | 279.3 |
| power (uW) | 92.3 | 92.2 |
| cmfb_pm (deg) | 71.0 | 61.2 |
| adabias_pm (deg) | 80.5 | 80.6 |
| startup (us) | 13.3 | 13.7 |
| function_tt (dB) | 25.3 | 25.5 |
| offset, sigma of 30 samples (mV) | 3.70 | 4.52 |
| thd_mismatch, worst of 10 (dB) | -62.4 | -61.9 |
| gm_linear_mismatch, worst of 10 (mVpp) | 349.5 | 333.4 |
| follower_saturation (mV) | 348.7 | 348.1 |

The wiring of the drawn cell lowers the cutoff by 2% and the common-mode loop's margin by 10 degrees.
The offset sigma rose from 3.70 to 4.52 mV; the current schematic, without wire loads and with the 1 um switches, still gives 3.70 mV (`signoff sim signoff/benga.toml offset --corner tt --schematic`), so the rise comes with the extraction, where each finger is a device of its own with its own mismatch; we have not found its cause.

The drawn cell, from a `signoff run signoff/benga_ota.toml` in the same working tree (SIGNOFF PASS): zero DRC errors in the kit's KLayout deck, an LVS match, benga_ota.area_um2 = 73022 (234 by 312 um) and benga_ota.wiring_fF = 4202 (all extracted wiring capacitance of the cell), and gm_linear 367.9 mVpp at tt on the extraction.

The filter run printed these figures beside the rows, with no limit of their own (extracted transconductors):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| idle supply power (uW) | 89.9 | 63.7 | 126.0 |
| supply current with en low (uA) | 0.08 | 0.05 | 0.95 |
| output level with en low (V) | 1.20 | 1.14 | 1.26 |
| output common mode minus vcm, idle (mV) | 0.4 | 8.7 | -22.2 |
| output common mode minus vcm, full scale (mV) | 1.0 | 24.3 | -34.2 |

signoff/pending lists every open item with its reason, and CI prints it.
Three items there are figures of our own rather than rows: the offset stretch row, the DC gain compression at hot, low supply (up to 0.97% against a 0.5% aim on the schematic, doc/failure_fold_headroom.rst), and one mismatch sample at a slow, cold crossing that keeps 299.7 mVpp of flat Gm on the schematic.
Runs between the CI corners are recorded in doc/crossings.rst, which `make crossings` writes; the recorded runs were made on the schematic before the cell was drawn, and were not repeated on the extraction.
The datasheet is doc/datasheet.rst, the design review doc/design_review.rst, and each design failure met on the way has its own note in doc/.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| inp, inn | input | differential signal, common mode vcm +-25 mV, 400 mVpp differential full scale |
| outp, outn | output | filtered signal at vcm, into a high-impedance input of at most 0.2 pF per side |
| vcm | output | 0.375 vdd for the signal source, gate loads only |
| en | input | 1 enables the filter, 0 powers it down with the outputs pulled to vdd |
| range_lo | input | 1 selects 112.5 kHz, 0 selects 450 kHz, static |
| rst_n | input | 0 forces power-down whatever en and range_lo are |

The outputs are integrator nodes and must not see a switched-capacitor load; an ADC with a bare sampling capacitor needs a driver.

## Use

```
make          # netlists the xschem cells, draws benga_ota and synthesises benga_ctrl into build/
make layout   # draws benga_ota with Magic into build/layout (GDS, with EXTBlock added)
make test     # pytest, then signoff run on signoff/benga.toml and signoff/benga_ota.toml
make demo     # ac, thd and noise of the whole filter at the typical corner, with their figures
make plots    # regenerates the datasheet curves and the layout picture in doc/img
make crossings  # runs each block's shortest bench at the crossings and writes doc/crossings.rst
```

`make test` is the test command; CI (`.ci/run`) installs what it needs and calls it.

## Tools

- signoff, the sign-off command of this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), xschem, Magic 8.3 with the kit's Magic technology, and Yosys with read_slang built in.
- Python 3 with numpy, scipy, pytest, matplotlib and the klayout module (requirements.txt).
- signoff runs the kit's KLayout DRC deck and Magic with netgen for LVS and extraction itself.

## Layout of the repository

| path | contents |
|---|---|
| xschem/ | leaf schematics and symbols: benga_ota (with benga_adabias and benga_cmfb), benga_bias, benga_vcm, benga_bank |
| layout/ | benga_ota.tcl, the Magic script that draws benga_ota, and extblock.py, which adds EXTBlock to its GDS |
| spice/ | benga_biquad.spice and the top level benga.spice |
| rtl/, flow/ | benga_ctrl and its synthesis to kit standard cells |
| benches/ | one ngspice deck per bench |
| benga/ | Python measurements run as post steps |
| tests/ | pytest for the measurements and the logic netlist, planted faults in tests/faults/ |
| signoff/ | benga.toml and benga_ota.toml, the locked limits files they include, pending |
| crossings/ | the configuration of the crossing corners, outside signoff/ so that CI does not hold rows there |
| doc/ | datasheet, design review, the drawn cell (layout.rst), failure notes |
