# Benga

Benga is an anti-alias filter IP for microcontrollers on IHP SG13G2 at 1.2 V.
It is a fully differential second-order Gm-C Butterworth low-pass with 0 dB gain, whose cutoff is 450 kHz or 112.5 kHz by a static range pin, so that the MCU's ADC can run at either of two sample rates.
Each transconductor is a degenerated PMOS pair in weak inversion, linearised by class-AB adaptive biasing: a flipped-voltage-follower block raises the tail current only as the pair starts to lose gain.
The whole circuit is transistors, simulated from its schematics, closed over the CI corners and mismatch, and run at every crossing between them; the cases still open are listed in signoff/pending, and no block is drawn yet.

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

Every figure below comes from the `signoff run signoff/benga.toml` that `.ci/run` made on a clean clone on 2026-12-23 (SIGNOFF OPEN), simulated on the schematic netlists with estimated wire loads.
Corners are tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -20 C, resistors and MIM worst case) and ff_hot (ff, 1.26 V, 85 C, best case).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| f0_high, cutoff in the high range (kHz) | 337.5 to 562.5 | 435.7 | 365.1 | 522.6 | met |
| f0_ratio, high over low range | 3.6 to 4.4 | 4.030 | 4.041 | 4.017 | met |
| thd_high, 10 kHz, 400 mVpp (dB) | at most -40 | -77.5 | -58.8 | -66.6 | met on the schematic; the extracted core is not drawn yet |
| gm_linear, flat Gm range of one benga_ota (mVpp) | at least 300 | 367.6 | | | met at tt, the only corner the specification names |
| noise, input-referred, 1 kHz to 1 MHz (uVrms) | at most 300 | 274.8 | | | met |
| power at full scale (uW) | at most 400 | 92.3 | | | met |
| cmfb_pm, weakest common-mode loop (deg) | at least 45 | 71.0 | 72.6 | 70.5 | met |
| adabias_pm, weakest follower loop, inputs up to +-200 mV (deg) | at least 45 | 80.5 | 81.2 | 79.8 | met |
| startup, supply ramp or enable to settled (us) | at most 50 | 13.3 | 14.1 | 14.4 | met |
| function_tt and function, rejection at 4 f0 (dB) | at least 18 | 25.3 | 28.4 | 22.0 | met |
| thd_high_typ, stretch (dB) | at most -50 | -77.5 | | | met |
| offset, stretch, sigma of 30 samples (mV) | at most 3 | 3.70 | | | **unmet** (stretch, gates nothing) after three recorded attempts |
| thd_mismatch, project row, worst of 10 samples (dB) | at most -40 | -62.4 | -48.0 | -61.3 | met |
| gm_linear_corners, project row (mVpp) | at least 300 | 367.6 | 330.4 | 391.0 | met |
| gm_linear_mismatch, project row, worst of 10 samples at tt (mVpp) | at least 300 | 349.5 | | | met |
| follower_saturation, project row, M8A/B margin at idle (mV) | at least 25 | 348.7 | 566.6 | 92.6 | met |
| model_f0, Verilog-A model against transistors (%) | -3 to 3 | | | | **pending**: the model is not built |
| ctrl_bench, ctrl_slack, ctrl_routed | 0 failures, slack at least 0, 0 violations | | | | **pending**: the logic bench and flow are not built |

The same run printed these figures beside the rows, with no limit of their own:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| idle supply power (uW) | 90.0 | 63.7 | 126.2 |
| supply current with en low (uA) | 0.05 | 0.03 | 0.95 |
| output level with en low (V) | 1.20 | 1.14 | 1.26 |
| output common mode minus vcm, idle (mV) | 0.4 | 8.7 | -22.3 |
| output common mode minus vcm, full scale (mV) | 1.0 | 24.3 | -34.3 |

signoff/benga_ota.toml holds one benga_ota to gm_linear on its own, as the drawn cell will be; until the cell is drawn it runs on the schematic (367.6 mVpp at tt) and its row stays pending.
signoff/pending lists every open item with its reason, and CI prints it.
Three items there are figures of our own rather than rows: the offset stretch row, the DC gain compression at hot, low supply (up to 0.97% against a 0.5% aim, doc/failure_fold_headroom.rst), and one mismatch sample at a slow, cold crossing that keeps 299.7 mVpp of flat Gm.
Runs between the CI corners are recorded in doc/crossings.rst, which `make crossings` writes.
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
make          # netlists the xschem cells and synthesises benga_ctrl into build/
make test     # pytest, then signoff run on signoff/benga.toml and signoff/benga_ota.toml
make demo     # ac, thd and noise of the whole filter at the typical corner, with their figures
make plots    # regenerates the datasheet curves in doc/img
make crossings  # runs each block's shortest bench at the crossings and writes doc/crossings.rst
```

`make test` is the test command; CI (`.ci/run`) installs what it needs and calls it.

## Tools

- signoff, the sign-off command of this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), xschem, and Yosys with read_slang built in.
- Python 3 with numpy, scipy, pytest and matplotlib (requirements.txt).

## Layout of the repository

| path | contents |
|---|---|
| xschem/ | leaf schematics and symbols: benga_ota (with benga_adabias and benga_cmfb), benga_bias, benga_vcm, benga_bank |
| spice/ | benga_biquad.spice and the top level benga.spice |
| rtl/, flow/ | benga_ctrl and its synthesis to kit standard cells |
| benches/ | one ngspice deck per bench |
| benga/ | Python measurements run as post steps |
| tests/ | pytest for the measurements and the logic netlist, planted faults in tests/faults/ |
| signoff/ | benga.toml and benga_ota.toml, the locked limits files they include, pending |
| crossings/ | the configuration of the crossing corners, outside signoff/ so that CI does not hold rows there |
| doc/ | datasheet, design review, failure notes |
