Design review
=============

The architecture was reviewed before design work by reviewers who had only the requirements and the plan. They worked concrete cases through it by hand and reported only faults they could show. The table keeps each case, its severity, the fix taken into the plan and the test or run that covers it. A second reading of the plan added cases 13 to 15, a review of the first whole circuit, by reading its netlists and by whole-circuit runs that saved the comparator nodes and the top plates, added cases 16 to 20, and a review of the corners work (gear and the decision audit, SAR2 settling, the park gates, the drawn MDAC and the crossed corners) added cases 21 to 29. A review of the model and the calibration logic, by reading and by runs of the model over 30 mismatch draws and of the MDAC at ff, 85 C and 1.14 V, added cases 30 to 37.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With top-plate sampling, the biased MDAC pair and comparator 1 sit on the sampling node. At -1 dBFS the pair is fully steered, so its gate charge is sampled as a clipped function of the input, and HD3 reaches 1 to 3 LSB (SNDR 44 to 51 dB).
     - blocks
     - SAR1 samples on its bottom plates with the top plates held at VCM, so the pair is balanced when the sample is taken and at the end of the conversion. Full scale is set by VREF1 alone and does not move with the calibration code.
     - convert_typ and convert_all; the convert bench prints hd3_db.
   * - 2
     - Residues settled from code-dependent states, because the MDAC follows every decision and SAR2 starts from the previous sample. At ss_hot the memory is 0.45 LSB rms (54.5 dB).
     - risk
     - The outputs of both MDAC stages are shorted until phase 9 and the SAR2 top plates are shorted in phases 6 to 8, so every residue settles from zero and the shortfall is a pure gain error. Tau at most 4 ns at ss_hot.
     - cal_sweep prints memory_pct, the change of the 15 to 16 gap after overloaded residues; convert_all at ss_hot.
   * - 3
     - A binary phase counter decoded with gates gives 25 to 31 ps runts at 0111 to 1000, and a runt on the sampling switch moves the top plates by 25 mV.
     - risk
     - An 8-flop Johnson counter, with every phase and window the AND of two bits, of which only one changes at each clock.
     - sequencer bench at ss_cold and ff_hot, row seq_runts (pulses under 1 ns on every phase line).
   * - 4
     - The comparator clock path was shorter than the sampling-switch path, so bit 4 was decided 0.2 to 0.6 ns before the sampling instant.
     - minor
     - The sample is taken at the end of phase 3 and the first decision in the second half of phase 4.
     - sequencer bench, row seq_first_decision (sampling edge to first comparator clock).
   * - 5
     - Comparator 2 sees the MDAC output common mode (0.70 V at ss_cold) with only 0.10 to 0.12 V of overdrive.
     - minor
     - A separate comparator2 cell sized for the 0.60 to 0.85 V input range.
     - comparator2 bench over that range at every corner, row comparator2_resolve.
   * - 6
     - Synchroniser flops and a clock gate on the free-running 320 MHz clock draw 16 to 22 uA at ff_hot, against 5 uA.
     - blocks
     - A static NAND driven by PD is the first gate on CLK and the synchroniser runs on the gated clock. The power-down budget is leakage only.
     - pd_current at ff_hot with the clock running.
   * - 7
     - The search changed FCODE at STB, in the middle of the forced SAR1 decisions, so the forced codes became 12 and 19 and the search ran to the end of its range.
     - blocks
     - The sequencer latches FORCE, FCODE, HOLD and CAL in phase 15, so a setting launched at STB k applies to frame k+1 and its D1 returns at STB k+2.
     - The forced-code record of the convert bench (whole circuit with FCODE changed just after each strobe, row calmode), and logic_bench, whose model follows this timing.
   * - 8
     - The search could not see PD. Released with PD, it counted the first wake-up conversions and settled near mid code with 8% gain error. PD during the search corrupted the trial.
     - blocks
     - PD goes to thalix_cal, aborts the current trial and keeps decided bits. The CAL register is never reset by PD, RST_N is synchronised to STB, 16 strobes are ignored after each release, and CAL_DONE is an output.
     - logic_bench (RST_N released with PD high, PD in the middle of a trial) and logic_reset.
   * - 9
     - The 15 to 16 step uses every SAR1 capacitor, so with 16 fF units the search sets the gain 1.2% (one sigma) off the average step, and SNDR falls to 55.3 dB at two sigma.
     - risk
     - SAR1 units of 40 fF (sigma about 0.2%), with the carry mismatch and DAC INL carried in the noise budget.
     - `make model-draws` (the model bench over 30 mismatch samples at ss_hot), recorded in the design notes.
   * - 10
     - A whole-circuit run scaled from a published SAR run costs about 65 CPU minutes a corner, beyond the CI budget.
     - blocks
     - A 4-conversion pilot measures the cost first, and the records are 24 samples from 400 ns (wake) and 32 coherent samples (convert).
     - The pilot's CPU seconds a conversion are recorded in the design notes, and the whole-circuit benches carry their time-outs.
   * - 11
     - With a constant-gm bias the load drop grows as mobility falls, so ss_hot sets the output common mode and crushes the stage-2 tail.
     - risk
     - A headroom table at every corner: stage-1 load drop at most 0.2 V at tt, stage-2 tail at least 150 mV, stage-2 output common mode at least 0.65 V.
     - mdac_thd bench prints tail2_v, cm1_v and cm2_v at every corner.
   * - 12
     - The redundancy at the top plates is k times 18.75 mV and shrinks at the high-gain end, while comparator 2, DAC settling and the SAR2 memory were missing from the offset budget.
     - minor
     - The offset budget is stated at the top plates at the smallest k, with a 9 mV design target for the 12 mV row.
     - offset row, with target_margin_mv printed by the offset bench.
   * - 13
     - The supplies rise with PD low. Only PD resets the synchroniser and counter, so an illegal Johnson state (240 of 256) is kept for good, and several phases are active at once in every frame.
     - blocks
     - The second counter flop takes the majority of q0, q1 and not q4. The legal cycle is unchanged and every illegal state joins it within 13 clocks (all 256 states checked by enumeration), with no new port.
     - sequencer_start bench (PD low, counter loaded with 10011010), rows seq_start_track and seq_start_frame.
   * - 14
     - PD stops STB, the only clock of the search, so a search that samples or synchronises PD never sees it. The old trial resumes with wake-up conversions in its average.
     - blocks
     - PD must reset the trial state of thalix_cal asynchronously (counts, sum, FORCE, HOLD and the 16-strobe wait) but not CAL or the bit index, and its bench must stop STB while PD is high.
     - logic_bench: PD in the middle of a trial with STB stopped while PD is high, the decided bits and CAL kept.
   * - 15
     - The power row leaves out thalix_cal, which is clocked by STB and forms DOUT in every conversion, so a core at 1.38 mW passes while the macro draws about 1.43 mW.
     - blocks
     - Once thalix_cal is synthesised, its active power from a short gate-level run at tt, driven by the convert run's codes, is added to convert.power_mw.
     - The convert bench runs thalix_cal's gate netlist on the strobe and codes of its first record and adds its power to power_mw (row power).
   * - 16
     - SAR1 decisions came out wrong in the whole circuit although the top plates were right: 3 of 20 at tt and 7 of 45 at ff_hot, with up to 29.6 mV at the top plates. At the trapezoidal default ngspice stepped 64 ps through a regeneration of about 20 ps and inverted the latch, which gave the 35.8 dB of the first convert record.
     - blocks
     - Every whole-circuit deck integrates with gear, with KLU as its solver. Each whole-circuit bench audits both comparators on its own record, and the comparators' internal nodes carry wire estimates.
     - Rows audit_wake1, audit_wake2 (wake at every corner), audit_convert1 and audit_convert2 (convert at tt), and make audit; convert_typ, convert_all and wake.
   * - 17
     - First-stage offset was 20.4 mV at 3 sigma at tt against 12 mV, with comparator 1 at 5.5 mV sigma and the MDAC input at 3.0 mV.
     - blocks
     - Comparator 1 and the MDAC each at 2.5 mV sigma or less. A static preamplifier with a larger MDAC pair reached 10.5 to 11.2 mV but lowered the top-plate attenuation by about 17% and disturbed the top plates after large steps, so it is not in the circuit yet. A third attempt with longer latch and stage-2 devices at the same top-plate load reached 5.02 mV sigma at tt. The three attempts are in the design notes.
     - offset at every corner, on the pending list with its figures.
   * - 18
     - A whole-circuit conversion cost 80 to 125 s of one core against the 50 s planned, and gear adds about 20%, so CI took 80 of the 120 minutes that a landing allows.
     - risk
     - KLU in every whole-circuit deck (the pilot gives 118 s a conversion at tt with gear and KLU), and the configurations run side by side. The sequencer's cells were counted: 1378 transistors, 714 of them in its 21 flops. The kit's flop without Q_N saves 2 of 34 transistors, so the cells were left as they are. The residue gain runs hold the time step to 0.5 ns instead of 0.1 ns (the gain moved by 0.002% at tt), and the offset ramp takes 250 ns instead of 500 ns, so the whole-circuit records start earlier in CI.
     - The CI time recorded in the README and the pilot figure in the design notes.
   * - 19
     - The stage-1 load drops 0.36 V at tt, not the planned 0.2 V, because 0.2 V gave -44.7 dB THD at ss_cold.
     - minor
     - Accepted. The stage-2 tail keeps 0.29 V at ss_hot.
     - mdac_thd prints tail2_v, cm1_v and cm2_v at every corner.
   * - 20
     - Under gear, convert_all still missed at tt, ss_cold and ss_hot and wake missed at ss_cold, because the SAR2 top plate was still moving when comparator 2 fired. The pull-downs to VREF2N had 0.64 V of gate drive at 1.14 V.
     - blocks
     - The SAR2 pull-downs are 0.4 um long and sized with the bit weight, so the first SAR2 step settles to 0.0004 LSB at ss_cold.
     - Row sar2_settle at every corner (first SAR2 step through the sequencer's own logic path, read when the comparator clock rises); convert_all and wake.
   * - 21
     - CI took 103.7 minutes on 8 cores, near the 120 minutes that a landing allows, before the model, logic and flow benches exist. One whole-circuit record is the critical path (35 conversions for convert and 33.4 for wake at 100 to 125 s of one core each, behind a trim search), the records started 10.7 minutes in behind the offset samples, and both configurations took every core.
     - blocks
     - Wake records of 16 samples from 400 ns, fitted at the bench's known frequency with three parameters and a residual over N - 3 degrees of freedom. The convert record runs as two records of 16 coherent samples side by side after one trim search, the second with the sine advanced by 180 degrees, and the bench fails unless their strobe times agree within 10 ps. The whole-circuit rows stand first, so their benches start first, and the two configurations share the cores. On the extracted MDAC a wake record alone takes 56 to 64 minutes, so the other benches were made to fit beside it: the forced-code record runs in the convert bench, the offset samples run the comparator and the MDAC in two small decks, the residue gain runs use the default reltol, and the MDAC's circuit fault runs in the MDAC's configuration.
     - The CI time in the README, each bench's minutes of that run in the design notes, and the comparison of the split and the whole convert record in the design notes.
   * - 22
     - On the extraction the calibration steps were uneven and the range too short (best code 0 with no spare code at tt and ff_hot), because every bit's bottom-plate net carried a fixed 9 to 10 fF of switch, bus and track whatever its unit count.
     - blocks
     - Every calibration unit is a cell with its own park switch and the same bottom-plate wiring, so the parasitic scales with the unit count and the weights stay binary.
     - cal_step, cal_best and cal_spare at every corner on the extraction.
   * - 23
     - A per-unit parasitic of 2 to 3 fF cuts each unit's step and leaves the off units loading the top plate, so 11.5 fF units give a range G(0)/G(31) of about 1.19, against the corner spread plus two spare codes a side.
     - risk
     - One unit cell was extracted first, the unit is 14.9 fF for a range of at least 1.25 after its parasitic, and the residue gain was re-centred for the lower attenuation.
     - cal_spare at every corner on the extraction.
   * - 24
     - The park gates turned off 0.21 ns after TRKT fell and 0.16 ns before EN1 moved the bottom plates, which was never measured at ss_cold or on the extraction. A unit still parked when the bottom plates leave the input acts as an on unit for that jump.
     - risk
     - The sequencer's PARK line covers phases 0 to 2 of a tracking frame, so the park ends a whole phase before TRKT releases the top plates.
     - Row park_lead at every corner on the extraction (last park gate off to the fall of TRKT), recorded in the design notes; wake and convert_all.
   * - 25
     - The planted circuit fault patched only the MDAC schematic, so once the extraction is simulated the fault's copy keeps the old drawing and mdac_thd does not move.
     - blocks
     - The degeneration short is planted in the schematic and in the drawing script, and the drawing is the fault's build step.
     - signoff run of the thalix configuration with only the faults check.
   * - 26
     - The top-plate route from SAR1 to the MDAC had no wire estimate in the assembly, and the column floorplan put 71 and 76 fF of wiring on the MDAC inputs, which lowers k by about 4.5%.
     - risk
     - The array sits beside the stage-1 pair with INP and INN routed side by side and short, and the thalix assembly carries a wire estimate on each SAR1 top plate.
     - The extracted top-plate capacitance and the MDAC area from signoff, in the design notes.
   * - 27
     - The search averages eight conversions of one held sample, which averages noise but not quantization, so the stated search resolution holds only with enough noise at SAR2. A noiseless model with zero offsets shows the search as exact.
     - risk
     - The model sweeps the offset across one SAR2 LSB with its .noise estimate and prints the search's gain error, and the datasheet states what it shows. The model showed the binary search alone stopping 2.5% high at ss_hot, so the search now also walks across the band of codes whose gap reads exactly 32 and ends in its middle.
     - Row search_error of the project's configuration (model bench at every corner, at most 1.6%), the datasheet's calibration section, and the 30-draw target recorded in the design notes.
   * - 28
     - thalix_cal at transistor level inside the whole-circuit records would cost about as much as the sequencer again.
     - risk
     - In the whole-circuit records the outputs of thalix_cal toward the analog are constant once calibrated, so the benches' sources stand in for them and the benches form DOUT. Its gate netlist runs in the pd bench and in a short gate-level power run inside the convert bench.
     - pd_current and power with thalix_cal's gate netlist included; calmode on the transistors and the logic bench around the model for its timing.
   * - 29
     - In a wake record at ss_cold with another input frequency and phase, comparator 1 decided one of 163 decisions against a +2.14 mV input, because the StrongARM kicks the top plates at its clock edge after two large decisions of the same sign.
     - risk
     - Comparator 1 has a preamplifier ahead of its latch, which isolates the top plates from the latch's kick (row kickback: 0.12 to 0.17 mV at the plates). The audit is also run on a second wake stimulus at every corner outside CI. That stimulus still finds one decision of 120 against its input at ss_cold (-1.14 mV) and one at ss_hot (-0.69 mV), no longer from the kick but from a memory of the previous conversion in the zero and the preamplifier's lag behind the late SAR1 DAC step, so the case stays open (row audit-second-stimulus on the pending list, tries in the design notes).
     - make audit with its second wake stimulus, recorded in the design notes; row kickback; a replay of the failing decision on comparator 1 alone, recorded in the design notes.
   * - 30
     - The search measures the 15 to 16 step, the MSB carry, where every SAR1 capacitor switches. It sets the residue gain right for the transition with the largest DAC mismatch and off by the carry error for the other 30. Over 30 draws of the SAR1 units in the model at ff_hot, the searched code gave 0.32 dB less SNDR than the best code of the same draw on average and up to 2.1 dB less (56.17 dB at code 4 against 58.27 dB at code 8). At tt the CI's draw gave 69.1 dB SFDR at the searched code 14 and 70.4 dB at code 17, so the stretch row sfdr is lost to the search and not to the circuit.
     - risk
     - Open, left for later work together with case 35. The search is to move to a transition that switches a single SAR1 unit, with a residue pair symmetric about zero (for example a calibration frame that samples a DAC code instead of the input), and is to be shown first with the model's offset sweep and draws.
     - `make model-draws`, which also records every code within four of the searched one with the code held and lists for each draw the SNDR at the searched and at the best code, and the largest loss; rows sndr, sfdr and search_error.
   * - 31
     - At ff, 85 C and 1.14 V with bcs passives the MDAC fails in two ways. mdac_thd gives -43.7 dB with the stage-1 and stage-2 output common modes at 0.61 and 0.60 V, and the trim search finds a residue gain of 3.72 at code 0, so no code reaches 4. The whole-circuit record there gives 55.45 dB SNDR against 56 dB. The constant-gm bias sets the same load drop at both supplies, so the 0.12 V of supply lost comes straight off both output common modes. None of the four locked corners has ff with the low supply.
     - blocks
     - The fifth corner ff_hot_low (ff, 1.14 V, 85 C, bcs passives) is added for every row except the whole-circuit records. The MDAC must keep its output common modes and its gain at the low supply, with the headroom table at all five corners. That MDAC work is still open.
     - mdac_thd, cal_step, cal_best, cal_spare and sndr at ff_hot_low.
   * - 32
     - `make` on a fresh clone stopped at once, because the convert bench needs build/layout/mdac.gds, which only `make layout` or `make test` drew.
     - minor
     - Every make target that runs a bench of the thalix configuration depends on the drawing, and draws it when it is missing or older than its script.
     - `make` from a fresh clone with an empty HOME.
   * - 33
     - When the search landed on code 0, 1, 2, 4, 8 or 16, the model bench took the transistor gain from the residue runs that had fitted the model's own parameters, so model_gain measured the spread of the fit and not the agreement with the transistors. Code 16 is where a re-centred gain lands at tt.
     - risk
     - The model bench always runs a transistor residue gain of its own at the searched code.
     - Row model_gain at every corner.
   * - 34
     - Two of the 30 offset samples at ss_hot stopped on a time step at top1p in the comparator trip deck, so the offset row printed as not measured there and `make model-draws` failed on the same two samples. A check that cannot run is a failure, not a smaller sample.
     - risk
     - Every offset sample must run. The offset bench runs with the preamplifier's zero running, 30 samples at each of the five corners, and the row is judged over all 30.
     - Row offset at every corner; `make model-draws`.
   * - 35
     - The first wording of the fix for case 30, a half-step unit at code 16 with residues of zero and half a step, would lose the stated resolution. With one residue fixed at zero, the band of gains whose quantized gap reads 16 is 6.25% wide and centred at (0.5 - f)/16 for a SAR2 offset fraction f, so the walk to its middle ends 3.1% off at f = 0 and 2.3% off at the sweep's steps 1 and 7, against 1.6%.
     - blocks
     - Open with case 30. The new search must keep a residue pair symmetric about zero, or dither SAR2 in quarter codes across the 8 samples, and is to be shown with the model's offset sweep before it is built.
     - Row search_error.
   * - 36
     - During tracking the top plates sit R_sw Cdac dVin/dt away from VCM (400 ohm top-plate switches and 1.28 pF), which is 2.2 to 3.4 mV at 2 MHz and -1 dBFS and 10 to 17 mV at 9.7 MHz, largest at the zero crossings. A preamplifier that zeroes on the top plates would store that as offset while the MDAC's residue does not, and the decision thresholds would move against the residue by as much, beyond the redundancy at 9.7 MHz. The model cannot show this.
     - blocks
     - Comparator 1's preamplifier zeroes with its inputs off the top plates and held on VCM by its own switches, and reconnects before TRKT falls.
     - Row offset with the zero running as in a conversion, wake and convert, and the second wake stimulus of `make audit`.
   * - 37
     - The offset budget was closed against k times 18.75 mV at k = 0.80, but the unit array gives k of about 0.73 at code 25 (the trim code at ss_cold) and 0.70 at code 31. There the redundancy at the top plates is 13.7 and 13.1 mV against the budget's 14.5 mV total, and a design target raised to 10 mV would take more.
     - risk
     - The budget is stated at the smallest k in use. Comparator 1 and the MDAC together are held to 9 mV at 3 sigma (comparator residual 1.2 mV and MDAC 2.7 mV sigma), 13.5 mV in all.
     - The offset bench's design target beside its figure, and row offset_redundancy, which gives k times 18.75 mV at the corner's trim code.
   * - 38
     - The datasheet claimed wake-up within 0.6 LSB at every corner, and gave no search input bound and nothing on temperature.
     - risk
     - Names the four wake corners, a differential input well within 18.75 mV, a new search after temperature moves.
     - Datasheet.
