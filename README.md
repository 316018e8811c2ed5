# coolsar

coolsar is a 10-bit, 1 MS/s single-ended charge-redistribution SAR ADC in SKY130 for the column readout of an X-ray
imager. It converts 0.1 V to 0.9 V (one LSB is 781.25 µV) from a 1.8 V supply. A bootstrapped NMOS switch samples the
input on the bottom plates of a split MIM array, whose bridge capacitor is sized from the top-plate parasitic and the
top-to-topl coupling. A cascoded PMOS-input preamplifier with diode loads, a weaker cross-coupled pair beside them
and explicit load capacitors sets the noise; its outputs are shorted after each decision by a pulse of their own
(prst), so no full-scale residue carries into the next bit. A PMOS-input StrongARM latch with an SR output latch makes
each decision. The SAR logic is SystemVerilog, run inside ngspice through
d_cosim and Verilator, and synthesised to sky130_fd_sc_hd for the power bench.

The MIM array and the comparator (preamp and latch) are drawn by short scripts (layout/cdac.py, layout/preamp.py and
layout/latch.py), each checked on its own by its configuration (signoff/cdac.toml, signoff/preamp.toml and
signoff/latch.toml: DRC in KLayout and Magic, LVS, and a row of the block alone), and simulated in every converter
bench as Magic extracted them. The sampling network, clockgen and reset_pulse are transistor-level schematics, and
the wires between the blocks remain estimates (cells/array_wires.spice). The floating wells' junctions to the
substrate, which neither the schematics nor the extraction hold, are added by the wrappers cells/preamp_wells.spice
and cells/latch_wells.spice from the drawn wells. A real-number model of the analog
blocks around the same RTL (model/) gives the DNL, INL and SNDR rows from block runs of the transistors, and the
logic is placed and routed in the kit's stock OpenROAD flow (flow/). signoff/pending lists what is open. The
datasheet is [doc/datasheet.md](doc/datasheet.md).

## Block diagram

```
 vin --1k-- bootstrap --bus--> dac_switch x11 --bot9..bot0, term--> cdac --top--> preamp --> latch --cmp--> sar_logic --> data[9:0], eoc
               ^ trkl              ^ trkl  ^ vrefp, vrefn            | topl        ^ vcm,prst ^ clkl       |  |
               |                   |       |                         v             |          |            |  | code[9:0], trk
 clk --> clockgen (clkb = clk + 4..8 ns, clkl, trke, trkl) ----------- top_switch <- vcm, vrefp, trke ------+  |
               ^   reset_pulse (prst from clkb and trkl)                                                      |
               +------------------------------------------- trk <-----------------------------------------------+
```

## Results

Every figure below comes from the .ci/run on a fresh clone of commit 3011416, whose `signoff run
signoff/sar_adc.toml` ended SIGNOFF PASS, or from `signoff run signoff/cdac.toml` in the same job, unless the row
names another run. In every transistor bench the MIM array, the preamplifier and the latch are Magic's extractions of
their drawings, with the floating wells' junctions added by their wrappers, and the sampling network, clockgen and
reset_pulse are schematics with estimated wires (cells/array_wires.spice). The model rows
come from the real-number model with parameters from block runs of the same transistors and extracted array. The
datasheet, [doc/datasheet.md](doc/datasheet.md), gives every row at each corner.

| Row | Limit | Result | Bench, corner and source |
|---|---|---|---|
| Eight DC inputs at typical (function_typical) | 1.5 LSB | 0 LSB | convert, tt, transistors |
| Eight DC inputs at every corner (dc_accuracy) | 1.5 LSB | 0 LSB | convert, every corner, transistors |
| Eight DC inputs at 2 MS/s, stretch | 1.5 LSB | 0 LSB | convert at 24 MHz, tt, transistors |
| Eight DC inputs at 2 MS/s at ss_cold, ss_hot and ff_hot, own stretch rows | 1.5 LSB | 0 LSB | convert at 24 MHz, transistors |
| Full-scale steps down and up at 2 MS/s, own stretch row | 1.5 LSB | 0 LSB | full_steps, ss_cold, transistors |
| LSB-half weight error (lsb_weight) | 0.25 LSB | 0.036 LSB (ss_cold) | cdac_weight, worst of outer wires at 0.8, 1.0 and 1.2 times |
| Tracking error through 1 kOhm (tracking) | 0.25 LSB | 0.053 LSB (ss_cold) | tracking, transistors |
| Input-referred noise (noise), estimate from .noise plus kT/C | 0.5 LSB rms | 0.276 LSB rms (ff_hot) | noise |
| Noise, stretch | 0.3 LSB rms | 0.276 LSB rms (ff_hot) | noise |
| DNL (dnl, and the own row dnl_other_corners) | 0.9 LSB | 0.47 LSB (ff_hot seed 9) | linearity, ten seeds at each corner, model |
| INL (inl, inl_other_corners) | 2 LSB | 0.32 LSB (ff_hot seed 8) | linearity, model |
| SNDR at −0.5 dBFS near Nyquist (sndr, sndr_other_corners) | 54 dB | 57.75 dB (ff_hot seed 2) | linearity, model with noise on |
| Model against transistors, noise off (agreement) | 1 LSB | 0 LSB | agreement, every corner |
| Power at 1 MS/s (power) | 260 µW | 138.9 µW | power, tt, transistors with the routed logic in kit cells |
| Logic bench, reset test, route violations | 0 | 0, 0, 0 | logic_bench, logic_reset, logic_flow |
| Setup and hold slack at 24 MHz, slow and fast, 5 % derate | 0 ns | 0.126 ns, 0.303 ns | logic_flow, routed logic |
| Top-plate parasitic Cp_L, own row of cdac.toml | 5 % of a unit | 24.0 % at tt, 28.2 % at ff_hot, unmet, out of reach after three drawings | cp_topl, extracted array with top_switch's topl leg |
| Unit matching sigma, own row | 0.17 % | 0.142 % | unit_match, tt, 30 samples of the kit's MIM mismatch |
| Preamplifier tail margin over Vdsat, own row | 50 mV | 67.9 mV | preamp_ac, ss_cold |
| Bootstrap largest terminal voltage at 1.89 V, inputs up to 0.9 V, own row | 1.95 V | 1.932 V | bootstrap_stress, ff_hot |
| clkb delay at ff, 1.89 V, 0 °C, own row | 4 ns min | 4.13 ns | clockgen_timing |
| Preamplifier recovery, own row | 20 ns | 4.2 ns to 7.9 ns, worst at tt | preamp_ac, every corner, prst driven |
| Array settling with the comparator as load, own row | 8 ns | 5.4 ns to 7.4 ns, worst at ss_hot | dac_settle, every corner |
| Comparator hysteresis over the 30 offset seeds, own row | 0.1 LSB | 0.039 LSB (ss_cold seed 15) | offset, every corner |
| Latch margin, clkb rise less cmp settled, own rows | 1 ns min | 1.31 ns (ss_cold) | latch_delay, every corner and ff at 1.89 V and 0 °C |
| Preamplifier gain, own row of preamp.toml | 4 min | 4.95 (ss_cold) | preamp_gain, `signoff run signoff/preamp.toml`, extracted preamplifier |
| Latch margin, own rows of latch.toml | 1 ns min | 1.31 ns (ss_cold) | latch_delay, `signoff run signoff/latch.toml`, extracted latch |

Every transistor figure comes from the array, the preamplifier and the latch as extracted and the other blocks as
schematics. Every converter bench holds rst_n low for 0.5 µs after its supply ramp, the start-up time of the
datasheet; with 0.25 µs the first conversion read one code low (Design failures, First conversion one code low). The
preamplifier's recovery at ff, 1.89 V and 0 °C, a crossing that no locked corner holds, is 20.91 ns against 20 ns
and stays open (design review, Crossings of the drawn comparator).

The comparator offset is reported without a limit. Over the 30 mismatch samples of the offset bench, the sigma is
above the 2 mV that the plan set so that four sigma fits inside the 22 mV of headroom of the SNDR sine (Design
failures, Offset above the plan's 2 mV), and the drawn comparator adds to it. The sndr rows run each sample's own
offset. The offset bench drives inp from a 100 Ohm source, and the offset is the trip point going up of a ramp of
15 µV a decision, found after a bisection with the comparator deciding at 12 MHz. The schematic figures come from
the whole run before the comparator was drawn (former offset bench), and the drawn ones from the fresh-clone run
above, over the same 30 seeds.

| Corner | Sigma, schematic | Worst, schematic | Sigma, drawn | Worst, drawn |
|---|---|---|---|---|
| tt | 3.16 mV | -5.95 mV | 3.81 mV | -9.12 mV |
| ss_cold | 3.07 mV | -5.90 mV | 3.74 mV | -9.21 mV |
| ss_hot | 3.20 mV | -6.01 mV | 3.84 mV | -9.19 mV |
| ff_hot | 3.40 mV | -6.47 mV | 4.01 mV | -9.11 mV |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 V to 1.89 V, one rail for analog and logic |
| vin | analog in | 0.1 V to 0.9 V from a source of up to 1 kOhm; absolute maximum 0 V to 0.9 V. Inputs above 0.9 V read code 1023, but the stress on the bootstrap's gate pull-down cascode at the end of each track window grows with vin, and at 1.2 V, ss, 1.89 V and 0 °C, with bus and trkln loaded as in sar_adc, it fails the 1.95 V device rule. |
| vrefp, vrefn | analog in | 0.9 V and 0.1 V, each through 100 Ohm |
| vcm | analog in | top-plate common mode, 0.55 V, through 100 Ohm |
| ibias | analog in | 5 µA drawn out of the pin (a PMOS diode to vdd) |
| clk | digital in | 12 MHz (24 MHz for 2 MS/s), 50 % duty |
| rst_n | digital in | active-low reset into the hold state |
| start | digital in | conversion request |
| data[9:0] | digital out | result, valid from the clkb edge that raises eoc until the next one |
| eoc | digital out | high for one clock cycle when data[9:0] is new |

## Operation

The logic runs on clkb, clk delayed by 4 ns to 8 ns in clockgen, and the latch fires on the rising edge of clk, so
the array and the preamplifier settle for almost a whole cycle before each decision. After reset, and whenever start
is low at the end of a conversion, the converter waits in hold with trk low, every bottom plate on vrefn and the boost
capacitor charging. A conversion tracks for two cycles, then decides ten bits MSB first, loads data[9:0] and raises
eoc. After each decision the preamplifier's outputs are shorted from the clkb edge until the update of the array has
moved top (prst), and they stay shorted through tracking, so every residue is built from zero. With start held high it runs at exactly one conversion every twelve clock cycles.

After power-up, rst_n is held low for at least 0.5 µs once vdd, the references, vcm and ibias are up, while the
preamplifier's bias node settles; with 0.25 µs the first conversion read one code low.

start and the release of rst_n are taken on the falling edge of clkb, half a cycle away from the edge that uses
them. start must therefore be stable from the falling edge of clk until 10 ns after it. Driving start from the
rising edge of clk, as a user's register does, meets this with almost half a period to spare. rst_n is asserted
asynchronously.

## Commands

```
make          # builds every view, then prints the typical figures bench by bench (about 8 min)
make test     # the test command: views, unit tests, signoff run of cdac, preamp, latch and sar_adc, signoff/pending
```

`make` builds the gm/ID and delay tables (characterization/), the Verilator library for d_cosim (build/rtl/), the
logic placed and routed by the stock OpenROAD flow and typed out with its wire capacitance (build/flow,
build/logic/) and the GDS of the array and the comparator (build/layout/cdac.gds, preamp.gds and latch.gds), then runs tracking, noise, cdac_weight and convert at tt
one after another, echoing each command and printing its figures as it ends (8.0 min with the views built, on an idle
machine, most of it the two convert runs at 12 MHz and 24 MHz, and about 2 min more for the views on a fresh clone,
the flow included).
Longer sets are targets of their own: `make power` (gate-level power at tt, in all and for each block through its own supply port, 9 min alone to 15 min on a busy machine), `make
offset` (30 mismatch samples), `make model` (the linearity bench of the model over the ten seeds at tt, about 4 min),
`make agreement` (model against transistors at tt, about 4 min), `make flow` (the logic's flow alone, 2 min), `make corners` (the converter benches at ss_cold, ss_hot and ff_hot) and `make long`
(all three). `make bridge` resizes the bridge from the extracted array and rewrites cells/cdac.py and
cells/cdac.spice. `make plot` redraws the plots of the datasheet, taking the DNL and spectrum records from a
linearity run (LINEARITY_RUN, by default seed 9 of `make model`).

The project needs ngspice 45 with XSPICE, Verilator, Yosys, Magic, netgen, KLayout, Python 3 with NumPy and gdstk
(and matplotlib for the plots), the SKY130 kit under PDK_ROOT, and `signoff`, the sign-off command of this
workplace. `make test` runs `signoff run` on signoff/cdac.toml, signoff/preamp.toml, signoff/latch.toml and
signoff/sar_adc.toml. The last line of each is its verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
listed in signoff/pending.

## Folders

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit a file, and the top level sar_adc.spice with its estimated wire loads; cdac.spice is typed out by cdac.py. In sar_adc.spice, sar_adc_core gives each block a supply port of its own, and sar_adc ties them all to vdd |
| layout/ | the scripts that draw cdac (gdstk), preamp and latch (Magic's device generator and gdstk), and the bridge sizing loop on the array's extraction |
| rtl/ | sar_logic.sv, its cosim wrapper and SPICE view, and the gate-level netlist writer |
| benches/ | ngspice decks |
| characterization/ | gm/ID and delay sweeps |
| coolsar/ | measurement code: codes, histogram DNL and INL, SNDR |
| model/ | the real-number model, its block decks and the script that turns their runs into parameters |
| flow/ | the stock OpenROAD flow of sar_logic: configuration, constraints, run and timing scripts |
| signoff/ | the configurations of the converter and of the array, preamplifier and latch alone, the copied limits file and the pending list |
| tests/ | unit tests with their inputs (tests/cases/), and the planted faults (tests/faults/) that signoff applies to a copy |
| doc/ | datasheet, design review, failure notes, records of the attempts at an unmet row (doc/attempts/), notes on the model and the logic, plots and their scripts |

![one conversion at tt](doc/conversion.png)

The plot is the second conversion of the convert bench at tt, with the array, the preamplifier and the latch as
extracted and the other blocks as schematics, drawn by doc/plot_conversion.py from the deck of the convert run at
tt in the fresh-clone run above.

![cdac as drawn](doc/cdac_layout.png)

The array as drawn by layout/cdac.py (build/layout/cdac.gds), plotted by doc/plot_layout.py. The MSB half is on the
west, the LSB half on the east, the bridge is the wider unit in the MSB boundary column, and the bit lines run south
to one met1 bar per net. The floorplan, its review and the top-plate parasitic are in doc/design_review.rst.

![comparator as drawn](doc/comparator_layout.png)

The comparator as drawn by layout/preamp.py and layout/latch.py (build/layout/preamp.gds and latch.gds), plotted on
one scale by doc/plot_comparator.py. In the preamplifier the tail-gate capacitor's two rows are on the north, then
the tail and mirror row, the input pair's quad in its own well on tail, the cascodes, the loads and the two load
capacitors. In the latch the tail sits north of the input pair's quad, with the integration capacitors west and east
of it, and the core and output latch below. The floorplan, its review and where the drawing departs from it are in
doc/design_review.rst.
