# Thalix

Thalix is a 10-bit, 20 MS/s pipelined-SAR ADC hard macro on IHP SG13G2, built from 1.2 V sg13_lv devices for the low-IF receive baseband of a duty-cycled 2.4 GHz radio. A 5-bit SAR samples the input on the bottom plates of its capacitor DAC, an open-loop resistive MDAC with a gain of 4 amplifies the residue from the DAC top plates, and a 6-bit SAR converts it while the first SAR takes the next sample. A calibration capacitor array on the first DAC's top plates sets the residue gain, and power-down gives a defined wake-up.

```
 VINP/VINN -> bootstrap -> SAR1 bottom plates   SAR1 top plates (VCM while tracking) -> MDAC stage 1 -> stage 2 -> SAR2 top plates
                                                 | calibration array (CAL)              ^ VBN                      |
                                                 v                                      |                          v
                                           comparator -> D1[4:0]              constant-gm bias <- PD         comparator2 -> D2[5:0]
   CLK (320 MHz) -> PD gate -> sequencer (sg13g2 standard cells): Johnson counter, SAR registers, D1 latch, frame latches, STB
```

The output code is DOUT = 32 D1 + D2 - 16, clipped to 0..1023. Circuits are hand-written SPICE subcircuits, one leaf block a file in `cells/`, and the assemblies `sar1`, `sar2` and `thalix` instantiate them.

## Ports

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | 1.2 V analog supply |
| VDDD, VSSD | supply | 1.2 V sequencer supply |
| VINP, VINN | input | 1.2 Vpp differential full scale, common mode 0.8 V |
| VCM | input | 0.8 V top-plate common mode |
| VREF1P, VREF1N | input | 1.1 V and 0.5 V for SAR1 |
| VREF2P, VREF2N | input | 1.1 V and 0.5 V for SAR2 |
| CLK | input | 320 MHz master clock, 16 periods a conversion |
| PD | input | power-down, high is off, asynchronous |
| CAL[4:0], FORCE, FCODE[4:0], HOLD | input | calibration controls, latched in phase 15 for the next conversion |
| D1[4:0], D2[5:0], STB | output | raw codes of one sample, valid at the rising edge of STB |

## Results

Every figure below comes from the CI runs of commits db0eb03 and 071a537 on 2026-12-21, which gave the same figures (`.ci/run` on a clean clone, `make test`), in which every bench that includes the MDAC simulated its extracted layout and every other block its schematic with estimated wire loads, unless the bench column says otherwise. Whole-circuit decks integrate with gear, and their figures count because the decision audit of both comparators passed on every record (rows audit_wake1, audit_wake2, audit_convert1 and audit_convert2). Rows not met are in `signoff/pending` with their figures.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| MDAC THD, +-37.5 mV at 2 MHz (dB) | at most -48 | -58.2 | -50.0 | -59.5 | -54.0 | mdac_thd |
| MDAC settling tau (ns) | at most 4 | 2.44 | 2.96 | 2.44 | 2.03 | mdac_thd |
| MDAC and bias power (uW) | about 400 | 498 | 300 | 471 | 789 | mdac_thd |
| calibration step (%) | at most 2 | 1.07 | 1.15 | 1.06 | 0.96 | cal_sweep |
| best calibration code error (%) | at most 1 | 0.07 | 0.03 | 0.23 | 0.16 | cal_sweep |
| best calibration code | | 17 | 25 | 14 | 7 | cal_sweep |
| spare calibration codes | at least 2 | 14 | 6 | 14 | 7 | cal_sweep |
| residue gain at codes 0 and 31 | | 4.61, 3.62 | 4.90, 3.83 | 4.51, 3.52 | 4.25, 3.36 | cal_sweep |
| residue memory after overload (%) | | 0.00 | -0.01 | -0.04 | 0.01 | cal_sweep |
| comparator 1 offset and MDAC input zero, 3 sigma of 30 samples (mV) | at most 12 | 20.0 | 20.3 | 23.0 | 19.1 | offset |
| comparator 1 resolve time, 0.5 mV (ns) | at most 1.2 | 0.50 | 0.82 | 0.73 | 0.37 | comparator |
| comparator 2 resolve time, 1 mV over 0.60 to 0.85 V (ns) | at most 1.2 | 0.52 | 0.81 | 0.74 | 0.39 | comparator2 |
| bottom-plate tracking error at 12 ns (mV) | at most 0.3 | 0.005 | 0.019 | 0.014 | 0.003 | sampling |
| SAR1 DAC settling error at 1.5 ns (mV) | at most 0.3 | 0.049 | 0.118 | 0.142 | 0.026 | sampling |
| bootstrap gate-source voltage above VDDA (V) | at most 0.1 | 0.021 | 0.026 | 0.026 | 0.021 | sampling |
| SAR2 top plate when comparator 2 fires, first step (LSB) | at most 0.25 | 0.0004 | 0.0001 | 0.0008 | 0.0008 | sar2_settle |
| last calibration park gate off before TRKT falls (ns) | at least 1 | 2.48 | 2.24 | 2.21 | 2.64 | park_order |
| bias start-up (ns) | at most 200 | 43.5 | 62.9 | 71.9 | 37.6 | bias |
| largest code error, 16 samples from 400 ns after PD release (LSB) | at most 4 | 0.41 | 0.58 | 0.41 | 0.49 | wake |
| SINAD of the same record, three-parameter fit (dB) | at least 56 | 62.17 | 58.33 | 62.17 | 61.53 | wake |
| SNDR, 32 coherent samples at 1.875 MHz in two records of 16, -1 dBFS (dB) | at least 56 | 60.65 | | | | convert |
| SFDR and HD3 of the same record (dB) | | 68.5, -69.1 | | | | convert |
| active power, all supply, reference and VCM pins (mW) | at most 1.4 | 0.842 | | | | convert |
| frames with D1 not equal to the forced code | 0 | 0 | | | | convert (forced-code record) |
| power-down current, clock running (uA) | at most 5 | | | | 2.25 | pd |

The MDAC's own configuration gave the same mdac_thd figures on the same extraction, with DRC clean, LVS matched and an area of 25 358 um2, and it caught both of its planted faults: an open calibration unit in the drawing (lvs) and a shorted degeneration resistor in the schematic and the drawing (mdac_thd of -28.9 to -40.5 dB on the extraction of the patched drawing). The sequencer rows were met (no phase-line pulse under 1 ns, 1.54 to 1.56 ns from the sampling edge to the first decision, a 12.3 ns tracking window and a 50 ns strobe period after an illegal start). The wake codes at tt and ss_hot are the same 16 codes, with calibration codes 17 and 14. The convert record's two halves had strobe times within 1.08 ps. The offset figure at ss_hot is over 28 samples, because two samples there stopped on a time step at top1p, and signoff therefore prints the row as not measured. The offset bench takes the comparator's trip from a clocked ramp on the comparator alone and the MDAC's input zero from a dc sweep of the same sample. The offset row is not met, and the three attempts at it are described in the design notes with the reasons that none is in the circuit yet. The power figure leaves out thalix_cal, which is not built yet.

The crossed target (`make crossed`) runs each block's shortest bench at eight crossings of supply, temperature and process outside CI, and its last run is recorded in the design notes. The MDAC is drawn by `layout/mdac.tcl`. Both configurations simulate its extraction: `signoff/mdac.toml` (kind analog) also checks its DRC and LVS, and every bench of `signoff/thalix.toml` that includes the MDAC simulates the extracted netlist, while the other blocks are schematics with estimated wire loads. In the whole-circuit records thalix_cal is not simulated. Its outputs toward the analog are constant once it has calibrated, so the benches drive CAL from the trim search's code with FORCE and HOLD low, and form DOUT from D1 and D2 themselves.

## Tools

The project needs the `signoff` command, ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Magic, netgen and KLayout with its Python module (`$PYTHON_EXE`), GNU make and Tcl 8.6. `signoff` judges every figure against the locked limits in `signoff/thalix.limits.toml`, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | runs the typical conversion (trim search, then the whole circuit at tt) and prints its SNDR and power |
| `make test` | runs what CI runs: the unit tests of the measurement code, the MDAC drawing, then `signoff run` on every configuration in `signoff/` side by side, then prints the pending list |
| `make sim BENCH=mdac_thd CORNER=ss_hot` | runs one bench at one corner |
| `make audit` | runs the wake record at every corner, the convert record at tt and a second wake stimulus (1.37 MHz, 130 degrees) at every corner, fails unless the four decision-audit rows are met, and writes the second stimulus's figures to `build/audit.txt` |
| `make crossed` | runs each block's shortest bench at the crossed corners of `signoff/extra/crossed.toml` and writes `build/crossed/summary.txt` |
| `make layout`, `make layout-plot` | draws the MDAC into `build/layout/mdac.gds`, and renders `doc/mdac_layout.png` from it |
| `make pilot CORNER=tt` | prints the CPU seconds of one whole-circuit conversion |

`.ci/run` installs what is missing and calls `make test`, which runs the thalix configuration on seven cores and the mdac configuration on one. On commit 071a537, the last run, it took 69.0 minutes (4140 s) on this machine's eight cores (71.7 minutes on db0eb03), against the 60 minutes that the plan allows before the model, logic and flow benches land, so the bound is not met and stands on the pending list. The four wake records are the tail: each is 24.8 conversions of the whole circuit at about 135 s of one core a conversion alone (a profile run on the extracted MDAC, in the design notes) and 150 to 170 s with the cores shared in CI, so they end 68.8 minutes in whatever the other benches cost. The convert bench ends 54 minutes in and the mdac configuration about 30 minutes in. Each bench's minutes of the run of db0eb03 are in the design notes.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | leaf blocks and assemblies |
| `benches/` | ngspice decks and the Tcl command benches (trim search, whole-circuit runs, offset samples) |
| `tcl/` | measurement code: ngspice records, codes, sine fit, spectrum, trim search, decision audit, crossed-corner summary |
| `tests/` | unit tests of the measurement code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the signoff configurations, the locked limits and the pending list; `signoff/extra/` holds the configurations that CI does not run |
| `layout/` | the Magic script that draws the MDAC, and the script that renders its picture |
| `doc/` | design review, design notes and the layout picture |
