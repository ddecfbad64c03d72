# Benga

Benga is an anti-alias filter IP for microcontrollers on IHP SG13G2 at 1.2 V.
It is a fully differential second-order Gm-C low-pass near Butterworth (Q about 0.78 in the high range: 0.774 to 0.800 at the crossing points of `make crossings` on 2026-12-24, with the extracted transconductor), with 0 dB gain.
A static range pin sets its cutoff to 450 kHz or 112.5 kHz, so that the MCU's ADC can run at either of two sample rates.
Each transconductor is a degenerated PMOS pair in weak inversion, linearised by class-AB adaptive biasing.
A flipped-voltage-follower block raises the tail current only as the pair starts to lose gain.

The whole circuit is transistors, closed over the CI corners and mismatch on its schematics and run at every crossing between them.
One transconductor, benga_ota with its adaptive bias and common-mode loop, is drawn by a Magic script, checked and extracted.
Its extraction stands for all four transconductors in every bench, and the other cells are simulated from their schematics with estimated wire loads.
A Verilog-A model of benga_ota, fitted at each corner, runs the records that are too long for CI.
The control logic has a self-checking bench and goes through the stock OpenROAD flow.

```
 inp/inn ─► OTA1 ─┬─ node A ──► OTA3 ──► node B ─┬─► outp/outn
                  │  C_A + bank A   C_B + bank B  │
                  ├◄─ OTA4 (damping, A to A)      │
                  └◄─ OTA2 (feedback) ◄───────────┘
 benga_bias ─► one ibias per OTA    benga_vcm ─► vcm pin and every OTA
 benga_ctrl (rst_n, en, range_lo) ─► bias and vcm enable, bank select, bank clear
```

We scaled Gm, both integrating capacitors, both banks and every transconductor current by 1.25 over the first circuit, to bring the input-referred noise under its limit with margin.
Gm is therefore 7.06 uS at tt and the geometric mean of the node capacitances about 2.6 pF, where the specification names about 5.7 uS and 2 pF.
The design review records this deviation with its reason.

## Results

The fold of benga_ota was changed for headroom at the full-scale peak, and the cell was redrawn as one mirrored half with a boundary, edge ports and a LEF.
The figures of the new circuit below come from a `.ci/run` on a clean clone of commit a4e3c18 with an empty HOME on 2026-12-24, which took 25.1 minutes and ended SIGNOFF OPEN for both configurations, with only the items of signoff/pending failing.
The cmfb bench there stopped at ss_cold, where the 200 mV peak reaches no operating point (Transient fallback with node A near ground); the ss_cold idle margin below is read from the idle data that it had written, with `python3 -m benga.loop`.
The column before is the CI run of the signed-off design (commit 8767d0e) described further down.

| figure | new circuit | before |
|---|---|---|
| f0_high, -3 dB cutoff in the high range (kHz), tt / ss_cold / ff_hot | 434.0 / 365.7 / 518.8 | 427.2 / 358.7 / 510.9 |
| f0_ratio, ratio of the -3 dB cutoffs, tt / ss_cold / ff_hot | 4.004 / 4.039 / 3.959 | 3.971 / 3.988 / 3.951 |
| thd_high (dB), tt / ss_cold / ff_hot | -82.2 / -69.5 / -75.3 | -77.4 / -59.0 / -66.7 |
| thd_mismatch, worst of 10 (dB), tt / ss_cold / ff_hot | -60.0 / -55.1 / -63.9 | -61.9 / -48.5 / -61.6 |
| thd_mismatch_hot_low, worst of 10 at ff_hot with 1.14 V (dB) | -57.0 | |
| gm_linear at tt (mVpp) | 433.7 | 367.9 |
| gm_linear_mismatch, least of 10 at tt (mVpp) | 407.0 | |
| noise, input-referred (uVrms) | 288.1 | 279.3 |
| power at full scale (uW) | 94.9 | 92.2 |
| cmfb_pm at idle (deg), tt / ss_cold / ff_hot | 54.2 / 53.2 / 54.9 | 61.2 / 62.1 / 61.6 |
| cmfb_pm at the peak (deg), tt / ss_cold / ff_hot | 52.6 / not measured / 55.3 | |
| adabias_pm (deg), tt / ss_cold / ff_hot | 88.5 / 89.1 / 87.8 | 80.6 / 81.3 / 79.9 |
| startup (us), tt / ss_cold / ff_hot | 30.2 / 44.8 / 23.1 | 13.7 / 14.8 / 14.7 |
| function, rejection at 4 f0 (dB), tt / ss_cold / ff_hot | 25.5 / 28.6 / 22.2 | 25.5 / 28.6 / 22.2 |
| model_f0 (%), tt / ss_cold / ff_hot | -0.29 / -0.28 / -0.30 | -0.07 / -0.03 / -0.17 |
| peak_saturation, least margin at +-200 mV (mV), tt / ss_cold / ff_hot | 28.5 / 32.5 / -36.5 | -25.0 / -20.2 / -60.6 |
| the same at ff_hot with 1.14 V (mV) | -80.5 | -88.4 |
| cm_full, output common mode at the peak (mV), tt / ss_cold / ff_hot | 12.0 / 20.5 / -11.7 | 1.9 / 43.2 / -47.5 |
| the same at ff_hot with 1.14 V (mV) | -19.7 | -60.8 |
| psrr (dB), tt / ss_cold / ff_hot | 99.6 / 100.0 / 99.6 | 43.6 at tt |
| psrr_mismatch, worst of 10 (dB), tt / ss_cold / ff_hot | 51.8 / 48.9 / 55.8 | |
| offset sigma of 30 samples (mV) | 3.86 | 4.52 |
| benga_ota.area_um2 | 29509 | 73022 |

THD is now taken over one period from 100 us, at most 200 ns a step, which gave the same figures as the two periods of the earlier bench (the thd deck says where this was compared).
signoff notes that the thd and psrr benches found their operating point only by ngspice's 100 us transient fallback in ss_cold mismatch samples 4, 5, 8, 9 and 10 (thd) and 3, 4, 5, 8, 9 and 10 (psrr).
The rows still missed, cmfb_pm at the ss_cold peak and the cmfb_sense_swap fault that depends on it are in signoff/pending with their reasons.

### The signed-off design

Every figure below comes from the `.ci/run` on a clean clone of commit 8767d0e, with an empty HOME, on 2026-12-23.
It took 10.6 minutes, and both `signoff run signoff/benga.toml` and `signoff run signoff/benga_ota.toml` ended SIGNOFF PASS, with all five planted faults caught.
A second `.ci/run` on a clean clone of 70f7c64, after a refactor of the model bench, printed the same figures for every row in 9.5 minutes.
The four transconductors are the capacitance extraction of the drawn benga_ota, and benga_bias, benga_vcm and benga_bank are schematics.
signoff labels such rows 'met on the schematic', because those three cells have no layout.
Model rows come from the Verilog-A model, and the logic rows from Icarus and OpenROAD.
Corners are tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -20 C, rppd and MIM worst case) and ff_hot (ff, 1.26 V, 85 C, best case).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| f0_high, -3 dB cutoff in the high range (kHz) | 337.5 to 562.5 | 427.2 | 358.7 | 510.9 | met |
| f0_ratio, ratio of the -3 dB cutoffs | 3.6 to 4.4 | 3.971 | 3.988 | 3.951 | met |
| thd_high, 10 kHz, 400 mVpp, extracted core (dB) | at most -40 | -77.4 | -59.0 | -66.7 | met |
| gm_linear, flat Gm range of one benga_ota (mVpp) | at least 300 | 367.9 | | | met at tt, the only corner the specification names |
| noise, input-referred, 1 kHz to 1 MHz (uVrms) | at most 300 | 279.3 | | | met |
| power at full scale (uW) | at most 400 | 92.2 | | | met |
| cmfb_pm, weakest common-mode loop (deg) | at least 45 | 61.2 | 62.1 | 61.6 | met |
| adabias_pm, weakest follower loop, inputs up to +-200 mV (deg) | at least 45 | 80.6 | 81.3 | 79.9 | met |
| startup, supply ramp or enable to settled (us) | at most 50 | 13.7 | 14.8 | 14.7 | met |
| function_tt and function, rejection at 4 f0 (dB) | at least 18 | 25.5 | 28.6 | 22.2 | met |
| model_f0, model filter against transistor filter (%) | -3 to 3 | -0.07 | -0.03 | -0.17 | met |
| ctrl_bench, failed checks of the logic bench | 0 | 0 | | | met |
| ctrl_slack, worst slack at slow and fast with 5% derate (ns) | at least 0 | 0.261 | | | met |
| ctrl_routed, routing and DRC violations | 0 | 0 | | | met |
| thd_high_typ, stretch (dB) | at most -50 | -77.4 | | | met |
| offset, stretch, sigma of 30 samples (mV) | at most 3 | 4.52 | | | **unmet** (stretch, gates nothing) after three recorded attempts |
| thd_mismatch, project row, worst of 10 samples (dB) | at most -40 | -61.9 | -48.5 | -61.6 | met |
| gm_linear_corners, project row (mVpp) | at least 300 | 367.9 | 330.0 | 391.2 | met |
| gm_linear_mismatch, project row, worst of 10 samples at tt (mVpp) | at least 300 | 333.4 | | | met |
| follower_saturation, project row, M8A/B margin at idle (mV) | at least 25 | 348.1 | 566.1 | 91.8 | met |
| model_f0_high, project row, the model's own cutoff (kHz) | 337.5 to 562.5 | 426.9 | 358.6 | 510.1 | met |

The drawn cell, from `signoff run signoff/benga_ota.toml` in the same run, has zero DRC errors in the kit's KLayout deck and an LVS match.
That run had the previous drawing, of 73022 um2 (234 by 312 um), 4202 fF of extracted wiring and gm_linear 367.9 mVpp at tt on the extraction.
The cell is now redrawn as one half and its mirror, with every track the mirror image of itself: benga_ota.area_um2 = 29509 (106.58 by 276.87 um) with the lag gate widened, gm_linear 433.7 mVpp at tt, and SIGNOFF OPEN on signoff/benga_ota.toml in the clean-clone run of a4e3c18, with DRC, LVS, the LEF check, the gm rows and the layout fault passing and the area goal open (The drawn transconductor).

At tt, the schematic with its estimated wire loads (the CI run on a clean clone of 2026-12-23 before the cell was drawn, with 0.5 um power-down switches) and the extracted transconductor (the run above) give:

| row | schematic | extracted |
|---|---|---|
| f0_high, -3 dB cutoff in the high range (kHz) | 435.7 | 427.2 |
| f0_ratio, ratio of the -3 dB cutoffs | 4.030 | 3.971 |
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
The offset sigma rose from 3.70 to 4.52 mV.
The current schematic, without wire loads and with the 1 um switches, still gives 3.70 mV (`signoff sim signoff/benga.toml offset --corner tt --schematic`), so the rise comes with the extraction, where each finger is a device of its own with its own mismatch.
We have not found its cause.

In that run of the signed-off design, signoff noted that the thd bench found its operating point only by ngspice's transient fallback in four of the ten ss_cold mismatch samples (samples 2, 4, 6 and 7).
The same four samples do so on the commit before the model and the logic came in (a `signoff sim signoff/benga.toml thd --corner ss_cold` of 9677b46 on 2026-12-23, with the same THD figures).
Their THD is taken over the last two periods, from 120 to 320 us of the transient.

The datasheet (doc/datasheet.rst) gives every row with its source, the figures printed beside the rows, the curves, the model's parameters and the application notes.

## Open items

signoff/pending lists every open item with its reason, and CI prints it.
In the clean-clone run of a4e3c18 these failed, each listed there:

| item | best figure | aim |
|---|---|---|
| peak_saturation, least margin at +-200 mV | -36.5 mV at ff_hot (28.5 at tt, 32.5 at ss_cold), three tries | at least 25 mV |
| peak_saturation_hot_low | -80.5 mV at ff_hot with 1.14 V, three tries | at least 25 mV |
| cm_full | 20.5 mV at ss_cold, three tries | within 20 mV |
| psrr_mismatch, worst of 10 | 48.9 dB at ss_cold, two traces, no fix drawn yet | at least 50 dB |
| cmfb_pm at the ss_cold peak | not measured: no operating point (53.2 deg at ss_cold idle) | at least 45 deg |
| fault cmfb_sense_swap | not judged, as its row fails without it at ss_cold | caught |
| benga_ota.area_um2 | 29509 um2, three attempts | at most 20000 um2 |
| offset stretch row, sigma of 30 samples | 3.86 mV extracted | at most 3 mV |
| flat Gm range with mismatch at slow transistors, best-case passives, 1.14 V, -20 C, source 25 mV high | 295.6 mVpp extracted in one of ten samples | at least 300 mVpp |

signoff/pending also holds the cells not drawn yet (benga_bias, benga_vcm, benga_bank) and the whole-filter macro.
Each miss has a failure note in doc/ with its tries.
DC gain compression at ff_hot with 1.14 V, open with the old fold at 0.96%, is 0.33% on the extraction of the new fold (doc/crossings.rst, point ff_bcs_hot_low), inside the 0.5% aim.
Runs between the CI corners are recorded in doc/crossings.rst, which `make crossings` writes; its last run, on 2026-12-24, was on the extraction of the drawn benga_ota, and there the cmfb bench found no operating point at five cold points.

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

The outputs are integrator nodes and must not see a switched-capacitor load. An ADC with a bare sampling capacitor needs a driver.

## Use

```
make            # netlists the xschem cells, draws benga_ota, synthesises benga_ctrl and compiles the model
make layout     # draws benga_ota with Magic into build/layout (GDS, with EXTBlock added)
make test       # pytest, then signoff run on signoff/benga.toml and signoff/benga_ota.toml
make demo       # ac, thd and noise of the whole filter at the typical corner, with their figures
make plots      # regenerates the datasheet curves and the layout picture in doc/img
make sweeps     # THD against amplitude and frequency on the model, written to doc/sweeps.rst
make flow       # places and routes benga_ctrl with the stock OpenROAD flow into build/flow
make crossings  # runs each block's shortest bench at the crossings and writes doc/crossings.rst
```

`make test` is the test command. CI (`.ci/run`) installs what it needs and calls it.

## Tools

- signoff, the sign-off command of this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), xschem, and Magic 8.3 with the kit's Magic technology.
- OpenVAF, which compiles model/benga_ota.va for ngspice.
- Yosys with read_slang built in, which also writes the SPICE netlist of benga_ctrl in the kit's pin order, and Icarus Verilog for the logic bench.
- OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow) with its ihp-sg13g2 platform, and OpenROAD for the corner timing.
- Python 3 with numpy, scipy, pytest, matplotlib and the klayout module (requirements.txt).
- signoff runs the kit's KLayout DRC deck and Magic with netgen for LVS and extraction itself.

## Layout of the repository

| path | contents |
|---|---|
| xschem/ | leaf schematics and symbols: benga_ota (with benga_adabias and benga_cmfb), benga_bias, benga_vcm, benga_bank |
| layout/ | benga_ota.tcl, the Magic script that draws benga_ota, and extblock.py, which adds EXTBlock to its GDS |
| spice/ | benga_biquad.spice and the top level benga.spice |
| model/ | benga_ota.va, the Verilog-A model, and benga_ota.spice, which puts it in place of the cell |
| rtl/, tb/ | benga_ctrl and its self-checking bench |
| flow/ | the Yosys script of benga_ctrl, and the OpenROAD flow configuration, constraints and corner timing |
| benches/ | one ngspice deck per bench, and the model's characterisation, filter and THD decks |
| benga/ | Python measurements run as post steps and the model, logic, flow and sweep commands |
| tests/ | pytest for the measurements, the logic netlist and bench, the flow reports and the model fits, and planted faults in tests/faults/ |
| signoff/ | benga.toml and benga_ota.toml, the locked limits files they include, pending |
| crossings/ | the configuration of the crossing corners, outside signoff/ so that CI does not hold rows there |
| doc/ | datasheet, circuit description (design.rst), design review, the drawn cell (layout.rst), model sweeps, failure notes |
