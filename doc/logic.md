# SAR logic

sar_logic (rtl/sar_logic.sv) is the converter's only logic. It runs on clkb, the copy of clk that clockgen
delays by 4 ns to 8 ns, and it is synthesised for sky130_fd_sc_hd. A conversion takes twelve cycles: two of
tracking with trk high, then ten decisions MSB first. At the twelfth edge data[9:0] is loaded and eoc is high
for one cycle. If start is high then, the next conversion starts tracking at the same edge. Otherwise the logic
waits in hold with trk low and code[9:0] at zero.

## Registers

| Register | Edge of clkb | Reset value | Content |
|---|---|---|---|
| run_n | falling | 0 | reset as released, clears the sequencer while low |
| start_q | falling | 0 | start as taken for the next rising edge |
| state | rising | hold | hold, track or convert |
| trk | rising | 0 | tracking, high for two cycles |
| track_last | rising | 0 | second cycle of tracking |
| trial[9:0] | rising | 0 | the bit on trial, one-hot |
| code[9:0] | rising | 0 | word on the bottom-plate switches |
| data[9:0] | rising | 0 | result of the last conversion |
| eoc | rising | 0 | high for one cycle when data[9:0] is new |

rst_n clears every register asynchronously. The decision is taken from cmp at each rising edge. cmp high means
that the trial level lies above the input, and the trial bit is then cleared.

## Timing constraints

The flow times the logic at 24 MHz, which also covers 12 MHz. The constraints are in flow/sar_logic.sdc and
refer to the clock pin of sar_logic (clkb). Every cell and wire carries a 5 % derate, early and late.

| Port | Edge | Input or output delay | Reason |
|---|---|---|---|
| cmp | rising | at most one period less 1 ns, at least one period less 8 ns | the latch holds its decision from 1 ns before clkb until the next rising edge of clk |
| start, rst_n | falling | at most one period less 4 ns, at least 2 ns | held for 10 ns from the falling edge of clk, which leads clkb by 4 ns to 8 ns |
| code[9:0], trk | rising | at most one period less 2 ns | the bit cycle gives the logic and the switch drivers 2 ns together |
| data[9:0], eoc | rising | at most one period less 2 ns | as code |

Each code bit is loaded with 5 fF for each unit of its dac_switch scale (80 fF on code9 and code4), trk with
20 fF and the other outputs with 10 fF. clk is driven by an inv_4 and the other inputs by an inv_1.

## Flow

flow/run.py runs the stock OpenROAD flow (platform sky130hd) on flow/config.mk in its own folder, then times the
routed database in OpenSTA. The flow repairs both corners (ss at 100 °C and 1.60 V, ff at −40 °C and 1.95 V) with
a setup and hold margin of 0.2 ns. The timing run reads the SPEF that OpenRCX extracts in the flow's last step,
at nominal RC, for both corners. No minimum or maximum RC extraction is made. route_violations is the count
that the detailed router leaves after its last iteration.

`make flow` runs it in build/flow and then types out the routed netlist (6_final.v) as a SPICE subcircuit of kit
cells with rtl/gatelevel.py, with each net's wire capacitance from the SPEF lumped into one capacitor to vss
(build/logic/sar_logic_routed.spice). The power bench simulates this netlist. Tap, fill and decap cells are left
out of it because they have no signal pins.

## Verification

| Bench | What it runs | Figure |
|---|---|---|
| logic_reset | two copies of the RTL in Icarus from power-up with rst_n asserted, start low in one and high in the other, rst_n released after three cycles; every output bit is sampled twice a cycle for 30 cycles from the first rising edge | unknown_outputs, the output bits that were ever x or z |
| logic_bench | the model (sar_adc_model) around the RTL in Icarus at 12 MHz and 24 MHz, checked each cycle against a reference sequencer and the ideal code | failures, every eoc and data word that differs, and every change of data between eoc edges |
| logic_flow | flow/run.py in a folder of the run | setup_slack_ns, hold_slack_ns (worst of both corners), route_violations |

logic_bench converts 32 inputs with start held high: the centres of codes 0, 1, 511, 512, 1022 and 1023, of
codes 31, 32, 991 and 992 beside the 32-code boundaries, 0.1 V and 0.9 V, 0 V and 1.2 V (clipped to 0 and 1023,
each followed by a code at the other end), and 16 codes from a fixed seed. It then drops start in mid-conversion
for 20 cycles, requests a single conversion, drops and raises start within one conversion, drops it for the one
cycle before eoc, and asserts rst_n in mid-conversion, on the cycle of eoc and in hold. A conversion must take exactly twelve cycles with start held high, and data must read
zero after reset. The bench needs model/sar_adc_model.sv and fails without it.

The planted fault tests/faults/eoc_one_cycle_early.patch ends each conversion on bit 1 and must fail
logic_bench.

## Results

| Figure | Limit | Result | Run |
|---|---|---|---|
| unknown_outputs | 0 | 0 | `signoff sim signoff/sar_adc.toml logic_reset --corner tt`, RTL |
| failures | 0 | 0 in 82 conversions | `signoff sim signoff/sar_adc.toml logic_bench --corner tt`, RTL around the ideal model |
| setup_slack_ns | at least 0 | 0.126 ns at ss (cmp to code1), 0.779 ns at ff | `signoff sim signoff/sar_adc.toml logic_flow --corner tt`, routed layout |
| hold_slack_ns | at least 0 | 0.303 ns at ff (trk to itself), 0.898 ns at ss | the same run |
| route_violations | 0 | 0 | the same run |
| total_uw of the power bench | 260 µW | 136.5 µW, of which the logic 30.0 µW; codes 100, 600 and 900 read right | power at tt in the whole run of .ci/run after the comparator repair, routed logic with lumped wire capacitance, extracted array, other blocks as schematics |

The routed block has 186 cells and 48 taps on a die of 4086 µm². They include 38 flip-flops, a clock tree of
five clkbuf_8 with two bufinv_16 as balancing loads, and 51 buffers from port buffering and repair. Its nets
carry 479.8 fF of wire in all. The Yosys netlist, without clock tree or wire capacitance, had given 110.7 µW in
the last whole signoff run.

The cmp path leaves little setup margin at the slow corner. Most of it is the input buffer and three gates in
front of the code registers, and the 0.5 ns of clock tree latency counts in its favour.
