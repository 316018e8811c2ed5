# coolsar datasheet

coolsar is a 10-bit charge-redistribution SAR ADC for the column readout of an X-ray imager, in SKY130. It converts a
single-ended input of 0.1 V to 0.9 V (one LSB is 781.25 µV) at 1 MS/s from a 12 MHz clock, from one 1.71 V to 1.89 V
rail over 0 °C to 85 °C. Its leading figure is input-referred noise, at most 0.5 LSB rms at every corner, which keeps
the converter below the pixel's own noise in the small-signal region.

The input is sampled by a bootstrapped NMOS switch on the bottom plates of a split MIM array (cap_mim_m3_1). The bridge
between the two 5-bit halves is sized from the extracted top-plate parasitic and the coupling between the two top
plates, and no wire runs under the array. A cascoded PMOS-input preamplifier with diode loads, a weaker cross-coupled
pair and explicit load capacitors sets the noise, and its outputs are shorted after each decision so that no
full-scale residue carries into the next bit. A PMOS-input StrongARM latch with an SR output latch makes each decision, and synthesised SystemVerilog runs the
successive approximation. References, the top-plate common mode, a bias current and the clock come from outside.

## Block diagram

```
 vin --1k-- bootstrap --bus--> dac_switch x11 --bot9..bot0, term--> cdac --top--> preamp --> latch --cmp--> sar_logic --> data[9:0], eoc
               ^ trkl              ^ trkl  ^ vrefp, vrefn            | topl        ^ vcm,prst ^ clkl       |  |
               |                   |       |                         v             |          |            |  | code[9:0], trk
 clk --> clockgen (clkb = clk + 4..8 ns, clkl, trke, trkl) ----------- top_switch <- vcm, vrefp, trke ------+  |
               ^   reset_pulse (prst from clkb and trkl)                                                      |
               +------------------------------------------- trk <-----------------------------------------------+
```

| Block | Content |
|---|---|
| bootstrap | bootstrapped NMOS input switch with its boost capacitor and a cascoded gate pull-down |
| dac_switch | one bottom-plate group (input leg, vrefp and vrefn legs, break-before-make), eleven instances scaled 16 to 1 |
| cdac | split array of 3.2 µm MIM units, 31 in each half plus one termination unit, the bridge and a ring of 36 dummies |
| top_switch | top to vcm through a compensated NMOS, topl to vrefp through a transmission gate |
| preamp | PMOS-input pair with cascodes, low-Vt diode loads with a cross-coupled pair of 0.7 of their width, a 190 fF load on each output, and a switch that shorts the outputs while prst is high |
| latch | PMOS-input StrongARM latch on clkl with an SR output latch |
| clockgen | clkb (clk delayed 4 ns to 8 ns), clkl, and the early and late track phases trke and trkl |
| reset_pulse | prst, high for four delay stages after each clkb edge (3.8 ns to 7.4 ns) and from trkl until three stages after it falls |
| sar_logic | hold state, sequencer, successive-approximation register and output register (sky130_fd_sc_hd) |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 V to 1.89 V, one rail for the analog blocks and the logic |
| vin | analog in | 0.1 V to 0.9 V from a source of up to 1 kOhm; absolute maximum 0 V to 0.9 V. Inputs above 0.9 V read code 1023, but the stress on the bootstrap's gate pull-down cascode at the end of each track window grows with vin, and at 1.2 V, ss, 1.89 V and 0 °C, with bus and trkln loaded as in sar_adc, it fails the 1.95 V device rule. |
| vrefp, vrefn | analog in | 0.9 V and 0.1 V, each through 100 Ohm |
| vcm | analog in | top-plate common mode and preamplifier reference, 0.55 V through 100 Ohm |
| ibias | analog in | 5 µA drawn out of the pin, which is a PMOS diode to vdd |
| clk | digital in | 12 MHz for 1 MS/s (24 MHz for 2 MS/s), 50 % duty |
| rst_n | digital in | active-low reset into the hold state, asserted asynchronously |
| start | digital in | conversion request |
| data[9:0] | digital out | result of the last conversion, straight binary, code 0 at vrefn |
| eoc | digital out | high for one clock cycle when data[9:0] is new |

## Operation

The logic runs on clkb, a copy of clk delayed by 4 ns to 8 ns in clockgen. The latch fires on the rising edge of
clk and holds its decision, and the logic reads it at the next rising edge of clkb, so the array and the
preamplifier settle for almost a whole clock period before each decision.

After reset, and whenever start is low at the end of a conversion, the converter waits in hold. trk is low, every
bottom plate sits on vrefn and the boost capacitor of the bootstrap is charging. A conversion begins at a rising edge
of clkb at which start is high. For two cycles every bottom plate tracks the input while top and topl are held at vcm
and vrefp. At the end of tracking the top-plate switches open first (trke) and the input switches at least 1 ns later
(trkl), so the sample is set by the top plate and the charge injection of the input switches does not depend on the
signal. Ten cycles then decide one bit each, MSB first. At the tenth, data[9:0] is loaded and eoc rises for one cycle,
and either the next conversion starts tracking (start high) or the converter returns to hold. With start held high
it converts exactly once every twelve clock cycles.

A reset in mid-conversion returns the converter to hold at once. data[9:0] is cleared by reset and holds its value
otherwise until the next conversion ends.

## Timing

Every time below is referred to the pins of the IP. clkb is not a pin, so the logic's own edges are given
through the delay of clockgen, which is 4.13 ns at fast, cold and 1.89 V and at most 7.24 ns at ss_hot
(clockgen_timing).

| Parameter | Min | Max | Unit | Note |
|---|---|---|---|---|
| clk frequency | | 12 | MHz | 1 MS/s; 24 MHz (2 MS/s) is a stretch figure at typical |
| clk duty cycle | 45 | 55 | % | 0.5 ns edges in every bench |
| start-up: rst_n held low after vdd, vrefp, vrefn, vcm and ibias are up | 0.5 | | µs | the preamplifier's bias settles; every converter bench releases rst_n 0.5 µs after its 0.3 µs supply ramp |
| start and rst_n release, stable from | 0 | | ns | before the falling edge of clk |
| start and rst_n release, stable until | 10 | | ns | after the falling edge of clk |
| data[9:0] and eoc change after the rising edge of clk | 4 | 10 | ns | clkb delay and the logic's own 2 ns |
| eoc high | 1 | 1 | clock cycle | |
| conversion period with start held high | 12 | 12 | clock cycles | |
| start taken to eoc rising | 12.5 | 12.5 | clock cycles | start is taken on the falling edge of clkb, and tracking starts at the next rising edge |

A user's register clocked on the rising edge of clk meets the start window with almost half a period to spare.
data[9:0] holds from the edge that raises eoc until the next such edge, so it can be read on any rising edge of
clk after eoc has risen. rst_n is asserted asynchronously and clears data[9:0].

## Electrical characteristics

Every figure comes from the whole sign-off run of the converter that .ci/run made on a fresh clone of commit
3011416, `signoff run signoff/sar_adc.toml` (SIGNOFF PASS, build/signoff/sar_adc), and Cp_L from `signoff run
signoff/cdac.toml` in the same job. The Source column says what each figure was simulated on. In every transistor
bench the array, the preamplifier and the latch are Magic's extractions of their drawings, with the floating wells'
junctions from the wrappers, and the sampling network, clockgen and reset_pulse are schematics with estimated wire
loads (cells/array_wires.spice). The model takes every parameter from block runs of the same transistors and extracted
array at the corner and mismatch sample of the run. Corners are tt (1.8 V, 27 °C), ss_cold (1.71 V, 0 °C, passives
high), ss_hot (1.71 V, 85 °C, passives high) and ff_hot (1.89 V, 85 °C, passives low). Mismatch rows give the worst of
ten fixed seeds at each corner, or of 30 for the comparator.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|---|
| Resolution | | 10 bits | | | | | |
| Input range | | 0.1 V to 0.9 V | | | | | |
| DC error, eight inputs across the range | 1.5 LSB max | 0 | 0 | 0 | 0 | transistors | convert |
| DC error at 2 MS/s (24 MHz), stretch | 1.5 LSB max | 0 | 0 | 0 | 0 | transistors | convert at 24 MHz |
| Full-scale steps down and up at 2 MS/s, stretch | 1.5 LSB max |  | 0 |  |  | transistors | full_steps |
| LSB-half weight error | 0.25 LSB max | 0.030 | 0.036 | 0.035 | 0.021 | extracted array with top_switch | cdac_weight |
| Tracking error, full-scale step through 1 kOhm | 0.25 LSB max | 0.023 | 0.053 | 0.001 | 0.010 | transistors | tracking |
| Input-referred noise (estimate from .noise plus kT/C) | 0.5 LSB rms max (stretch 0.3) | 0.229 | 0.200 | 0.238 | 0.276 | transistors | noise |
| DNL, worst of ten seeds | 0.9 LSB max | 0.41 | 0.41 | 0.41 | 0.47 | model | linearity |
| INL, worst of ten seeds | 2 LSB max | 0.31 | 0.28 | 0.28 | 0.32 | model | linearity |
| SNDR, −0.5 dBFS sine at 499 kHz, worst of ten seeds | 54 dB min | 58.3 | 58.6 | 58.0 | 57.7 | model | linearity |
| Model against transistor codes, noise off | 1 LSB max | 0 | 0 | 0 | 0 | model and transistors | agreement |
| Power at 1 MS/s, reference charge and logic included | 260 µW max | 138.9 µW |  |  |  | transistors, routed logic | power |
| Comparator offset sigma, 30 seeds, before trim | reported | 3.81 mV | 3.74 mV | 3.84 mV | 4.01 mV | transistors | offset |
| Comparator offset sigma referred to the input | reported | 5.35 LSB | 5.20 LSB | 5.31 LSB | 5.72 LSB | transistors | offset, noise (alpha) |
| Comparator hysteresis, worst of 30 seeds | 0.1 LSB max | 0.038 LSB | 0.039 LSB | 0.038 LSB | 0.037 LSB | transistors | offset |
| Unit capacitor mismatch sigma, 30 seeds | 0.17 % max | 0.142 % |  |  |  | kit statistics | unit_match |
| Top-plate parasitic Cp_L, against one unit | 5 % max | 24.0 % |  |  | 28.2 % | extracted array | cp_topl, unmet, out of reach |
| Preamplifier recovery from a full-scale residue, prst driven | 20 ns max | 7.9 ns | 4.4 ns | 4.2 ns | 6.3 ns | transistors | preamp_ac |
| Preamplifier gain | 4 min | 5.12 | 4.95 | 5.03 | 5.26 | transistors | preamp_ac |
| Settling of top after an MSB step, comparator as load | 8 ns max | 5.9 ns | 6.2 ns | 7.4 ns | 5.4 ns | transistors | dac_settle |
| Latch margin, clkb rise less cmp settled | 1 ns min | 1.89 ns | 1.31 ns | 2.91 ns | 2.39 ns | transistors | latch_delay |
| Preamplifier tail margin over Vdsat | 50 mV min | 211.7 mV | 67.9 mV | 206.1 mV | 410.3 mV | transistors | preamp_ac |
| Largest bootstrap terminal voltage at 1.89 V, inputs up to 0.9 V | 1.95 V max |  | 1.931 V |  | 1.932 V | transistors | bootstrap_stress |
| clkb delay at ff, 1.89 V, 0 °C | 4 ns min |  |  |  | 4.13 ns (0 °C) | transistors | clockgen_timing |
| Latch margin at ff, 1.89 V, 0 °C | 1 ns min |  |  |  | 1.49 ns (0 °C) | transistors | latch_delay |

Every row of the specification is met, and so is every own row of the converter. Cp_L is the array's own row, taken
from the parasitic budget of the plan, and it is unmet and out of reach after three recorded drawings of the array,
because Magic gives the met4 straps of the LSB half about 4 fF of fringe to the substrate. The bridge is sized with
Cp_L included, so the LSB-half weight holds. The comparator offset sigma is above the 2 mV that the plan budgeted for
it (Design failures, Offset above the plan's 2 mV), and it is reported without a limit. signoff/pending lists what is
open.

The bootstrap's stress row holds for inputs up to 0.9 V. Its figures come from bootstrap_stress, whose two track
windows, at 0.9 V and 1.2 V, carry the bench's own loads of 1.43 pF on bus and 70 fF on trkln. In sar_adc, bus
carries the dac_switch input legs and their wires, and trkln about 10 fF of wire. With the bootstrap wired as in
sar_adc_core, a 1.2 V input at ss, 1.89 V and 0 °C puts 2.014 V across mn7, the gate pull-down cascode, at the end
of every track window, so it fails the 1.95 V device rule. Inputs of 0 V, 0.1 V and 0.9 V stay within it, at most
1.926 V, at that corner and at ff_hot, tt, ss_hot and ff at 0 °C, all at 1.89 V (scratch deck of bootstrap,
clockgen, dac_switch groups, extracted array, top_switch, estimated wires and comparator as in sar_adc_core,
transistors, vin through 1 kOhm, three track and hold cycles).

With rst_n released 0.25 µs after the supply ramp, the first conversion after power-up read 0 for code 1 at 24 MHz
at tt, ss_cold and ss_hot and at 12 MHz at ss_cold, and 299 for 300 at tt and 24 MHz: the preamplifier was still
starting up (Design failures, First conversion one code low). The timing table therefore asks for a start-up time of
0.5 µs, which every converter bench keeps, and with it the first conversion is as exact as the others.

The preamplifier's recovery at ff, 1.89 V and 0 °C, a crossing that no locked corner holds, is 20.91 ns
against its 20 ns row (design review, Crossings of the drawn comparator).

### Offset and the input range

The comparator's offset moves every transition of the converter by the same amount, the offset at top divided by
the attenuation of the input onto top (alpha, 0.898 to 0.925, from the noise bench of the same run). Over the 30
seeds of the drawn comparator its sigma is 5.2 LSB to 5.7 LSB at the input.

| Corner | Sigma at top | alpha | Sigma at the input | Codes lost to a four-sigma offset |
|---|---|---|---|---|
| tt | 3.81 mV | 0.911 | 5.35 LSB (4.18 mV) | 22 |
| ss_cold | 3.74 mV | 0.921 | 5.20 LSB (4.06 mV) | 21 |
| ss_hot | 3.84 mV | 0.925 | 5.31 LSB (4.15 mV) | 22 |
| ff_hot | 4.01 mV | 0.898 | 5.72 LSB (4.47 mV) | 23 |

A four-sigma offset of one sign makes the inputs from 0.1 V up to 0.1 V plus that many LSB read code 0, which is
where an imager's dark level sits, and one of the other sign leaves the same number of codes at the top unreached by
0.9 V. So a column that must resolve its dark level right at 0.1 V needs that level raised by 23 codes (18 mV), or
the offset taken out by a dark-frame subtraction.

The preamplifier's outputs are shorted by prst after each decision until the update of the array has moved top, and
through tracking, so the recovery is the time from the step of top to the sign of a 0.25 LSB input with prst driven
as in the converter, and the preamplifier carries no memory of a full-scale residue into the next bit. That is what
lets the converter decide every bit right at 24 MHz at every locked corner.

The two codes at midscale that read one high at ff_hot in earlier drawings came from the MSB half, whose bit 9 was
0.7 LSB light against bits 8 to 0 because of the strap fringe. The straps of the MSB half are now drawn alike and
the bit 9 strap is widened to match, which the bridge loop sizes from the extraction.

### Logic

| Parameter | Limit | Result | Source | Bench |
|---|---|---|---|---|
| Failed checks of the self-checking bench, 82 conversions at 12 MHz and 24 MHz | 0 | 0 | RTL around the ideal model | logic_bench |
| Outputs unknown after reset, start low and high | 0 | 0 | RTL in Icarus | logic_reset |
| Setup slack at 24 MHz, slow and fast corners, 5 % derate | 0 ns min | 0.126 ns (slow, cmp to code[1]) | routed logic | logic_flow |
| Hold slack at 24 MHz, slow and fast corners, 5 % derate | 0 ns min | 0.303 ns (fast) | routed logic | logic_flow |
| Detailed-route violations | 0 | 0 | routed logic | logic_flow |

The routed logic holds 186 cells and 48 taps on 4086 µm² of sky130_fd_sc_hd (doc/logic.md).

### Figures of merit

The figures of merit take the worst SNDR of the sndr rows, 57.75 dB (ff_hot seed 2) (linearity, model with noise on), and the
power row, 138.9 µW at tt (power, transistors with the routed logic), both from the whole sign-off run above, at
1 MS/s. Power is simulated at tt only, so the SNDR is the worst corner's while the power is typical.

| Figure | Definition | Value |
|---|---|---|
| ENOB | (SNDR − 1.76 dB) / 6.02 dB | 9.30 bits |
| Walden figure of merit | P / (2^ENOB fs) | 220 fJ per conversion step |
| Schreier figure of merit | SNDR + 10 log10((fs/2) / P) | 153.3 dB |

### Power by block

The power bench feeds each block of sar_adc_core through its own 0 V source from vdd and averages each current over
the same two conversions as the total, at tt and 1 MS/s. The parts add up to the total within 6e-06 %.
Reference power is counted at each source's own voltage, and vrefn and vcm take in charge, so their power is
negative.

| Block | Power at tt | Share | Source | Bench |
|---|---|---|---|---|
| preamp, with its bias | 59.90 µW | 43.1 % | transistors | power |
| sar_logic, routed kit cells | 29.97 µW | 21.6 % | transistors | power |
| clockgen and reset_pulse | 21.90 µW | 15.8 % | transistors | power |
| dac_switch, eleven groups with their drivers | 13.28 µW | 9.6 % | transistors | power |
| latch | 13.14 µW | 9.5 % | transistors | power |
| vrefp pin | 0.67 µW | 0.5 % | transistors | power |
| bootstrap | 0.23 µW | 0.2 % | transistors | power |
| top_switch | 0.00 µW | 0.0 % | transistors | power |
| vrefn pin | -0.11 µW | -0.1 % | transistors | power |
| vcm pin | -0.12 µW | -0.1 % | transistors | power |
| sum of the parts | 138.85 µW | | | |
| total (total_uw) | 138.85 µW | | | |

The preamplifier draws the same current as before its repair. clockgen's supply also feeds reset_pulse, whose
delay stages switch their gate capacitors on every clkb edge, and they add about 9 µW to the 12.8 µW that clockgen
drew alone (power at tt before and after the repair).

## Typical performance

![DNL and INL](linearity.png)

DNL and INL of the worst seed of the DNL rows (ff_hot, seed 9) from the model's ramp of 17 conversions a code,
drawn by doc/plot_linearity.py from the records of that run.

![Output spectrum](spectrum.png)

Spectrum of the 1024-point −0.5 dBFS sine of 511 cycles in the same sample, with the model's noise on
(SNDR 57.97 dB).

![Noise budget](noise.png)

Input-referred noise by term at ff_hot, the worst corner, from the noise bench of the same run, drawn by
doc/plot_noise.py.

![One conversion](conversion.png)

The second conversion of the convert bench at tt: top against vcm, cmp, trk and the trial code, transistors with
the extracted array, preamplifier and latch. doc/plot_conversion.py reruns the deck of the convert run at tt of the whole run above, with these
nodes saved. The spikes on top at each update are the plates switching; the preamplifier's outputs are
shorted through them by prst.

## Layout

![cdac as drawn](cdac_layout.png)

The split array as drawn by layout/cdac.py, 3.2 µm MIM units on a grid with a ring of 36 vss dummies. The MSB half
is common-centroid on the west, the LSB half and the termination unit on the east, and the bridge is the wider unit
in the MSB boundary column. The bit lines leave on met3 to the south, and top and topl on met4 to the north, with a
vss wire between them. No wire runs under a MIM plate. The array alone is DRC clean in KLayout and Magic and matches
its schematic in netgen (`signoff run signoff/cdac.toml`).

![comparator as drawn](comparator_layout.png)

The comparator as drawn by layout/preamp.py and layout/latch.py, on one scale. Each input pair is a quad of two rows
in an n-well of its own on the pair's tail, with a dummy finger at each end of every row, and each cell is a mirror
image about its vertical axis. The tail-gate capacitor of the preamplifier fills its two northern rows. Each cell
alone is DRC clean in KLayout and Magic and matches its schematic in netgen (`signoff run signoff/preamp.toml`,
`signoff run signoff/latch.toml`).

### Area

| Block | Layout from | Area | Source |
|---|---|---|---|
| cdac | layout/cdac.py | 3611 µm² | cdac.area_um2 of `signoff run signoff/cdac.toml` (build/signoff/cdac/report.json) |
| preamp | layout/preamp.py | 5307 µm² (45.2 µm by 117.4 µm) | preamp.area_um2 of `signoff run signoff/preamp.toml` |
| latch | layout/latch.py | 1084 µm² (32.5 µm by 33.4 µm) | latch.area_um2 of `signoff run signoff/latch.toml` |
| sar_logic | the kit's stock OpenROAD flow | 4086 µm² die, 2017 µm² of cells | final report of the flow (build/flow/logs/sky130hd/sar_logic/base/6_report.json) |

bootstrap, dac_switch, top_switch, clockgen and reset_pulse are not drawn, so they have no area yet.

## Verification

The specification's rows are judged by `signoff run signoff/sar_adc.toml` at the four locked corners, with fixed
mismatch seeds where matching matters, and each drawn block by its own configuration. Six planted faults are caught:
the termination unit left out (fails lsb_weight), the bridge sized without C(top, topl) (fails dnl) and eoc raised
one cycle early (fails logic_bench) by the converter's configuration, one MSB unit on the wrong bit line by the
array's LVS, one finger of the preamplifier's input pair on the other drain by its LVS, and one finger of the
latch's input pair on db by its LVS. The model, its parameters and its benches are described
in doc/model.md, the logic and its flow in doc/logic.md, and every design fault met on the way in doc/failures.md.
