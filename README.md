# coolsar

coolsar is a 10-bit, 1 MS/s single-ended charge-redistribution SAR ADC in SKY130 for the column readout of an X-ray
imager. It converts 0.1 V to 0.9 V (one LSB is 781.25 µV) from a 1.8 V supply. A bootstrapped NMOS switch samples the
input on the bottom plates of a split MIM array, whose bridge capacitor is sized from the top-plate parasitic and the
top-to-topl coupling. A PMOS-input preamplifier with diode loads and explicit load capacitors sets the noise, and a
StrongARM latch with an SR output latch makes each decision. The SAR logic is SystemVerilog, run inside ngspice through
d_cosim and Verilator, and synthesised to sky130_fd_sc_hd for the power bench.

This is the first cut: every block is a transistor-level schematic with estimated wire loads. The array is not drawn
yet, and the real-number model, the logic's own benches and its flow are not built. signoff/pending lists what is open.

## Block diagram

```
 vin --1k-- bootstrap --bus--> dac_switch x11 --bot9..bot0, term--> cdac --top--> preamp --> latch --cmp--> sar_logic --> data[9:0], eoc
               ^ trkl              ^ trkl  ^ vrefp, vrefn            | topl        ^ vcm      ^ clkl       |  |
               |                   |       |                         v             |          |            |  | code[9:0], trk
 clk --> clockgen (clkb = clk + 4..8 ns, clkl, trke, trkl) ----------- top_switch <- vcm, vrefp, trke ------+  |
               ^                                                                                              |
               +------------------------------------------- trk <-----------------------------------------------+
```

## Results

All figures below come from one `signoff run signoff/sar_adc.toml` on the schematic with estimated wire loads
(kind models); nothing is extracted yet and no figure comes from a model.

| Row of the specification | Limit | Result | Bench and corner |
|---|---|---|---|
| Eight DC inputs at typical (function_typical) | 1.5 LSB | 1 LSB | convert, tt |
| Eight DC inputs at every corner (dc_accuracy) | 1.5 LSB | 1 LSB (0 at ss_cold and ss_hot) | convert, tt and ff_hot |
| Eight DC inputs at 2 MS/s, stretch | 1.5 LSB | 1 LSB | convert at 24 MHz, tt |
| LSB-half weight error (lsb_weight) | 0.25 LSB | 0.072 LSB | cdac_weight, ss_hot, worst of wire loads at 0.8, 1.0 and 1.2 times |
| Tracking error, full-scale step through 1 kOhm | 0.25 LSB | 0.0058 LSB | tracking, tt |
| Input-referred noise, estimate from .noise plus kT/C | 0.5 LSB rms | 0.283 LSB rms | noise, ff_hot |
| Noise, stretch | 0.3 LSB rms | 0.283 LSB rms | noise, ff_hot |
| Power at 1 MS/s with reference charge and logic | 260 µW | 110.6 µW | power, tt (logic as kit cells from the Yosys netlist) |
| Comparator offset sigma, reported | none | 1.86 mV | offset, tt, 30 mismatch samples |
| DNL, INL, SNDR, model agreement | 0.9 LSB, 2 LSB, 54 dB, 1 LSB | not measured | the model is not built yet |
| Logic bench, reset test, slack and routing | 0 | not measured | the logic's benches and flow are not built yet |

The codes of the convert bench sit up to one LSB below the ideal at tt and ff_hot: the inputs are at code centres,
and the converter's systematic offset is close to half an LSB (the sampled offset alone is 0.06 LSB to 0.17 LSB,
tracking bench); the rest of it has not been traced to a block yet.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 V to 1.89 V, one rail for analog and logic |
| vin | analog in | 0.1 V to 0.9 V from a source of up to 1 kOhm; absolute maximum 0 V to 1.2 V |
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
eoc. With start held high it runs at exactly one conversion every twelve clock cycles.

start and the release of rst_n are taken on the falling edge of clkb, half a cycle away from the edge that uses
them. start must therefore be stable from the falling edge of clk until 10 ns after it. Driving start from the
rising edge of clk, as a user's register does, meets this with almost half a period to spare. rst_n is asserted
asynchronously.

## Commands

```
make          # builds every view and prints the figures at typical
make test     # the test command: builds from source, unit tests, signoff run, prints signoff/pending
```

`make` builds the gm/ID and delay tables (characterization/), the Verilator library for d_cosim (build/rtl/) and
the Yosys netlist of the logic in kit cells (build/logic/), then runs the converter's benches at tt. `make plot`
redraws doc/conversion.png from the convert run at tt.

The project needs ngspice 45 with XSPICE, Verilator, Yosys, Python 3 with NumPy (and matplotlib for the plot),
the SKY130 kit under PDK_ROOT, and `signoff`, the sign-off command of this workplace. `make test` runs
`signoff run signoff/sar_adc.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is listed in signoff/pending.

## Folders

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit a file, and the top level sar_adc.spice with its estimated wire loads |
| rtl/ | sar_logic.sv, its cosim wrapper and SPICE view, and the gate-level netlist writer |
| benches/ | ngspice decks |
| characterization/ | gm/ID and delay sweeps |
| coolsar/ | measurement code: codes, histogram DNL and INL, SNDR |
| signoff/ | the configuration, the copied limits file and the pending list |
| tests/ | unit tests |
| doc/ | design review, failure notes and plots |

![one conversion at tt](doc/conversion.png)

The plot is the second conversion of the convert bench at tt on the schematic, drawn by doc/plot_conversion.py.
