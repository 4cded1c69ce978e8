Design notes
============

Each note records a failure met during design, its cause and the fix. Figures name the run that gave them and come from schematic simulations unless stated otherwise.

Sequencer
---------

SAR bits held in latches took the wrong decision
   A first cut held the SAR bits in latches opened by the AND of the gated clock and the phase after each decision. At tt the MSB of SAR1 changed at the start of phase 6 instead of phase 5, because the gate opened for about 200 ps at the far edge of its phase: the clock rises before the counter moves, so the AND of the clock and the old phase is briefly true. The bits are now flops loaded by the NAND of the inverted clock and the decision phase. That clock falls first at a phase boundary, so the capture edge comes before the counter moves and no window opens twice. Latches remain only where their gate is a two-bit phase decode (frame, holding and strobe latches), which cannot glitch because one counter bit changes at a time.

Illegal counter states were kept for good
   Nothing but PD resets the counter, and the supplies may rise with PD low. An 8-flop Johnson counter with plain feedback has 240 illegal states, none of which returns to the legal cycle. The second flop now takes the majority of q0, q1 and not q4. An enumeration of all 256 states showed that this leaves the 16 legal states in order and brings every other state into the cycle within 13 clocks. No single two-input change of one flop does this, which was also checked by enumeration. The sequencer_start bench loads 10011010 with PD low and measures a 12.3 ns tracking window and a 50.0 ns strobe period after 250 ns (schematic, tt).

Sequencer bench read the dummy decision as the first
   The sequencer bench measured the time from the sampling edge to the first SAR1 decision as the first rising edge of CK1 after the start of the record, and once the sequencer clocked a dummy decision in phase 2 for the comparator's zero, that edge came before the sampling edge: -4.95 ns at ss_cold in the CI run of commit b0812d4. The bench now takes the first CK1 edge after TRKT falls, 1.30 ns at ss_cold and 1.42 ns at ff_hot (signoff sim of sequencer, 2026-12-22).

Whole-circuit simulation cost
   The sequencer alone, about 1300 sg13_lv transistors, costs 70 to 80 s of one core a 50 ns frame at tt in ngspice (25 and 30 ns test runs, 4 Newton iterations a time point, 20 ms a matrix load). The 4-conversion pilot of the whole circuit (pilot bench, five frames from power-down release) took 549 s at tt, 104 s a conversion, with other runs sharing the machine. A separate pilot at ss_cold was not run. The wake runs of the first whole signoff run cost 125 s a conversion at tt, 131 s at ss_cold, 123 s at ss_hot and 124 s at ff_hot (34 frames each, eight runs sharing eight cores), and the whole spec check took 91 minutes. This is about twice the 50 s a conversion that the plan allows, so the whole-circuit benches carry a 110-minute limit and CI takes longer than its 30-minute aim. Gear integration was slower (787 against 606 time points in 30 ns), tighter vntol and abstol changed nothing, and a trtol of 25 saved 20%, which was not taken because it loosens the truncation error of every analog node. With gear and KLU in the whole-circuit deck, the pilot bench at tt took 624 s for its 5.3 frames, 118 s a conversion, with seven other simulations sharing the eight cores.

Simulation cost
---------------

CI took over 100 minutes
   A CI run took 103.7 minutes on eight cores, because one whole-circuit record (35 conversions for convert and 33.4 for wake, 100 to 125 s of one core each, behind a trim search) was its critical path, the records started about 11 minutes in behind the offset samples, and the two configurations each took every core. The wake record now keeps 16 samples from 400 ns after the release and stops 5 ns after the 16th strobe (24.8 conversions), and both wake figures come from a three-parameter sine fit at the bench's own frequency, whose residual is taken over N - 3 degrees of freedom. The convert record runs as two records of 16 coherent samples side by side after one trim search, the second with the sine 180 degrees ahead, which holds samples 16 to 31 of the old 32-sample record. The bench fails unless the strobe times of the two records agree within 10 ps, orders the 32 codes for the spectrum, sums the two decision audits and averages the two powers. The whole-circuit rows now stand first, so their benches start first, and `make signoff` gives the thalix configuration seven cores and the mdac configuration one.

Bench minutes of the CI run
   The CI run of commit db0eb03 (clean clone, eight cores, 2026-12-21) took 71.7 minutes, against 100.5 minutes for commit 17bef71. The times below are minutes from the start of the signoff runs, read from the run folders' file times, and the core-minutes add up every run of the bench.

   .. list-table::
      :header-rows: 1

      * - bench
        - runs
        - start
        - end
        - core-minutes
      * - wake
        - 4
        - 0.0
        - 71.5
        - 277
      * - convert (trim search, then two half records and the forced-code record side by side)
        - 1
        - 0.0
        - 55.1
        - about 136 over four processes (the forced-code record ends at 29.7)
      * - mdac_thd
        - 4
        - 0.0
        - 7.4
        - 13
      * - cal_sweep
        - 4
        - 5.7
        - 29.1
        - 44
      * - offset
        - 120
        - 28.0
        - 39.4
        - 22
      * - pd, bias, sequencer, sequencer_start
        - 8
        - 39.3
        - 54.4
        - 26
      * - park_order
        - 4
        - 50.2
        - 57.5
        - 10
      * - comparator, comparator2, sampling, sar2_settle
        - 16
        - 55.1
        - 64.5
        - 20

   The mdac configuration ran on its one core beside them and ended 30.4 minutes in (DRC 5.2 minutes, the four mdac_thd runs 14.6 minutes, the two faults 15.8 minutes). With the forced-code record inside convert, ten simulations shared the eight cores for the first half hour, so a wake conversion cost about 170 s against 154 s in the run before, and the wake records are the whole run's tail. About 580 core-minutes were simulated in 71.7 minutes, which keeps the eight cores busy for all but the last seven minutes. The CI run of commit 071a537, which only joins two copies of the single-deck ngspice call into one helper, took 69.0 minutes with the same figures, its wake records ending at 68.8 minutes and convert at 53.5.

Split convert record against the whole record
   On the circuit of the previous version at tt (signoff sim of the convert bench, one core a process, 2026-12-21), the split record and the 35-conversion record gave the same 32 codes, 62.95 dB SNDR, 67.04 dB SFDR and -108.93 dB HD3, both with calibration code 13 and no wrong decision. The strobe times of the two split records agreed within 2.93 ps, and they matched the whole record's samples 0 to 15 and 16 to 31 within 0.10 ps. The power was 0.7683 mW (0.7700 and 0.7665 mW for the two records) against 0.7680 mW. The split record took 37.0 minutes (a 79 s trim search, then 2129 and 2076 s side by side) and the whole record 66.9 minutes. The new wake bench on the same circuit at tt gave a largest error of 0.484 LSB and 62.07 dB SINAD over its 16 samples, with no wrong decision, in 49.8 minutes.

Extraction raised the cost of every run with the MDAC
   With the unit array and the drawn MDAC, the pilot bench costs 141.5 s a conversion at tt on the extraction and 132.9 s on the schematic, with eight simulations sharing the eight cores (signoff sim of pilot, 2026-12-21), against 112 to 118 s before. An offset sample takes about 52 s on the extraction against 26 s on the schematic and 17 s with the old array (two samples at tt each), because the 910 coupling capacitors of the extracted MDAC make the matrix of this small deck much denser. KLU did not change it (54 s), and parking the off units saved only 10 s. A residue gain run for cal_sweep takes about 21 s.

CI still over the hour on the extraction
   A profile of the whole circuit at tt (the wake deck of the CI run of 17bef71, extracted MDAC, cut to 150 ns and run by hand alone on the machine, ngspice rusage) took 405 s for about three conversions. Device evaluation took 91% of it, over 7127 equations, with 4548 time points of which 1061 were rejected and 4.4 Newton iterations a point, so a conversion costs about 135 s of one core alone and about 154 s with eight simulations on the eight cores (the tt wake record of that run, 29 147 time points in 64 minutes). A wake record of 16 samples from 400 ns is 24.8 conversions, so each of the four takes 56 to 64 minutes, and CI cannot end within 60 minutes while those records keep their length, whatever the other benches cost. Three changes to the numerics were tried by hand on the same deck cut to 90 ns and dropped. A clock with smooth tanh edges of the same 100 ps, which sets no breakpoints, needed 21% fewer accepted points but 37% more iterations and ran 33% longer. An itl4 of 6, 20 or 40 gave the same 12 359 iterations, so no point needs six Newton steps and the rejections come from the truncation error. Edges of 200 ps saved 2% of the iterations. The sequencer's standard cells hold 1386 of the circuit's 1770 transistors and are required at transistor level.

   The other benches were made cheaper so that they run beside the wake records. The residue gain runs use the default reltol, which moved every gain of the four corners' calibration sweeps by at most 0.008% (ss_cold) and moved the step and best-code errors by at most 0.005 percentage points with the same best codes, at about half the cost (12.8 against 23.7 s at tt, code 16). The offset samples run the comparator and the MDAC in two small decks (see the offset notes), about 10 s a sample instead of 52 s. The forced-code record of calmode runs in the convert bench beside the two half records, instead of starting last and running alone. The park_order bench takes the default time step instead of 20 ps, which gives 2.481 against 2.489 ns at tt in half the time. The MDAC's degeneration fault runs in the MDAC's own configuration, which ends well before the thalix configuration, instead of after the thalix spec check. In the CI run of commit db0eb03 the runs added up to about 580 core-minutes and the run took 71.7 minutes, with the wake records as its tail (bench minutes above). A shorter CI needs either wake records of fewer conversions or a cheaper conversion, because the four records alone hold four cores for about an hour.

CI over its bound once the model, logic and flow ran
   The CI run of commit acd6349 (clean clone, eight cores, from 22:39 UTC on 2026-12-21) took 81.7 minutes, against 69.0 minutes for 071a537 and the 75 minutes allowed once the model, logic and flow benches run. Every row but offset was met. The wake records again were the tail, but with the model bench, the flow, the logic bench, thalix_cal's gate-level power run and a third configuration sharing the cores, they ended 72.8 (ss_hot) to 81.3 minutes in instead of 68.8, at 170 to 190 s a conversion against 135 s alone. The small benches of the project's own rows, which start last, ended 78.3 minutes in. The times below are minutes from the start of the signoff runs, read from the run folders' file times.

   .. list-table::
      :header-rows: 1

      * - bench
        - start
        - end
        - core-minutes
      * - wake (4 runs)
        - 0.0
        - 81.3
        - 311
      * - convert (three records and the gate-level power run)
        - 0.0
        - 56.8
        - about 150
      * - mdac_thd, cal_sweep, offset
        - 0.0
        - 36.1
        - 72
      * - pd, bias
        - 36.0
        - 44.4
        - 17
      * - model (4 runs), logic, flow
        - 44.2
        - 56.2
        - 18.5
      * - sequencer, sequencer_start, park_order
        - 50.9
        - 68.0
        - 35
      * - comparator, comparator2, sampling, sar2_settle
        - 64.8
        - 78.3
        - 40

   The model configuration (model and logic at tt with two planted faults) ended 9.6 minutes in and the mdac configuration 28.3 minutes in, each on one core. The cores were busy for the whole run, so the 75 minutes need less work beside the records or cheaper records, and neither the wake records nor the convert record were changed here. The row ci-time on the pending list holds the figure.

CI run of the self-zeroing comparator
   The CI run of commit 38b6ecc (clean clone, eight cores, from 15:44 UTC on 2026-12-22) took 46.4 minutes, against 81.7 minutes for acd6349, with the same wake and convert record lengths. Read from the run folders' file times, the model configuration ended 5.5 minutes in, the comparator configuration (the offset row at tt over 30 samples and its planted fault) 14.2, the mdac configuration 18.3, the convert bench 34.6 and the four wake records 39.7 to 42.6 minutes in, and the thalix spec check 46.2 minutes in. The cause of the shorter run was not looked for: no bench was made cheaper between the two runs, and the earlier run's machine may have been shared.

Front end
---------

Comparator repeated its last decision
   The NAND set-reset latch loaded the two StrongARM nodes unequally depending on its own state, which gave a memory larger than 0.5 mV. Identical inverters now sit between the StrongARM and the set-reset latch.

Bootstrap gate overstress at the start of tracking
   The hold signal fell before track rose, so the control node dumped charge into a floating node while the gate dipped below ground, and the gate-source voltage reached 1.38 V at tt. Hold is now derived from track through an inverter with a weak pull-down, so it falls last and rises first. The largest gate-source voltage is 1.22 V at tt and 1.28 V at ff_hot (sampling bench, schematic).

SAR1 DAC settled too slowly at the slow corners
   The VREFN driver was slow, so the MSB bottom plate floated up to 1.29 V and then had to slew. The settling error 1.5 ns after the MSB decision was 0.90 mV at ss_cold and 0.66 mV at ss_hot. The unit switches are now 1 um PMOS and 2.5 um NMOS at L = 0.4 um with scaled NOR, NAND and buffer stages, and the error is 0.12 mV at ss_cold and 0.14 mV at ss_hot (sampling bench, schematic).

Residue path
------------

Stage 2 left saturation at ff_hot
   With stage-2 input devices at L = 0.5 um, and later 0.18 or 0.25 um, the low threshold at ff_hot lifted the sources until the pair entered triode, and THD was -34 to -44 dB. The pair is now at L = 0.13 um with a lower stage-1 output common mode.

Tail units in triode at ss_hot
   Tail units of W = 2 um and L = 1 um ran in triode at ss_hot and cost 10% of gain. The unit is now 6 um wide.

Gain spread of the bias against the pair
   A weak-inversion bias core gave a residue-gain spread of -12% to +8% over the corners against the strong-inversion input pair. A core run at the pair's current density brought the spread to about -6% to +5%, well inside the calibration range.

Power-down leakage of long tails
   Long-L tails have a low threshold, and the MDAC, bias and SAR2 DAC leaked 1.5 uA at ff_hot in power-down. Each tail is now a long device over a short one. A short device on top made the mirror sensitive to its drain voltage (-6% to -11%), so the long device sits on top, and the bottom device is 0.2 um long because the kit's 2 nm length mismatch does not scale with area (offset sigma 3.3 mV at 0.13 um, 2.5 mV at 0.2 um). The three blocks now leak 0.29 uA at ff_hot.

Stage-1 load drop above its target
   The plan asks for a stage-1 load drop of at most 0.2 V at tt. With 0.2 V and a gain of 2.2 a stage, THD was -44.7 dB at ss_cold, because the constant-gm bias shrinks the load drop at ss_cold to about 0.7 of its tt value and the pair then runs at a high gm/Id. Splits that kept 0.2 V reached only -48 to -49.6 dB. The stage-1 drop is 0.36 V at tt, and the stage-2 tail, which the 0.2 V target protects, keeps 0.29 V at ss_hot (mdac_thd bench, schematic). This departs from the plan's headroom table and is written down here for its review.

Whole circuit
-------------

Operating point failed with the top plates floating
   The first whole-circuit run stopped before its first time point. Gmin and source stepping failed, because in power-down every DAC top plate and calibration bottom node is held only by capacitors and off switches. Every simulation now runs with a 1 Tohm shunt from each node to ground (rshunt), which adds under 1 pA a node and is far slower than any settling in a frame.

Comparator decisions inverted by the integration method
   The first whole signoff run gave 35.8 dB at tt (convert bench, schematic). Runs that saved the comparator nodes showed comparator 1 deciding against the sign of its input in 3 of the first 20 SAR1 decisions at tt and 7 of 45 at ff_hot, with up to 29.6 mV on the top plates. ngspice took 64 ps trapezoidal steps through a regeneration of about 20 ps and inverted the latch, while the same waveforms replayed on the comparator alone with a 5 ps step decided every one right. Every whole-circuit deck now integrates with gear (with KLU as the solver), and each whole-circuit bench audits both comparators on its own record: a decision counts as wrong when its output disagrees with the sign of the input 10 ps before the clock edge by more than 0.5 mV (comparator 1) or 1 mV (comparator 2). The wake and convert benches print the counts, and rows of the project's configuration hold them at zero. The comparators' internal nodes carry 1 to 3 fF wire estimates like every other node.

Audit counted decisions on empty top plates
   The first version of the audit found 4 wrong comparator 2 decisions in the wake record at ss_cold and in the convert record at tt, with -75 to -141 mV at the inputs. All of them came before the first strobe, when the SAR2 top plates still sat near ground after power-down (0.002 V and 0.077 V at ss_cold), far below comparator 2's input range, and none of them converts a sample. The audit now judges the decisions from the first strobe on and prints how many it left out. On the records of 2026-12-20 (signoff sim of wake at every corner and of convert and calmode at tt, schematic) every judged decision agrees with its input: 163 of comparator 1 and 193 of comparator 2 in each wake record.

Second wake stimulus decided against small inputs
   A wake record at ss_cold with another frequency and phase than the bench's had one comparator 1 decision against a +2.14 mV input, because the StrongARM kicks the top plates at its clock edge after two large decisions of the same sign. `make audit` therefore also runs a second stimulus (1.37 MHz, 130 degrees) at every corner. On the previous circuit at tt it found 3 wrong comparator 1 decisions (+0.52, -0.56 and -3.80 mV). On this version (extracted MDAC, signoff sim of wake_alt from signoff/extra/audit.toml, 2026-12-21) it found 4, 1, 2 and 1 of 121 judged comparator 1 decisions at tt, ss_cold, ss_hot and ff_hot against inputs of -3.54 to +0.75 mV, and none of comparator 2. The codes of those records stayed within 0.70 LSB of their fitted sine, but because their audit did not pass, their error and SINAD figures do not count as whole-circuit figures. The top plates must be isolated from the kickback (a preamplifier, which the offset needs anyway, or neutralisation capacitors), which joins the next offset attempt, and the case is on the pending list.

Wake-up record below its SINAD at tt and ss_hot
   The wake record gives 53.95 dB at tt and 54.48 dB at ss_hot against the 56 dB of convert_all (schematic, CI run of the previous version). A rerun of the first 760 ns at tt that saved the inner nodes (same deck and codes as the CI record) located the error. D2 follows the SAR2 top plates within 0.56 LSB of a straight line, the MDAC output follows 4.989 times the SAR1 top-plate residue within 0.53 mV from 76 ns on, the SAR1 bottom plates are within 0.5 mV of the input at the end of tracking, and the sampling edges are spaced evenly within 7 ps. Against the sampled input the codes stay within 1 LSB of a straight line from 176 to 626 ns, but miss by -2.7 and -1.5 LSB at 76 and 126 ns and by -1.9 LSB at 676 ns, the samples next to the input's peaks, and the SAR1 top-plate residue carries the same errors (2.4, 1.2 and 1.7 mV). During the first SAR1 trials at full scale the top plates swing from 0.22 V to 1.21 V, above VDDA. Leakage through the PMOS top-plate switches and calibration park switches was suspected, because a 16 um switch conducts 0.27 nA at tt with its top-plate side at 1.2 V (2.3 nA at ss_hot), but the same rerun with the n-wells of those switches at 1.6 V gave the same errors (2.7, 1.4 and 2.0 mV), so leakage of the switches' wells is not the cause. The same 760 ns rerun with every calibration bit set (no off unit, so no floating bottom plate) cut the errors to 1.1, 0.7 and 0.8 mV, and with every bit clear (31 floating units a side) they grew to 5.8, 2.7 and 3.3 mV. The decision audit passed on the original rerun, the raised-well rerun and the all-set rerun, but found two inverted comparator 1 decisions (-2.4 and +2.9 mV at 90.5 and 540.5 ns) in the all-clear rerun, so its figures only show the trend. In that last run the floating bottom plates of bit 4 sat at a mean of 1.35 V just after the release and drifted down to 1.21 V by 750 ns, and they swung up to 1.73 V at the input's peaks. So the off units' bottom plates start above VDDA after the release and ride higher still at the peaks, the park PMOS then conducts from drain to source with its gate at VDDA (raising its well does not stop the channel), charge is lost from the top plates, and the loss fades as the nodes come down over the first microsecond. Why the bottom plates start so high was not examined. The off units are now parked to VCM while the top plates track. The MDAC has a track input (TRK, from the sequencer's TRKT), and each bit's inverter became a NOR of its CAL bit and the buffered track line, so an off unit floats only from the end of tracking and starts every conversion with no charge on it. In a rerun of the first 760 ns at tt with the same codes, the park gates passed 0.45 V about 0.21 ns after TRKT fell, 0.16 ns before EN1 rose, the top-plate residue errors at 76, 126 and 676 ns fell to 1.0, 0.7 and 0.8 mV (the figures of the all-set run), and the audit found no wrong decision. The wake records then gave SINAD of 60.58 dB at tt and 61.03 dB at ss_hot with largest errors of 0.53 and 0.57 LSB (signoff sim of wake, 2026-12-21, schematic). The residue memory after an overloaded frame, which cal_sweep reads from the 15 to 16 gap, fell from -0.38 and -0.59% to -0.03 and -0.01% at ss_hot and ff_hot (cal_sweep, 2026-12-21), so the floating plates had also carried charge from one frame to the next. The off bottom plates of bit 4 still reach 1.29 V at the input's peaks (top plates up to 1.27 V), because they start each conversion about 60 mV above VCM on both sides once the park and top-plate switches have opened.

Input amplitude doubled in the first pilot
   The first pilot converted every sample as 31 and 63. The bench gave the sine 1.07 V of peak a side instead of 0.267 V, because the -1 dBFS amplitude was taken from the 1.2 V peak-to-peak span and not the 0.6 V differential peak. A run with a DC input of +100 mV then gave D1 = 18 and D2 = 37, the values expected for a residue gain of 3.95, and the benches were corrected.

SAR2 DAC settling
-----------------

SAR2 codes wrong at the slow corners
   Under gear both comparators decided right, yet the wake records gave SINAD of 41.3 dB at ss_cold and 49.6 dB at ss_hot, with codes up to 4.6 LSB off. The SAR2 top plate was still moving when comparator 2 fired, 1.4 ns after a code change. The pull-downs to VREF2N see only 0.64 V of gate drive at 1.14 V, and at L = 0.13 um with 2 um for the MSB they sat near threshold at ss_cold. The sar2_settle bench, which drives the first SAR2 step through the sequencer's own flop, buffer and gate and reads the top plates when the comparator clock rises, gave 5.18 LSB of error at ss_cold. The pull-downs are now 0.4 um long, where the threshold is lower, and 0.5 um wide a unit capacitor (8 um for the MSB), with the pull-ups 0.25 um a unit. The same bench now gives 0.0019, 0.0004, 0.0008 and 0.0009 LSB at tt, ss_cold, ss_hot and ff_hot (schematic), against the quarter LSB of its row.

Settling bench read the comparator's kickback
   A first version of sar2_settle took the final top-plate value at a fixed time, which fell in the middle of a comparator evaluation, and reported 0.6 to 0.9 LSB for any driver size. The kickback of an evaluating comparator was read as settling error. The final value is now read at a later rising edge of the comparator clock, with the comparator in the same state as at the decision.

Calibration array
-----------------

Off calibration capacitors leaked charge
   The first cal_sweep at ss_hot gave a gain step of 1.94% at the 15 to 16 transition against about 0.85% for its neighbours, and smaller bumps at 7 to 8 and 3 to 4. An AC run showed the array itself steps by an even 12 to 14 fF a code, so the error came from the transient. An off capacitor's bottom plate floats and follows the top plate, and the SAR1 trial codes (and the start code of a held frame) move the top plates by up to 0.25 V. On the low side the floating node went below ground, the off NMOS switch to VSSA conducted as its source dropped, and the capacitor lost charge in proportion to its size. The switches are now PMOS to VCM, driven through a local inverter, so an off bottom plate stays near 0.8 V and neither the channel nor the junction can conduct over the swing. The step at ss_cold is now 0.86% with the best code 0.19% from 4 and 8 spare codes (cal_sweep, schematic).

Offset
------

First-stage offset above its limit
   The offset bench at tt with 30 fixed-seed samples gave a comparator trip sigma of 5.5 mV and an MDAC input zero sigma of 3.0 mV, so the combined 3-sigma figure was 20.4 mV against the 12 mV row (schematic). The comparator had been sized for 2.2 mV from an estimate of the pair's matching alone. Its latch devices were 3 um by 0.13 um. A first attempt at 6 um by 0.26 um for both latch pairs, with the input pair unchanged, lowered the total sigma to 5.45 mV (28 of 30 samples ran; two stopped on a time step at the top-plate node) and left the 1 mV resolve time at 0.76 ns at ss_cold, so the input pair dominates. The pair needs about four times its 6 um2 a side, which adds about 150 fF to each SAR1 top plate, lowers k and moves the MDAC gain and the calibration range with it. That change is left open and the row stands on the pending list.

Offset samples stopped on a time step
   With the comparator's internal wire estimates in place, 4 of the 120 offset samples (2 at ss_cold, 1 at ss_hot, 1 at ff_hot) stopped on 'timestep too small' at the top-plate node under the trapezoidal default, and the row could not be judged. The offset deck now integrates with gear, and three of the four then run. Sample 20 at ss_cold still stopped at 317 ns. Later the ramp was shortened from 500 to 250 ns so that the 120 samples take less of the CI run, and then one sample each at ss_cold, ss_hot and ff_hot stopped at top1p. With the time step held to 0.25 ns every one of the 120 samples runs, at about 20 s a sample against 33 s for the 500 ns ramp, and the row is measured at every corner (offset bench, 30 samples a corner, 2026-12-20, schematic). When the MDAC gained its park gates, sample 10 at ss_cold stopped again at 120 ns at top1p, although the gates sit at fixed levels in this bench. With the step held to 0.2 ns all 120 samples ran again and gave the same figures within 0.1 mV (offset bench, 30 samples a corner, 2026-12-21, schematic). On the extracted MDAC with the unit array, sample 19 at ss_cold and sample 13 at ss_hot stopped on a time step at top1p again (CI run of 17bef71), so those corners are judged on 29 samples.

Offset samples split into a trip deck and a zero deck
   On the extracted MDAC an offset sample took about 52 s, and the 120 samples cost 96 core-minutes of the CI run of 17bef71. The bench now runs two decks for each sample, both with the sample's mismatch. The comparator alone decides on the clocked ramp with the 1.3 pF top-plate estimate and 50 fF for the MDAC inputs, and its trip is read on the top plates at the clock edge of the first decision that goes the other way, because the plates lag the ramp by about 0.16 mV. The MDAC's input zero comes from a dc sweep with the comparator in reset, since in the ramp deck the MDAC output trailed the plates by a further 0.3 mV or so (its 2.4 ns time constant on a ramp of 0.12 mV/ns). The zero deck places the comparator first, as the trip deck does, so both decks draw the comparator's mismatch alike and the MDAC's after it. A sample takes about 10 s. Run by hand on the netlists and mismatch seeds of two samples of that CI run (extracted MDAC), the new bench moved the trip from -1.48 to -1.69 mV (tt, sample 1) and from 6.80 to 6.25 mV (ss_cold, sample 5), and the zero from 0.54 to -0.01 mV and from -5.31 to -5.92 mV. At ss_cold all 30 samples run and give 20.34 mV at 3 sigma, against 20.5 mV over 29 samples before (signoff sim of the offset bench, extraction, 2026-12-21). In the CI run of db0eb03 the 120 samples took 22 core-minutes. Samples 13 and 29 at ss_hot stopped on a time step at top1p in the trip deck, with the comparator alone on the plates, so the stop does not come from the MDAC.

Static preamplifier moved the top-plate attenuation
   A second attempt put a static preamplifier ahead of the StrongARM (NMOS pair of 24 um by 0.75 um a side, 12 kohm rppd loads, three bias units on VBN, so it draws nothing in power-down) and shrank the StrongARM pair to 8 um by 0.2 um with 0.2 um latch devices. The stage-1 MDAC pair grew to 13 um by 2.5 um (32.5 um2, W/L 5.2) and the stage-2 tails became separate instances. The offset bench then gave 10.46, 10.56, 11.17 and 10.79 mV at 3 sigma at tt, ss_cold, ss_hot and ff_hot (30 samples, schematic), with comparator trip sigmas of 2.0 to 2.3 mV and MDAC zero sigmas of 2.4 to 2.7 mV, against the 9 mV design target. Two faults kept it out of the circuit. The preamplifier and the larger pair add about 310 fF to each SAR1 top plate, which lowers k from 0.84 to about 0.70 at mid code, so at tt the residue gain reached only 3.86 even at calibration code 0 (cal_sweep at tt, stopped after code 18). The sampling bench with VBN biased showed the top plates creeping by about 8 mV with a 3 ns time constant after the MSB step at ss_hot. The likely cause, not yet confirmed by a run, is the drain swing of the fully steered preamplifier pair coupling into the top plate through its gate-drain capacitance. Larger MDAC pairs at the same W/L stop near 2.2 mV, because the stage-2 pair (35 um by 0.13 um) adds about 2.1 mV at the input through the kit's fixed length spread, and a stage-1 W/L of 6.2 reached 2.0 mV but gave -47.4 dB THD at ss_cold. The next attempt needs the MDAC gain re-centred for the lower k, a preamplifier whose outputs are clamped or shorted in reset, and a longer stage-2 pair.

Longer channels did not reach the offset target
   A third attempt kept the top-plate capacitance and lengthened the devices that see the kit's fixed 2 nm length spread (offset bench with its 500 ns ramp at tt, 30 fixed-seed samples, schematic). A 10 um by 0.6 um comparator pair with 0.3 um latch devices lowered the trip sigma only from 5.54 to 5.08 mV. In scratch operating-point runs the length spread moves the gate of the 0.3 um pair by about 0.3 mV against 1.6 mV from its threshold term, so the pair's length was not the cause, and a 5 mV shift on one latch NMOS reaches the input as 2.6 mV. A latch NMOS of 8 um by 0.4 um (ng=4) gave a trip sigma of 3.91 to 4.16 mV with a resolve time of 0.85 ns at ss_cold, while 12 um by 0.5 um gave 5.08 mV and 0.97 ns. A stage-2 MDAC pair of 35 um by 0.2 um with 12.4 um of degeneration and 28 um loads lowered the MDAC zero sigma from 3.02 to 2.46 mV, with THD of -48.02 dB at ss_cold, too close to the -48 dB row (0.3 um pairs left saturation at ff_hot, -38.7 dB). Together they gave 5.02 mV sigma, -15.5 to +14.6 mV at 3 sigma over 29 samples (one stopped on a time step), against 12 mV. The sensitivities predict about 2.9 mV for that comparator, so a term of about 3 mV is not yet explained (sample 5 trips at 7 to 9 mV in every variant). With the pair alone at about 2.25 mV, the 9 mV target needs more pair area or a preamplifier, and so a larger top-plate load. None of these changes is in the circuit.

Comparator 1 offset storage
   The fourth attempt, which is in the circuit, puts a resistively loaded preamplifier with a gain of about 4.5 ahead of the StrongARM and stores its offset on two 338 fF coupling capacitors (output offset storage). While the sequencer's AZ line is high the preamplifier's inputs leave the top plates for VCM through the cell's own switches and the latch inputs sit on VCM, so the zero never sees the tracking top plates. The figures in these notes come from hand runs of a scratch deck (the cell with a 1.3 pF top-plate estimate, frames as in a conversion, five decisions a frame on a staircase of 40 plate levels, 12 fixed-seed samples a corner, schematic) unless they name a bench. The first cut (7.8 kohm loads, a StrongARM tail of 8 um by 0.13 um, latch inputs of 8 um by 0.2 um) left 1.3 to 1.6 mV sigma at tt and ss_cold and more than 3 mV at ff_hot_low. Its trip was set by the StrongARM's own offset of about 5 mV, divided by a preamplifier gain that fell to 3.3 at ff_hot_low, where the constant-gm tail current raised the load drop to 0.6 V and pushed the pair into triode. A weak StrongARM tail (2 um by 0.3 um), which integrates longer before the latch regenerates, halved the latch offset at ff_hot_low. The tail of the preamplifier became a 3.1 kohm resistor, whose current grows less than the constant-gm current at hot corners and which biases the preamplifier from its inputs as soon as power-down ends (see the note on the operating point).

Latch inputs did not reach VCM in the zero at ss_cold
   With 0.5 um PMOS switches from the latch inputs to VCM, the latch inputs sat at 0.48 V instead of 0.8 V at ss_cold after the zero, because a PMOS at 0.8 V has only about 0.2 V of overdrive there and the switch charged the 430 fF node with a time constant longer than the 9.4 ns zero. The StrongARM then never resolved a 0.5 mV input (resolve time of 50 ns in the scratch resolve run). The switches are 4 um wide, and the resolve time is 0.64 ns at ss_cold and 0.75 ns at ss_hot in the same run.

Preamplifier held the last trial
   After a 300 mV plate step the preamplifier took about 2 ns to come out of overload, so a -2 mV input read as about -26 mV at the next decision (scratch step run at tt, an ideal plate step 0.35 ns into the phase). Two things held it back. The 1 um input transmission gates let the preamplifier input lag the plate by several millivolts for 0.5 ns, and the StrongARM's reset kicked the floating latch inputs, and through the coupling capacitors the preamplifier outputs, by several hundred millivolts (to 1.5 V at ss_cold). The input gates are now 2 um NMOS and 4 um PMOS, and the preamplifier outputs are shorted for about 1 ns from each falling comparator clock, through the reset kick and the large part of the DAC step. A pulse timed by an rppd resistor and a MIM capacitor, tried for its smaller spread over the corners, went missing at ss_cold and was dropped for a chain of long-channel inverters (0.96 ns at tt, 1.30 ns at ss_hot). With a plate that settles with a 0.13 ns time constant from 0.4 ns into the phase, a -2 mV input after a 300 mV step now reads with the right sign at every corner, with a memory of 0.6 to 0.9 mV at the input at tt and ss_cold.

Output short undid the stored offset
   The short resets the preamplifier outputs to zero, not to the preamplifier's own offset, and the outputs recover only part of the way in the 0.6 ns before the decision, so the offset that the capacitors store no longer matched the outputs at the decision. The residual grew to 1.3 to 2.0 mV sigma, and it did not move when the latch, the reset devices, the set-reset latch or the coupling capacitors were enlarged. The sequencer now clocks comparator 1 once more in the second half of phase 2, a dummy decision while the inputs sit on VCM, and its AZ line is the park line delayed by half a phase by a flop on the inverted clock, so the zero ends at the middle of phase 3, one comparator period after the reset that the dummy decision starts. The stored offset is thus taken after the same short and the same recovery as every decision. The residual came to 0.99, 1.06 and 1.10 mV sigma at tt, ss_hot and ff_hot_low. The decision audit counts the dummy decision apart, because the comparator's inputs are off the plates then.

Operating point failed with the preamplifier off
   The first whole-circuit pilot with the preamplifier stopped before its first time point at tt ("timestep too small, trouble with node vcm"), because in power-down the latch inputs and the preamplifier tail floated. Power-down now holds the comparator in its zero (AZ or PD), so every node of the preamplifier sits on VCM or a supply, and the operating point converges at its first gmin step. With the preamplifier's tail on the bias cell's VBN, the pilot's first conversion after the release decided three SAR1 bits wrong at ss_cold with 0.7 V on the plates, because the bias starts 63 ns after the release and the first zero was taken with the preamplifier off. The resistive tail biases the preamplifier within a nanosecond, and the pilots at tt and ss_cold (signoff sim of pilot, five frames from power-down release, 2026-12-22) then decided every judged SAR1 decision right.

Kickback bench read the DAC's settling
   The kickback bench clocks comparator 1 through the sequencer's own clock gate, inverters, and3 and buffer cells and the AZ flop, with the sequencer's SAR registers driving the SAR1 DAC and the MDAC on the top plates, and reads the largest change of the plate difference in the 0.5 ns after each clock edge. At ss_cold the first decision of each frame comes only 0.84 ns after EN1, with the plates still 12 to 25 mV from their final value, and the bench first reported that settling as a kick of 25.7 mV. The row kickback therefore judges the decisions within 5 mV of their threshold that are not the first of their frame, the case in which a kick can turn a decision (two large decisions of the same sign, then a small input). Those gave 0.17, 0.12, 0.17 and 0.16 mV at tt, ss_cold, ss_hot and ff_hot (signoff sim of kickback, 2026-12-22, extracted MDAC). With the preamplifier overdriven by inputs of 25 to 320 mV the plates move by up to 0.75 mV at tt inside the window and come back to within 0.03 mV before the DAC moves, and the bench prints that figure (kick_mv) without a row.

Second wake stimulus decided small inputs wrong at the slow corners
   With the preamplifier's output short lasting 1.30 ns at ss_hot, the second wake stimulus of `make audit` found 2 of 120 judged comparator 1 decisions against their input at ss_cold (-1.14 and -2.74 mV) and 2 at ss_hot (-0.68 and -0.70 mV), and none at tt and ff_hot (signoff sim of wake_alt, extracted MDAC, 2026-12-22). In both ss_hot cases the SAR1 DAC began its step about 0.56 ns after the comparator clock fell and crossed zero 0.3 ns before the next decision, while the preamplifier, released from its short only 0.26 ns before that clock, still followed the earlier, positive plate. The offset bench showed the same thing as non-monotonic decisions in 3 of 30 samples at ss_hot. The inverters of the short's delay chain were shortened from 0.72 to 0.64 um, which cuts the short to about 1.1 ns at ss_hot and leaves the kickback, offset and resolve rows met, but the second stimulus was not run again afterwards, and the CI run of commit b0812d4 then passed the wake audit at every corner. The lasting cure is a faster preamplifier or a SAR1 DAC step that starts earlier after each decision.

   With the shorter chain and the faster zero release of the note below, the second stimulus was run again (signoff sim of wake_alt at tt, ss_cold, ss_hot and ff_hot, extracted MDAC, 2026-12-22): one judged decision of 120 went against its input at ss_cold (-1.14 mV at 540.47 ns) and one at ss_hot (-0.69 mV at 540.48 ns), the same decision in both, and none at tt and ff_hot. A replay of comparator 1 alone on the recorded plates, clock and AZ of the ss_cold record (ngspice, gear, 5 ps steps, the run's own corner netlist) repeats the wrong decision and shows two causes. First, the zero keeps a memory of the previous conversion: AZ rises 1.7 ns after TRKT, while the plates still swing by up to 260 mV from the residue to the input, and the preamplifier output then relaxes toward its offset through its 7 kohm load and the latch-side switch in series with the 338 fF coupling capacitor, a slow mode of about 4 ns against a zero of 9.3 ns, so the latch inputs kept 3.7 mV of that swing at the end of the zero, about 0.8 mV at the input. Second, the SAR1 DAC crosses zero only 0.3 ns before the decision at the slow corners, and the preamplifier follows it with about 0.3 ns of lag. With the comparator's input shifted in the replay, its threshold on this decision sat 0.63 mV on the wrong side at ss_cold and 0.31 mV at ss_hot.

   Three cures were tried in the replay and one of them in the whole circuit. Coupling capacitors of 150 fF cut the slow mode and turned the decision right (threshold 0.06 mV on the right side at ss_cold, 0.25 mV at ss_hot), but the smaller ratio to the latch input raised comparator 1's residual offset from 1.76 to 2.24 mV sigma at ss_hot (signoff sim of offset, 10 samples), so they were not kept. A zero that starts with the park line, when SAR2 has taken its residue and before the plates swing, together with the longer 0.72 um output short and 12 um latch-side switches, gave thresholds 0.38 and 0.56 mV on the right side in the replays and met the offset row at every corner over 10 samples (6.3 to 7.7 mV at 3 sigma, comparator residual 1.86 to 2.15 mV sigma), but its wake_alt records decided a -2.77 mV input wrong at ss_cold (1131.10 ns), passed at ss_hot and ff_hot, and stopped on a time step at tt (1175 ns, node vcm), so it was dropped as well and the circuit stays as described above. The row audit-second-stimulus on the pending list holds the figures. A zero that starts with the tracking frame and has a faster slow mode without a smaller coupling capacitor, and a SAR1 DAC step that starts earlier, are the next steps.

Parts of the offset with the zero as in a conversion
   In the CI run of commit 38b6ecc the offset bench, which takes comparator 1's trip after a zero phase with its inputs on VCM, a dummy decision and a warm-up conversion, as the sequencer drives it, gave over 30 samples at each corner a residual trip of comparator 1 of 1.42, 1.30, 1.55, 1.49 and 1.53 mV sigma at tt, ss_cold, ss_hot, ff_hot and ff_hot_low, an MDAC input zero of 1.86, 1.94, 1.92, 1.86 and 2.00 mV sigma, and 2.21 to 2.37 mV sigma together, 6.64 to 7.24 mV at 3 sigma against the 12 mV of the row. Every sample stayed within the design target of 9 mV (the least margin 2.0 mV, at ff_hot_low), and k times 18.75 mV at the trim codes was 13.03 to 14.82 mV. The comparator's residual is above the 1.2 mV sigma that the offset budget gives it. The residual was not split into its parts by measurement here. The notes above name the latch offset divided by the preamplifier gain of about 4.5 and the part of the stored offset that the output short undoes before each decision, and hand runs of the offset bench at ss_hot over 10 samples showed the weight of the coupling capacitor against the latch input (1.76 mV sigma with 338 fF, 2.24 mV with 150 fF, the latter with a longer output short as well). The MDAC's share is within its 2.7 mV.

Zero's end disturbed the tracking plates
   The CI run of commit b0812d4 gave a bottom-plate tracking error of 1.06 mV at ss_hot against 0.3 mV (sampling bench, schematic, 0.15 mV at tt). The plates dipped by 1.3 mV in common mode 17.2 ns into the bench, 1.1 ns after AZ fell: the preamplifier's input transmission gates closed onto the plates only 0.92 ns after AZ (0.56 ns through two inverters of 0.5 um channels, then 0.24 ns to pull the 8 um of input PMOS gate down with a 0.5 um NMOS), and the charge that their channels took from the plates had not yet come back through the top-plate switch when the bench reads the tracking error, 0.5 ns before TRKT falls. The delay inverters now have 0.3 um channels and the driver of the PMOS gates a 1 um NMOS, so the gates close 0.61 ns after AZ at ss_hot and the dip is over by 17.0 ns: 0.085, 0.058 and 0.050 mV at ss_hot, tt and ff_hot_low (signoff sim of sampling, 2026-12-22). The latch-side switches still open 0.35 ns before the input gates at ss_hot, and the offset at ff_hot, where that lead is shortest, gave 5.78 mV at 3 sigma over 10 samples (signoff sim of offset, 2026-12-22).

Residue out of the SAR2 range near full scale
   The first whole signoff run gave an SNDR of 35.8 dB at tt (convert bench, 32 coherent samples at 1.875 MHz, -1 dBFS, schematic). Samples near mid scale are within about 2 LSB of the fitted sine, but samples near either end come out 8 to 14 LSB off with D2 at 0 or 63. In those frames SAR1 ended one step off and the residue that reached SAR2 was beyond 37.5 mV, although a one-step SAR1 error alone leaves it within the redundancy. A DC input of +100 mV converts correctly (D1 = 18, D2 = 37). The errors follow the input amplitude, which points at the large top-plate swings of the first SAR1 trials (SAR1 DAC settling from the input to the start code in the 1.5 ns before the first decision, the comparator's kickback, or charge lost at the top plates). The cause is not found yet, and convert_typ, wake and convert_all stand on the pending list with their figures.

MDAC layout
-----------

Narrow devices failed the via rules
   At 0.5 um width the kit's MOS generator places the source and drain via1 too close to the gate via1, which fails M2.b and V1.b. Devices under 1 um keep source and drain on metal1, and their via1 is placed beyond the device.

Resistors not recognised by LVS
   Magic and the kit's rppd generator draw the resistor body only as PolyRes, with GatPoly on the heads alone, and Magic writes no EXTBlock. A first EXTBlock grown from GatPoly covered only the heads, and LVS found no rppd at all. The drawing script now adds EXTBlock over heads and body, grown by 0.18 um. With bar 1 the KLayout deck reported 26 CntB.h1 errors, so the resistors are drawn with bar 0.

Top-plate wiring larger than its estimate
   The extraction puts about 71 fF on INP and 76 fF on INN (33 fF of it to VSSA and 16.5 fF between the two), against the 5 fF estimates of the schematic, and 42 fF on each output. Estimated from these capacitances, not yet simulated in the whole circuit, it lowers k by about 4.5%, which would move the best calibration codes down by about seven and leave ff_hot (best code 4 on the schematic) without spare codes. The extraction therefore stays in the MDAC's own configuration until the residue gain is re-centred, and the schematic keeps its wire estimates, which LVS refuses as ideal elements. The array now sits beside the stage-1 pair, which brings the top plates to about 25 fF of wiring a side, and the thalix assembly carries a 10 fF estimate on each SAR1-to-MDAC route (see the unit-cell note).

Calibration weights lost on the extraction
   With the extracted MDAC in the thalix configuration, cal_sweep gave steps of 2.25 to 2.60% against the 2% row at every corner, and at tt, ss_hot and ff_hot the best code was 0 with 4.0, 8.4 and 11.1% of gain error (signoff sim of cal_sweep on the extraction, 2026-12-20). The top-plate wiring alone only shifts the gain (G(0) of 4.384 on the schematic, 4.207 on the extraction with the bottom-plate wiring removed, tt). The extraction puts 40 to 100 fF on each calibration bottom-plate net (calp3 103 fF, calp4 92 fF, calp0 41 fF), mostly coupling between neighbouring nets on the Metal3 buses under the array, the Metal4 column tracks and about 100 um of trunks to the park switches in the amplifier's PMOS row. An off unit's bottom plate floats, so through this wiring it still loads the top plate. The low bits then step too little and the 15 to 16 transition too much (0.11% and 2.44% at tt), and the range G(0)/G(31) shrinks to 1.12 to 1.13, under the 1.16 spread of the gain over the corners. Gain runs on the extraction with the bottom-plate wiring removed gave a 15 to 16 step of 0.6% and a range of 1.22 at tt, ss_cold and ff_hot. The park switches must move beside the array so that the bottom-plate nets stay short, before the residue gain is re-centred (a 13% longer stage-2 load gave +10.2% gain at -50.81 dB THD at ss_cold on the extraction). Until then signoff/thalix.toml simulates the schematic, the schematic keeps its wire estimates and LVS stays open (with the six estimates removed the layout matches, 102 devices and 14 ports, and the planted open calibration unit is caught by lvs in a copy).

Calibration steps uneven with the switches beside the array
   The park switches, their NOR gates and the track buffer now sit in rows under the array, and the array's Metal4 column tracks drop straight onto the bottom-plate buses of the park row. The calibration bottom-plate nets fell from 37 to 104 fF to 11 to 56 fF (signoff extract, 2026-12-21), and LVS matches (116 devices, 15 ports) once the six wire estimates are removed from a copy of the schematic. On that extraction cal_sweep gave steps of 1.72, 1.80 and 1.62% at tt, ss_cold and ff_hot, under the 2% row, but the best code was 0 at tt and ff_hot (0.15% and 7.2% gain error) with no spare code, against 13 with 13 spare at ss_cold (signoff sim of cal_sweep with the layout key in a copy of the configuration). The large steps are 15 to 16 and 7 to 8 (1.72% and 1.51% at tt), while every other step is under 0.7%. Each bottom-plate net carries a fixed 9 to 10 fF of park device, stubs, bus and column track, which is 11.4 fF for the single unit of bit 0 but about 3.5 fF a unit for bit 4. A bit adds its capacitance in series with that wiring to the top plate while it is off, so the small bits step too little. Spreading the column tracks to 1.5 um lowered calp3 and calp4 further and made the 15 to 16 step larger (1.91% at tt). The wiring a unit must be made equal across the bits, or the unit counts trimmed to the extracted weights, and then the residue gain re-centred (G(0) is 4.006 at tt on this extraction). Until then signoff/thalix.toml simulates the schematic. The array was then rebuilt of unit cells (next note).

Calibration array rebuilt of unit cells
   Every calibration unit is now a cell of its own: a 3.1 um by 3.1 um MIM (14.9 fF) with a 0.5 um park PMOS under it, whose drain rises straight to a short Metal5 tab on the bottom plate. The units of a bit share only their gate line, so a bit's parasitic scales with its unit count. One unit cell extracted alone has 1.21 fF on its bottom-plate net besides its own top plate (0.86 fF of it to the substrate), and in the array 1.4 to 1.9 fF a unit for every bit (signoff extract, 2026-12-21), against a fixed 9 to 10 fF a bit before. The array is an 8 by 8 common centroid in a ring of dummies, placed beside the stage-1 pair, with INP and INN on one short Metal3 pair. The top plates carry 38.0 fF (INP) and 39.1 fF (INN) in the extraction, of which about 13 fF is to their own units' bottom plates and about 25 fF is wiring, against 71 and 76 fF with the column floorplan, and the MDAC area fell from about 35 000 to 25 358 um2. The dummy ring is tied to VCM in its own channel, except the spares and the four ring cells that the INN stripes cross, because tying every dummy to a top plate cost about 14 fF a side. On the extraction (with the re-centred amplifier of the next note) cal_sweep gives steps of 1.07, 1.15, 1.06 and 0.96% at tt, ss_cold, ss_hot and ff_hot, best codes 17, 25, 14 and 7 within 0.07, 0.03, 0.23 and 0.15% of 4, and 14, 6, 14 and 7 spare codes, with a range G(0)/G(31) of 1.28 at tt (signoff sim of cal_sweep on the extraction, 2026-12-21). The steps now fall smoothly from about 1.0% at code 0 to 0.6% at code 31, because k rises as units are switched off.

Residue gain re-centred for the unit array
   The larger units lower the top-plate attenuation k at mid code from about 0.84 to about 0.78, and with the unit array and the present amplifier the extraction gave G(16) = 3.668 at tt with the best code 5 (cal_sweep on the extraction, 2026-12-21), while ss_hot and ff_hot could not reach 4 at all in a schematic with estimated unit parasitics. Stage 1 now has seven tail units (140 uA) and 9.5 um pairs at the same length, with 45.4 um loads (5.9 kohm), and stage 2 has six tail units a side with 34 um pairs and 27.5 um loads (3.6 kohm) at the same degeneration. The gain rose by about 12% (A = 5.59 at tt in mdac_thd). Longer loads alone pushed the stage-2 output common mode to 0.650 V at ss_hot, wider stage-2 pairs and less degeneration lowered THD at ss_cold, and a stage-1 drop near 0.6 V at ff_hot compressed the pair (stage-1 THD of -50 dB there), so stage 1 grew in width with its current. On the extraction mdac_thd gives -49.99 dB at ss_cold and -54.03 dB at ff_hot with tau of 2.96 and 2.03 ns, and the MDAC and bias draw 300 and 789 uW at those corners (mdac_thd of the thalix configuration on the extraction, 2026-12-21). At tt the MDAC and bias draw about 500 uW, 69 uW more than before.

Park line against the release of the top plates
   The park gates turned off 0.21 ns after TRKT fell and 0.16 ns before EN1 moved the bottom plates at tt, and the per-unit switches load each gate line more. A unit still parked when the bottom plates leave the input would act as an on unit for that jump. The sequencer now drives a PARK line, the NOR of q2, q7, the held HOLD and PD, which covers phases 0 to 2 of a tracking frame and so ends a whole phase before TRKT. The park_order bench drives the extracted MDAC from the sequencer with every calibration bit off and measures the time from the last park gate reaching 90% of VDDA to the fall of TRKT: 2.49, 2.26, 2.23 and 2.66 ns at tt, ss_cold, ss_hot and ff_hot (signoff sim, extraction, 2026-12-21), with EN1 rising 1.15, 1.60, 1.65 and 0.85 ns after TRKT. So at every corner the park ends first, TRKT releases the top plates about 2.2 ns later, and EN1 moves the bottom plates last. Row park_lead holds it at 1 ns or more at every corner.

Bias bench slowed by floating bottom plates
   With the unit array, the bias bench (supply ramp with VCM present, then PD release) took 28 minutes at tt instead of about 2. The off units of bits 0 to 3 float in that bench, and while VDDA ramps up from zero their bottom plates forward-bias the wells of their park switches, 60 such nodes in the bench's two copies. The bench now drives the park line high, so the off units sit on VCM, and it runs in about 2 minutes with the same start-up (43.96 against 43.84 ns at tt); the bias row gives 71.9 ns at ss_hot (signoff sim, extraction, 2026-12-21).

Model and calibration logic
---------------------------

Search stopped 2.5% off a gain of 4
   With the binary search of the plan alone, the model's search error (the search run again with an offset at the SAR2 input swept in 8 steps across one SAR2 code, noise estimate on) was 1.52, 1.41, 2.51 and 0.56% at tt, ss_cold, ss_hot and ff_hot, against the 1.6% that the datasheet states (model bench, signoff sim, extracted MDAC, 2026-12-21). Over 30 mismatch draws at ss_hot it reached 3.26%. The gap of two quantized codes reads exactly 32 for any gain within up to 3.1% of 4 when the residues sit near the middle of their SAR2 code steps, and with about 0.1 SAR2 LSB of noise at SAR2 neither more samples a trial nor the existing noise can interpolate. The band of gains that read 32 is centred on 4, because the two residues move apart symmetrically as the gain rises. The search therefore continues after its binary part: from the trial of bit 0 on, CAL walks up one code a trial across the codes whose summed gap reads exactly 256, counting them in the bit index, and ends in the middle of them. That took one more flop (35 of 35) and 73 more cells (288). The search error is now 1.00, 0.60, 0.72 and 1.20%, and the searched codes moved from 13, 21, 11 and 5 to 14, 21, 11 and 5 (same bench and date). A search now takes the 5 trials of the binary part and one more for each code of the walk, 18 strobes a trial.

Model over 30 mismatch draws
   `make model-draws` runs the model bench at ss_hot for 30 mismatch samples (transistor mismatch in every deck, and the model's own SAR1 draw seeded by the sample). With the walk in the search, 28 of the 30 ran and gave SNDR from 56.72 to 58.95 dB (mean 58.36) and a search error from 0.38 to 1.32% (mean 0.81), against 55.84 to 58.89 dB and up to 3.26% with the binary search alone (2026-12-21, extracted MDAC). The draw at 56.72 dB has a comparator 1 offset of 14.6 mV against an MDAC zero of -0.8 mV, near the limit of the SAR1 redundancy, which the offset row shows too. Samples 13 and 29 stopped on a time step at top1p in the comparator trip deck, as in the offset bench, so the target fails, and its failure is recorded here.

Comparator noise read as half a volt
   The first comparator estimate took .noise at the balanced evaluation point, with the clock high and the latch at mid rail, and gave 0.54 V. There the input pair sits in triode under the regenerating latch. It was then taken from the cell's own input pair and tail with the drains held at VDDA, the state at the start of integration, but read at 1 to 3 MHz, where the pair's flicker noise gave 8.8 nV/Hz^0.5 and 0.85 mV for comparator 1. The density is now read at 1 GHz, above the flicker corner (2.3 nV/Hz^0.5), over a bandwidth of 1/(2t) with t = 54 ps at tt, the time the drains take to fall by 0.4 V, which gives 0.22 mV at the top plates (hand run of the noise decks on the CI netlist of 071a537, tt).

Sampled noise grew with the integration band
   The top-plate noise of the sampling deck, integrated to 1 THz, came to 275 uV at the input at tt, against about 100 uV for kT/C of the whole top plate. Integrated to 0.3, 1, 10 and 100 GHz it gave 65, 89, 149 and 200 uV at the top plates, because the bottom-plate switches and references add wideband noise through the small parasitic capacitances. The frozen charge is kT/C whatever the resistances, while a decision sees the wideband part through the comparator's integration window. The deck now integrates to the bandwidth of comparator 1's window (9.3 GHz at tt), 186 uV at the input, which bounds the sampled noise from above, and the model and datasheet say so.

Gate-level power run too long for CI
   thalix_cal's gate netlist driven by 16 frames of the convert record cost 677 s of one core at tt (about 40 s a frame, 0.0300 mW). The convert bench now runs it from one frame before a one-frame window, released from reset at the start of the run so that its wait counter toggles, and 0.0283 mW over two frames and the window of one frame agree with the long run within 6% (hand runs on the record of the CI run of 071a537 at tt).

D2 cleared just after the strobe
   The sequencer clears D2 about 1.5 ns after STB rises, so a sum fed straight from D2 would have to settle in that time. thalix_cal registers D2 at STB first (six flops), which adds a strobe to the read-back, so a trial lasts 18 strobes. DOUT is formed from D1 and D2 without a register and must be captured at the rising edge of STB.

Icarus read the absolute value of an int as unsigned
   The first logic bench failed 15 of its DOUT checks with the output one code from the expected value, inside the 3-code tolerance. Icarus 13 returned $abs(-1) of an int as 4294967295. The bench uses its own magnitude function on reals.

Residue run stopped on a time step in a fault copy
   In a copy with the SAR2 unit fault applied, the model bench's transistor gain at code 5 stopped at ff_hot on 'timestep too small' at node vinp at 12.76 ns, the sampling edge (signoff sim on the fault copy, 2026-12-21). The same run on the clean circuit, and the fault copy at tt, completed. The planted faults of the model and the logic are therefore judged at tt in signoff/model.toml, which also keeps them from running after the whole-circuit records of signoff/thalix.toml.

Crossed corners
---------------

The crossed target (make crossed, one simulation at a time) ran each block's shortest bench on this version at eight crossings of the specification's ranges on 2026-12-20 from 13:56 to 14:58 UTC: ff at 85 C and 1.14 V with bcs passives, ss at -40 C and 1.26 V with wcs passives, ss with bcs passives and ff with wcs passives at 1.14 V and both -40 C and 85 C, and sf and fs at 27 C (schematic). All 56 runs met the rows that the configuration had at that time. The worst figures were THD of -50.78 dB (ff, wcs, -40 C), comparator resolve times of 0.82 ns and 0.81 ns (ss, bcs, -40 C), a bias start-up of 64.5 ns (ss, bcs, 85 C) and a SAR2 settling error of 0.0013 LSB (ff, wcs, -40 C). The sampling rows were added after that run, and two crossings miss sampling_settle (below). At ff, 85 C and 1.14 V the stage-2 output common mode is 0.616 V, under the 0.65 V of the headroom table, with THD still at -51.7 dB.

MDAC distortion at ff, 85 C and 1.14 V after the re-centring
   The crossed target was run again for the blocks that changed (mdac_thd, bias, sar2_settle and park_order at the eight crossings, extracted MDAC, 2026-12-21). 30 of 32 runs met their rows, but mdac_thd gave -43.7 dB at ff, 85 C and 1.14 V with bcs passives and -45.3 dB with wcs passives, against -51.7 dB before the re-centring. The larger stage-1 current drops 0.53 V across the loads there, so the stage-1 and stage-2 output common modes fall to 0.61 and 0.60 V. The worst of the other crossings is -50.9 dB (ff, wcs, -40 C). The fix is not built yet, and the case is on the pending list.

SAR1 top plate leaked at ff, 85 C and 1.14 V
   The sampling bench gave a settling error of 0.86 mV at ff, 85 C and 1.14 V (0.97 mV with wcs passives) against the 0.3 mV of the sampling_settle row, while ff_hot at 1.26 V gives 0.026 mV. After the MSB decision at full scale one top plate sits at about 1.18 V, above the 1.14 V supply, and the PMOS top-plate switch, whose gate and n-well are at VDDA, conducts below threshold and drifts the plate by about 53 uV/ns. Scratch runs of the same bench at that crossing (2026-12-21, schematic) showed that the channel conducts: with the switch gates driven to 1.6 V after tracking the error fell to 0.07 mV, while removing the switches' drain and source junctions left it at 0.88 mV. A 24 um by 0.2 um switch gave 0.58 mV and 36 um by 0.3 um gave 0.82 mV, an n-well that follows the higher of VDDA and the plate gave 0.70 mV, and two 32 um switches in series gave 1.67 mV, because their middle node takes charge from the plate. Of these runs only the raised gate met the row, so the fix to try is a gate drive boosted above VDDA while the plates float. It is not built yet and the case is on the pending list.

Comparator benches started with the latch balanced
   In a crossed run made while the comparator cells were being changed, the comparator and comparator2 benches each gave one wrong decision at ff, 85 C and 1.14 V. The operating point left the output latch at its balance point, and it fell to one side during the first evaluation, which disturbed the 0.5 mV decision. With the outputs given a starting level, all decisions were right. Both benches now start the output latch low with an initial condition. At tt they then gave the same resolve times as before (0.50 ns and 0.52 ns) and no wrong decision (comparator and comparator2 benches, signoff sim, 2026-12-20).
