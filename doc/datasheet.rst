Thalix datasheet
================

Thalix is a 10-bit, 20 MS/s pipelined-SAR ADC hard macro in IHP SG13G2, built from 1.2 V sg13_lv devices for the low-IF receiver of a duty-cycled 2.4 GHz radio. A 5-bit SAR samples the input on the bottom plates of its capacitor DAC. Its residue, attenuated on the top plates by a calibration capacitor array, is amplified by an open-loop resistive MDAC with a residue gain of 4 and converted by a 6-bit SAR while the first SAR takes the next sample. The logic block thalix_cal searches the calibration code after reset, keeps it through power-down (the code is right only near the temperature and supply at which it was searched) and forms the output code.

The macro converts from a 320 MHz clock, 16 clock periods a sample. It has no feedback amplifier and one self-biased block, a constant-gm bias with a start-up leg. Power-down stops the internal clock while the external clock keeps running. At tt, ss_cold, ss_hot and ff_hot, the four corners at which the wake record runs, the samples taken from 400 ns after PD falls are converted within 0.6 LSB of a fitted sine. At ff_hot_low they are not, because no calibration code reaches a residue gain of 4 there.

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDDA, VSSA
     - supply
     - 1.2 V analog supply
   * - VDDD, VSSD
     - supply
     - 1.2 V supply of the sequencer and thalix_cal
   * - VINP, VINN
     - input
     - 1.2 Vpp differential full scale, common mode 0.8 V
   * - VCM
     - input
     - 0.8 V top-plate common mode
   * - VREF1P, VREF1N
     - input
     - 1.1 V and 0.5 V for the first SAR
   * - VREF2P, VREF2N
     - input
     - 1.1 V and 0.5 V for the second SAR, on their own pins
   * - CLK
     - input
     - 320 MHz master clock
   * - PD
     - input
     - power-down, high is off, asynchronous
   * - RST_N
     - input
     - reset of thalix_cal, low is reset, released synchronously to STB
   * - DOUT[9:0]
     - output
     - output code, valid at the rising edge of STB
   * - CAL_DONE
     - output
     - high once the search has set CAL
   * - D1[4:0], D2[5:0], STB
     - output
     - raw codes of one sample, valid at the rising edge of STB (20 MHz)

Between thalix_cal and the converter core run CAL[4:0], FORCE, FCODE[4:0] and HOLD. The core latches them through phase 15 of each conversion for the next one.

Timing
------

Each 50 ns conversion has 16 phases of one CLK period each.

.. list-table::
   :header-rows: 1

   * - phases
     - first SAR
     - MDAC
     - second SAR
   * - 0 to 3
     - bottom plates track the input, top plates on VCM until the falling edge of phase 3, comparator 1 zeroes its offset from the middle of phase 0 to the middle of phase 3
     - outputs shorted
     - bits 5 to 2 of the previous sample
   * - 4 to 8
     - decisions at the falling edges of phases 4 to 8
     - outputs shorted
     - bits 1 and 0, D2 latched, STB rises at phase 6
   * - 9 to 15
     - residue held, D1 to its holding register at phase 9
     - residue settles from zero for 21 ns
     - tracks the MDAC output until the falling edge of phase 15

The codes of a sample appear at the second rising edge of STB after the sample is taken, 57.8 ns after the sampling edge. DOUT = 32 D1 + D2 - 16, clipped to 0 to 1023, is formed by thalix_cal from D1 and D2 without a register, so it must be captured at the rising edge of STB like D1 and D2. A calibration setting that thalix_cal launches at STB k applies to the conversion that starts after it and returns its D2 at STB k + 2.

Comparator 1
------------

Comparator 1 is a resistively loaded preamplifier with a gain of about 4.5 ahead of a StrongARM latch. It zeroes its own offset in every conversion, and no offset is trimmed. While the zero line AZ is high, from the middle of phase 0 to the middle of phase 3, the preamplifier's inputs leave the top plates for VCM through the comparator's own switches and the latch inputs sit on VCM, so the coupling capacitors between them store the preamplifier's offset and the tracking top plates never reach the stored value. The zero ends before TRKT releases the top plates. The preamplifier's outputs are shorted for about 1 ns after every decision, through the latch's reset kick and the large part of the DAC step, and the sequencer clocks one dummy decision in phase 2, so that the stored offset is taken after the same short as every decision. The audit counts that dummy decision apart. The preamplifier draws 134 uW at tt (a hand run of the comparator alone with its inputs on VCM and no clock, schematic). In power-down the comparator is held in its zero and draws 8 nW. Its residual offset, mostly the latch offset divided by the preamplifier gain and what the output short leaves of the stored value, is 1.30 to 1.55 mV sigma over 30 mismatch samples at each corner (offset bench, CI run of 38b6ecc).

Calibration
-----------

The residue gain is the MDAC's gain times the top-plate attenuation k, which falls as CAL rises because each calibration unit that is switched on loads the top plates. The array is 5 bits of identical unit cells, each a 14.9 fF MIM capacitor with its own park switch, and one code step changes the residue gain by about 1%. Over the four corners tt, ss_cold, ss_hot and ff_hot the gain of code 0 lies between 4.12 and 4.75 and that of code 31 between 3.28 and 3.74 (figure below), so each of them reaches 4 with spare codes on both sides. At ff_hot_low (ff, 1.14 V, 85 C) the MDAC's gain falls, code 0 gives only 3.61, and no code reaches 4; that corner is not met yet (cal_best, cal_spare, and with them the model's SNDR and search error there).

thalix_cal starts the search when RST_N and PD are both released, with both inputs held at VCM, and first ignores 16 strobes so that no wake-up conversion counts. A trial converts one sample with the first SAR forced to 15 and converts the same sample again forced to 16, and it sums the difference of the two D2 codes, the gap, over 8 such pairs. A gain of 4 gives a gap of 32. A binary search over CAL[4:0] keeps each trial bit while the summed gap is over 256. CAL then walks up one code a trial across the codes whose summed gap reads exactly 256, and ends in the middle of them, after which CAL_DONE rises and FORCE and HOLD stay low. CAL changes only between trials. PD during the search clears the trial in progress and the 16-strobe wait, and keeps CAL and the search position. RST_N resets CAL to 16.

While the search runs, the differential input must stay well within half a first-stage step (18.75 mV) of zero, less the offsets of the MDAC and the second SAR: referred to the input, the two residues of a trial sit 18.75 mV either side of the middle of the second SAR's range, shifted by the input, and that range ends 37.5 mV either side of its middle, so a larger input takes one residue out of it, D2 clips, the gap reads short and the search ends far from gain 4.

The residue gain at a held code moves with temperature and supply, as the figure below shows for ss_cold against ss_hot, which differ only in temperature, and for ff_hot against ff_hot_low, which differ only in supply, and thalix_cal does not track them, so the code is right only near the temperature and supply at which it was searched. After the temperature moves a new search is needed (RST_N low, then released with both inputs at VCM as above). The SNDR figures below were taken with the code searched at each corner, and periodic recalibration is not part of this release.

The gap of two quantized codes is uncertain by one code, 3.1% of gain, so the search resolution is +-1.6%. Averaging conversions of a held sample removes noise but not this quantization. When the offsets place both residues near the middle of their SAR2 code steps and the noise at SAR2 is small, a binary search alone reads a gap of exactly 32 for any gain within about 3% of 4, and the model showed it stopping 2.5% high at ss_hot. The band of codes that read 32 is centred on gain 4, so the walk to its middle recovers the lost resolution. The model runs the search again with an offset at the SAR2 input swept in 8 steps across one SAR2 code, with its noise estimate on, and the largest gain error that the search leaves is 1.22, 1.03, 0.71 and 0.89% at tt, ss_cold, ss_hot and ff_hot, within the stated +-1.6%, and 11.3% at ff_hot_low, where it ends at code 0. The 15 to 16 step uses every first-SAR capacitor, so their mismatch moves the result as well. The model's fixed mismatch draw has a carry error of -2.1% (about 2.6 sigma), which is why it settles on codes 11, 18, 8 and 2 while the transistor trim search, which has no mismatch, picks 13, 21, 11 and 4 (CI run of 38b6ecc).

In the whole-circuit records thalix_cal is not simulated at transistor level. Once it has calibrated its outputs toward the core are constant (CAL, with FORCE and HOLD low), so the benches drive CAL from a trim search on the transistor residue path and form DOUT from D1 and D2 themselves. The search's timing against the sequencer is shown by the forced-code record of the convert bench on the transistors (D1 equal to the forced code in every frame) and by the logic bench around the model.

Power-down and wake-up
----------------------

PD high stops the internal clock at its first gate, resets the counter and the release synchroniser, opens the sampling switches, turns the bias and the MDAC off and parks every DAC bottom plate on a reference. The external clock may keep running, and thalix_cal keeps its code on VDDD. After PD falls the counter starts at phase 0 after two clock edges, the bias starts within 72 ns at every corner, and at tt, ss_cold, ss_hot and ff_hot, the four corners at which the wake record runs, the samples taken from 400 ns on are within 0.56 LSB of a fitted sine (figure below). At ff_hot_low the samples are not within 0.6 LSB, because no calibration code reaches a residue gain of 4 there and the output code jumps at every transition of the first SAR.

Performance
-----------

Each figure names its run and whether it comes from the model, the schematic or the extracted layout. The MDAC, with its calibration array, is simulated from its extracted layout wherever it appears, and the other blocks are schematics with estimated wire loads. The whole-circuit figures count because the decision audit of both comparators passed on every record. Every figure comes from the CI run of commit 38b6ecc (from 15:44 UTC on 2026-12-22, `.ci/run` on a clean clone). The whole-circuit records do not run at ff_hot_low, and the figures that miss there are marked. The model runs with nominal transistor models and seed 1 for its own mismatch draws.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_hot_low
     - source
   * - SNDR at 2 MHz, -1 dBFS, 8192 samples, searched code (dB)
     - at least 56
     - 57.83
     - 57.60
     - 57.47
     - 57.84
     - 50.97, not met
     - model
   * - SFDR of the same record (dB)
     - at least 70 (stretch)
     - 68.89
     - 68.48
     - 69.11
     - 69.16
     - 62.52
     - model
   * - SNDR at 9.7 MHz, -1 dBFS (dB)
     - at least 56 (stretch)
     - 57.87
     - 57.43
     - 57.32
     - 57.70
     - 50.96
     - model
   * - model residue gain against the transistors, same code (%)
     - at most 1
     - 0.19
     - 0.11
     - 0.02
     - 0.04
     - 0.26
     - model and extracted
   * - largest gain error left by the search (%)
     - at most 1.6
     - 1.22
     - 1.03
     - 0.71
     - 0.89
     - 11.31, not met
     - model
   * - largest code error from 400 ns after PD release (LSB)
     - at most 4
     - 0.42
     - 0.56
     - 0.41
     - 0.49
     -
     - extracted
   * - SINAD of the same record (dB)
     - at least 56
     - 62.16
     - 58.37
     - 62.17
     - 61.53
     -
     - extracted
   * - SNDR, 32 coherent samples at 1.875 MHz (dB)
     - at least 56
     - 61.03
     -
     -
     -
     -
     - extracted
   * - active power, every supply, reference and VCM pin (mW)
     - at most 1.4
     - 1.032
     -
     -
     -
     -
     - extracted (1.004), and thalix_cal's gate netlist (0.028)
   * - power-down current, clock running (uA)
     - at most 5
     -
     -
     -
     - 4.17
     -
     - extracted, with thalix_cal's gate netlist
   * - bias start-up (ns)
     - at most 200
     - 43.5
     - 62.9
     - 71.9
     - 37.6
     - 47.4
     - extracted
   * - MDAC THD, +-37.5 mV at 2 MHz (dB)
     - at most -48
     - -58.2
     - -50.0
     - -59.5
     - -54.0
     - -43.7, not met
     - extracted
   * - calibration step (%)
     - at most 2
     - 1.00
     - 1.07
     - 1.01
     - 0.91
     - 0.76
     - extracted
   * - best calibration code and its gain error (%)
     - at most 1
     - 13, 0.34
     - 21, 0.21
     - 11, 0.10
     - 4, 0.40
     - 0, 9.63, not met
     - extracted
   * - first-stage offset at the SAR1 top plates, 3 sigma of 30 samples (mV)
     - +-12
     - 6.76
     - 7.07
     - 7.05
     - 6.64
     - 7.24
     - extracted
   * - comparator 1 kick at the top plates (mV)
     - at most 0.2
     - 0.168
     - 0.123
     - 0.172
     - 0.163
     - 0.073
     - extracted
   * - SAR1 DAC settling error at 1.5 ns (mV)
     - at most 0.3
     - 0.006
     - 0.103
     - 0.106
     - 0.047
     - 0.725, not met
     - schematic

No offset is trimmed. Comparator 1 stores its own offset in every conversion, and over the 30 samples of each corner its residual trip is 1.30 to 1.55 mV sigma and the MDAC's input zero 1.86 to 2.00 mV sigma, 2.21 to 2.37 mV sigma together, within the SAR1 redundancy of k times 18.75 mV, which is 13.0 to 14.8 mV at the corners' trim codes (offset and redundancy benches). Comparator 1's kick on the top plates is at most 0.17 mV. A second wake stimulus (1.37 MHz, 130 degrees), run outside CI, still finds one comparator 1 decision of 120 against an input of about -1 mV at ss_cold and at ss_hot, and the MDAC's distortion and gain and a top-plate leak at ff, 85 C and 1.14 V are not met yet; these open items are on the pending list of the repository.

thalix_cal has 35 flip-flops. Routed by the kit's OpenROAD flow it has no routing, DRC or antenna violation, 0.93 ns of setup slack at the slow corner and 0.12 ns of hold slack at the fast corner with a 5% derate (flow bench of the same run). Its gate netlist draws 0.028 mW at tt in a gate-level run driven by the codes and strobe of the convert record, with the search still counting the strobes that it ignores.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the model's noise is an estimate from .noise. Each term is the integrated output noise at an operating point that stands for the phase in which the noise is sampled: the SAR1 top plates on VCM with the bottom plates on the references (integrated to the bandwidth of comparator 1's integration window, which includes wideband noise of the bottom-plate switches and so bounds the sampled kT/C from above), the MDAC with its SAR2 load tracking, and comparator 2's input pair and tail at the start of its integration phase over a bandwidth of 1/(2t), where t is the time its drains take to fall by 0.4 V, and for comparator 1 the preamplifier's output noise over its own bandwidth referred to its input, counted twice in power because the zero samples it once more, with the latch's input pair term divided by the preamplifier gain. The latch's own regeneration noise is left out. Referred to the input, the estimates of the model bench in the CI run of 38b6ecc are:

.. list-table::
   :header-rows: 1

   * - noise, input-referred rms (uV)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_hot_low
   * - SAR1 sampling
     - 162
     - 143
     - 179
     - 179
     - 177
   * - comparator 1 (absorbed by the redundancy)
     - 660
     - 600
     - 736
     - 670
     - 676
   * - MDAC
     - 126
     - 110
     - 126
     - 142
     - 149
   * - comparator 2
     - 73
     - 57
     - 83
     - 91
     - 96

The quantization noise of 10 bits is 338 uV rms.

Plots
-----

Each plot is drawn by `make plots` from the run folders of the CI run named below.

.. figure:: model_spectrum.png

   Spectrum of the model at ss_hot, the corner of the lowest SNDR among those where the row is met, 2 MHz at -1 dBFS with the searched code (model bench, CI run of 38b6ecc).

.. figure:: wake_codes.png

   Wake-up codes from 400 ns after PD release against the fitted sine at the four corners of the wake row (wake bench, extracted MDAC, CI run of 38b6ecc).

.. figure:: cal_gain.png

   Residue gain against the calibration code at every corner (cal_sweep bench, extracted MDAC, CI run of 38b6ecc); no code reaches 4 at ff_hot_low.

.. figure:: mdac_layout.png

   Layout of the MDAC with its calibration array (`make layout-plot`).
