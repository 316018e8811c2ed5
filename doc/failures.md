# Design failures

Each entry gives the symptom, the cause, the fix and the run that showed it. Runs are `signoff sim signoff/sar_adc.toml BENCH --corner C` on the schematic unless a scratch deck is named.

## bootstrap

### Terminal voltage over 1.95 V at the start of tracking
- Symptom: mp6 saw 2.1 V to 2.2 V, and mp2, mn6 and mn7 went slightly over the limit (bootstrap_stress, ff_hot).
- Cause: mn3 released the low plate of the boost capacitor at the moment the gate began to charge, so the floating capacitor was dragged to about −0.27 V and pgate followed it while the drain of mp6 sat at vdd.
- Fix: mn3 is driven through a delay of about 1 ns (mi1 to mi5 with a gate capacitor). mn3 went to 3 µm, mn1 to 4 µm and mp2 down to 1 µm. For about 1 ns at the start of tracking the input sees mn1 and mn3 in series to vss, which the 1 kOhm source limits.

### Hold node pulled below vss
- Symptom: hold reached −0.32 V and mi4 saw 2.21 V across drain and source (bootstrap_stress, ff_hot).
- Cause: a weak long-channel inverter drove the gate of mn3, and the falling low plate coupled through its overlap.
- Fix: the delay sits on holdn (weak pull-up and a 35 fF MOS capacitor), and a stiff inverter drives hold.

### Gate kicked below vss by the trkln edge
- Symptom: the switch gate undershot vss when tracking ended (bootstrap_stress, ff_hot).
- Fix: mn5 narrowed from 2 µm to 1 µm.

### Overshoot that was the integrator's
- Symptom: 0.1 V overshoots on pgate with a 0.1 ns time step (scratch copy of bootstrap_stress at ff_hot).
- Cause: trapezoidal ringing, not the circuit. A 10 ps step removed it.
- Fix: bootstrap_stress runs with a 10 ps maximum step.

### Cascode of the gate pull-down near the limit at slow, cold and high supply
- Symptom: mn7 saw 1.938 V from drain to source at ss_cold and 1.947 V at ss, 1.89 V and 0 °C, within 3 mV of the 1.95 V rule (`signoff sim characterization/crossings.toml bootstrap_stress --corner ss_cold` and the same with `--at vdd=1.89`).
- Cause: mid sits one threshold below vdd, and the threshold is highest at slow and cold while the boosted gate rises with the supply.
- Fix: mn7 is a low-Vt device. Its drain to source voltage is at most 1.824 V at ss_cold, and the largest terminal voltage at ss, 1.89 V and 0 °C is 1.931 V (mn6 and mp2). The case is the row bootstrap_stress_high_supply.

### Cascode of the gate pull-down over the rule at 1.2 V
- Symptom: mn7 saw 2.014 V from drain to source at the end of every track window, above the 1.95 V rule for 27 ps a sample, with vin at 1.2 V through 1 kOhm at ss, high passives, 1.89 V and 0 °C (scratch deck of bootstrap, clockgen, the eleven dac_switch groups, extracted array, top_switch, estimated wires and comparator wired as in sar_adc_core, trk from a kit buffer, three track and hold cycles, 2.0136 V with a 10 ps step limit). At 0 V, 0.1 V and 0.9 V the same deck stays at or below 1.926 V at that corner and at ff_hot, tt, ss_hot and ff at 0 °C, all at 1.89 V. bootstrap_stress gives 1.931 V at the same corner. In the whole converter at tt, 1.2 V and 0 V read 1023 and 0, and the inputs in range after them convert right.
- Cause: when trkl falls the dac_switch input legs open, and bus, left with its wires and junctions, is kicked to 1.51 V and vin behind its source to 1.43 V. The low plate follows through mn1 and the boosted gate reaches 2.86 V before trkln rises and mn5 pulls mid to 0.84 V, so the peak across mn7 grows with vin. bootstrap_stress hides it with 1.43 pF on bus (1.88 V on mn7 in the scratch deck with that capacitor added) and 70 fF on trkln, where sar_adc has about 10 fF, which slows trkln from 0.2 ns to 0.5 ns (1.92 V with 60 fF added). With its trkln load cut to 10 fF bootstrap_stress gives 1.958 V on mn7.
- Fix: none in the circuit. The absolute maximum of vin is 0.9 V, and the datasheet says that inputs above it read 1023 but overstress mn7.

## clockgen

### clkb delay spread too wide
- Symptom: standard-Vt long-channel stages into MIM loads gave 5.75 ns at tt and 8.40 ns at ss_hot, over the 8 ns limit (clockgen_timing, tt and ss_hot). The MIM capacitance corners alone moved small loads by about ±18 %.
- Fix: low-Vt stages loaded by MOS gate capacitance, which give 4.69 ns at ff_hot to 7.24 ns at ss_hot.

### Timestep too small at a clock edge
- Symptom: ngspice stopped with "timestep too small" at 145 ns (clockgen_timing, tt).
- Cause: the clock PULSE had a 41.17 ns width in an 83.333 ns period, so two breakpoints fell a few ps apart.
- Fix: width and period written to the same precision (41.1667 ns and 83.3333 ns).

### clkb delay under 4 ns at fast, cold and high supply
- Symptom: clkb followed clk by 3.88 ns at ff, 1.89 V and 0 °C, below the 4 ns lower bound of clockgen (`signoff sim characterization/crossings.toml clockgen_timing --corner ff_cold_highvdd`). The locked corners give 4.69 ns to 7.24 ns.
- Cause: the delay line is fastest with fast transistors, high supply and low temperature together, a combination that no locked corner holds.
- Fix: the gate capacitors of the delay line went from 1.6 µm to 1.75 µm wide. The delay is 4.13 ns at the crossing (row clkb_delay_fast_cold), 5.47 ns at tt and 7.71 ns at ss_hot (`signoff sim signoff/sar_adc.toml clockgen_timing --corner C --at temp=T` at each corner's own temperature). Before the change the latch's decision was still held 1.62 ns before clkb rose there (clk_to_cmp_ns 2.25 in latch_delay at the same crossing), against the 1 ns it needs.

## cdac, dac_switch and top_switch

### Switches too resistive at 0.9 V
- Symptom: a standard-Vt transmission gate measured 231 kOhm at 0.9 V and the standard topl PMOS 455 kOhm (scratch operating points at ss, 0 °C, 1.71 V).
- Cause: the threshold is too high for a 0.9 V signal at ss_cold.
- Fix: low-Vt devices on the input leg, the vrefp leg and the topl leg; the input leg is 16 kOhm a unit at ss_cold.

### Slow settling that was the integrator's
- Symptom: the falling edge of top took 4.57 ns to settle at ss_cold against 0.56 ns at tt (dac_settle, ss_cold).
- Cause: trapezoidal ringing of ±100 µV on top and vrefp.
- Fix: `.option method=gear` in dac_settle, sampled_offset and droop; the edge settles in 0.78 ns.

### Sampled offset read too early
- Symptom: top − vcm read 1.5 ns after trke fell gave 0.30 LSB with a 0.15 LSB spread over the input (sampled_offset, tt).
- Cause: the plates were still recovering from the switch kick through the source (time constant about 2 ns).
- Fix: top is read at the trial code nearest the input (codes 0, 512 and 1023), which holds the same sampled charge.

### Settling of top slowed by the comparator
- Symptom: with the preamplifier and latch on top in place of a single PMOS, top took 15.8 ns (ss_cold) to 28.8 ns (tt) to stay within 0.1 LSB after the MSB group returned to vrefn, against the 8 ns budget of dac_switch. The rising edge settles in 5.5 ns to 13.7 ns (`signoff sim characterization/crossings.toml dac_settle --corner C` at the locked corners and the crossings).
- Cause: the falling edge leaves top 0.36 V below vcm, so the input pair is fully steered. While the preamplifier outputs recover (25 ns to 39 ns in preamp_ac) and its common-source node returns, they pull top through the capacitances of the 50 µm input device, and 0.1 LSB on top is only 71 µV. In a scratch copy of the tt run with both preamplifier outputs held by sources, the fall settled in 15.3 ns with the 288 µm tail and in 6.5 ns with the former 96 µm tail, whose common-source node is lighter. With the outputs free, the former tail gave 35.3 ns and the present one 28.8 ns.
- Fix: none in dac_switch. The slow tail belongs to the preamplifier's recovery and ends before the next decision at 12 MHz.

### Wire estimates of cdac_weight compared across different arrays
- Symptom: under mismatch the three wire figures of one sample differed by up to 0.09 LSB (seed 1: 0.053, 0.045 and −0.037 LSB at 0.8, 1.0 and 1.2 times the outer wires), where the wires alone move the error by 0.002 LSB a step (`signoff sim signoff/sar_adc.toml cdac_weight --corner tt --samples 3 -j 2`, extracted array).
- Cause: the bench held three copies of the array, one for each wire estimate, and each copy drew its own capacitor mismatch, so lsb_half_error_lsb was the worst of three different arrays.
- Fix: one array whose outer wires are set by alterparam and reset before each of three transient runs. A run keeps its mismatch sample across the reset, and seed 1 now gives 0.052, 0.054 and 0.056 LSB (same command). Without mismatch every figure is within 0.0003 LSB of the three-copy deck at the four locked corners (`--samples 0`).
- Hazard: with the reset left out, alterparam changes nothing, and the three runs gave the nominal 0.0288 LSB three times with no error (scratch copy of the bench, tt). After each run the deck reads the wire capacitance back against the probe's unscaled copy and prints an ngspice error when the two disagree, so signoff voids the run. A misspelt alterparam and a measure window beyond the run were voided as well (scratch copies, tt).

## preamp

### Tail source out of saturation at ss_cold
- Symptom: at ss_cold the tail node sat at 1.577 V, so the tail source had 133 mV across it against a Vdsat of 101 mV (margin 32 mV), and the tail carried 24 µA against 28 µA at tt (`signoff sim characterization/crossings.toml preamp_ac --corner ss_cold`).
- Cause: the PMOS input pair needs its largest Vsg at slow and cold, with its gates at 0.55 V.
- Fix: the tail and its mirror were widened three times at the same length (288 µm and 48 µm), which brings Vdsat to 68 mV and the margin to 65.6 mV at ss_cold. The margin is at least 50 mV at every corner and crossing, and is a row of the configuration (preamp_tail_headroom).

### Recovery slower than its budget
- Symptom: the outputs return to the sign of a 0.25 LSB input 25.3 ns to 38.7 ns after a full-scale residue, against 20 ns in the plan (preamp_ac at every locked corner and crossing, worst at ss_hot).
- Cause: the diode loads discharge 151 fF each with a small-signal time constant of a few ns, and the residue starts from a fully steered pair.
- Fix: the third attempt under Attempts at missed limits. The outputs are shorted after each decision by prst, so no residue carries into the next bit cycle.

### Ideal aids on the preamplifier
- Symptom: neither earlier attempt reached 8 ns for the settling of top, and the causes were known only one at a time.
- Cause: top floats during a conversion, so every node tied to it through the input device moves it: the common-source node through Cgs, outn through Cgd, and both through the channel in triode. Scratch copies of dac_settle and preamp_ac placed a copy of the preamplifier with ideal aids on top (extracted array, the other cells as schematics, `signoff sim` of a scratch configuration at tt and ss_hot): E1 the diode sources on a source 0.1 V to 0.6 V below vss, E2 the tail gate driven by a unity buffer of the mirror node, E3 a one-sided clamp on each output 30 mV to 100 mV below the balanced level, E4 a clamp between the outputs beyond 0.1 V to 0.25 V.
- Findings, settle_ns at tt and ss_hot (present design 28.5 and 27.2 ns): E1 at 0.45 V 10.8 and 7.3, E2 35.7 and 28.0, E3 at 50 mV 17.6 and 25.2, E4 at 0.2 V 33.4 and 35.2; E1, E2 and E3 5.3 and 10.8; E1, E2 and E4 7.1 and 9.6; all four 6.8 and 6.4 (6.3 ns at ss_cold and ff_hot), with the gain between 4.39 and 4.68. Only the mix of all four met 8 ns at both corners. E1 alone passes at ss_hot only because two slow errors cancel. E2 needs a source of 3 kOhm or less on the tail gate (1 kOhm gave 6.9 ns, 10 kOhm 14.0 ns at tt), where the mirror node is 11.9 kOhm to 14.0 kOhm.
- The mix did not meet the recovery row: from a clamped output the stage still recovers at its own time constant, 22.5 ns at tt and 28.9 ns at ss_hot. A 0.05 V limit gave 19.4 ns at ss_cold but 8.5 ns of settling at ss_hot.
- Fix: the circuit of the third attempt supplies each part. Cascodes and lower loads keep the input device saturated and take the outputs off top (E1 and E4 for top), a PMOS capacitor of 0.9 pF at its bias holds the tail gate (E2), and prst removes the memory of the outputs that E3 and E4 only shortened.

### Settling of top set by the off side's drain junction
- Symptom: with the cascoded, cross-coupled stage and prst, top settled after the MSB fall in 8.3 ns at ff_hot against 8 ns, and in 2.8 ns to 3.2 ns at the other corners (dac_settle at the four locked corners).
- Cause: after prst releases the outputs, the off side is pulled to vss by the cross-coupled device, and the off side's drain follows it down by about 0.25 V. The input devices' bulk is the common-source node, so that drain junction kicks the node that ties top through Cgs. A scratch copy with the pair's drain areas at half and at almost nothing gave 6.7 ns and 5.4 ns at ff_hot. Narrower cascodes (5 µm) and wider loads moved the figure by less than 1 ns.
- Fix: each input device is two fingers around one drain, which halves the drain junction (ad 7.25 µm² against 14.5 µm²). The drawing must keep that. Top then settles in 6.7 ns at ff_hot.

### Reset pulse ended before the first update of a conversion
- Symptom: at 24 MHz at ss_hot the input at the centre of code 511 read 512 (`signoff sim signoff/sar_adc.toml convert --corner ss_hot,ff_hot` with the 24 MHz rows, extracted array). A scratch copy with top, the outputs and prst saved showed the outputs at −1.7 mV for a residue of +0.43 mV at the MSB decision.
- Cause: the first update of a conversion waits for trkl and break-before-make, and top dips by about 60 mV for 2 ns as the input legs open. That came 4.5 ns after clkb at ss_hot, while a prst of three delay stages from clkb ended at 5.2 ns, so the dip drove the outputs to −88 mV. They decayed with a time constant of about 7 ns and were still wrong 34 ns later.
- Tried first: five stages (9.2 ns at ss_hot). The update was covered, but the later release moved the settling of top after the MSB fall to 9.6 ns at ff_hot (dac_settle), because the off side only starts falling when prst ends.
- Fix: reset_pulse holds prst high while trkl is high and for three stages after trkl falls, besides the three-stage pulse from each clkb. The outputs stay shorted through tracking and the first update, and each later update keeps the short pulse.

### Recovery lost to the cascodes' well junctions
- Symptom: with the junctions of the floating wells to the substrate added (preamp_wells, first estimate of 300 µm² on tail and 50 µm² on each cascode's well), preamp_ac at tt gave recovery_ns = 21.2 against 3.5 without them, and 13.8 at ff_hot (`signoff sim signoff/sar_adc.toml preamp_ac dac_settle --corner tt,ss_hot,ff_hot`, schematic with the wrapper).
- Cause: each cascode's bulk sat on its own source, the pair's drain, so its well's junction loaded drainn and drainp. The starved side's drain recharges from a small current after a full-scale residue. With the tail's junction alone the rise recovery was still 17.8 ns, with the cascode wells cut to 12 µm² still 14.9 ns.
- Fix: the cascodes sit in the vdd well with their bulk on vdd. The pair's drains then carry no well, and the body effect leaves the output level and gain as they were (out_cm_v 0.5625 V, gain 5.10 at tt). Recovery is 3.9 ns to 4.1 ns at the locked corners and 17.3 ns at ff, 1.89 V and 0 °C. The cascodes on the pair's well (bulk on tail) recovered as fast but took top 8.8 ns to settle at ff_hot.

### Settling of top past 8 ns at ss with low passives with the tail's well junction
- Symptom: with the cascodes on vdd and the pair's well junction on tail, dac_settle gave settle_ns = 8.57 at ss_cold with low passives (`signoff sim characterization/crossings.toml dac_settle --corner ss_cold_lowrc`, schematic with the wrapper), against 7.6 before.
- Cause: the junction adds about 45 fF to the common-source node, whose kick through the tail's cgd the tail-gate capacitor holds off.
- Fix: the tail-gate capacitor went from 25 µm to 28 µm wide (about 1.02 pF at its bias at tt against 0.91 pF), inside the 24 µm to 35 µm that the width sweep passes. settle_ns is then 7.83 at ss_cold_lowrc, 6.05 at ff_hot, 6.19 at ff, 1.89 V and 0 °C and 6.60 at tt.

## latch

### NMOS input pair too slow at the new output level
- Symptom: with the preamplifier's outputs at 0.52 V to 0.59 V, the StrongARM with a low-Vt NMOS input pair took 7.0 ns (ff_hot) to 15 ns (ss_cold) from clk to cmp, beyond clkb's 4.1 ns to 7.7 ns (scratch copy of latch_delay at the four locked corners).
- Cause: the pair's gates sit only about 0.1 V above its threshold, the same overdrive as the diode loads that set the level.
- Fix: a PMOS-input StrongARM with a low-Vt pair. Its gates sit 1.1 V to 1.4 V below the supply, so it is in strong inversion at ss_cold. The margin, clkb rise less cmp settled, is at least 2.1 ns at every locked corner and crossing (latch_delay). A standard-Vt PMOS pair took 22 ns at ss_cold.

### Decisions that depended on the time step
- Symptom: the hysteresis of the offset bench, trip point going up less going down on a 15 µV a decision ramp, read 146 µV at tt and 161 µV at ff_hot with a 0.2 ns maximum step, and 26 µV at both with 0.1 ns or 0.02 ns (`signoff sim signoff/sar_adc.toml offset --corner tt,ff_hot --samples 0` and scratch copies). At ff_hot every convert input read one off (2 for 1, 32 for 31, 31 for 32, 512 for 511) with the residue of 0.4 mV on top and 2.1 mV between the preamplifier outputs of the right sign (scratch copy of convert with the latch nodes saved).
- Cause: the regeneration of the PMOS latch starts about 1 ns after clk, when the time step has grown to 0.2 ns, and one step spanned it, so the wrong side won. The offset bench runs with ngspice's trtol of 7, and convert set chgtol to 1e-14, while the latch's regeneration nodes carry less charge than that. The same scratch copy of convert decided right with chgtol at 1e-16 and a 2 ns maximum step, or with a 0.1 ns maximum step, and wrong with chgtol at 1e-14 and a 0.5 ns maximum step. trtol of 1 gave 26 µV in the offset bench at 0.2 ns.
- Fix: the offset bench and the model's comparator deck set trtol to 1, as ngspice does by itself where d_cosim runs, and convert and full_steps keep the 1e-16 of the spice options. With trtol at 1 and a 0.2 ns step the offset bench gave 0.016 LSB to 0.037 LSB of hysteresis over 24 mismatch samples at tt, against up to 0.53 LSB with trtol at 7 (scratch copies of the offset bench, `--samples 12`), and convert reads every input exactly at every locked corner at 12 MHz and 24 MHz. convert runs about 1.6 times longer, and an offset sample takes about 40 s.

### Offset above the plan's 2 mV
- Symptom: the comparator offset sigma over 30 samples is above the 2 mV of the plan; the whole run's figure is in the README (offset, `--samples 30`). 12 samples of a scratch copy gave 2.25 mV at tt.
- Cause: the diodes and the cross-coupled pair together carry almost the transconductance of the input pair, so their threshold mismatch reaches the input nearly undivided, where the former diodes were divided by the gain of 4.4. The input pair is unchanged at 20 µm².
- Tried: loads at L 2 µm with the same W/L and a 53 fF MIM load, so that their gate capacitance replaced MIM capacitance. The same 12 samples gave 1.69 mV and the noise fell to 0.266 LSB at ff_hot, but with the tail-gate capacitor at its best width there (20 µm) top settled in 12.5 ns at ff, 1.89 V and 0 °C and in 9.9 ns at ss with low passives, against 2.6 ns and 7.6 ns for the kept design. Loads twice as wide at L 1 µm kept every settling figure under 7.6 ns but gave 3.19 mV, a gain of 4.48 and 0.302 LSB of noise at ff_hot. An input pair of 75 µm gave 1.52 mV with the L 2 µm loads, and 9.8 ns of settling at ff_hot. (Scratch copies of offset, dac_settle, preamp_ac and noise with a parametrized copy of the preamplifier.)
- Kept: the 6/1 and 4.2/1 loads. The offset is reported without a limit and removed by the imager's dark-frame correction. Four times its sigma stays inside the 22 mV of headroom of the −0.5 dBFS sine, and the sndr rows run each sample's own comparator offset.

## converter

### Codes shift by one with a looser time-step control
- Symptom: with `.option xtrtol=7` every code of the convert bench came out one low (max_error_lsb = 1), against 0 with ngspice's default for XSPICE devices (scratch copy of convert, tt).
- Cause: ngspice drops trtol to 1 when XSPICE devices are present. Raising it lets the charge on top drift by a few tenths of an LSB through integration error, and the inputs sit at code centres.
- Fix: none needed in the circuit. The benches keep ngspice's default, and no bench loosens trtol.

### Gate-level flops lose their state in the power bench
- Symptom: with the logic as kit cells, one conversion stopped after six bits with every register at zero, and with `method=gear` another lost its trial bit after the MSB, so eoc never came (power, tt, and scratch copies of it with the flops' outputs saved).
- Cause: ngspice's default chgtol of 1e-14 C is larger than the charge on a standard-cell node, so the truncation error of those nodes was never checked, and single 0.5 ns steps ran across the edges of clkb, which clockgen makes inside the circuit where no source puts a breakpoint. Within one such step a flop's master and slave were both open and the shift register raced through. The same netlist with ideal clock edges worked (scratch deck of the logic alone), and a 0.1 ns maximum step also worked at about three times the run time.
- Fix: `chgtol=1e-16` in the spice options of signoff/sar_adc.toml, for every bench.

### Transition levels 0.5 LSB to 1.5 LSB high
- Symptom: at tt, 31 for 32, 510 for 511, 511 for 512 and 991 for 992, and in a later run 0 for 1. At 24 MHz three codes came out one low as well (`signoff sim signoff/sar_adc.toml convert --corner tt`, which also runs the `--at fclk=24e6` row).
- Cause: the latch fired on every rising clk edge during tracking, and trk falls on clkb, 4 ns to 8 ns later, while the latch is still regenerated. Its input pair had kicked both preamplifier outputs down, and they were back to only 0.951 V, against a settled 1.020 V, when trke opened. The Cgd of the preamplifier's input device carried that difference onto the floating top plate, so every residue read about 0.65 LSB high at the decisions. The outputs differed from each other by only 0.2 mV at both moments, so the preamplifier's own offset is not part of it. Integration error is not either, because chgtol and the maximum step moved the residues by at most 0.002 LSB. The sampled offset accounts for about 0.1 LSB. (Scratch copy of convert with the inputs 32 and 512 and top, outp, outn and the latch nodes saved, tt.)
- Fix: clockgen holds clkl low while trkl is high (a NAND of clk and trkln as the first stage), so the latch sits in reset through tracking and the preamplifier outputs are at the same level at the sample as at each decision. The residue error at the last decisions fell to 0.09 LSB to 0.12 LSB. The latch now fires once as trkl falls, on a top plate that is already held, and the logic never reads that decision because the next clk edge replaces it.

### First conversion after reset off by 3 LSB at 24 MHz at ss_cold
- Symptom: code 4 for an input at the centre of code 1 in the first conversion after reset; the other seven inputs converted exactly (`signoff sim signoff/sar_adc.toml convert --corner ss_cold --at fclk=24e6`).
- Cause: topl is not driven in hold, so after power-up it sits near the vrefn level (0.10 V). Its leg in top_switch is a PMOS from vrefp with only 0.9 V of gate drive, which in the 83 ns window brought topl to 0.856 V, 43 mV short of vrefp. The missing charge pulled top down by 2.8 LSB through the bridge (scratch copy of convert at ss_cold and 24 MHz with topl saved). At 12 MHz the 167 ns window is long enough. Later conversions in the bench start with topl above vrefp, where the PMOS is strong.
- Tried first: a start from hold tracked for three cycles instead of two. topl then ended 6 mV short and the first conversion read 1 with a residue error of −0.29 LSB (same scratch deck). It lengthened the first conversion to 13 cycles and left the same shortfall after a falling input step of most of the range, which pulls topl toward vrefn as well, so it was taken out of the logic again.
- Fix: a minimum low-Vt NMOS on trke beside the PMOS, so topl's leg is a transmission gate. topl ends 3.5 mV short and the residue error is −0.08 LSB (same scratch deck). It adds 0.27 fF to Cp_L (topl_leg_ff 0.832 against 0.565 in cp_topl at tt).
- Open: no bench steps the input down by most of the range at 24 MHz, because the convert bench's inputs only rise.

### Run time of convert and power
- Symptom: `signoff sim signoff/sar_adc.toml convert --corner tt` took 678 CPU-s for its two runs (12 MHz and 24 MHz), and power took 718 CPU-s and 13.8 min of wall time on a loaded machine; on a fresh clone sharing the 8 cores power passed its 30 minutes.
- Cause: in convert, chgtol=1e-16 doubled the number of time steps around every edge, and 77 % of the simulated time was stepped at the 0.5 ns maximum. In both benches 1.5 µs of the run went to the supply ramp and reset before the first conversion.
- Fix: convert sets `.option chgtol=1e-14` for itself, because its logic is a cosim model without charge nodes, and power keeps 1e-16. Both take a 2 ns maximum step, and the supply ramps in 0.3 µs with reset released at 0.55 µs. power also uses KLU. The residues of a scratch copy of convert moved by at most 0.002 LSB. convert at tt dropped to 297 CPU-s for both runs, but power still took 655 CPU-s to 782 CPU-s and 11 min to 15 min of wall time on a loaded machine (`signoff sim signoff/sar_adc.toml power --corner tt`), against 10 min. Its gate-level logic still forces short steps at every clkb edge, so this stays open.
- Later: with the PMOS-input latch, convert and full_steps keep chgtol at 1e-16 again (Decisions that depended on the time step, under latch), and each convert run takes about 1.6 times longer.

### Noise bench at the wrong operating point
- Symptom: the noise bench gave an attenuation (alpha) of 0.824 and 898 fF on top at tt, where the array deck of the model, with top driven, gives 0.913 and 807 fF (noise and linearity, tt).
- Cause: top has no dc path in conversion, so the operating point left it at 9.7 mV with the preamplifier fully steered. Holding top at vcm through 1 GOhm and keeping it floating for the ac analysis then gave alpha = 1.31 at tt, because the preamplifier's input node, left floating in a small-signal analysis, moves with both outputs in common mode by about ten times the input (scratch copies of the noise deck with and without the preamplifier, 0.985 without it).
- Fix: top is driven at 0.55 V in both ac measurements, and alpha is the current of the plates onto top over its capacitance. alpha is now 0.900 to 0.926 and top 692 fF to 939 fF over the corners, and total_lsb 0.191 to 0.258, against 0.205 to 0.281 from the wrong point (`signoff sim signoff/sar_adc.toml noise --corner tt,ss_cold,ss_hot,ff_hot`, extracted array).

### First conversion one code low
- Symptom: the first conversion of convert, code 1 at its centre, reads 0 at 24 MHz at tt, ss_cold and ss_hot and at 12 MHz at ss_cold, and full_steps reads 0 for its first 1 at ss_cold. The other seven conversions are exact, and max_error_lsb is 1 against the 1.5 of the rows (`signoff sim signoff/sar_adc.toml convert --corner C`, drawn array and preamplifier, with the former deck and the present one alike). With the preamplifier's schematic and the 28 µm tail-gate capacitor every code was exact.
- Cause: the preamplifier has not settled from power-up when the first conversion samples. The preamplifier's bias reaches its final Vsg (0.472 V at tt) only about 0.8 µs after power-up, through the 80 µm tail-gate capacitor, while the first conversion tracks from 0.55 µs (scratch copy of the convert run at tt, 24 MHz, with ibias saved). A scratch copy that pulled ibias to its final level by 0.5 µs still read 0 for code 1, so the bias pin alone is not the cause. Scratch copies of the convert run at tt and 24 MHz, first three conversions, narrowed it: the first conversion is one code low at mid-scale too (299 for 300), a second conversion of code 1 reads 1, and with rst_n released at 1.55 µs in place of 0.55 µs the first conversion reads 300. At the first sampling instant top stands 1.81 mV below vcm against 1.84 mV at the second, so the sample is the same, while the input pair's common-source node is 1.5041 V against 1.5098 V at the later samples: the preamplifier is still starting up.
- Fix: a start-up time. The datasheet asks for rst_n to be held low 0.5 µs after the supplies, references and ibias are up, and convert, full_steps and power release rst_n 0.5 µs after their 0.3 µs ramp in place of 0.25 µs. With the first input at 300 the first conversion was right at tt, ss_cold and ss_hot at 24 MHz with 0.5 µs and with 0.75 µs (scratch configuration, first three conversions), and convert then read all eight inputs exactly at every locked corner at 12 MHz and 24 MHz (`signoff sim signoff/sar_adc.toml convert --corner tt,ss_cold,ss_hot,ff_hot`). A faster start of the bias node itself would need a change to the drawn preamplifier.

## cdac layout

### Via enclosures of the first drawing
- Symptom: 27 m2.5, 2 via2.5 and 137 m4.3 errors in KLayout, and Magic's met4 and met2 overlap errors on every via3 and via1 (`signoff run signoff/cdac.toml`, drc).
- Cause: 0.3 µm met4 straps and 0.28 µm met2 lines leave less than the enclosure that via3, via1 and via2 need on two adjacent sides, and Magic draws the MiM contact 0.32 µm wide.
- Fix: 0.34 µm straps, a 0.32 µm met2 pad at each via1, and a 0.4 µm met2 pad at the vss line's via2. The line pitch went from 0.42 µm to 0.46 µm so that the pads keep their spacing. Both decks then report zero errors.

### Top-plate parasitic of the first drawing
- Symptom: Cp_L of 6.67 fF, 29.7 % of a unit at tt and 35.2 % at ff_hot, against 5 % (cp_topl in `signoff run signoff/cdac.toml`).
- Cause: Magic gives every met4 edge about 37 aF/µm of fringe to substrate whatever lies below, and the topl straps, bar and outgoing wire are about 190 µm of met4. A bar over the vss dummies and a vss met4 shield beside it added 0.86 fF to vss.
- Fix: the second drawing (Floorplan review, FP1, FP3 and FP7) gives 6.32 fF, 28.2 % at tt, and the third, with the LSB half packed and runs of one bit on one plate, 5.12 fF, 22.8 % at tt and 26.9 % at ff_hot. The row is still open and listed in signoff/pending, with the extractions that bound it in the design review.

### Termination unit counted as parasitic
- Symptom: cp_topl printed 29.6 fF, 132 % of a unit (`signoff run signoff/cdac.toml --only spec`, scratch edit of the bench).
- Cause: term was held at AC ground to count topl's coupling to the term line, which also counted the termination unit's own MIM.
- Fix: term follows topl like the LSB lines, because its unit is the 32nd unit of the LSB half. The MSB lines stay at AC ground.

### MSB half heavier than 31 units of bit 5
- Symptom: msb_half_lsb_wire_nom = 992.62 against 992 at tt, and convert at ff_hot reads 512 for 511 and 513 for 512 (`signoff run signoff/sar_adc.toml`, extracted array).
- Cause: Magic extracts 0.58 fF to 0.63 fF a unit between top and the bottom plates depending on the bit (bit 7 0.633 fF, bit 9 0.580 fF, bit 5 0.584 fF), from where each column's strap starts and ends over the units' met3 margins.
- Tried: running every strap across the gaps beyond its end units (scratch change of layout/cdac.py). It moved the MSB half to 993.92 and Cp_L to 7.56 fF, so it was not kept.
- Fix: the MSB straps alone start in the middle of the southern row gap, and the strap is 0.36 µm wide over every bit 9 unit (DNL at code 511 under Attempts at missed limits). The MSB half is heavier still (994.03 at tt), but bit 9 now carries the same fringe per unit as bits 8 to 5, and the LSB half follows the MSB unit through the bridge. convert at ff_hot then reads every input right at 12 MHz and 24 MHz (max_error_lsb = 0, `signoff sim signoff/sar_adc.toml convert --corner ff_hot`, extracted array).

### bit 4 plate beside the bridge
- Symptom: lsb_half_error_lsb of 0.24 LSB to 0.31 LSB, over the 0.25 LSB of lsb_weight at tt and ff_hot, on a first version of the third drawing (`signoff sim signoff/sar_adc.toml cdac_weight --corner C`, extracted array).
- Cause: the bot4 plate of the packed LSB half faced the bridge's met3 plate, which is on top, across the boundary channel, and Magic extracted 0.15 fF between bot4 and top. A coupling straight onto top counts 32 times more than one on topl.
- Fix: the LSB column beside the bridge holds term at the bridge's row and the smaller bits elsewhere, with their lines 1.2 µm from the bridge's plate behind the vss line. bot4 to top is then below 0.001 fF, and lsb_weight is 0.040 LSB at worst.

## preamp layout

### Settling of top slowed by the tail's drain contacts
- Symptom: with the drawn preamplifier, top took 33.7 ns to settle to 0.1 LSB after the MSB fall at tt, against 6.7 ns with the schematic, and preamp_ac's recovery went from 3.9 ns to 14.2 ns (`signoff sim signoff/sar_adc.toml dac_settle --corner tt` and `preamp_ac --corner tt`, drawn array and preamplifier, each against the same run with `--schematic`).
- Cause: Magic puts 24 fF between tail and ibias, nearly all of it the fringe between the tail source's drain contacts and its 288 µm of gate. The model leaves that fringe out (cgdo of 2e-11 F/m and cf of 0, about 6 fF of overlap). Each MSB step moves tail by about 0.32 V, which kicks the held tail gate, and the gate drifts back over some tens of ns through xbias. The tail current drifts with it, and top follows out of its band. In scratch copies of the extracted run, that one capacitor at 0 fF gave 6.8 ns, at 10 fF 25.7 ns and at 19 fF 31.7 ns, while dropping the wire capacitance of inp, or of tail to vdd and vss, moved the figure by less than 1 ns.
- Fix, in part: the tail's drains are contacted over a fifth of their width, the generator's least, and collected on a narrow bus across the middle of the row. The coupling is then 6.5 fF, the settling 21.4 ns and the recovery 8.2 ns at tt. A scratch copy of a run with 7.6 fF of coupling gave 8.3 ns with that capacitor set to 3 fF and 6.3 ns with it at 0 fF, so the 8 ns budget needs less coupling than the contacts alone carry. The rest of the repair is the circuit's: the tail-gate capacitor went from 28 µm to 80 µm wide, which holds the gate against the kick of the 6.5 fF. In a scratch copy of the schematic with 6.5 fF from tail to ibias, dac_settle gave 20.5 ns, 13.0 ns, 6.6 ns and 6.2 ns at tt for 28 µm, 40 µm, 56 µm and 80 µm, and 24.0 ns, 20.8 ns, 10.5 ns and 7.2 ns at ss with low passives (`signoff sim characterization/crossings.toml dac_settle --corner tt,ff_hot,ss_cold_lowrc`). The 80 µm device is drawn as two rows of two 20 µm fingers with an n-tap strip between them (LU.3 refused one row of 40 µm fingers). On the drawn preamplifier settle_ns is 5.9 ns at tt, 6.2 ns at ss_cold, 7.4 ns at ss_hot and 5.4 ns at ff_hot, and recovery_ns 4.2 ns to 7.7 ns (`signoff sim signoff/sar_adc.toml dac_settle preamp_ac --corner tt,ss_hot,ff_hot,ss_cold`, drawn array and preamplifier).

### Diffusion moved by one-sided gate contacts
- Symptom: nsdm overlapping psdm, varactor and p-tap area errors along the n-tap strips, and metal1 spacing errors at the gate bars (`signoff run signoff/preamp.toml --only drc`, first drawing).
- Cause: with gate contacts on one side only (topc or botc 0), the generator centres the device's outline, not its diffusion, so the diffusion moves 0.18 µm (PMOS) or 0.155 µm (NMOS) away from the contacts.
- Fix: layout/preamp.py places such devices that much the other way, so that each diffusion sits where the taps and bars expect it. Both decks then report no errors.

### Top-plate island too near the capacitor's bottom plate
- Symptom: capm.2b_a and met3 wide-spacing errors at the met3 islands that take each output up to its capacitor's top plate (`signoff run signoff/preamp.toml --only drc`).
- Cause: the kit wants 1.2 µm between a MIM's met3 bottom plate and other met3, and the islands were 0.3 µm away.
- Fix: the islands sit 1.2 µm north of the plates.

### Recovery past 20 ns at ff, 1.89 V and 0 °C
- Symptom: preamp_ac gave recovery_ns = 20.58 (fall 20.58 ns, rise 19.69 ns) at ff_cold_highvdd on the drawn preamplifier with the latch's schematic as its load, against 17.3 ns on the schematic with its wrapper and 4.2 ns to 7.7 ns at the locked corners (`signoff sim characterization/crossings.toml preamp_ac --corner ff_cold_highvdd --samples 0`, drawn array and preamplifier). With the drawn latch the same command gives 20.91 ns.
- Cause: the delay line of reset_pulse is fastest there, so prst falls about 2 ns after top starts to step, while top is still 5 mV from its final value. The outputs are released with 20 mV of the wrong sign and decay at the stage's own time constant, about 5.4 ns (scratch copy of that run with diff, prst, inp and tail saved).
- Fix: none kept. Scratch copies of the extracted run gave 18.5 ns with the cross-coupled pair at 0.65 of the diode width (gain 4.53 in place of 5.31 there, about 4.2 at the locked corners), 19.5 ns with the reset switch 2 µm wide, and 17.8 ns with both. The first takes most of the gain row's margin, so the crossing stays open in signoff/pending with the figure of the landed design, 20.91 ns. Every locked corner meets the row.

## latch layout

### Latch rows not measured beside a fixture with no layout
- Symptom: `signoff run signoff/latch.toml` passed DRC and LVS but measured neither margin row, with "clockgen, reset_pulse, preamp has no layout yet; not measured".
- Cause: a configuration of kind analog takes a listed cell with an empty layout for one not drawn yet, and measures no row whose bench holds it.
- Fix: signoff/latch.toml lists the preamplifier with its drawing, and latch_delay includes the schematics of clockgen and reset_pulse itself. Where signoff/sar_adc.toml lists those two cells, signoff drops the deck's copies.

### A 0.1 LSB input decided the same way at ff_hot
- Symptom: with the quad drawn and the core's tracks in one stack (ln, lp and clkn with vss shields between them, da and db above), cmp never fell in latch_delay at ff_hot, so every decision went the same way. At ss_cold the margin was 0.57 ns, with delay_fall_ns 5.84 against delay_rise_ns 5.35 (`signoff sim signoff/sar_adc.toml latch_delay --corner ff_hot` and `--corner ss_cold`, drawn array, preamplifier and latch). The schematic gave 2.97 ns at ff_hot.
- Cause: Magic put 0.544 fF from clkn onto lp against 0.531 fF onto ln, and 0.230 fF from clkl onto lp against 0.236 fF onto ln. As clkn falls and clkl rises, lp started its regeneration 1.4 mV below ln, while the preamplifier passes on about 0.3 mV for 0.1 LSB. A scratch copy of the ff_hot run with those four capacitors made equal decided both inputs right.
- Fix: the core's tracks are mirrored about clkn (db, ln, clkn, lp and da from south to north) between two vss shields. clkn then puts 0.867 fF onto lp and 0.872 fF onto ln, clkl 0.179 fF and 0.185 fF, and da and db carry 18.43 fF and 18.40 fF of wiring. Without the shields db, beside the nmos row, had 0.42 fF more to vss than da, and the fall came 0.14 ns after the rise at ss_cold (scratch copy of the same run).

### Decision margin lost to the drawn wiring
- Symptom: with the mirrored tracks the margin was 0.79 ns at ss_cold (delay_fall_ns 5.59, delay_rise_ns 5.62, scratch copy of `signoff sim signoff/sar_adc.toml latch_delay --corner ss_cold` with the new extraction), against 2.28 ns on the schematic (4.20 ns and 4.12 ns, the same command with `--schematic`).
- Cause: Magic extracts about 19 fF of wiring on each of da and db, 5.4 fF on each of lp and ln, 16 fF on clkn and 7 fF on each output. In scratch copies of the ss_cold run, the latch with no wiring capacitance gave 4.26 ns of delay. On the drawing without shields, halving the wiring of da and db raised the margin by 0.43 ns, that of lp and ln by 0.25 ns, and that of clkn by nothing.
- Fix: the pmos row sits 2.35 µm nearer the nmos row, with fewer tracks between them, and the integration capacitors went from 7 µm to 6.3 µm (83 fF). With the drawn wiring da and db then hold the 102 fF that the latch noise was sized with. The margin is 1.89 ns at tt, 1.31 ns at ss_cold, 2.91 ns at ss_hot, 2.39 ns at ff_hot and 1.49 ns at ff, 1.89 V and 0 °C (`signoff run signoff/latch.toml`, drawn preamplifier and latch).

## run time

### Offset trip points on a level of the grid
- Symptom: with the shorter fine ramp, two of twelve offset samples moved by one 15 µV step of the grid, tt seed 1 (offset_mv −1.9832 against −1.9979, hysteresis_lsb 0.0377 against 0.0162) and ff_hot seed 3 (hysteresis_lsb 0.0156 against 0.0370), on the build with the latch's schematic (offset bench `--corner tt,ss_cold,ss_hot,ff_hot --samples 3`, former and present deck).
- Cause: one level of the grid lay within a fraction of a microvolt of the trip point, so where the time steps fell decided it. The former deck at a 0.1 ns maximum step sided with the new figure at ff_hot seed 3 and with the old one at tt seed 1.
- Fix: none. The grid step is the bench's resolution, and with the drawn latch all twelve samples agree.

### Offset outside the former coarse ramp
- Symptom: in the fresh-clone run of commit 378ac52 (drawn preamplifier, latch schematic), ff_hot seed 25 of the offset bench printed no offset, and comparator_hysteresis failed with one of 120 runs giving no value. The same seed gave −9.0 mV to −9.4 mV at the other three corners.
- Cause: the former bench ramped top over 10 mV either side of vcm only, and the drawn preamplifier raised the offset sigma from 3.2 mV to 3.8 mV.
- Fix: the bisection that now starts the bench reaches 16 mV either side of vcm before its ramps, and every one of the 120 samples gives a figure in the fresh-clone run of commit 2c9bdfd (worst −9.21 mV).

### Offset hysteresis with ngspice's own trtol
- Symptom: with the steps held short for 6 ns after each rising clk edge, a 1 ns maximum step between decisions and ngspice's trtol of 7, seeds 1 to 3 at each locked corner gave the figures of the former deck, but the fresh-clone run of commit 3d61450 gave hysteresis_lsb 0.0592 at tt seed 26 and 0.0586 at ff_hot seeds 6, 14, 22 and 30, where the former deck gives 0.0159 to 0.0373, and comparator_hysteresis rose from 0.039 to 0.059. With a 2 ns maximum step tt seed 3 had moved already (0.0378 against 0.0165).
- Cause: the hysteresis is the memory of one decision in the next, a few microvolts carried by the preamplifier and latch over a whole clock period, and trtol 7 lets the integration error between decisions reach that size. The short steps only guard the start of regeneration. A copy of tt seed 26 at a 0.05 ns step with trtol 1 gives 0.0165, as the former deck does, and trtol 3 with the short steps moved the trip points of three of six sensitive samples by one 15 µV step of the grid (scratch copies of the fresh-clone run's decks).
- Fix: not adopted; the offset bench keeps trtol at 1 and its 0.2 ns step. trtol 1 with the short steps and a 1 ns maximum step, about 12 % faster, still moved the hysteresis of 7 of the first 46 samples by one step of the grid (scratch configuration with that deck, against the former deck on the same build).

### Comparator search with ngspice's own trtol
- Symptom: with the steps held short for 6 ns after each rising clk edge, ngspice's trtol of 7, a 1 ns maximum step between decisions and KLU, the model's comparator deck took 15.6 s against 37.6 s (tt seed 1), and 11 of 12 samples of linearity at seeds 1 to 3 gave the figures of the former deck. Over all 40 samples (the fresh-clone run of commit 3d61450 against `signoff sim signoff/sar_adc.toml linearity --corner tt,ss_cold,ss_hot,ff_hot` on a scratch clone with the former deck) only 18 agreed: comparator_offset_mv moved by 2.4 µV to 9.8 µV in 22, and with it inl_lsb by up to 0.014, sndr_db by up to 0.07 dB and dnl_lsb of tt seed 8 from 0.4120 to 0.3532.
- Cause: the search halves down to 2.4 µV, and the time step moves the trip point by a few of those steps; the former deck itself gave 3.10913 mV, 3.10669 mV and 3.10913 mV at tt seed 2 at 0.1 ns, 0.05 ns and 0.02 ns maximum steps.
- Fix: not adopted. The deck keeps trtol 1 and its 0.1 ns step, so that every figure stays as it was. KLU alone left the figures as they were and saved 5 % (tt seeds 2 and 8).

### Looser chgtol in power
- Symptom: with breakpoints after both clk edges and chgtol 1e-14, power at tt took 886 CPU-s against 1068, the codes were right, and total_uw read 137.124 against 137.084, while the figures by block moved by up to 1.2 % (scratch copy of power at tt).
- Cause: the gate-level flops hold their state on charge nodes that chgtol 1e-14 no longer resolves (Gate-level flops lose their state in the power bench).
- Fix: not adopted. power keeps chgtol 1e-16.

## Attempts at missed limits

### Top-plate parasitic (cdac:spec:top_plate_parasitic, 5 % of a unit)
Each attempt is a drawing of layout/cdac.py extracted by `signoff run signoff/cdac.toml` (cp_topl, extracted array).

| Attempt | What was tried | Cp_L at tt | % at tt | % at ff_hot |
|---|---|---|---|---|
| 1 | floorplan as reviewed: 3.0 µm channels everywhere, topl bar over the north dummies, topl pin on the east edge, vss met4 beside the bar | 6.67 fF | 29.7 | 35.2 |
| 2 | topl bar over the LSB half's own north row, both pins on the north edge, no vss met4, bridge strap stopped on the bridge's plate | 6.32 fF | 28.2 | 33.3 |
| 3 | LSB half packed at the 1.2 µm plate spacing, runs of one bit on one met3 plate, term facing the bridge | 5.12 fF | 22.8 | 26.9 |

Repair C2 later made top_switch's topl leg a transmission gate (0.832 fF in place of 0.565 fF), which puts the third drawing at 5.39 fF, 24.0 % at tt and 28.2 % at ff_hot. Shielding pieces tied to bot4 under the strap crossings were tried on a two-unit extraction (0.361 fF to 0.351 fF from strap to substrate) and not drawn. Extractions of a 4 by 8 block bound what packing can give at about 14 % of a unit at tt.

Each drawing has its record in doc/attempts/ (top_plate_parasitic_1.md to top_plate_parasitic_3.md, the third with the block extractions), and the row's out_of_reach in signoff/cdac.toml names the three. `signoff run signoff/cdac.toml` then reports the row as unmet and out of reach (24.0 % at tt, 28.2 % at ff_hot) and ends SIGNOFF OPEN, with the row still in signoff/pending.

### Preamplifier recovery and array settling (sar_adc:spec:preamp_recovery, 20 ns; sar_adc:spec:array_settling, 8 ns)
Both rows are set by the preamplifier. The recovery row was held at ss_cold only until the third attempt, and is now held at every locked corner. The figures of the design before the third attempt come from `signoff sim signoff/sar_adc.toml preamp_ac --corner tt,ss_cold,ss_hot,ff_hot` (schematic) and `signoff sim signoff/sar_adc.toml dac_settle --corner C` at the same four corners (extracted array, the other cells from their schematics). The wider tail of repair C5 had moved the recovery at ss_cold from 34.7 ns to 35.6 ns.

The falling edge of dac_settle leaves top 0.36 V below vcm, so xinp carries the whole tail current. outn then rises to the diode's voltage at 30 µA (1.284 V at tt) while the common-source node follows top down to 1.310 V, which leaves xinp 26 mV from drain to source, deep in triode. Its gate-channel capacitance then ties top to outn and the common-source node, and both settle with the diode load, so top still moved 7 mV after the first 1 ns of the edge (scratch copy of dac_settle at tt with these nodes saved). The starved output (outp) decays through its diode below threshold for the whole window, and its drain junction on the common-source node pulls on it as well. Two scratch copies of the same run separated the causes. Holding the tail's gate with 1 µF to vdd did not help (35.7 ns), because that node moved by less than 3 mV. Moving the sources of both diode loads 0.45 V below vss with a voltage source in the scratch deck, which keeps xinp in saturation, brought the settling to 10.9 ns at tt and 7.2 ns at ss_hot, and 0.3 V gave 12.8 ns and 30.5 ns. Once xinp stays in saturation, the kick of the common-source node through the tail's Cgd into its gate, which recovers in about 20 ns, and the starved output are what remain. A diode-loaded stage with a gain of 4 keeps its outputs near 1 V, and the latch's NMOS input pair needs them there, so the output level cannot simply be lowered.

| Attempt | What was tried | recovery_ns at tt, ss_cold, ss_hot, ff_hot | gain at ss_cold | settle_ns at tt, ss_cold, ss_hot, ff_hot | Kept |
|---|---|---|---|---|---|
| design before the attempts | tail 288/1, mirror 48/1 (30 µA), pair 50/0.4, diodes 1.15/3, NMOS-input latch | 30.3, 35.6, 38.7, 28.4 | 4.36 | 28.5, 15.4, 27.2, 22.0 | |
| 1 | twice the current: tail 576/1 with the 48/1 mirror (60 µA), pair 100/0.4, diodes 1.35/1.5 | 16.7, 19.6, 20.8, 15.5 | 4.15 | 41.7, 41.7, 32.5, 36.7 | no |
| 2 | as 1 with the tail and mirror at half length: tail 288/0.5, mirror 24/0.5 | 16.7, 21.4, 21.3, 14.4 | 3.69 | 26.5, 13.9, 20.3, 10.8 | no |
| 3 | same tail, mirror and pair (two fingers); cascodes 8/0.15 with the gate on vss; low-Vt diodes 6/1 with a cross-coupled pair 4.2/1; 190 fF loads; a PMOS capacitor of 0.9 pF at its bias on the tail gate; outputs shorted by prst after each decision and through tracking; PMOS-input latch | 3.5, 3.9, 3.9, 4.1 | 4.90 | 5.8, 5.9, 5.8, 6.8 | yes |

Attempt 1 keeps the gain above 4 and the tail margin at 65.4 mV at ss_cold, and meets the recovery row at ss_cold by 0.4 ns (`signoff sim signoff/sar_adc.toml preamp_ac --corner tt,ss_cold,ss_hot,ff_hot`, schematic, cells/preamp.spice changed). It was dropped because the doubled pair and tail made the settling of top worse at every corner (`signoff sim signoff/sar_adc.toml dac_settle --corner tt,ss_cold` and `--corner ss_hot,ff_hot`, extracted array). At 24 MHz the tail of that settling would reach the next decision. It also doubles the preamplifier's power.

Attempt 2 lightens the tail's gate node, and the settling improved at every corner in the same runs. It was dropped because neither row is met, and the short mirror moves the tail current from 42.8 µA at ss_cold to 79.8 µA at ff_hot, so the gain fell to 3.69 at ss_cold, under the 4 of the plan. Diodes of 1.1/1.5 bring the gain back to 4.17 at ss_cold but the recovery there to 23.3 ns (scratch copy of preamp_ac). Neither attempt reached the convert, noise, offset or power benches, and no bench was changed. cells/preamp.spice is as before both attempts.

Attempt 3 follows the scratch study of ideal aids (Ideal aids on the preamplifier, under preamp) and supplies each part with a circuit. The plan of the changed comparator was reviewed before it was built (doc/design_review.rst, Review of the comparator's topology). PMOS cascodes with their gates on vss hold the pair's drains one Vsg of the same device type above vss, 0.66 V at ff_hot to 0.92 V at ss_cold, so the on side stays in saturation when top is 0.36 V below vcm and top no longer sees the outputs through Cgd. Low-Vt diodes near gm/ID 12 set the outputs at 0.52 V to 0.59 V, under the cascodes, and a cross-coupled pair of 0.7 of their width brings the gain back to 4.9 to 5.3; its loop gain of about 0.5 cannot latch. A PMOS capacitor from the tail gate to vdd holds it; it sits in depletion and gives 0.88 pF to 0.99 pF at its bias. The outputs would then recover more slowly, because the cross-coupled pair pulls the off side to vss, so prst (cells/reset_pulse.spice) shorts them from each clkb edge for 2.7 ns to 5.2 ns, and through tracking until three delay stages after trkl falls. The recovery is then measured from the step of top with prst driven as in the converter. The loads grew to 190 fF, because the cross-coupled pair adds noise current, and the latch became PMOS-input, because its NMOS pair could not work from 0.52 V (latch, under Design failures). The supply current of the preamplifier is unchanged (33.2 µA at tt); clockgen's supply also feeds reset_pulse. The figures are those of the whole run (`signoff run signoff/sar_adc.toml`, preamplifier and latch as schematics, extracted array), with the step of top 2 ns after clkb through the array's time constant in preamp_ac and clkb 1.7 ns ahead of the set edge in dac_settle. Both rows are met at every locked corner and at the four crossings (doc/design_review.rst, Crossings of the comparator after the repair).

### DNL at code 511 (sar_adc:spec:dnl, 0.9 LSB)
Each attempt is a drawing of layout/cdac.py, with the bridge and the trim from `make bridge`. The width of code 511 before mismatch is w9 − (w8 + … + w0) over the mean code width, from the model weights in parameters.txt of `signoff sim signoff/sar_adc.toml linearity --corner C --samples 0` (model, extracted array). The row is `signoff sim signoff/sar_adc.toml linearity --corner tt,ss_cold,ss_hot,ff_hot -j 1`, seeds 1 to 10 at each corner, with the ramp at 17 conversions a code (Model, Ramp a hit or two short of 16 a code).

| Attempt | What was drawn | top to bot9 and bot8, fF a unit | Code 511 before mismatch | dnl_lsb over 40 runs | Kept |
|---|---|---|---|---|---|
| drawing 3 | MSB straps begin on the southern unit of each column | 0.580, 0.606 | 0.28 LSB at tt, 0.17 at ff_hot | 0.94 to 1.0 in 9 runs | |
| 1 | every MSB strap begins in the middle of the southern row gap, as it ends in the northern one; bridge formula with the LSB lines' coupling to top | 0.626, 0.638 | 0.90 LSB at tt | 0.235 to 0.412 | no |
| 2 | as 1, and the strap 0.36 µm wide over every bit 9 unit, sized by `make bridge` | 0.631, 0.639 | 1.020 at tt, 1.006 at ss_cold and ss_hot, 1.039 at ff_hot | 0.177 to 0.471 | yes |

Magic gave the southern unit of each MSB column about 0.33 fF to top against about 0.58 fF for the units above it, because the strap began at its centre. Bit 9 holds three of the four southern units, so it had the least fringe per unit (a scratch extraction that swapped each MSB slot in turn with the bit 5 slot). Once the straps begin in the southern gap, the northern row under the top bar and the two units beside the bridge's met3 plate, (3, 2) of bit 7 and (3, 4) of bit 8, remain about 0.1 fF to 0.2 fF above the rest.

Attempt 1 also showed that layout/bridge.py had ignored the coupling from bot1 to bot3 straight onto top (0.08 fF), which counts about 32 times its share on topl. The corrected formula puts the bridge at 3.80 µm, where the formula of drawing 3 wanted 3.82 µm and would have left the LSB half 0.12 LSB heavy against the mean MSB unit. Code 511 was 0.90 LSB wide at tt before mismatch (the model's equations on `signoff extract signoff/cdac.toml cdac` with the tt loads of top and topl). The row was met at every corner, with dnl_lsb at most 0.412, inl_lsb at most 0.374 and sndr_db at least 57.85, each worst at ff_hot. It was dropped for attempt 2, which centres the code.

Attempt 2 sizes the strap over the bit 9 units in the same passes as the bridge, until bit 9's fringe to top per unit equals that of bits 8 to 5 (0.631 fF against 0.632 fF at the last pass). Each 0.01 µm of strap adds about 0.046 fF to bit 9, 0.06 LSB of code 511. The trim is metal, as is the error, so the code stays within 0.04 LSB of 1 LSB at every corner. The row gives dnl_lsb 0.235 to 0.412 at tt, 0.177 to 0.412 at ss_cold and ss_hot and 0.236 to 0.471 at ff_hot, inl_lsb at most 0.321 and sndr_db at least 58.02. Over the 40 runs code 511 is 0.71 LSB to 1.47 LSB wide, which is the unit mismatch of bit 9 against the rest. Code 255 is 1.18 LSB wide at tt before mismatch, because bit 8 keeps the unit beside the bridge and one under the top bar. lsb_weight is 0.031 LSB at tt, 0.036 at ss_cold, 0.035 at ss_hot and 0.021 at ff_hot (`signoff sim signoff/sar_adc.toml cdac_weight --corner tt,ss_cold,ss_hot,ff_hot -j 1`, extracted array), and Cp_L is unchanged at 28.2 % of a unit at ff_hot (`signoff run signoff/cdac.toml`).

### Whole-run CPU time (ci:cpu_time, 120 CPU-min once the comparator is drawn, 150 at most)

Each attempt is a fresh-clone `.ci/run` with ../shared beside it and an empty HOME, on 8 cores, its CPU time read from /proc per process and by the kernel (`/usr/bin/time -v`); the design review (Run time of the benches) gives the line of every bench.

- Before any attempt, commit 378ac52: 436 CPU-min (393 by the kernel), 117.8 min on a shared machine, SIGNOFF FAIL on time-outs.
- Attempt 1, commit 2c9bdfd: convert and full_steps at chgtol 1e-14 with KLU and short steps only after each clk edge, and the offset bench as a bisection with short ramps: 196 CPU-min (201.7 by the kernel), 29.5 min, every figure the same. Kept.
- Attempt 2, commit 3d61450: the offset bench and the model's comparator deck with the same short steps and ngspice's trtol of 7: 152.8 CPU-min (158.3 by the kernel), 24.1 min, but the hysteresis of five offset samples rose to 0.059 LSB and 22 of 40 comparator trip points moved (Offset hysteresis with ngspice's own trtol, Comparator search with ngspice's own trtol). Not kept.
- Attempt 3, on the offset bench alone: trtol 3, or trtol 1 with a 1 ns step, with the short steps: 28 s and 34 s to 39 s a sample against 40 s to 43 s, and one step of the grid moved in 3 of 6 and 7 of 46 samples. Not kept. convert, power, tracking and the model's sampling deck were measured with other solvers, integration methods and tolerances (design review, Attempts after the first cut); each moved figures or saved under 10 %.
- The benches of attempt 1 again, commit e533739, on a second machine: 223.6 CPU-min (228.7 by the kernel), 34.3 min; commit 3011416 with the 0.5 µs start-up: 270.6 CPU-min (275.9), 41.1 min. The same benches took up to 54 % longer later in the day on that machine.

The budget stays open in signoff/pending with the best figure, 196 CPU-min.

## Model

### Bottom-line capacitances read as zero
- Symptom: every c_top_LINE and c_topl_LINE of the array deck printed 0 while the totals were right (scratch run of the deck at tt).
- Cause: `alter @v$line[acmag] = 1` inside a foreach loop changed nothing and raised no error; ngspice does not expand a variable inside the @device[parameter] form.
- Fix: the deck uses `alter v$line acmag = 1`. The bench also refuses a non-positive main capacitance.

### Three sampled-offset runs took 19 s
- Symptom: the sampling deck spent 19 CPU-s on three samples of 300 ns, against the 30 s that a whole linearity sample may take (scratch run at tt).
- Cause: each alterparam and reset expands the netlist again, about 4.4 s for the eleven dac_switch groups and the bootstrap, before a transient of about 2.6 s.
- Fix: one circuit, two transient runs and no reset: the sample at 0.1 V on a 0.5 ns step, then the whole run on a 2 ns step for the sine. The deck takes 11 s at tt. The sampled offset is taken at 0.1 V only; a scratch run at ff_hot gave 100.7 µV at 0.1 V and 111.3 µV at 0.9 V (0.015 LSB).

### Tracking distortion above 0.1 LSB
- Symptom: over one period of a −0.5 dBFS sine at 499 kHz through 1 kOhm, the sampled input differs from the source by a delay of 4.3 ns and, once delay and gain are taken out, by 0.11 LSB rms and 0.22 LSB peak at tt (sampling deck, tt).
- Cause: the input legs of dac_switch are not bootstrapped, so their resistance and the lag follow the input level (2.0 ns at 0.1 V to 2.4 ns at 0.9 V on the plates alone).
- Fix: the model takes the error as slope × b(level) + slope² × c(level), cubic in the level, fitted at each corner and sample. It is 0.11 LSB rms at tt and ff_hot and 0.13 LSB rms at ss_cold (linearity, `--samples 2`), so it is kept rather than shown negligible.

### Comparator offset lower than in the converter
- Symptom: agreement at ff_hot gave max_diff_lsb = 1 (model 511 and 512 where the transistors read 512 and 513), the limit itself (`signoff sim signoff/sar_adc.toml agreement --corner ff_hot`).
- Cause: in a scratch copy of convert at ff_hot with top saved, top at each of the last decisions lay within 0.03 LSB of the model's value, and the transistors kept the MSB of the 511 input with top 94 µV above vcm. The comparator deck had driven inp from a stiff source through 100 Ohm, and gave a trip point of −11 µV. With inp floating on a capacitance, the latch's kick back through the preamplifier moves inp and not inn (vcm through 100 Ohm): 74 µV on 800 fF, and 109 µV on the extracted array.
- Fix: inp floats on the extracted array and its wires through 1 GOhm in the comparator deck. Agreement then gives max_diff_lsb = 0 at ff_hot and tt.

### Icarus matched a case on a string wrongly
- Symptom: an unknown name in the parameter file set c_top_total (scratch test of the parameter reader).
- Cause: Icarus 13 matches `case` on a string variable against the first item, and rejects a ternary that returns strings.
- Fix: an if chain and an if in the line-name function. The tests hold an unknown name and a garbled line, and both must stop the run.

### Model run time in the comparator function
- Symptom: the ramp of 16896 conversions took 7.2 s (model, tt).
- Cause: the loop over the eleven lines in the function that the comparator calls took about 20 µs a call in Icarus.
- Fix: the weights are computed once after the parameters are read, and the sum over the ten bits is written out. The ramp takes 2.2 s.

### Sine read on a grid that slid against the sample
- Symptom: the ideal model gave 59.3 dB for the −0.5 dBFS sine with kT/C noise on, where 60.3 dB was expected (scratch run).
- Cause: the bench moved vin every 0.5 ns from time 0, and with a clock period of 83.334 ns the sampling edge slid against that grid, so vin was up to 0.5 ns old by a varying amount, a jitter of up to 0.8 LSB.
- Fix: the sine moves every 0.5 ns from 0.25 ns after each rising clk edge for 10 ns, so every sample sees a value of the same age.

### Code 511 nearly missing
- Symptom: dnl_lsb reached 0.94 to 1.0 LSB at code 511 in 9 of the 40 runs of the dnl row (tt samples 3, 6 and 10, ss_cold 10, ss_hot 6, ff_hot 3, 6, 7 and 10), against 0.9 (`signoff sim signoff/sar_adc.toml linearity --corner tt,ss_cold,ss_hot,ff_hot -j 1`, model, extracted array). Every other code stays within 0.6 LSB.
- Cause: on the extracted array without mismatch, bit 9 is only 0.28 LSB (tt) and 0.17 LSB (ff_hot) wider than bits 8 to 0 together, so code 511 is already 0.72 LSB and 0.83 LSB narrow before any mismatch (model weights of the agreement runs at tt and ff_hot). In units of bit 5, bits 6, 7 and 8 weigh 64.08, 128.27 and 256.25 at tt against 511.90 for bit 9, which is the per-bit fringe between top and the bottom plates of the MSB half note above (0.633 fF a unit for bit 7 against 0.580 fF for bit 9). The unit mismatch between bit 9 and the rest, about 0.25 LSB sigma, then closes the code in about a quarter of the samples. The transistors show the same narrow code at ff_hot, where convert reads 512 for an input at the centre of 511.
- Fix: the MSB straps start in the middle of the southern row gap, and a wider strap over every bit 9 unit trims bit 9 to the fringe per unit of bits 8 to 5 (DNL at code 511 under Attempts at missed limits). Code 511 is then 1.02 LSB wide at tt and 1.01 LSB to 1.04 LSB at the other corners before mismatch, and the dnl row is at most 0.471 LSB over its 40 runs.

### Ramp a hit or two short of 16 a code
- Symptom: every sample of the linearity bench stopped with "16.0 hits per inner code, at least 16 are needed", also at tt without mismatch on the array as drawn before the code 511 repair (`signoff sim signoff/sar_adc.toml linearity --corner tt --samples 0`, model, extracted array).
- Cause: the ramp moved by exactly 1/16 of the ideal LSB a conversion, and coolsar.measure needs a mean of 16 hits on the 1022 inner codes. The end codes take the overrange, so a converter whose LSB is slightly wider than the ramp's leaves the inner codes a hit or two short. Both the drawing before the repair and attempt 1 left them 16350 hits, 2 short of 16352, and the check passed or failed with the sign of the small gain error of each sample.
- Fix: the ramp makes 17 conversions a code (17952 conversions), which leaves a margin of one hit a code. The check in coolsar.measure is unchanged.
