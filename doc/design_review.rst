Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the
requirements and the plan. A second reading of the plan added three cases (R1 to R3). Each finding below
held when it was worked through, and the plan or the design carries its fix. Figures come from the
schematic of the first cut (`signoff sim signoff/sar_adc.toml BENCH --corner C`) unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - DR1
     - The latch fired on the falling clock edge, so driver, array and preamplifier recovery had to fit in
       half a cycle, and the 2 MS/s row failed by construction.
     - serious
     - The latch fires on the rising edge of clk, and the logic runs on clkb, clk delayed 4 ns to 8 ns by a
       transistor delay line (4.69 ns at ff_hot to 7.24 ns at ss_hot in clockgen_timing).
     - convert at every corner (dc_accuracy) and at 24 MHz at tt (dc_accuracy_2msps). A recorded run at
       24 MHz at ss_cold (`signoff sim signoff/sar_adc.toml convert --corner ss_cold --at fclk=24e6`) converted
       seven of the eight inputs exactly, but read code 4 for code 1 in the first conversion after reset. The
       repair is C2 below, and the case is now the project's stretch row dc_accuracy_2msps_ss_cold
   * - DR2
     - The preamplifier's noise is set by its load capacitance, so with only the latch as load the noise row
       was marginal.
     - serious
     - An explicit MIM load on each preamplifier output, 151 fF in the first cut and 190 fF since the comparator
       repair; the noise bench refers every term to the input through the measured attenuation.
     - noise at every corner, each term printed
   * - DR3
     - A wide top-plate switch put 19 to 49 LSB of charge on the array, beyond what a dummy cancels.
     - serious
     - top_switch is an NMOS of W 1 µm, L 0.3 µm with a half-size dummy on trken. The sampled offset is
       0.10 LSB to 0.19 LSB over the corners (sampled_offset).
     - tracking prints sampled_offset_lsb at every corner; dc_accuracy
   * - DR4
     - With topl reset to vcm, a 0.9 V input pulled topl below vss for five bit cycles, and the off switch leaked.
     - serious
     - topl is held at vrefp through a low-Vt PMOS. Droop over one conversion at ff_hot with a 0.9 V input is
       0.0053 LSB on top and 0.00008 LSB on topl (droop, ff_hot).
     - convert at ff_hot; droop at ff_hot
   * - DR5
     - Coupling between top and topl adds to the bridge, and the bridge was sized from Cp_L alone.
     - serious
     - Cb = (32 Cu + Cp_L)/31 − C(top, topl), with both terms in the comment beside the bridge of cdac, and an
       estimated coupling of 0.1 fF in array_wires.
     - lsb_weight (cdac_weight)
   * - DR6
     - cdac_weight ran the array without the topl leg of top_switch, which adds to Cp_L.
     - serious
     - cdac_weight holds top_switch in the conversion state. Its topl leg measures 0.56 fF, less than the
       2.4 fF assumed, and is included in the bridge.
     - lsb_weight
   * - DR7
     - The CI budget counted a few of about 200 runs.
     - serious
     - Every bench has a CPU line in the plan. A whole run of the first cut took 17.9 min on 8 cores and
       37.9 min on 2, against 30 min and 100 min; the power bench alone takes about 17 min.
     - a whole signoff run, timed on 8 cores and on 2
   * - DR8
     - Reset and idle kept trk high, so the boost capacitor never charged and the first conversion read 0.
     - serious
     - Reset and idle are a hold state with trk low and the plates on vrefn. Every register of sar_logic has a
       reset value.
     - convert starts from a supply ramp with rst_n low and checks the first conversion (code 1)
   * - DR9
     - The untrimmed comparator offset shifts the range, so a full-scale sine clips.
     - serious
     - The SNDR sine is −0.5 dBFS. The comparator offset sigma over 30 samples at the four locked corners was
       1.85 mV to 1.88 mV before the comparator repair and is 3.07 mV to 3.40 mV after it (Comparator repair, P1),
       so four sigma still fits inside the 22 mV of headroom.
     - comparator_offset, and sndr with each sample's comparator offset in the model: 58.36 dB to 59.06 dB at tt
       and at least 57.68 dB at the other corners over the ten seeds (whole run of .ci/run after the repair)
   * - DR10
     - The boosted gate overstressed the gate pull-down at 1.89 V, and more so at inputs up to vdd.
     - serious
     - A cascoded pull-down, and an input absolute maximum of 0.9 V. The largest terminal voltage of any
       bootstrap device at ff_hot for the 0.9 V input is at most 1.932 V (bootstrap_stress, ff_hot).
     - bootstrap_stress at ff_hot
   * - DR11
     - Midscale DNL sigma was 0.30 LSB, so one of ten seeds often exceeded 0.9 LSB.
     - minor
     - Unit 3.2 µm (sigma 0.14 %) and a bridge design target of 0.1 LSB (0.023 LSB to 0.072 LSB over the corners
       in cdac_weight).
     - dnl and inl over ten seeds at every locked corner (rows dnl, inl and the own rows dnl_other_corners,
       inl_other_corners): DNL at most 0.471 LSB, INL at most 0.321 LSB
   * - DR12
     - The noise bench's terms were ill-defined.
     - minor
     - kT/C from the measured capacitance on top and the attenuation, the conversion-phase term set equal to it,
       the latch from a static replica of its input pair, .noise from 1 kHz to 10 GHz.
     - noise
   * - DR13
     - SNDR had no budget line.
     - minor
     - A line tied to the noise budget in the plan.
     - sndr and sndr_other_corners: at least 58.02 dB against 54 dB, with the model's noise at 0.19 LSB to 0.26 LSB
   * - DR14
     - The power bench checked no code, and its gate-level logic had no clock tree or wire load.
     - minor
     - power runs from a supply ramp and reset, prints the codes and the eoc count, and leaves total_uw out
       when a code is wrong. It runs the routed netlist of the stock flow with each net's wire capacitance
       (126.3 µW at tt, against 110.7 µW for the Yosys netlist without clock tree or wires).
     - power
   * - R1
     - The lsb_weight corners move the MIM capacitance but not the wire capacitance, which can move the other
       way by 20 %.
     - serious
     - cdac_weight runs one array three times with the wire estimates at 0.8, 1.0 and 1.2 times and reports
       the worst. The top-plate parasitic is 8 % to 11 % of a unit in the schematic estimate, more than the few
       percent asked; the drawn array must bring it down.
     - lsb_weight; the parasitic is listed in signoff/pending
   * - R2
     - The logic's timing sign-off did not count the 1 ns that the latch leaves for cmp.
     - serious
     - The flow must constrain cmp with an input delay of one clock period less 1 ns, referred to the clock pin
       of sar_logic, at both timing corners.
     - logic_setup_slack: 0.126 ns at the slow corner on the path from cmp to code[1], with cmp constrained at
       one period less 1 ns in flow/sar_logic.sdc
   * - R3
     - start and the release of rst_n were sampled on clkb, whose edge the user cannot see, and could reach
       trk and the sequencer in different cycles.
     - serious
     - sar_logic takes start and the release of reset on the falling edge of clkb, half a cycle from the edge
       that uses them. The datasheet gives their timing against clk.
     - convert releases rst_n and raises start together. logic_bench (0 failures) drops and raises start and asserts
       rst_n in mid-conversion. The flow times start and rst_n against the falling edge, and no path of the
       routed logic has less than 0.126 ns of setup slack or 0.303 ns of hold slack (logic_flow)

Repairs to the first cut
------------------------

Six faults of the first cut were repaired at the schematic level. Each has a note in the failure notes
(sections converter and preamp, and Settling of top slowed by the comparator) with the runs that separated its
causes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - Failing case
     - Fix
     - Run that covers it
   * - C1
     - Transition levels sat 0.5 LSB to 1.5 LSB high: four or five of the eight codes read one low at tt,
       three at 24 MHz. The latch, fired during tracking, had pulled the preamplifier outputs 70 mV below their settled
       level when trke opened, and the input device's Cgd put about 0.65 LSB onto top.
     - clockgen holds clkl low while trkl is high, so the latch is in reset when the top plate is sampled. The
       residue error at the last decisions is 0.09 LSB to 0.12 LSB, which is the sampled offset.
     - `signoff sim signoff/sar_adc.toml convert --corner tt` (function_typical, dc_accuracy and
       dc_accuracy_2msps): max_error_lsb = 0 at 12 MHz and at 24 MHz, schematic
   * - C2
     - The first conversion after reset read 4 for 1 at 24 MHz at ss_cold. topl floats in hold and sat near
       0.1 V, and the topl PMOS of top_switch brought it only to 43 mV below vrefp in the 83 ns window.
     - topl's leg of top_switch is a transmission gate: a minimum low-Vt NMOS on trke beside the PMOS, which
       brings topl to 3.5 mV of vrefp in the window. It adds 0.27 fF to Cp_L. A third tracking cycle for a start
       from hold, tried first in the logic, fixed this case but lengthened the first conversion and left a falling
       input step, which pulls topl toward vrefn the same way, uncovered; it was taken out.
     - `signoff run signoff/sar_adc.toml` (DR7), convert at ss_cold with the stretch row
       dc_accuracy_2msps_ss_cold at 24 MHz: the first conversion reads 1, max_error_lsb = 0 at 12 MHz and 1 at
       24 MHz (768 for 767), extracted array
   * - C3
     - The tracking bench drove trk from an ideal source with 0.1 ns edges.
     - trk and the code inputs come from sources through 50 Ohm, as in the other benches.
     - `signoff sim signoff/sar_adc.toml tracking --corner tt`: error_lsb = 0.0023 and sampled_offset_lsb = 0.088,
       schematic (0.0058 and 0.097 with the ideal source)
   * - C4
     - convert and power ran longer than their CPU lines, and power passed its 30 minutes on a shared machine.
     - convert sets chgtol to 1e-14 for itself (its logic has no charge nodes), both benches take a 2 ns maximum
       step, power uses KLU, and the supply ramp and reset take 0.55 µs instead of 1.5 µs. No code moved, and
       residues moved by at most 0.002 LSB in a scratch copy of convert. power still exceeds a third of its
       minutes on a loaded machine.
     - DR7 and C4 under Recorded runs
   * - C5
     - The preamplifier's tail source kept 133 mV across it at ss_cold and 1.71 V, 32 mV above its Vdsat, and its
       current fell 12 % below typical.
     - The tail went from 96 µm to 288 µm and its mirror from 16 µm to 48 µm at L 1 µm, sized from the ss_cold
       gm/ID table. preamp_ac prints the tail's Vds, Vdsat and margin.
     - row preamp_tail_headroom at every locked corner: 65.6 mV at ss_cold (`signoff run signoff/sar_adc.toml`),
       and every crossing in the crossings table
   * - C6
     - dac_settle loaded top with a small PMOS where the preamplifier adds about 150 fF, so its settling figure
       was optimistic.
     - The bench loads top with the preamplifier and the latch, wired as in sar_adc. Top then settles in 15.4 ns to
       28.5 ns, held up by the preamplifier's recovery through its input device, against the 8 ns budget.
     - row array_settling, open in signoff/pending

Recorded runs
-------------

DR10: largest terminal voltages of the bootstrap
  `signoff sim signoff/sar_adc.toml bootstrap_stress` (row bootstrap_stress_high_supply, ff_hot at its own 1.89 V),
  schematic with the low-Vt mn7, driven by clockgen, one track and hold cycle each at vin = 0.9 V and 1.2 V with a
  10 ps step limit, and 1.43 pF on bus and 70 fF on trkln. The table gives the largest magnitude over both inputs.
  With sar_adc's loads on bus and trkln, 1.2 V puts 2.014 V across mn7 at ss, 1.89 V and 0 °C (Design failures,
  Cascode of the gate pull-down over the rule at 1.2 V). Gate to bulk of msw and mn1 reaches about 2.8 V while
  their channels are inverted, which the rule allows.

  ======  =======  =======  =======
  device  Vgs (V)  Vgd (V)  Vds (V)
  ======  =======  =======  =======
  msw     1.613    1.642    0.865
  mp4     1.909    1.908    0.915
  mn3     1.901    1.932    1.222
  mn1     1.613    1.624    1.258
  mp2     1.834    1.924    1.909
  mn6     1.624    1.924    1.924
  mp6     1.895    1.895    1.928
  mn6s    1.801    1.895    1.924
  mn7     1.902    1.908    1.615
  mn5     1.907    1.906    1.888
  mi1     1.907    1.906    1.905
  mi2     1.896    1.906    1.907
  mi3     1.905    1.909    1.901
  mi4     1.907    1.909    1.901
  ======  =======  =======  =======

  mi5 is a MOS capacitor with drain and source on vss; its gate sits at most 1.905 V from them.
  The worst is 1.932 V (mn3, gate to drain), 18 mV inside the 1.95 V rule.

DR4: droop of top and topl
  `signoff sim signoff/sar_adc.toml droop --corner ff_hot`, schematic, vin = 0.9 V, switches off for one conversion:
  0.0053 LSB on top and 0.00008 LSB on topl (referred to top through the bridge), against 0.15 LSB for both.

DR1: 24 MHz at ss_cold
  On the first cut the run gave 4 for code 1 in the first conversion and the other seven exact, with the final
  spice options as well. After repairs C1 and C2, `signoff sim signoff/sar_adc.toml convert --corner ss_cold`
  (schematic) converts all eight inputs exactly at 12 MHz and at 24 MHz. At 24 MHz at ss_hot one code is
  1 LSB off (768 for 767, `signoff sim signoff/sar_adc.toml convert --corner ss_hot`), and ff_hot converts all
  eight exactly at both clocks (`signoff sim signoff/sar_adc.toml convert --corner ff_hot`).

DR7: wall time of a whole sign-off run
  With the model, the logic's benches and flow, the routed power netlist and four planted faults,
  `signoff run signoff/sar_adc.toml` took 18 min 43 s alone on 8 cores (81 CPU-min, SIGNOFF OPEN). That run
  came just before the own rows dnl_other_corners, inl_other_corners and sndr_other_corners were added, which run
  30 more samples of the linearity bench (17 s to 22 s each). With them, the run inside .ci/run on a fresh clone
  took 21 min 4 s for its spec check and 94 s for its faults on 6 cores (`taskset -c 2-7`), while the 2-core run
  below held the other two. The final configuration took 46 min 58 s with
  `taskset -c 0,1 signoff run signoff/sar_adc.toml -j 2` (spec 2644 s, faults 174 s), against 100 minutes, and all
  three runs gave the same figures.
  The longest single runs are power at tt (9 min to 13 min), agreement (3.4 min to 3.8 min a corner, nearly
  all of it the converter on transistors), convert (3 min to 4 min a run) and the logic's flow (2 min to 2.5 min).
  In the .ci/run on 6 cores beside the 2-core run, full_steps took 208 s against its former 10 minutes and power
  1013 s against 45, both past a third of their time-out, so their minutes are now 15 and 60. Every other bench
  stayed within a third (convert 321 s of 30 min, agreement 274 s of 30, logic_flow 183 s of 20, bootstrap_stress
  129 s of 15, tracking 87 s of 10, dac_settle 70 s of 10, linearity 41 s of 5).
  `signoff run signoff/cdac.toml` takes a few seconds. On the first cut, SIGNOFF OPEN both times: 1074 s on
  8 cores and 2274 s on 2.

  After the comparator repair, .ci/run on a fresh clone of commit 2b8632c with ../shared beside it and an empty
  HOME ended with rc 0 in 32 min 58 s on 8 cores (235.6 CPU-min): `signoff run signoff/sar_adc.toml` SIGNOFF PASS,
  its spec check 1746 s and its faults 109 s, and `signoff run signoff/cdac.toml` SIGNOFF OPEN with Cp_L out of
  reach. The latch keeps convert and full_steps at chgtol 1e-16 and the offset bench at trtol 1, and the hysteresis
  row runs 120 offset samples. The longest single runs in that job were power 945 s, convert 533 s at 24 MHz,
  agreement 469 s, full_steps 351 s and an offset sample 57 s. A second .ci/run on a fresh clone of b906fac gave the
  same figures in 42 min 53 s (275.3 CPU-min, spec check 2312 s), with power 1204 s, convert 882 s, full_steps
  674 s, agreement 494 s and an offset sample 84 s. So that each finishes within a third of its time-out on such a
  loaded machine, convert had 50 minutes, full_steps 35 and power 70. On 2 cores the same CPU time comes to about
  two hours, over CI's limit.

  With the comparator drawn and the cheaper benches of Run time of the benches, .ci/run on a fresh clone of commit
  2c9bdfd with ../shared beside it and an empty HOME ended with rc 0 in 29.5 min on 8 cores (196 CPU-min):
  SIGNOFF PASS for sar_adc, preamp and latch, SIGNOFF OPEN for cdac. convert now has 25 minutes, full_steps 15,
  agreement 20 and power 70. The CPU budget stays open (Run time of the benches, Whole run before and after).
  The same benches on a fresh clone of commit e533739, on another machine, ended with rc 0 and the same verdicts and
  figures in 34.3 min (224 CPU-min), past the 30 minutes; the offset samples took 37 s each against 27 s. With the
  start-up time of 0.5 µs in convert, full_steps and power, commit 3011416 ended with rc 0, the same verdicts and
  every converter input exact in 41.1 min (271 CPU-min) on that machine.

Model and logic
  The rows DR9, DR11 and DR13 are judged by the real-number model (doc/model.md), whose parameters come from block
  runs of the transistors and the extracted array at the corner and mismatch sample of each run, and R2 and R3 by
  the logic's own benches and flow. The figures are those of the whole run timed under DR7, with the ten seeds at
  each corner (rows dnl, inl and sndr at tt, and the own rows dnl_other_corners, inl_other_corners and
  sndr_other_corners at the other three). The worst seed is given in parentheses.

  =========  ================  ================  ================  ================  =========
  figure     tt                ss_cold           ss_hot            ff_hot            limit
  =========  ================  ================  ================  ================  =========
  dnl_lsb    0.412 (seed 9)    0.412 (seed 9)    0.412 (seed 9)    0.471 (seed 9)    0.9 max
  inl_lsb    0.290 (seed 1)    0.285 (seed 6)    0.289 (seed 10)   0.321 (seed 8)    2 max
  sndr_db    58.65 (seed 2)    58.82 (seed 8)    58.02 (seed 2)    58.03 (seed 6)    54 min
  agreement  0                 0                 0                 0                 1 max
  =========  ================  ================  ================  ================  =========

  DR9: the SNDR sine is −0.5 dBFS, and each sample's comparator offset (sigma 1.85 mV over 30 seeds of the offset
  bench) shifts it inside the 22 mV of headroom, so no seed clips. DR11: the largest DNL is at code 511, where bit 9
  meets bits 8 to 0. It was 0.94 LSB to 1.0 LSB in 9 of 40 runs until the MSB straps of the array were drawn alike
  and the bit 9 strap widened (Design failures, Attempts at missed limits). DR13: SNDR stays 4 dB above its limit with
  the model's noise at 0.19 LSB to 0.26 LSB rms and the tracking distortion of the unbootstrapped input legs (0.11 LSB
  to 0.16 LSB rms) included.

  R2: logic_flow constrains cmp at one period less 1 ns against the clock pin of sar_logic at 24 MHz, and the worst
  setup slack at the slow corner with the 5 % derate is 0.126 ns, on the path from cmp to code[1]. R3: logic_bench
  converts 82 inputs around the ideal model at 12 MHz and 24 MHz, drops and raises start in mid-conversion and
  asserts rst_n in mid-conversion and on the cycle of eoc, with 0 failures. The planted fault that raises eoc one
  cycle early gives 880 failures. logic_reset counts 0 unknown outputs with start low and high at the release of reset.

Crossings of supply, temperature and passives
  Each locked corner ties the transistor corner to one supply, one temperature and one passive corner. The
  block benches were also run once at the crossings that the specification's ranges allow. They are corners of
  characterization/crossings.toml, a hand-run configuration that includes signoff/sar_adc.toml. Slow and cold at
  low supply is the locked ss_cold. The passive crossings keep each transistor corner at the supply and
  temperature of its own extreme and swap only the resistor and MIM corners.

  ===============  =======  =======  =========  =========
  corner           process  vdd (V)  temp (°C)  res, cap
  ===============  =======  =======  =========  =========
  ff_hot_lowvdd    ff       1.71     85         low
  ff_cold_highvdd  ff       1.89     0          low
  ss_cold_lowrc    ss       1.71     0          low
  ff_hot_highrc    ff       1.89     85         high
  ===============  =======  =======  =========  =========

  Every block bench ran on the schematic with
  `signoff sim characterization/crossings.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_lowvdd,ff_cold_highvdd,ss_cold_lowrc,ff_hot_highrc`.
  The latch margin is clkb_delay_ns of clockgen_timing less clk_to_cmp_ns of latch_delay at the same corner.
  Budgets are those of the blocks in the plan.

  .. list-table::
     :header-rows: 1

     * - Bench
       - Figure
       - Limit or budget
       - ss_cold
       - ff_hot_lowvdd
       - ff_cold_highvdd
       - ss_cold_lowrc
       - ff_hot_highrc
       - tt
       - ss_hot
       - ff_hot
     * - bootstrap_ron
       - ron_max_ohm
       - 300 max
       - 135.1
       - 148.0
       - 80.7
       - 140.0
       - 129.4
       - 122.7
       - 169.0
       - 132.3
     * - bootstrap_stress
       - stress_max_v
       - 1.95 max
       - 1.824
       - 1.747
       - 1.929
       - 1.805
       - 1.933
       - 1.839
       - 1.793
       - 1.932
     * - clockgen_timing
       - clkb_delay_ns
       - 4 to 8
       - 6.31
       - 5.21
       - **3.88**
       - 6.26
       - 4.72
       - 5.14
       - 7.24
       - 4.69
     * - clockgen_timing
       - trkl_lag_ns
       - 1 to 3
       - 2.28
       - 1.60
       - 1.23
       - 1.94
       - 1.51
       - 1.67
       - 2.28
       - 1.31
     * - preamp_ac
       - gain
       - 4 min
       - 4.36
       - 4.40
       - 4.41
       - 4.36
       - 4.48
       - 4.45
       - 4.57
       - 4.48
     * - preamp_ac
       - recovery_ns
       - 20 max
       - **35.6**
       - **29.2**
       - **25.3**
       - **29.8**
       - **34.1**
       - **30.3**
       - **38.7**
       - **28.4**
     * - preamp_ac
       - tail_margin_mv
       - 50 min
       - 65.6
       - 226.2
       - 263.8
       - 65.6
       - 402.4
       - 207.5
       - 200.4
       - 402.4
     * - latch_delay
       - clk_to_cmp_ns
       - reported
       - 3.49
       - 2.50
       - 2.25
       - 3.04
       - 2.61
       - 2.71
       - 3.33
       - 2.26
     * - latch and clockgen
       - latch margin (ns)
       - 1 min
       - 2.82
       - 2.70
       - 1.62
       - 3.22
       - 2.11
       - 2.43
       - 3.90
       - 2.43
     * - dac_settle
       - settle_ns
       - 8 max
       - **15.8**
       - **23.9**
       - **26.9**
       - **23.8**
       - **24.3**
       - **28.8**
       - **27.3**
       - **22.1**
     * - sampled_offset
       - sampled_offset_lsb
       - 0.6 max
       - 0.100
       - 0.182
       - 0.171
       - 0.099
       - 0.157
       - 0.129
       - 0.120
       - 0.192
     * - droop
       - droop_total_lsb
       - 0.15 max
       - 0.0020
       - 0.0048
       - 0.0030
       - 0.0027
       - 0.0033
       - 0.0030
       - 0.0034
       - 0.0049
     * - convert
       - max_error_lsb
       - 1.5 max
       - not run
       - not run
       - 1
       - not run
       - 1
       - not run
       - not run
       - not run

  Figures in bold miss their budget. The two worst crossings for the converter are ff_cold_highvdd, with the
  shortest clkb delay and the smallest latch margin, and ff_hot_highrc, with the slowest preamplifier recovery of
  the crossings and the highest stress at 1.89 V. Both converted every input within 1 LSB at 12 MHz and at
  24 MHz (`signoff sim characterization/crossings.toml convert --corner ff_cold_highvdd,ff_hot_highrc`,
  schematic, 1880 s on one core). Each read codes 0, 30, 31, 510, 511, 766, 991 and 1021. The locked corners
  were not run for convert here.

  The findings are:

  - clkb followed clk by only 3.88 ns at ff_cold_highvdd, below the 4 ns bound of clockgen, although the decision
    was still held 1.62 ns ahead of clkb. The delay line's gate capacitors were then widened from 1.6 µm to
    1.75 µm, which gives 4.13 ns at the crossing, 5.47 ns at tt and 7.71 ns at ss_hot (`signoff sim
    signoff/sar_adc.toml clockgen_timing --corner C --at temp=T`). The row clkb_delay_fast_cold holds the
    crossing. The clockgen and latch margin rows of the table above are those of the former delay line.
  - The preamplifier misses its 20 ns recovery budget at every corner and crossing (25.3 ns to 38.7 ns). It fits
    the 12 MHz bit cycle.
  - With the comparator as its load, top settles to 0.1 LSB in 15.8 ns to 28.8 ns after the MSB group falls,
    against the 8 ns budget of dac_switch. The slow part is the preamplifier's own recovery seen on top through
    its input device (Design failures, section cdac, dac_switch and top_switch).
  - With a standard-Vt cascode in the gate pull-down, bootstrap_stress peaked at 1.938 V at ss_cold, on mn7
    (drain to source), whose source sits one threshold below vdd. At ss, 1.89 V and 0 °C it reached 1.947 V
    (`signoff sim characterization/crossings.toml bootstrap_stress --corner ss_cold --at vdd=1.89`), 3 mV inside
    the rule. mn7 is now a low-Vt device. The bootstrap rows of the table above come from the mended cell, with
    the stress runs made at each corner's own supply (`--at vdd=1.71`, `--at vdd=1.8`, and the row's own 1.89 V).
    At 1.89 V the largest terminal voltage is 1.929 V at tt, 1.931 V at ss_cold, 1.934 V at ss_hot and 1.941 V at
    ss with low passives and 0 °C, each time gate to drain of mn3, mn6 or mp2. The row bootstrap_stress_high_supply of
    signoff/sar_adc.toml holds ss_cold and ff_hot at 1.89 V. tracking after the change gives 0.0010 LSB to
    0.0178 LSB at the locked corners (`signoff sim signoff/sar_adc.toml tracking`). The convert runs above were
    made with the mended cell and gave the same codes as with the former one.

Preamplifier tail headroom
  preamp_ac prints the tail source's Vds, its Vdsat from the device's operating point, and their difference
  (tail_vds_mv, tail_vdsat_mv, tail_margin_mv). With the former 96 µm tail the margin was 32 mV at ss_cold
  (133 mV across the source against a Vdsat of 101 mV). The tail is now 288 µm and its mirror 48 µm, both at
  L 1 µm, which gives 65.6 mV at ss_cold and ss_cold_lowrc and at least 200 mV elsewhere (table above). The row
  preamp_tail_headroom holds the margin to 50 mV at every locked corner. The other figures of the
  preamplifier are:

  ==============================  =============  ==========================================
  figure                          limit          value
  ==============================  =============  ==========================================
  gain                            4 min          4.36 to 4.57 (preamp_ac, all corners)
  load per output                 150 fF min     151 fF drawn, unchanged
  offset sigma                    2 mV max       1.85 mV to 1.88 mV (offset, locked corners)
  noise.total_lsb                 0.5 LSB max    0.2346 at tt, 0.2349 at ss_hot
  recovery_ns at ss_cold          20 ns max      35.6 ns, unmet (34.7 ns with the former tail)
  ==============================  =============  ==========================================

  Noise was run with `signoff sim signoff/sar_adc.toml noise --corner tt,ss_hot` on the schematic.

dac_settle with the comparator as load
  top is loaded by the preamplifier and the latch (held in reset), wired as in sar_adc, in place of a single
  PMOS. settle_ns on the schematic at the locked corners is 28.8 ns at tt, 15.8 ns at ss_cold, 27.3 ns at
  ss_hot and 22.1 ns at ff_hot, set every time by the falling edge. The rising edge takes 5.6 ns to 13.7 ns.

Comparator offset under mismatch
  `signoff sim signoff/sar_adc.toml offset --corner C --samples 30`, schematic, seeds 1 to 30. The trip point is
  read from a ramp of 0.2 mV a decision, which sets the resolution of each sample.

  =======  ===========  ===============  ====
  corner   sigma (mV)   worst (mV)       seed
  =======  ===========  ===============  ====
  tt       1.850        −5.385           18
  ss_cold  1.854        −5.383           18
  ss_hot   1.857        −5.384           18
  ff_hot   1.878        −5.387           18
  =======  ===========  ===============  ====

Unit capacitor matching
  The kit draws the MIM mismatch of each cap_mim_m3_1 instance from its own Gaussian, with a sigma of
  0.47 % over the square root of the area in µm², and only when mismatch is switched on. unit_match holds two
  3.2 µm units as the array draws them and reads each by its AC current. It prints the pair ratio error
  (pair_error_pct) and that error divided by sqrt 2 (unit_error_pct), which is the figure of the row
  unit_matching. `signoff sim signoff/sar_adc.toml unit_match --corner tt --samples 30` gives a unit sigma of
  0.142 % (pair 0.201 %), with unit errors from −0.224 % to 0.354 %, against the 0.17 % target. The nominal run
  prints 0 for both, so a sigma of zero would mean that the mismatch was not applied.

LSB-half weight under mismatch
  `signoff sim characterization/crossings.toml cdac_weight --corner tt --samples 10`, extracted array. The
  configuration adds the printed row lsb_weight_mismatch, so that the bench runs under capacitor mismatch.
  cdac_weight holds one array and reruns it with alterparam and reset for each outer wire estimate. A run keeps
  its mismatch sample across the reset, so the three figures of a seed differ only by the wires, by 0.0014 LSB
  to 0.0022 LSB a step against 0.0016 LSB to 0.0019 LSB in the nominal run, which gives 0.030 LSB.

  ====  ===================  ==================  ===================  ====================
  seed  wire 0.8 (LSB)       wire 1.0 (LSB)      wire 1.2 (LSB)       lsb_half_error_lsb
  ====  ===================  ==================  ===================  ====================
  1     0.052                0.054               0.056                0.056
  2     0.071                0.072               0.074                0.074
  3     0.075                0.076               0.078                0.078
  4     0.083                0.085               0.087                0.087
  5     0.024                0.026               0.028                0.028
  6     0.173                0.175               0.177                0.177
  7     0.080                0.082               0.084                0.084
  8     −0.020               −0.018              −0.016               0.020
  9     −0.010               −0.008              −0.006               0.010
  10    0.048                0.050               0.052                0.052
  ====  ===================  ==================  ===================  ====================

  Every seed is inside the 0.25 LSB of lsb_weight. The largest is 0.177 LSB (seed 6). An earlier bench held
  three copies of the array, each with its own mismatch draw, and on the schematic array its worst of the three
  reached 0.166 LSB (seed 7) from three different arrays.

C4: run time of convert and power
  CPU time of one ngspice process at tt on the schematic, measured with `/usr/bin/time` while other runs kept
  the 8 cores busy (load average 3 to 11). The convert command runs two processes, 12 MHz and 24 MHz.

  =============================================  ==========================  ==========================
  run                                            before                      after
  =============================================  ==========================  ==========================
  convert --corner tt (two processes)            678 CPU-s, 5.8 min wall     297 CPU-s, 2.5 min wall
  convert --corner ss_cold (two processes)                                   418 CPU-s, 5.5 min wall
  convert --corner ss_hot (two processes)                                    452 CPU-s, 4.6 min wall
  convert --corner ff_hot (two processes)                                    612 CPU-s, 8.0 min wall
  power --corner tt                              718 CPU-s, 13.8 min wall    782 CPU-s, 15.6 min wall
  power --corner tt with KLU                                                 655 CPU-s, 10.9 min wall
  =============================================  ==========================  ==========================

  The load average was about 3 during the convert run before and 5 to 14 during the others, which is why
  the same deck's CPU time moved by 20 % between runs. The power run before is the first cut's deck run by
  ngspice on one thread with repair C1 in place. No code moved with the run-time changes in the scratch copy of
  convert, and every corner gives max_error_lsb = 0 at 12 MHz after them. total_uw is 109.77 before
  and 110.18 after (with a three-cycle first tracking that was later taken out, see C2), and 110.27 with KLU.

  power still takes 11 min to 15 min on a loaded machine, and convert at ff_hot took 8.0 min while the machine
  ran about 14 processes. The logic's cells need chgtol=1e-16, which keeps power's time steps short at every clkb
  edge. Their `minutes` in signoff/sar_adc.toml are therefore 45 for power and 30 for convert, three times the
  longest run seen on a loaded machine, so that each finishes within a third of its time-out. `make` runs only the
  typical set (tracking, noise, cdac_weight and convert at tt, 4.8 min on an idle machine with the views built), one bench at a time
  with each command echoed, and power, the offset samples and the other corners are the targets power, offset,
  corners and long.

Array floorplan as reviewed
---------------------------

This is the floorplan that was written before the array was drawn and given, with the specification and the kit
notes only, to a reviewer who had no part in it. The drawn array (Array layout) departs from it where the review's
findings below required.

The array is drawn by layout/cdac.py with gdstk and is the cell cdac of cells/cdac.spice. Every unit is a
cap_mim_m3_1 of 3.2 µm by 3.2 µm: the capm plate is the unit's top plate, and its met3 plate, 0.3 µm larger on
each side, is the bottom plate. Units sit on a grid whose rows are 1.2 µm apart (the capm.2b spacing of two met3
plates) and whose columns are separated by routing channels of about 2 µm.

Placement
  The core is 8 columns by 8 rows inside a ring of 36 dummy units with both plates on vss. The MSB array takes the
  four western columns and the LSB array the four eastern ones, so that the top and topl straps never cross. The
  MSB half holds bit 9 (16 units), bit 8 (8), bit 7 (4), bit 6 (2), bit 5 (1) and the bridge. The LSB half holds
  bit 4 (16), bit 3 (8), bit 2 (4), bit 1 (2), bit 0 (1) and the termination unit. Each half is placed in
  common-centroid order about its own centre: bits 9 and 4 on a checkerboard, bits 8 and 3 on the two diagonals
  of four-unit blocks, bits 7 and 2 at the four corners of the central block, and the central four slots of each half take bit 6
  (two units), bit 5 and the bridge, or bit 1 (two units), bit 0 and the termination unit. The bridge and the
  termination unit sit in the central slots next to the boundary column, so that the two halves are mirror
  images.

Bottom plates
  Each bottom plate is joined by a met3 tab to a met2 line in the channel on its west side. A channel carries one
  vertical met2 line for every bit present in its column (at most five in the MSB half and six with term in the
  LSB half). The lines run south through the channels of the dummy ring and end on horizontal met1 bars below the
  ring, one bar for each of bot9 to bot0 and term, with their pins on the southern edge. No met2 line runs under a
  capm or met3 plate, and no line of one half enters the other half's channels.

Top plates
  Each unit's capm plate carries one via3 to a 0.3 µm met4 strap that runs north over the column's units. The
  MSB straps join a met4 bar north of the core, over the north dummy row, which runs west to the top pin. The LSB
  straps join their own bar, which runs east to the topl pin. A vss met4 wire runs between the two bars, and a
  vss met2 line runs in the boundary channel between the halves. No topl metal passes over an MSB bottom plate,
  and no top metal over an LSB bottom plate.

Bridge
  The bridge's capm plate is on topl and its met3 plate on top, so that the met3 plate's substrate capacitance
  adds to top (attenuation only) and not to Cp_L. Its width is the one free dimension: it is computed as
  Cb = (32 Cu + Cp_L) / 31 − C(top, topl) from the extracted netlist, with top_switch's topl leg and the outer
  wire estimate added to Cp_L, drawn on the nearest 0.01 µm step, and extracted again until no step moves.

Budget for Cp_L
  At cap low a unit is 18.9 fF, so the 5 % row allows 0.95 fF on topl. top_switch's topl leg takes 0.56 fF in the
  schematic, which leaves about 0.4 fF for the LSB straps and bar, the plate edges toward the dummies and the
  vss shield, and the wire outside the cell.

Floorplan review
----------------

The reviewer ranked eleven findings. Capacitances in the failing cases are the reviewer's estimates from the kit
notes and the coefficients of the kit's Magic technology file, except where a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
   * - FP1
     - Cp_L cannot close at 5 % of a unit. Straps across plate gaps, an LSB bar over the vss dummies and a vss met4
       shield beside it put 6 fF to 8 fF on topl.
     - critical
     - The topl bar runs over the LSB half's own northern row, the vss met4 shield was dropped, and the topl pin
       leaves through the boundary channel. The proposed met1 pieces tied to bot4 under each crossing were tried on
       a two-unit extraction and moved topl to substrate by 0.01 fF only (0.361 fF to 0.351 fF), because Magic
       counts the fringe of a met4 edge to substrate whatever lies below it, so they were not drawn. The row stays
       open (Top-plate parasitic below).
     - cp_topl in signoff/cdac.toml; listed in signoff/pending
   * - FP2
     - A bridge sized from the model unit with the extracted C(top, topl) comes out short by the bridge's own fringe,
       1 LSB to 1.8 LSB on the LSB half.
     - high
     - layout/bridge.py counts each half's extracted fringe to its own bottom plates in its unit and takes the
       extracted C(top, topl) with the bridge's fringe in it, sizes at tt, stops after eight passes and keeps the
       width with the smallest residual.
     - lsb_weight (cdac_weight, extracted) at every corner
   * - FP3
     - The top strap of the bridge's column either shorts topl or runs over the bridge's capm, 0.3 fF to 0.6 fF of
       coupling that Magic does not extract.
     - high
     - The bridge's capm is 2.8 µm long and centred on a full-height plate, and the strap stops on a via3 at each
       end of the met3 plate, so no top metal lies over the bridge's capm.
     - DRC and LVS of signoff/cdac.toml
   * - FP4
     - Tabs cannot reach five or six lines in a 2 µm channel, because Magic keeps met3 1.34 µm from an unrelated
       capm.
     - high
     - Channels of 2.8 µm to 3.8 µm with at most four lines at a 0.46 µm pitch, every tab ending 1.2 µm or more
       from the next plate. No channel serves both halves.
     - DRC in KLayout and Magic, zero errors
   * - FP5
     - 0.3 µm straps do not enclose a via3 (m4.3 and Magic's MiM contact).
     - high
     - Straps are 0.34 µm wide.
     - DRC
   * - FP6
     - The bridge's met3 plate had no legal via3, and a tab would have routed top as a bottom line next to the LSB
       lines, where a coupling counts 32 times more than on topl.
     - high
     - The two via3 of FP3. The vss met2 line runs down the west side of the boundary channel, between the bridge
       and the LSB lines, which keep 1.2 µm from the bridge's plate, and the LSB unit facing the bridge is term.
     - DRC, LVS, lsb_weight
   * - FP7
     - top and topl pins on opposite edges leave top_switch far from one of them.
     - high
     - Both pins are on the northern edge, 6.8 µm apart, with the dummy above the MSB boundary column between them.
     - cells/array_wires.spice estimates 3 µm of topl wire and 15 µm of top wire outside the cell
   * - FP8
     - Dummy connections were unspecified, and a floating capm breaks LVS.
     - medium
     - Each dummy capm is tied by a via3 and a met4 pad to an outward tab of its own plate, the plates are linked on
       met3, and cells/cdac.spice holds all 36 dummies on vss.
     - LVS
   * - FP9
     - The Cp_L budget left out topl's coupling to the MSB lines, which do not switch during the LSB trials.
     - medium
     - cp_topl drives top, bot4 to bot0 and term with topl, so that vss, substrate and the MSB lines all count in
       Cp_L. term stays put in conversion, but its unit is the 32nd unit of 32 Cu.
     - cp_topl
   * - FP10
     - A MIM drawn with its plates the wrong way round may pass LVS if netgen treats the pins as interchangeable.
     - medium
     - Not tested. The planted layout fault moves a unit to the wrong bit line instead, which LVS catches.
     - the layout fault of signoff/cdac.toml
   * - FP11
     - The placement text contradicted itself about the central slots.
     - low
     - An explicit slot map (Array layout).
     - layout/cdac.py

Array layout
------------

cdac is drawn by layout/cdac.py with gdstk into build/layout/cdac.gds and extracted by signoff's Magic flow
(`signoff run signoff/cdac.toml`: DRC clean in KLayout and Magic, LVS match). Every converter bench simulates the
extracted array through the layout key of signoff/sar_adc.toml. cells/array_wires.spice holds only the wires
outside the cell (1.8 fF on top, 0.4 fF on topl, 0.02 fF between them, 12 fF on the input bus), each scaled by
wire = 0.8, 1.0 and 1.2 in cdac_weight.

.. image:: cdac_layout.png

Units and grid
  Every unit is a cap_mim_m3_1 of 3.2 µm by 3.2 µm. The capm plate is the top plate and its met3 plate, 0.3 µm
  larger on each side, is the bottom plate. Rows are 5.0 µm apart (1.2 µm between met3 plates, the capm.2b
  spacing). The MSB columns are 6.8 µm apart, which leaves 3.0 µm channels for the bit lines. The LSB columns are
  packed at the 1.2 µm plate spacing except for a 2.8 µm channel between the two middle ones, and units of one bit
  that follow each other in an LSB column share one met3 plate. The boundary channel between the halves is
  3.8 µm wide and the channel east of the LSB half 3.0 µm. The 8 by 8 core sits in a ring of 36 dummy units whose
  plates are both on vss. Each dummy's capm is tied by a via3 and a met4 pad to an
  outward met3 tab of its own plate, and the dummy plates are joined by met3 links across the gaps.

Placement
  The MSB half takes the four western columns and the LSB half the four eastern ones. The slot map of the MSB half
  is given below, with x counted from the west and y from the south. Every bit with two or more units has its
  centroid at the centre of its half.

  ======  ===================================================================
  bit     slots (x, y)
  ======  ===================================================================
  9       the 16 slots left by the rows below, 12 of them in rows 0, 1, 6, 7
  8       (2, 3) (1, 4) (0, 3) (3, 4) (0, 0) (3, 7) (3, 1) (0, 6)
  7       (0, 2) (3, 2) (0, 5) (3, 5)
  6       (1, 3) (2, 4)
  5       (0, 4)
  bridge  (3, 3)
  ======  ===================================================================

  The LSB half is laid out by column, rows 1 to 8 from the south. Its outer columns are point images of each other
  about the centre of the half, bit 4 fills the two middle columns, and the termination unit faces the bridge,
  because a switched bit line or plate beside the bridge's met3 plate couples to top, where a coupling counts
  32 times more than on topl.

  ==========  ================================================
  column      rows 1 to 8
  ==========  ================================================
  5 (west)    bot3 bot3 bot1 term bot2 bot2 bot3 bot3
  6           bot4 on one plate
  7           bot4 on one plate
  8 (east)    bot3 bot3 bot2 bot2 bot0 bot1 bot3 bot3
  ==========  ================================================

Bottom plates
  Each MSB unit, and each plate of the LSB half, is joined by a met3 tab to a met2 line in a channel. MSB units
  and LSB column 5 tab west, LSB column 8 east, and the two bot4 plates tab into the middle channel from either
  side at opposite ends. A channel holds at most four lines at a 0.46 µm pitch, and every tab ends at least 1.2 µm
  from the next plate. The LSB lines in the boundary channel keep 1.2 µm from the bridge's plate, with the vss
  line between them. The lines run south through the channels of the dummy ring to one met1 bar per net (bot9 to
  bot0 and term) below the ring, which carries the pin. No met2 runs under a plate.

Top plates and pins
  Each unit has a via3 on its capm and a 0.34 µm met4 strap along its column. The MSB straps begin in the middle
  of the row gap south of the core and join a bar in the row gap north of it, so that the southern unit of a
  column sees the strap cross its plate and the gap beyond, as the others do. Over every bit 9 unit the strap
  widens to a trim width (0.36 µm) that `make bridge` sizes. The LSB straps join a bar over the northern core
  row. Both pins are on the northern edge: top leaves through the channel west of the MSB boundary column and
  topl through the boundary channel, with the dummy above the MSB boundary column between them. A vss met2 line runs down the west side of the boundary
  channel, between the bridge and the LSB lines.

Bridge
  The bridge sits in the MSB boundary column. Its capm is on topl and its met3 plate on top. Its capm is 2.8 µm
  long and centred on a full-height plate, so that a via3 fits on each end of the met3 plate; the column's top
  strap stops on these two vias and never crosses the bridge's capm. A met4 jumper joins its capm to the strap of
  the first LSB column. Its width is the free dimension (`make bridge`, layout/bridge.py). Each pass draws the
  array, extracts it and sizes the bridge at tt from

  Cb = (Cu_MSB − d) (32 Cu_LSB + Cp_L) / (32 Cu_LSB − Cu_MSB + d) − C(top, topl)

  where Cu of each half is the model's unit plus the extracted capacitance between the half's top node and its
  own bottom plates divided by its number of units, Cp_L is the extracted capacitance from topl to vss, substrate
  and the MSB bottom plates plus top_switch's topl leg (0.832 fF, cp_topl at tt) and the outer topl wire,
  C(top, topl) is the extracted coupling, the bridge's own fringe included, plus the outer estimate, and d is
  32/31 of the extracted coupling from bot4 to bot0 straight onto top. A line's coupling to top counts about
  32 times its share on topl, so d is taken off the MSB unit that the LSB half must match. The same pass widens
  the strap over the bit 9 units until their fringe to top per unit equals that of bits 8 to 5, at 0.285 fF for
  each µm of strap on one unit. Both widths are drawn on the nearest 0.01 µm step, and the loop stops when a pass
  moves neither by more than one step (at most eight passes, keeping the pass with the smallest residual). The
  last pass is printed beside the bridge in cells/cdac.spice.

Top-plate parasitic
  cp_topl (`signoff run signoff/cdac.toml`, extracted) drives topl with top, bot4 to bot0 and term following it,
  so that the current into topl is its capacitance to vss, substrate and the MSB lines, and adds top_switch's topl
  leg. Three drawings were extracted.

  ======================================================  ============  ===========  ============
  drawing                                                 Cp_L at tt    % at tt      % at ff_hot
  ======================================================  ============  ===========  ============
  1. floorplan as reviewed, topl bar over the north        6.67 fF       29.7         35.2
     dummies, topl pin on the east edge, vss met4 shield
  2. FP1, FP3 and FP7 applied                              6.32 fF       28.2         33.3
  3. LSB half packed, shared plates                        5.12 fF       22.8         26.9
  3 with the topl transmission gate of C2 (drawn now)      5.39 fF       24.0         28.2
  ======================================================  ============  ===========  ============

  The first drawing's figure was taken with the MSB lines and term following topl. In the second, 5.06 fF of
  the extracted total is topl to substrate and 0.65 fF topl to vss, and the topl leg of top_switch is 0.565 fF.
  The third packs the LSB half, as the block extractions below suggested.
  Magic gives a met4 edge about 37 aF/µm of fringe to substrate (defaultperimeter of metal4), whatever lies
  below it, so the straps that join 33 capm plates, about 150 µm of met4, carry most of it. Extractions of
  a 4 by 8 block with the same unit showed 6.05 fF to substrate at the drawn 6.8 µm column pitch, 4.65 fF at
  5.0 µm, 3.81 fF with the plates of a column merged and 3.24 fF with merged plates at the minimum 4.04 µm capm
  pitch, against 0.45 fF with a via pad on each unit and no strap. Even the densest LSB half would leave about
  14 % of a unit at tt, so after three drawings the 5 % row stays open in signoff/pending with the figure of
  the third drawing and the present top_switch, whose topl leg is 0.832 fF since repair C2. A bridge
  that counts Cp_L keeps the converter's weights, and lsb_weight holds on the extracted array.

Bridge passes
  `make bridge` on the second drawing: pass 1 drew 3.77 µm and wanted 3.80 µm, pass 2 drew 3.80 µm and wanted
  3.80 µm. On the third drawing with the present top_switch, pass 1 drew 3.80 µm and wanted 3.81 µm, one step, so
  the loop stopped (cu_msb 23.04 fF, cu_lsb 23.13 fF, cp_l 5.79 fF, c(top, topl) 0.59 fF, bridge MIM 23.37 fF).
  With the MSB straps begun in the southern gap and the bit 9 trim, pass 1 drew 3.80 µm with a 0.34 µm strap
  and wanted 3.80 µm and 0.36 µm, and pass 2 wanted both as drawn (cu_msb 23.08 fF, cu_lsb 23.13 fF, cp_l
  5.79 fF, c(top, topl) 0.59 fF, d 0.08 fF, bridge MIM 23.32 fF, fringe to top 0.631 fF a unit of bit 9 and
  0.632 fF of bits 8 to 5).

MSB weights
  Before mismatch, code 511 is 1.020 LSB wide at tt, 1.006 LSB at ss_cold and ss_hot and 1.039 LSB at ff_hot
  (model weights of `signoff sim signoff/sar_adc.toml linearity --corner C --samples 0`, extracted array),
  against 0.28 LSB at tt and 0.17 LSB at ff_hot with the straps that began on the southern units. In units of
  bit 5 at tt, bits 6 to 9 weigh 64.09, 128.27, 256.57 and 512.98. Bit 8 stays 0.57 heavy because two of its
  units sit beside the bridge's met3 plate and under the top bar, which leaves code 255 1.18 LSB wide. The dnl
  row is at most 0.471 LSB over its 40 runs (Design failures, Attempts at missed limits).

lsb_weight on the extracted array
  `signoff sim signoff/sar_adc.toml cdac_weight --corner C`, extracted array, worst of the outer wire estimates at
  0.8, 1.0 and 1.2 times, third drawing, from the whole run of DR7: 0.024 LSB at tt, 0.030 LSB at ss_cold,
  0.029 LSB at ss_hot and 0.013 LSB at ff_hot. With the MSB straps begun in the southern gap and the bit 9
  trim, `signoff sim signoff/sar_adc.toml cdac_weight --corner tt,ss_cold,ss_hot,ff_hot -j 1` gives 0.031 LSB at
  tt, 0.036 LSB at ss_cold, 0.035 LSB at ss_hot and 0.021 LSB at ff_hot. With one array run at the three wire
  estimates in place of three copies, `signoff sim signoff/sar_adc.toml cdac_weight --corner
  tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2` gives 0.030 LSB, 0.036 LSB, 0.035 LSB and 0.021 LSB. Every printed
  figure moves by at most 0.0003 LSB. A scratch copy of the former deck with its nominal copy alone gives the new
  figures at tt and ff_hot to the printed digit, so the difference came from the three copies sharing one
  circuit, with one drive of trke and vcm and one time step.

Comparator repair
-----------------

The preamplifier's recovery from a full-scale residue and the settling of top that it held up were the two rows
that kept 2 MS/s from every corner. The causes were separated first with ideal aids in scratch copies of
dac_settle and preamp_ac (Design failures, Ideal aids on the preamplifier). Only the mix of all four aids met
8 ns of settling at tt and ss_hot: a lower output level that keeps the input device in saturation, a held tail
gate, a held starved output and a limit on the output swing. None of the mixes met the recovery row, because a
stage that starts from a large swing recovers at its own time constant.

The repaired comparator supplies each part with a circuit. The input pair, tail and mirror are unchanged.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part
     - Circuit
   * - input device kept in saturation, top decoupled from the outputs
     - PMOS cascodes with their gates on vss. The pair's drains sit one Vsg of the same device type above vss,
       so the on side stays in saturation with top 0.36 V below vcm, and top sees the outputs only through
       overlap capacitance.
   * - lower output level at the same gain
     - low-Vt diode loads near gm/ID 12 with a cross-coupled pair of 0.7 of their width. The outputs sit at
       0.50 V to 0.59 V and the gain is 4.9 to 5.3. The loop gain of the cross-coupled pair is about 0.5.
   * - held tail gate
     - a PMOS capacitor from the tail gate to vdd, 0.9 pF at its bias
   * - no memory of a full-scale residue
     - prst shorts the outputs from each clkb edge until the DAC update has moved top, and through tracking
       until three delay stages after trkl falls (cells/reset_pulse.spice). The outputs then build each residue
       from zero.
   * - latch input range
     - a PMOS-input StrongARM with a low-Vt pair, whose gates sit 1.1 V to 1.4 V below the supply

prst is a phase of its own, not clkl low. It rises with clkb, after the latch has decided (the latch margin is at
least 1.8 ns at every corner and crossing), and falls after four delay stages, 3.8 ns at ff, 1.89 V and 0 °C to
7.4 ns at ss_hot. After tracking it falls 2.8 ns to 6.4 ns after trkl (clockgen_timing, which drives reset_pulse from
clockgen, at each corner's own temperature). In convert the DAC update moves top from about 2 ns after clkb. At
24 MHz at ss_hot the outputs then have 41.7 ns − 7.7 ns − 7.4 ns, about five of their time constants, to build the
residue.

Review of the comparator's topology
  Before it was built, the changed block plan was read by one reviewer who had no part in it, given the
  specification and the plan only. The reviewer simulated the preamplifier of the plan and a latch of its own
  sizing on the kit. The findings below were checked against the project's benches and carried into the design.

  .. list-table::
     :header-rows: 1
     :widths: 6 34 8 30 22

     * - ID
       - Failing case
       - Severity
       - Fix, or reason for none
       - Test or run that covers it
     * - P1
       - The offset sigma exceeds the plan's 2 mV: 3.58 mV at tt in the reviewer's decks, where the input pair
         alone gives about 2.3 mV and the loads about 2 mV. The loads carry almost the transconductance of the
         pair (0.94 of it), so their mismatch is barely divided.
       - serious
       - Not met. Loads of four times the area cut the sigma by a quarter but moved the settling of top past 8 ns
         at two crossings, and a larger pair moved it past 8 ns at ff_hot (Design failures, Offset above the
         plan's 2 mV). The offset is reported without a limit, four sigma stays inside the 22 mV of headroom of
         the SNDR sine, and the sndr rows run each sample's own offset.
       - comparator_offset, 30 seeds at tt (3.16 mV in the whole run); sndr and sndr_other_corners
     * - P2
       - With a step of top that starts 2 ns after clkb and settles as the array does, a prst of 3 ns at ff ended
         while top was still about 76 mV off, the outputs swung again, and the sign of a 0.25 LSB input came
         23.7 ns to 26.2 ns after the step. The planned preamp_ac, with an ideal step, could not show it.
       - serious
       - prst lasts four delay stages (3.8 ns to 7.4 ns). preamp_ac now drives top through 430 Ohm into 800 fF
         with clkb 2 ns ahead of the step, as convert shows the update, and dac_settle puts clkb 1.7 ns ahead of
         the set edge. With three stages, the new preamp_ac gave 21.2 ns at tt and 24.1 ns at ff, 1.89 V and 0 °C;
         with four, 3.5 ns to 4.1 ns at the locked corners and at most 16.1 ns at the crossings. A fifth stage held
         top off its band for 8.3 ns at ff_hot.
       - preamp_recovery and array_settling at every locked corner; crossings below
     * - P3
       - A hysteresis row that ramps every seed up and down on clockgen's clocks at a 10 ps step costs about
         300 s a seed and corner, about 10 h for 30 seeds at four corners.
       - serious
       - The offset bench finds a coarse trip point on a ramp of 0.4 mV a decision and then ramps 0.6 mV up and
         down around it at 15 µV a decision, with a 0.2 ns step and trtol at 1, and takes clkl from a two-stage
         buffer and clkb 6 ns after clk. One sample takes about 40 s, so the 120 samples of the row take about
         80 CPU-min.
       - comparator_hysteresis; run time under DR7 below
     * - P4
       - The tail-gate capacitor sits 0.28 V to 0.61 V below vdd, under the pfet's threshold, so it is in depletion
         and gives about a quarter of its oxide capacitance.
       - minor
       - Measured at its bias, 0.88 pF to 0.99 pF (a scratch AC deck at the locked corners), and its width set by
         dac_settle, where a narrower or wider device settles later. Without it top took 14 ns to 17 ns.
       - array_settling; crossings below
     * - P5
       - The plan gave the output range as 0.5 V to 0.7 V, but beyond about 28 LSB of residue the off side falls
         to vss and the on side reaches 0.70 V.
       - minor
       - The range given to the latch is 0.50 V to 0.59 V balanced and vss to 0.70 V at a full residue. The latch
         decides with one input at vss, as every large residue of convert shows.
       - convert at every corner; latch_delay
     * - P6
       - The tail's margin over Vdsat at ss_cold shrinks to 50 mV at balance and 17 mV with top 0.36 V above vcm in
         the reviewer's decks.
       - minor
       - preamp_ac reads 66.4 mV at balance at ss_cold and ss_cold_lowrc, as before the repair, and no decision
         failed at ss_cold. The margin at a full residue is not a row. vcm comes from the bench at 0.55 V.
       - preamp_tail_headroom; convert at ss_cold
     * - P7
       - The plan's noise factor for the cross-coupled loads, 1 + 3/A, is wrong: the loads add (gm_d + gm_x)/gm_in,
         about 0.94, and the bench must also count the latch and kT/C.
       - minor
       - The noise bench counts the preamplifier, the latch's input pair replica (rebuilt as PMOS) and both kT/C
         terms, each an estimate from .noise. The loads went to 190 fF for the added noise.
       - noise and noise_stretch at every corner

Findings of the plan's review of the repair
  The review of the repair's plan (D1 to D5 of the shared design review) is covered as follows.

  .. list-table::
     :header-rows: 1
     :widths: 6 44 50

     * - ID
       - Fix
       - Test or run that covers it
     * - D1
       - No output reset on clkl low. prst is its own phase from clkb and trkl (reset_pulse), and the outputs
         build each residue for the rest of the cycle.
       - preamp_ac, dac_settle, latch_delay and offset drive prst from reset_pulse; noise runs .noise with prst
         low; convert and full_steps at 12 MHz and 24 MHz at every corner
     * - D2
       - The mix was found in scratch runs with ideal aids before the circuit was drawn, and the circuit supplies
         each part.
       - recorded scratch runs (Design failures, Ideal aids on the preamplifier); array_settling at every locked
         corner
     * - D3
       - A hysteresis row over the offset seeds at every locked corner; recovery held at every locked corner.
       - comparator_hysteresis; preamp_recovery
     * - D4
       - The latch's rows are its margin, clkb rise less cmp settled to 10 % or 90 %, at every locked corner and
         at ff, 1.89 V and 0 °C.
       - latch_margin; latch_margin_fast_cold
     * - D5
       - The preamplifier's output range (0.50 V to 0.59 V balanced) is below what the NMOS-input StrongARM takes,
         so the latch is PMOS-input. The latch replica of the noise fixture is rebuilt as its PMOS pair.
       - noise at every corner; crossings below for preamp_ac and latch_delay

Repairs from the review of the drawn array and the model
  .. list-table::
     :header-rows: 1
     :widths: 20 45 35

     * - Item
       - Repair
       - Run that covers it
     * - Cp_L
       - top_plate_parasitic in signoff/cdac.toml carries out_of_reach with the records of the three drawings
         (doc/attempts), and stays printed, unmet and in signoff/pending.
       - `signoff run signoff/cdac.toml`: 24.0 % at tt, 28.2 % at ff_hot, unmet and out of reach
     * - cdac_weight
       - One array stepped through the three outer wire estimates by alterparam and reset, so a mismatch sample
         is compared with itself (LSB-half weight under mismatch, above).
       - lsb_weight
     * - noise fixture
       - benches/noise.sp and model/blocks/noise.sp include one fixture, benches/comparator_noise.spice.
       - noise; linearity (the model's comparator noise)
     * - datasheet
       - Area of each drawn block, ENOB and the Walden and Schreier figures of merit, and the power by block.
       - power; `signoff run signoff/cdac.toml`

Crossings of the comparator after the repair
  The comparator's benches at the locked corners come from the whole run timed under DR7, and at the crossings from
  `signoff sim characterization/crossings.toml preamp_ac latch_delay dac_settle sampled_offset --corner
  ff_hot_lowvdd,ff_cold_highvdd,ss_cold_lowrc,ff_hot_highrc --samples 0`, with the preamplifier and latch as
  schematics and the array extracted. sampled_offset at the locked corners is `signoff sim signoff/sar_adc.toml
  sampled_offset --corner tt,ss_cold,ss_hot,ff_hot`.

  .. list-table::
     :header-rows: 1

     * - Bench
       - Figure
       - Limit or budget
       - ss_cold
       - ff_hot_lowvdd
       - ff_cold_highvdd
       - ss_cold_lowrc
       - ff_hot_highrc
       - tt
       - ss_hot
       - ff_hot
     * - preamp_ac
       - gain
       - 4 min
       - 4.90
       - 5.21
       - 5.20
       - 4.90
       - 5.26
       - 5.09
       - 5.09
       - 5.26
     * - preamp_ac
       - recovery_ns
       - 20 max
       - 3.9
       - 3.4
       - 16.1
       - 3.9
       - 4.3
       - 3.5
       - 3.9
       - 4.1
     * - preamp_ac
       - tail_margin_mv
       - 50 min
       - 66.4
       - 231.9
       - 265.7
       - 66.4
       - 408.3
       - 210.0
       - 205.1
       - 408.3
     * - latch_delay
       - clk_to_cmp_ns
       - reported
       - 4.13
       - 2.30
       - 1.88
       - 3.48
       - 2.10
       - 2.63
       - 3.57
       - 1.81
     * - latch_delay
       - latch_margin_ns
       - 1 min
       - 2.34
       - 3.09
       - 2.12
       - 3.00
       - 2.76
       - 2.67
       - 3.90
       - 3.04
     * - dac_settle
       - settle_ns
       - 8 max
       - 5.9
       - 7.4
       - 5.8
       - 7.6
       - 6.0
       - 5.8
       - 5.8
       - 6.8
     * - sampled_offset
       - sampled_offset_lsb
       - 0.6 max
       - 0.074
       - 0.157
       - 0.141
       - 0.102
       - 0.114
       - 0.097
       - 0.077
       - 0.161

  Every figure meets its limit or budget. The recovery at ff, 1.89 V and 0 °C is the longest, because prst is
  shortest there.

Comparator floorplan as reviewed
--------------------------------

The preamplifier and the latch are drawn as two cells, preamp and latch, by layout/preamp.py and
layout/latch.py. Each script places the kit's own devices with Magic's device generator (one device a
generator call, `nf` fingers, no guard ring of the generator's own) and draws the wells, taps and wires around
them on fixed coordinates. Each cell is LVS-matched against cells/preamp.spice and cells/latch.spice. In the
core the latch sits south of the preamplifier on the same vertical axis, and the preamplifier's west edge faces
the array's top pin.

Both cells are mirror images about their vertical axis, except where a row below says otherwise. In the
preamplifier the west half is the n side (drainn, outn) and the east half the p side (drainp, outp). In the
latch the west half is the a side (da, lp, cmp) and the east half the b side (db, ln, cmpn).

Floating wells
  The preamplifier's input pair sits in an n-well of its own on tail (the common-source node), and the latch's
  input pair in one on the latch's tail. Each such net is a port of its cell, labelled on metal, and the
  well's junction to the substrate is in the wrappers preamp_wells and latch_wells with the drawn well's area
  and perimeter. The cascodes of the preamplifier sit in the vdd well (bulk on vdd, not on their sources), so
  that drainp and drainn carry no well junction. Every other PMOS has its bulk on vdd.

Preamplifier, north to south
  ==========  ==================================================================================================
  Row         Devices and placement
  ==========  ==================================================================================================
  vdd rail    met1 rail on the north edge. ibias enters here on met2 at the axis.
  P1          xhold, the tail-gate capacitor (pfet_01v8, l 20 µm), in the vdd well, gate on ibias, drain,
              source and bulk on vdd, as two fingers side by side on the axis.
  P2          mirror and tail in one row of 12 µm fingers of l 1 µm, in the same vdd well as P1: a dummy, twelve
              fingers of xtail, the four fingers of xbias, twelve fingers of xtail, a dummy. The bias fingers sit
              on the axis, so the row is common-centroid for the mirror. Dummies have gate, source and drain on
              vdd. Shared source diffusions carry vdd.
  P3          input pair, cross-coupled quad in its own n-well on tail: two rows, west to east "dummy, A, B,
              dummy" and "dummy, B, A, dummy", where A is half of xinp (inp, drain drainn) and B half of xinn (inn,
              drain drainp). Each half is two fingers of w 12.5 µm, l 0.4 µm around one drain, so every drain
              junction stays that of two fingers around one drain (Design failures, Settling of top set by the
              off side's drain junction). Dummies are one finger with every terminal on tail. An n-tap ring
              around the well is on tail, labelled tail on met1.
  P4          cascodes in the vdd well: xcasn west and xcasp east, each two fingers of w 4 µm, l 0.15 µm, gates
              on vss, mirror images, each under the drain it takes (drainn west, drainp east).
  N1          loads in the p-substrate, one row of l 1 µm devices, west to east: a dummy, xloadn (two fingers of
              3 µm), xcrossn (two fingers of 2.1 µm), xcrossp, xloadp, a dummy; dummies with every terminal on
              vss. xreset (lvt, w 1 µm, l 0.15 µm) sits on the axis just south of the row, between the two outputs.
  C1          xcapn west and xcapp east, 9.6 µm MIM units side by side, capm on outn and outp, met3 plates on vss.
  vss rail    met1 rail on the south edge, and a p-tap ring around N1 and C1 on vss.
  ==========  ==================================================================================================

Preamplifier wires
  - inp (top) enters on the west edge on met2 at the height of P3, runs straight to the gates of the A halves,
    and crosses no output, prst, clkl or ibias wire. inn (vcm) enters on the west edge on met2 one track south,
    with a vss wire between the two, and reaches the B halves by the same kind of route, so both inputs see the
    same wiring.
  - The drains of P3 go south on met2 to the cascodes, drainn on the west and drainp on the east.
  - outn and outp run from the cascode drains down to N1 and C1 on met2, mirror images, and leave on the south
    edge at equal distances from the axis. The cross-coupled gates cross on met1 at the axis.
  - prst enters on the south edge at the axis on met1 and reaches only xreset.
  - tail connects the tail's drains in P2 to the sources of P3 by a wide met1/met2 strap on the axis.
  - Every wire that crosses the axis does so symmetrically; nothing clocked enters the preamplifier but prst.

Latch, north to south
  ==========  ==================================================================================================
  Row         Devices and placement
  ==========  ==================================================================================================
  vdd rail    met1 rail on the north edge.
  L1          xtail (two fingers of 2.5 µm, l 0.5 µm) on the axis in a vdd well, drain on tail.
  L2          input pair interdigitated in its own n-well on tail, west to east "dummy, A, B, B, A, dummy", where A
              is half of xinp (gate inp, drain da) and B half of xinn (gate inn, drain db), each half two fingers of
              w 4 µm, l 0.5 µm (lvt) around one drain, and a dummy finger with every terminal on tail at each end.
              An n-tap ring on tail, labelled tail. xcapa (da) and xcapb (db), 7 µm MIM units, sit west and east of
              the row, mirror images, met3 plates on vss.
  L3          vdd well, mirror images about the axis: xpa west and xpb east on the axis (sources da and db), then
              the buffers xbrp (input lp) west and xbsp (input ln) east, then the output latch's PMOS, xq1p and
              xq2p (cmp) west, xb1p and xb2p (cmpn) east. xclkp sits on the axis between xpa and xpb.
  L4          p-substrate, mirror images: xna west and xnb east beside xclkn on the axis, then xrla and xrda west,
              xrlb and xrdb east, the buffers' NMOS under their PMOS, and the output latch's series pairs
              (xq1n, xq2n west; xb1n, xb2n east).
  vss rail    met1 rail on the south edge, p-tap ring around L3 and L4 on vss.
  ==========  ==================================================================================================

Latch wires
  - inp and inn enter on the north edge at the preamplifier's output spacing and run on met2 to the A and B
    gates, mirror images.
  - clkl enters on the south edge at the axis, drives xclkn and xclkp, and clkn runs north on the axis on met2
    to xtail's gate, with a symmetric met1 branch on each side to the four reset gates, so that both halves see
    the same clock wiring.
  - da and db run from L2 to the capacitors and to the sources of xpa and xpb, mirror images. lp and ln cross at
    the axis on met1 for the cross-coupled gates. setn (from ln, east) and resetn (from lp, west) cross the axis
    once each, symmetrically, to the output latch.
  - cmp leaves on the south edge west of the axis and cmpn east of it, at equal distances.

Area
  The preamplifier is expected near 50 µm by 70 µm (the tail row and the tail-gate capacitor set its width),
  the latch near 40 µm by 30 µm.

Comparator floorplan review
---------------------------

The floorplan above, the specification and the schematics of preamp and latch with their wrappers were given to
one reviewer who had no part in them. The reviewer generated single devices and short wires in Magic, extracted
them, ran netgen on a dummy pair and one AC deck, and reported seven findings. Each fix below went into the
drawing scripts.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
   * - F1
     - No n-tap in any vdd well. Magic's full DRC reports nwell.4 and LU.3 on a generated pfet without one, and an
       untapped well extracts as a floating net, so LVS fails. P4 sits about 45 µm from the north rail.
     - high
     - Contacted n-tap strips on vdd in every vdd well, within 15 µm of every p-diffusion, and p-taps on vss
       within 15 µm of every n-diffusion.
     - DRC in KLayout and Magic and LVS of signoff/preamp.toml and signoff/latch.toml
   * - F2
     - Dummies with every terminal on one net were kept by a plain netgen run and failed the match against
       schematics without them.
     - high
     - Checked with signoff's LVS on the drawn cells before the rest was drawn.
     - LVS of signoff/preamp.toml and signoff/latch.toml
   * - F3
     - The quad's drain wires, 20 µm to 35 µm of met2 side by side, add 2 fF to 6 fF to drainn and drainp, about
       0.2 ns of settling of top for each fF.
     - medium
     - drainn and drainp are kept short and apart, and the extracted netlist carries what remains.
     - dac_settle on the extracted comparator at the locked corners and the crossings
   * - F4
     - The quad's wiring could not be drawn on the layers given: inp's met2 met the tail strap and inn's track,
       and a wide met1 tail strap inside the quad shorted the drain straps.
     - low
     - The tail strap inside the quad is at most 0.8 µm of met1, and the input cross-overs are on met3.
     - DRC and LVS of signoff/preamp.toml
   * - F5
     - prst had to cross one output to reach the axis, which kicks that output by about 0.3 mV at each release
       of prst, a systematic offset.
     - low
     - prst crosses both outputs alike, or neither.
     - offset on the extracted comparator
   * - F6
     - The latch's pair in ABBA order is common-centroid but not mirror-imaged, and clkn on the axis coupled
       0.045 fF to db against 0.005 fF to da, about 0.65 mV on db at each fall of clkn.
     - low
     - clkn reaches the latch's tail by two symmetric branches around the pair's well, or runs shielded over it.
     - offset on the extracted comparator
   * - F7
     - The crossings of the cross-coupled gates, of lp and ln and of setn and resetn could not be drawn on one
       layer.
     - low
     - Symmetric cross-overs in which both nets change layer once.
     - LVS; offset on the extracted comparator

The reviewer also checked, and found no fault in, the wrapper's well estimate (a drawn quad well of 190 µm² to
270 µm² gives about 50 fF at 1.2 V), the MIM terminal order, the generator's lengths, the common centroid of the quad
and the mirror, the absence of any path from the outputs, clkl or clkn onto inp, and 4 fF to 6 fF of wire on inp.

Comparator as drawn
-------------------

Both cells follow the floorplan above except where the table says otherwise. Each departure was made in the
drawing script and is covered by the block's own sign-off, `signoff run signoff/preamp.toml` and `signoff run
signoff/latch.toml` (DRC clean in KLayout and Magic, LVS match, rows met).

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Row
     - As drawn
     - Reason
   * - P1
     - xhold is 80 µm wide, drawn as two rows of two 20 µm fingers with an n-tap strip between them.
     - The tail's drain contacts add 6.5 fF from tail to ibias (Design failures, Settling of top slowed by the
       tail's drain contacts); LU.3 refused one row of 40 µm fingers.
   * - P2
     - The tail's drains are contacted over a fifth of their width and collected on a narrow bus across the
       middle of the row.
     - The same coupling was 24 fF with full contacts.
   * - L2
     - The latch's input pair is a quad of two rows, north "dummy, A, B, dummy" and south "dummy, B, A, dummy",
       with every gate contacted in the channel between the rows. xcapa and xcapb are 6.3 µm MIM units (83 fF),
       west and east of the quad.
     - In one ABBA row da and db leave the pair differently. The MIM units went from 7 µm to 6.3 µm because
       Magic extracts about 18.4 fF of wiring on each of da and db, so da and db keep the 102 fF that the
       latch noise was sized with (Design failures, Decision margin lost to the drawn wiring).
   * - Latch tracks
     - The core's horizontal tracks are mirrored about clkn (db, ln, clkn, lp and da from south to north)
       between two vss shields, and the pmos row sits 2.35 µm nearer the nmos row.
     - Tracks in one stack put 0.013 fF more of clkn onto lp than onto ln, and a 0.1 LSB input was decided the same
       way at ff_hot (Design failures, A 0.1 LSB input decided the same way at ff_hot).
   * - Area
     - preamp 45.2 µm by 117.4 µm (5307 µm²), latch 32.5 µm by 33.4 µm (1084 µm²).
     - The preamplifier is taller than planned by its two rows of xhold and the quad's tap rings.

Repairs from the review of the comparator repair
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Item
     - Repair
     - Run that covers it
   * - Floating wells
     - Each floating well is a port of its cell, labelled on metal in the drawing: tail of preamp (the input
       pair's well) and tail of latch. The junction of each well to the substrate, the kit's
       sky130_fd_pr__model__parasitic__diode_ps2nw with the drawn well's area and perimeter, sits in the wrappers
       preamp_wells and latch_wells, which sar_adc_core and every bench that holds the comparator use. The combined
       models that the benches load leave that diode out, so signoff/sar_adc.toml includes its model file and
       cells/well_diode.spice gives its corner factors, the kit's ss values (the largest) at every corner. Every
       bench that holds a wrapper prints preamp_wells_ff and latch_wells_ff, the junctions' capacitance at its
       operating point or its last time point.
     - preamp_wells_ff and latch_wells_ff in convert, full_steps, power, tracking, noise, offset, preamp_ac,
       latch_delay, dac_settle and the model's block runs
   * - What the junctions moved
     - With the cascodes' bulks on their own sources, each cascode's well put its junction on the pair's drain,
       and the preamplifier's recovery went from 3.5 ns to 21.2 ns at tt (Design failures, Recovery lost to the
       cascodes' well junctions). The cascodes now sit in the vdd well, so only the input pair's well floats.
       The pair's junction on tail moved the settling of top at ss with low passives from 7.6 ns to 8.6 ns,
       which the wider tail-gate capacitor below brings back to 7.8 ns. The latch's junction moved its margin
       at tt from 2.67 ns to 2.58 ns.
     - preamp_ac, dac_settle and latch_delay with the wrappers, schematic (Design failures)
   * - Tail-gate capacitor
     - The depletion-mode PMOS stays, referenced to vdd, so its value follows its bias as before and no vdd step
       reaches the tail's Vsg. Its width went from 25 µm to 28 µm for the pair's well junction, inside the 24 µm
       to 35 µm that the width sweep passed on the schematic. The drawn preamplifier then added 6.5 fF from tail
       to ibias, the fringe of the tail source's drain contacts that the model leaves out (24 fF before the
       contacts were cut back), and top took 21.4 ns to settle at tt. The sweep's range no longer held with that
       coupling, so the width went to 80 µm (Design failures, Settling of top slowed by the tail's drain
       contacts). The drawn cell holds the same LVS-matched device, so the drawing cannot move its value, and
       dac_settle and preamp_ac run on the extracted comparator at the locked corners and the four crossings.
     - array_settling and preamp_recovery at every locked corner; crossings on the extracted comparator below

Crossings of the drawn comparator
---------------------------------

The comparator's benches were run again with the array, the preamplifier and the latch extracted and the other
blocks from their schematics. The locked corners come from the whole run of DR7 after the comparator's drawing
(commit 2c9bdfd), except sampled_offset, which no row runs there: `signoff sim signoff/sar_adc.toml sampled_offset
--corner tt,ss_cold,ss_hot,ff_hot --samples 0`. The crossings come from `signoff sim characterization/crossings.toml
preamp_ac latch_delay dac_settle sampled_offset --corner ff_hot_lowvdd,ff_cold_highvdd,ss_cold_lowrc,ff_hot_highrc
--samples 0`. Both list only bootstrap, dac_switch, top_switch, clockgen and reset_pulse as simulated from their
schematics. The figure in bold misses its limit.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit or budget
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_hot_lowvdd
     - ff_cold_highvdd
     - ss_cold_lowrc
     - ff_hot_highrc
   * - preamp_ac
     - gain
     - 4 min
     - 5.12
     - 4.95
     - 5.03
     - 5.26
     - 5.19
     - 5.31
     - 4.95
     - 5.26
   * - preamp_ac
     - recovery_ns
     - 20 max
     - 7.87
     - 4.39
     - 4.22
     - 6.29
     - 3.79
     - **20.91**
     - 4.35
     - 7.55
   * - preamp_ac
     - tail_margin_mv
     - 50 min
     - 211.7
     - 67.9
     - 206.1
     - 410.3
     - 234.0
     - 268.0
     - 67.9
     - 410.3
   * - latch_delay
     - clk_to_cmp_ns
     - reported
     - 3.36
     - 5.11
     - 4.49
     - 2.43
     - 3.04
     - 2.47
     - 4.54
     - 2.68
   * - latch_delay
     - latch_margin_ns
     - 1 min
     - 1.89
     - 1.31
     - 2.91
     - 2.39
     - 2.30
     - 1.49
     - 1.88
     - 2.14
   * - dac_settle
     - settle_ns
     - 8 max
     - 5.90
     - 6.25
     - 7.38
     - 5.43
     - 5.80
     - 5.44
     - 6.73
     - 5.20
   * - sampled_offset
     - sampled_offset_lsb
     - 0.6 max
     - 0.097
     - 0.074
     - 0.077
     - 0.161
     - 0.157
     - 0.141
     - 0.102
     - 0.114

The recovery at ff, 1.89 V and 0 °C was 17.3 ns on the schematic with the wells' junctions, 20.58 ns with the drawn
preamplifier and the latch's schematic, and 20.91 ns with both drawn. It stays open in signoff/pending (Design
failures, Recovery past 20 ns at ff, 1.89 V and 0 °C). At ff_hot_lowvdd and ff_hot_highrc at 0 °C, which the own row
latch_margin_fast_cold also reaches in that run, the latch margin is 1.17 ns and 1.21 ns. The drawn wiring took
0.6 ns to 1.0 ns off the latch margin at the locked corners (Design failures, Decision margin lost to the drawn
wiring), and every corner and crossing keeps more than 1 ns.

Run time of the benches
-----------------------

The whole `signoff run signoff/sar_adc.toml` took 236 CPU-min to 275 CPU-min on fresh clones (DR7 under
Recorded runs), against about 130 CPU-min in the plan. Most of it went to the converter on transistors in
convert, full_steps and agreement, and to the 120 samples of the offset bench. These benches now reach the same
decisions with fewer time steps. No row lost a sample, a corner or a limit.

convert and full_steps set chgtol to 1e-14 and use KLU, and both include a source that puts a breakpoint every
0.25 ns for 6 ns after each rising clk edge. After each breakpoint ngspice cuts the next step to a tenth of the
spacing, so the latch regenerates under steps of 0.13 ns or less (0.128 ns in a probe deck with the same source).
With the looser chgtol the latch decided right at a 0.1 ns maximum step and wrong at 0.5 ns (Design failures,
Decisions that depended on the time step). Its decision is settled within 4.1 ns of clk at every corner and
crossing (latch_delay), well inside the 6 ns. The rest of each cycle keeps the 2 ns maximum step. agreement runs
the convert deck itself, so it takes the same steps.

The offset bench keeps trtol at 1 and its 0.2 ns maximum step, and takes fewer decisions. A bisection of ten
decisions, which moves the input by 8 mV halved each time, ends within 16 µV of the trip point. A coarse ramp then
starts 0.8 mV to 1.2 mV below that level, and its decisions fall on the levels of the former coarse ramp, so the
coarse trip point and the grid of the fine ramp are those of the former bench. The fine ramp runs 12 decisions up
from seven or eight below the bisection's level and 12 back, which leaves room for a hysteresis of 0.1 LSB. A
sample takes 42 clock periods in place of 134. If either trip point falls outside the fine ramp, the bench prints
no figure and the row fails.

Before and after
~~~~~~~~~~~~~~~~

Each pair ran the former deck and the new one on the same build, with
`signoff sim signoff/sar_adc.toml BENCH --corner C` and a scratch configuration that differs only in the deck.
The array, the preamplifier and the latch were extracted, and the other blocks simulated from their schematics.
Another whole sign-off run shared the 8 cores (load 9 to 15), so the CPU times are those of a loaded machine,
except for the pair of agreement at tt, which ran after that run had ended. CPU is the user and system time of the
ngspice process, for one run of convert and full_steps and for one sample of offset, and of the whole bench with its
block runs for agreement. agreement was run before the change at tt only. Its transistor codes are those of
convert at 12 MHz, which are the same before and after at every corner, and its model runs did not change.

.. list-table::
   :header-rows: 1
   :widths: 12 22 11 11 22 22

   * - Bench
     - Configuration
     - CPU before (s)
     - CPU after (s)
     - Figures before
     - Figures after
   * - convert
     - tt, 12 MHz
     - 650
     - 283
     - all eight codes exact
     - the same
   * - convert
     - tt, 24 MHz
     - 644
     - 258
     - 0 for 1, others exact
     - the same
   * - convert
     - ss_cold, 12 MHz
     - 538
     - 240
     - 0 for 1, others exact
     - the same
   * - convert
     - ss_cold, 24 MHz
     - 590
     - 262
     - 0 for 1, others exact
     - the same
   * - convert
     - ss_hot, 12 MHz
     - 506
     - 228
     - all eight codes exact
     - the same
   * - convert
     - ss_hot, 24 MHz
     - 501
     - 209
     - 0 for 1, others exact
     - the same
   * - convert
     - ff_hot, 12 MHz
     - 611
     - 263
     - all eight codes exact
     - the same
   * - convert
     - ff_hot, 24 MHz
     - 601
     - 245
     - all eight codes exact
     - the same
   * - full_steps
     - ss_cold, 24 MHz
     - 383
     - 166
     - 0 for 1, then 1022, 1, 1022, 1
     - the same
   * - offset
     - seeds 1 to 3 at each locked corner
     - 81 to 95
     - 28 to 30
     - table below
     - the same
   * - agreement
     - tt
     - 471
     - 249
     - max_diff_lsb 0
     - the same
   * - agreement
     - ss_cold
     - not run
     - 219
     - not run
     - max_diff_lsb 1, 0 for 1 on transistors
   * - agreement
     - ss_hot
     - not run
     - 219
     - not run
     - max_diff_lsb 0
   * - agreement
     - ff_hot
     - not run
     - 284
     - not run
     - max_diff_lsb 0

The offset bench's figures for seeds 1 to 3 at each locked corner, offset_mv and hysteresis_lsb, are the same to
the four decimals printed here before and after:

=======  ====  ==========  ==============
corner   seed  offset_mv   hysteresis_lsb
=======  ====  ==========  ==============
tt       1     −1.8147     0.0165
tt       2     −3.1957     0.0165
tt       3     6.5703      0.0165
ss_cold  1     −1.9434     0.0387
ss_cold  2     −3.0073     0.0176
ss_cold  3     6.5476      0.0387
ss_hot   1     −1.8255     0.0384
ss_hot   2     −3.1605     0.0172
ss_hot   3     6.6055      0.0171
ff_hot   1     −1.5239     0.0159
ff_hot   2     −3.4489     0.0159
ff_hot   3     6.6261      0.0373
=======  ====  ==========  ==============

The same pairs ran on the build before the latch was drawn, with the latch's schematic. convert read the same
codes before and after at all eight configurations (210 s to 343 s a run against 582 s to 780 s), and full_steps
too (171 s against 477 s). Ten of the twelve offset samples agreed within 0.1 µV, the part of a trip point that
comes from the latch's delay on the ramp. In the other two a trip point moved by one step of the 15 µV grid (the up
trip point of tt seed 1, −1.9832 mV against −1.9979 mV, and the down trip point of ff_hot seed 3, 0.0156 LSB of
hysteresis against 0.0370 LSB). There one level of the grid lay within a fraction of a microvolt of the trip point,
and it was decided the other way when the time steps fell differently in the shorter ramp. The former deck at a
0.1 ns maximum step agreed with the new figure at ff_hot seed 3 and with the old one at tt seed 1.

Whole run
~~~~~~~~~

Summed over the rows of a whole run, the changed benches take 33 CPU-min in place of 77 for convert's eight runs,
58 in place of 172 for the offset bench's 120 samples, 2.8 in place of 6.4 for full_steps and 16 in place of
about 31 for agreement's four corners (by the ratio at tt), on this loaded machine. In a whole run on a shared machine the run times of the
benches had added up to 166 min for convert, 151 min for offset, 94 min for agreement, 33 min for power, 31 min for
the 40 linearity samples and 10 min for full_steps. Scaled by the ratios above, these come to about 240 min in
place of 485 min, 49 %. If those benches were the whole run, it would take 117 CPU-min to 136 CPU-min in place of
236 to 275. The flow, the faults and the other benches come on top, and power and linearity are unchanged, so the
whole run will probably still take more than 120 CPU-min, as the fresh-clone runs under Whole run before and after
showed.

The time-outs follow the new runs. The longest convert run took 343 s (ff_hot at 12 MHz, with the latch's
schematic), full_steps 171 s and agreement 236 s of wall time at ff_hot. A whole run on a shared machine had taken
up to 1.4 times as long as this machine for the same bench (full_steps 674 s against 477 s), so convert now has
25 minutes, full_steps 15 and agreement 20, at least three times those runs with that margin. power keeps its 70
minutes, and an offset sample of about 30 s stays far inside the default 30 minutes.

Whole run before and after
~~~~~~~~~~~~~~~~~~~~~~~~~~

Both runs are .ci/run on a fresh clone with ../shared beside it and an empty HOME, on 8 cores, each process's CPU
time read from /proc once a second while it ran (processes shorter than that are left out). Before is commit
378ac52, with the array and the preamplifier extracted and the latch from its schematic, on a machine that two
other jobs shared (load 12 to 15). It took 117.8 min and ended SIGNOFF FAIL: agreement hit its 30 minutes at every
corner, so its figure is cut short, and ff_hot seed 25 of the offset bench found no trip point inside the former
coarse ramp of 10 mV each side of vcm. After is commit 2c9bdfd, with the array, the preamplifier and the latch
extracted and the cheaper benches, alone on the machine but for one scratch ngspice run in its first minutes. It
took 29.5 min and ended with rc 0: SIGNOFF PASS for sar_adc, preamp and latch, and SIGNOFF OPEN for cdac (Cp_L,
out of reach). Two later runs came on another machine, each alone on it. Commit 3d61450 held the offset bench and
the comparator deck with ngspice's own trtol, which moved figures and were not kept (Attempts after the first cut);
it took 24.1 min, with rc 0 and the same verdicts. Commit e533739 has the benches of 2c9bdfd again, and the latch's
script redrawn with one table of cuts into the same GDS; it took 34.3 min, with rc 0, the same verdicts and the
figures of the 2c9bdfd run. Commit 3011416 releases rst_n in convert, full_steps and power 0.5 µs after the supply
ramp in place of 0.25 µs (Design failures, First conversion one code low); on the same machine, later in the day,
it took 41.1 min, with rc 0 and the same verdicts, and its figures are those of the README and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 10 30 12 12 12 12 12

   * - Configuration
     - Bench, fault or step
     - CPU-min 378ac52
     - CPU-min 2c9bdfd
     - CPU-min 3d61450, decks not kept
     - CPU-min e533739
     - CPU-min 3011416
   * - sar_adc
     - offset, 120 samples (30 seeds at four corners)
     - 166.8
     - 53.7
     - 33.6
     - 73.8
     - 83.7
   * - sar_adc
     - convert, eight runs (four corners at 12 MHz and 24 MHz)
     - 119.2
     - 41.1
     - 32.9
     - 35.8
     - 50.4
   * - sar_adc
     - agreement, four corners
     - 50.9 (cut at its 30 min time-out at every corner)
     - 23.5
     - 18.5
     - 24.2
     - 21.4
   * - sar_adc
     - linearity, 40 samples (ten seeds at four corners)
     - 42.5
     - 33.7
     - 23.6
     - 37.7
     - 50.6
   * - sar_adc
     - power, tt
     - 18.8
     - 15.9
     - 14.8
     - 15.4
     - 18.1
   * - sar_adc
     - full_steps, ss_cold
     - 10.3
     - 3.2
     - 2.7
     - 2.9
     - 3.9
   * - sar_adc
     - tracking, four corners
     - 7.2
     - 5.7
     - 5.1
     - 6.3
     - 9.7
   * - sar_adc
     - dac_settle, four corners
     - 2.9
     - 2.4
     - 3.2
     - 3.0
     - 3.3
   * - sar_adc
     - bootstrap_stress, two runs
     - 2.4
     - 2.0
     - 2.9
     - 2.8
     - 4.1
   * - sar_adc
     - latch_delay, five runs
     - 1.6
     - 1.5
     - 2.3
     - 2.3
     - 2.4
   * - sar_adc
     - logic_flow
     - 1.6
     - 1.4
     - 1.4
     - 1.6
     - 1.8
   * - sar_adc
     - preamp_ac, four corners
     - 0.4
     - 0.3
     - 0.4
     - 0.5
     - 0.7
   * - sar_adc
     - clockgen_timing, noise, cdac_weight, unit_match, logic_bench, logic_reset
     - 0.4
     - 0.3
     - 0.4
     - 0.4
     - 0.6
   * - sar_adc
     - fault bridge_without_coupling (linearity on a copy)
     - 6.6
     - 6.8
     - 5.6
     - 10.4
     - 12.0
   * - sar_adc
     - faults term_left_out and eoc_one_cycle_early
     - 0.1
     - 0.1
     - 0.1
     - 0.1
     - 0.1
   * - cdac
     - DRC, LVS, cp_topl and fault msb_unit_on_wrong_line
     - 0.1
     - under 0.1
     - 0.0
     - 0.1
     - 0.1
   * - preamp
     - DRC, LVS, preamp_gain and fault pair_finger_on_wrong_drain
     - not run
     - under 0.1
     - 0.1
     - 0.1
     - 0.1
   * - latch
     - DRC, LVS, latch_delay at five corners and fault latch_pair_drain_on_db
     - not run
     - 1.6
     - 2.0
     - 2.3
     - 2.9
   * - views
     - flow, gm/ID and delay tables, cosim library, layouts, unit tests, installs
     - 4.3
     - 2.9
     - 3.2
     - 3.8
     - 4.7
   * - whole run
     - sum over every process seen
     - 436.1
     - 196.1
     - 152.8
     - 223.6
     - 270.6

The children's CPU time that the kernel reports for the whole run is 201.7 CPU-min for 2c9bdfd (393.0 for
378ac52, 158.3 for 3d61450, 228.7 for e533739 and 275.9 for 3011416). The same benches took 224 CPU-min on the
second machine against 196 on the first, an offset sample 37 s against 27 s, and benches that 3011416 left as they
were, tracking and linearity, took 54 % and 34 % longer in its run than in that of e533739 on the same machine, so
a figure of this table holds only for its machine and its hour. The
plan's budget is 130 CPU-min, and the review of the drawing plan (L4) asks for 120 CPU-min once the comparator is
drawn, or 150 where a bench cannot come down. The 2c9bdfd run meets the 30 minutes on 8 cores but not the CPU
budget, and the e533739 and 3011416 runs meet neither. 196 CPU-min to 271 CPU-min come to about 100 to 140 minutes
on 2 cores, around CI's 120 minutes with no room for the sampling network. The offset samples, convert, linearity
and agreement take 152 of the 196 CPU-min, 171 of the 224 and 206 of the 271. The attempts on the offset bench, convert and power are in the table below, and those on the offset bench,
the model's comparator and sampling decks, tracking, convert and power after the first cut under Attempts after
the first cut. Even the decks that moved figures left the whole run at 153 CPU-min (158 by the kernel's count).
The budget stays open in signoff/pending.

Attempts not kept
~~~~~~~~~~~~~~~~~

These ran on the build before the latch was drawn, with the same scratch configurations.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Attempt
     - Result
     - Why not kept
   * - convert with KLU alone, chgtol 1e-16
     - tt, 24 MHz: 571 s against 728 s, codes the same
     - the breakpoints and the looser chgtol save more than twice as much
   * - convert with a breakpoint every 0.5 ns
     - tt: 304 s at 12 MHz and 225 s at 24 MHz against 237 s and 269 s, codes the same
     - no saving over 0.25 ns on a loaded machine, and longer steps where the latch decides
   * - offset with a bisection of eight decisions and a fine ramp of 15 decisions each way
     - 29.7 s a sample, tt seed 1 moved by one step of the grid
     - longer than the ten-decision bisection, with the same margin
   * - offset with a 0.5 ns maximum step
     - 25.6 s a sample against 29.7 s with the same ramps, and ff_hot seed 3 moved by one step of the grid as
       well
     - the step is set by trtol, not by the maximum
   * - power with breakpoints after both clk edges and chgtol 1e-14
     - tt: 886 s against 1068 s, codes the same, total_uw 137.124 against 137.084, the switches' parts up to 1.2 %
       apart
     - a saving of 17 % for figures that moved, on gate-level flops that lost their state at that chgtol before
       (Design failures, Gate-level flops lose their state in the power bench)

Attempts after the first cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the first cut the offset samples, convert, linearity and agreement took 152 of the 196 CPU-min. The offset
bench and the model's comparator deck (model/blocks/comparator.sp, run for every sample of linearity, for every
corner of agreement and for the ten samples of the planted fault bridge_without_coupling) kept trtol at 1
throughout, with maximum steps of 0.2 ns and 0.1 ns, so both were tried with the short steps of convert after each
rising clk edge (benches/decision_steps.spice) in its place. Neither was kept: each faster deck moved figures, and both benches are
as they were in commit 2c9bdfd. Runs are `signoff sim signoff/sar_adc.toml offset` or `linearity` with
`--corner tt,ss_cold,ss_hot,ff_hot`, on the same build with a scratch configuration that differs only in the deck
or on a scratch clone with the former deck, and scratch copies of single samples' decks from those runs. CPU is
the user time of the ngspice processes on a machine that other scratch runs shared.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Attempt
     - Result
     - Why not kept
   * - offset with the short steps, ngspice's trtol of 7 and a 1 ns maximum step between decisions
     - 18.6 s a sample against 38 s; seeds 1 to 3 at each corner gave the figures of the table of seeds 1 to 3
       above, but the fresh-clone run of commit 3d61450 gave hysteresis_lsb 0.059 at tt seed 26 and at ff_hot
       seeds 6, 14, 22 and 30, where the former deck gives 0.016 to 0.037, and comparator_hysteresis 0.059
       against 0.039
     - the integration error between decisions reaches the few microvolts of memory that the row measures
       (Design failures, Offset hysteresis with ngspice's own trtol)
   * - the same with a 2 ns maximum step, or with chgtol 1e-14
     - 17 s and 12 s a sample; tt seed 3 (2 ns) and tt seed 1 (chgtol) moved by one step of the grid
     - figures moved
   * - the same with a breakpoint every 0.5 ns
     - 5 of 12 samples at seeds 1 to 3 moved by one step of the grid
     - figures moved
   * - offset with the short steps, trtol 3 and a 1 ns maximum step
     - 28 s a sample against 42 s; 3 of 6 samples whose trip points lie near a level of the grid moved by one step
     - figures moved
   * - offset with the short steps, trtol 1 and a 1 ns maximum step
     - 34 s to 39 s a sample against 40 s to 43 s; 7 of the first 46 samples moved by one step of the grid
     - figures moved, for about 12 %
   * - comparator deck with the short steps, trtol 7, a 1 ns maximum step and KLU
     - 15.6 s against 37.6 s; 11 of 12 samples at seeds 1 to 3 agreed, but over all 40 samples only 18 did:
       comparator_offset_mv moved by 2.4 µV to 9.8 µV in 22, inl_lsb by up to 0.014, sndr_db by up to 0.07 dB,
       and dnl_lsb of tt seed 8 from 0.4120 to 0.3532
     - figures moved (Design failures, Comparator search with ngspice's own trtol)
   * - comparator deck with chgtol 1e-14
     - 12 s; tt seed 1 at 3.0481 mV against 3.0359 mV
     - figures moved
   * - comparator deck with KLU alone
     - the same figures at tt seeds 2 and 8, 5 % faster
     - no saving worth the change
   * - sampling deck of the model with KLU
     - 16.3 s against 18.8 s, the tracking record different in its last digits
     - moves the model's tracking figures
   * - tracking with KLU
     - tt: 77 s against 93 s, error_lsb 0.0345 against 0.0233
     - figures moved
   * - convert with gear integration
     - first three conversions at tt and 12 MHz: 109 s and 57106 Newton iterations against 84 s and 48476
     - more steps and more rejected steps
   * - convert with xmu 0.3 or 0.1
     - 105 s and 98 s, 49218 and 49624 iterations
     - no saving
   * - convert with trtol 10 or itl4 40
     - the same 48476 iterations
     - ngspice holds trtol at 1 where XSPICE devices run, and no time point failed for want of iterations
   * - convert with a breakpoint every 0.5 ns, or with none
     - 45980 and 45108 iterations, 5 % and 7 % fewer
     - the steps are set by the circuit's own edges; without breakpoints a step can span the start of
       regeneration
   * - convert with a 4 ns maximum step
     - 47469 iterations, 2 % fewer
     - no saving worth the change
   * - convert with bypass
     - 61 s, and the first conversion read 0 for code 1
     - a decision changed
   * - power with chgtol 1e-15
     - 602 s against 934 s, codes right; total_uw 141.131 against 138.840 and logic_uw 31.82 against 29.95, while
       chgtol 1e-17 gives 138.777 and 29.94 in 1190 s
     - at 1e-16 the figures have settled (0.05 % from 1e-17), at 1e-15 they have not

None of these benches comes down further without changing what it decides or prints. The offset bench and the
comparator deck resolve the trip point to 15 µV and 2.4 µV, and any change of the time steps moves some samples
by a step of that size, as the former deck does against a 0.05 ns or 0.02 ns step (tt seed 2 of the comparator
deck: 3.10913 mV, 3.10669 mV and 3.10913 mV at 0.1 ns, 0.05 ns and 0.02 ns). convert takes about 360 accepted and
90 rejected time points a clock period over its first three conversions at tt, 4.4 Newton iterations each: about
100 in the 6 ns after clk, 130 more around clkb and the falling clk edge, where the plates switch and prst fires,
and the 2 ns steps between. Three quarters of its time is the loading of its 690 transistors, 484 of them in the
eleven dac_switch groups (`rusage all` in a scratch copy). agreement runs the same deck at 12 MHz, and power runs
three conversions with the routed logic's 186 kit cells at chgtol 1e-16 (15867 equations against 3804), which the
gate-level flops need.

Findings of the review of the drawing plan covered by the comparator
--------------------------------------------------------------------

The review of the drawing plan (shared design review, Review of the drawing plan) raised L1 to L5. The drawn
comparator covers L1, L3, L4 and L5 for preamp and latch. L2 belongs to the drawing of top_switch and the core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - Failing case
     - Fix
     - Run that covers it
   * - L1
     - Rows called extracted would run on schematics if a bench kept its own instance of a block or a cell of
       the assembled core hid its children's layouts.
     - signoff/sar_adc.toml gives preamp and latch their layouts, and every bench instantiates them through the
       wrappers, which hold the cells themselves. latch_delay takes clockgen and reset_pulse from their
       schematics only where the configuration does not list them (signoff/latch.toml).
     - The `Schematic of` line of every bench that holds the comparator names bootstrap, dac_switch, top_switch,
       clockgen and reset_pulse only (`signoff sim signoff/sar_adc.toml convert --corner tt`, and
       `signoff sim characterization/crossings.toml preamp_ac latch_delay dac_settle sampled_offset`), and the
       whole run lists neither preamp nor latch among the cells simulated from their SPICE netlists (the
       29 more of the power bench are the kit's standard cells of the routed logic, and its netlist holds the
       extracted preamp and latch).
   * - L3
     - The floating wells' junctions could not be attached to inner nets of an extracted cell.
     - tail is a port of preamp and of latch, labelled on metal, and the wrappers preamp_wells and latch_wells
       hold the junctions with the drawn wells' area and perimeter (189.14 µm² and 71.98 µm for the
       preamplifier, 119.42 µm² and 45.26 µm for the latch).
     - Every bench that holds a wrapper prints preamp_wells_ff and latch_wells_ff, 41 fF to 43 fF and 29 fF to
       41 fF at the crossings, never zero.
   * - L4
     - The CPU target left no room for the extracted comparator.
     - convert, full_steps, agreement and the offset bench take fewer time steps for the same decisions (Run
       time of the benches).
     - .ci/run on a fresh clone of 2c9bdfd: 29.5 min on 8 cores and 196 CPU-min, down from 436 CPU-min,
       with a line for every bench, configuration and fault (Run time of the benches); the same benches at
       e533739 on another machine: 34.3 min and 224 CPU-min, and 3011416 there 41.1 min and 271 CPU-min. Neither
       the 120 CPU-min nor the 150 are met, and the budget stays open in signoff/pending.
   * - L5
     - A check that the drawn tail-gate capacitor stays within 5 % of the schematic's cannot fail, and a MIM or
       an NMOS in its place would fail the settling or put vdd steps on the tail's Vsg.
     - No such check. The device stays the depletion-mode PMOS referenced to vdd, now 80 µm wide for the drawn
       tail's drain fringe (Repairs from the review of the comparator repair).
     - dac_settle and preamp_ac at the four crossings on the extracted comparator (Crossings of the drawn
       comparator): settle_ns 5.20 ns to 6.73 ns, recovery 3.79 ns to 7.55 ns except 20.91 ns at
       ff_cold_highvdd, which stays open.
