# Real-number model

The real-number model stands for the analog blocks of the converter around the unchanged SAR logic
(rtl/sar_logic.sv) and runs in Icarus (`iverilog -g2012`). It gives the DNL, INL and SNDR rows, whose
records are too long for the transistors, and the agreement row holds it to the whole converter as
transistors. Every parameter comes from block runs of the transistors at the corner and mismatch sample of
the run, through the header and cell netlist that signoff hands a command bench, so the array is always
Magic's extraction of the drawn cdac.

## Ports and options

| Port | Direction | Description |
|---|---|---|
| clk | in | bench clock, 12 MHz (24 MHz for 2 MS/s) |
| rst_n | in | active-low reset into hold |
| start | in | conversion request, as for the converter |
| vin | in, real | input in volts |
| data[9:0] | out | result, valid from the edge that raises eoc |
| eoc | out | high for one clock cycle when data is new |

| Plusarg | Default | Effect |
|---|---|---|
| +params=FILE | none | parameters from block runs, one `name = value` a line; an unknown name or a garbled line stops the run |
| +noise=0\|1 | 0 | kT/C and comparator noise |
| +seed=N | 1 | seed of the model's own noise draws |

Without +params the array is ideal (equal 22.4 fF units, the bridge at 32/31 of a unit, no parasitics) and
there is no offset, so that code = clamp(floor((vin − 0.1 V) / 0.78125 mV), 0, 1023) and an input at a
code centre converts to exactly that code.

## Operation

clkb is clk delayed by 5 ns, inside the 4 ns to 8 ns of clockgen, and sar_logic runs on it. The latch
decides on every rising edge of clk while trk is low, and holds its decision in cmp for sar_logic to read on
the next rising edge of clkb. It stays in reset while trk is high, as clockgen holds clkl low while trkl is
high.

The sample is taken when trk falls. The model reads vin, its slope over the last nanosecond, and, with
noise on, draws the sampled noise:

    v_s  = vin + s b(x) + s² c(x),    x = (vin − 0.5 V) / 0.4 V
    kick = sampled_offset + n1 σ_ktc + n2 σ_ktc,    σ_ktc = sqrt(k T / C_s),    C_s = C_top − C_top,topl² / C_topl

where s is the slope, b and c are the cubic tracking polynomials (lag_0 to lag_3 and lag2_0 to lag2_3), and
n1 and n2 are standard normal draws for the sample and for the switches in conversion. C_s is the
capacitance of top while topl floats, as in the noise bench. An input that only steps, as in the agreement
bench, has no slope at the sampling edge and no tracking error.

In conversion top and topl float. Each line i (bot0 to bot9, and term) that moves by Δv_i moves top by
w_i Δv_i, with

    w_i = (C_topl C_top,i + C_top,topl C_topl,i) / (C_top C_topl − C_top,topl²)

where C_top and C_topl are every capacitance on each node, bridge and parasitics included, C_top,topl is
the bridge with the stray coupling between the nodes, and C_top,i and C_topl,i are the capacitances from each
node to line i. The reset level of topl cancels out. For a trial code

    top = vcm + kick + Σ w_i (v_i − v_s)

with v_i at vrefp for a set bit and at vrefn for a clear bit and for term. cmp is high, and the trial bit
is cleared, when top − vcm + n3 σ_cmp > comparator_offset, where n3 is drawn at each decision with noise on.

The capacitances are small-signal values at the sampling levels (top at 0.55 V, topl at 0.9 V). Charge on a
nonlinear capacitance of top does not move a decision, because every decision that matters is taken with top
within a few LSB of vcm, where it was sampled. The cdac_weight bench steps each bit by 0.8 V and moves top by
up to 0.36 V, so its msb_half_lsb_wire_nom (992.62 at tt, 992.70 at ff_hot) is 0.11 LSB to 0.12 LSB above
the model's msb_half_lsb (992.50 and 992.59).

## Parameters

| Name | Unit | Ideal | Block run | Meaning |
|---|---|---|---|---|
| c_top_total, c_topl_total | F | 31 and 32 units plus the bridge | array | all capacitance on top and on topl |
| c_top_topl | F | 32/31 unit | array | bridge and stray coupling |
| c_top_LINE, c_topl_LINE | F | binary units | array | from top and topl to bot0 … bot9 and term |
| sampled_offset | V at top | 0 | sampling | top − vcm left by top_switch, input at 0.1 V |
| comparator_offset | V at top | 0 | comparator | trip point of preamplifier and latch |
| comparator_noise | V rms at top | 0 | noise | preamplifier and latch input pair, one decision |
| temperature | °C | 27 | the corner | for the kT/C terms |
| lag_0 … lag_3 | s | 0 | sampling | tracking error per unit slope, cubic in x |
| lag2_0 … lag2_3 | s²/V | 0 | sampling | tracking error per squared slope, cubic in x |
| clkb_delay | ns | 5 | none | delay of clkb after clk |

## Block runs

model/parameters.py writes each deck of model/blocks with the corner's header and cells after its title
line and runs it with ngspice on one thread in its own folder. A fault in the log, a missing figure or a
trip point at the end of the comparator's search stops the bench. Each deck draws the mismatch of its own
instances, so the array, the comparator and the sampling network of one sample are independent draws of the
kit's statistics.

| Deck | Blocks | Run | CPU at tt |
|---|---|---|---|
| array | cdac, top_switch (open), preamp and latch on top, array_wires | AC at 1 MHz with top at 0.55 V and topl at 0.9 V held by sources, each node driven in turn | 0.4 s |
| comparator | preamp, latch, clockgen, reset_pulse, cdac and array_wires on inp | 14 halvings of ±20 mV, each a fresh run of two decisions at 12 MHz with clkl and prst from clockgen and reset_pulse, a 0.1 ns step and trtol at 1; inp floats on the array through 1 GOhm | 17 s of wall time at ff_hot |
| noise | preamp, latch input pair replica | .noise from 1 kHz to 10 GHz on the noise bench's own fixture (benches/comparator_noise.spice), referred to top | 0.5 s |
| sampling | bootstrap, eleven dac_switch groups, cdac, top_switch, clockgen, preamp, latch, array_wires | one sample at 0.1 V on a 0.5 ns step; then tracking without end while a −0.5 dBFS sine of 511/1024 MHz runs for a period through 1 kOhm, on a 2 ns step | 11 s |

The comparator's inp floats on the array as top does. On a stiff source the latch's kick back through the
preamplifier cannot move inp, and the trip point came out 0.12 mV lower than in the converter at ff_hot
(Design failures, section Model).

The sampled offset is taken at 0.1 V only, with vrefn at the input level so that every plate returns to
where it was sampled. In a scratch copy of the deck at ff_hot it rose from 100.7 µV at 0.1 V to 111.3 µV at
0.9 V (0.015 LSB).

The tracking error of the sine is read from the plates and top at each instant,
Σ (w_i/W)(v_i − vin) − (top − vcm)/W with W = Σ w_i, against the source before the 1 kOhm, and fitted over one
period. Once a delay and a gain are taken out, it is 0.11 LSB rms at tt and ff_hot and 0.13 LSB rms at
ss_cold, so the input legs of dac_switch do distort a sine near Nyquist and the model keeps the term.

## Benches

Both are command benches of signoff/sar_adc.toml that list the seven cells, and each makes its own block runs.

linearity runs a ramp from 0.1 V − 16 LSB to 0.9 V + 16 LSB in 17952 conversions (17 a code) with noise
off, and takes DNL and INL from its histogram with coolsar.measure, the two end codes left out. It then runs
a 1024-point sine of 511 cycles at −0.5 dBFS (0.3776 V around 0.5 V) with noise on and the model's seed set
to one more than the mismatch sample, and takes SNDR from its spectrum. The run fails if the ramp misses
either end code or the sine clips. It leaves ramp_codes.txt and sine_codes.txt, one `code_N = C` line a
conversion, and parameters.txt in its run folder.

agreement runs the convert deck (the whole converter with the cosim logic at 12 MHz) beside its block runs,
converts the same eight code centres (1, 31, 32, 511, 512, 767, 992, 1022) on the model with noise off, and
prints both sets of codes and the largest difference.

| Figure | Bench | Meaning |
|---|---|---|
| dnl_lsb, inl_lsb | linearity | largest magnitude over the inner codes |
| sndr_db | linearity | SNDR of the sine |
| max_diff_lsb | agreement | largest code difference, model against transistors |
| msb_half_lsb, lsb_half_error_lsb | both | array weights in LSB of bit 5, as cdac_weight states them |
| attenuation | both | Σ w_i, from the input to top |
| comparator_offset_mv, sampled_offset_lsb | both | the two offsets |
| model_noise_lsb | both | sqrt(2 σ_ktc² + σ_cmp²) referred to the input, the noise bench's sum |
| tracking_delay_ns, tracking_distortion_lsb, tracking_fit_residual_lsb | both | the tracking fit |
| transistor_code_K, model_code_K | agreement | the codes of each input |

`make model` runs linearity at tt over the row's ten samples, and `make agreement` runs agreement at tt.

## Results

linearity and agreement come from the whole run in .ci/run after the comparator repair (`signoff run
signoff/sar_adc.toml`), the rows' ten samples (seeds 1 to 10) at each locked corner for linearity. Every figure is the model's, on parameters from
the extracted array and the schematics of the other blocks; the transistor codes of agreement come from the
whole converter with the extracted array.

| Corner | dnl_lsb (least to worst) | inl_lsb (worst) | sndr_db (least to most) | max_diff_lsb |
|---|---|---|---|---|
| tt | 0.235 to 0.412 | 0.307 | 58.36 to 59.06 | 0 |
| ss_cold | 0.235 to 0.412 | 0.283 | 58.72 to 59.38 | 0 |
| ss_hot | 0.235 to 0.412 | 0.311 | 57.90 to 58.43 | 0 |
| ff_hot | 0.294 to 0.471 | 0.323 | 57.68 to 58.42 | 0 |

DNL, INL and SNDR meet their limits at every corner and sample. Code 511, which the array drawn before the bit 9
trim left 0.72 LSB (tt) to 0.83 LSB (ff_hot) narrow, is 1.02 LSB wide at tt and 1.04 LSB at ff_hot before
mismatch (Design failures, section Model). The transistors and the model read every input of agreement alike at
every corner (the whole sign-off run of .ci/run), and convert at ff_hot reads the centres of 511 and 512 right.

A linearity sample takes about 20 CPU-s and 16 s to 22 s of wall time on two cores (the sampling deck beside
the others), so the 40 runs of the rows took 12.2 min on one job. An agreement run takes 3.4 min to 3.8 min,
nearly all of it the convert deck. The benches' `minutes` are 5 and 30.

## Planted fault

tests/faults/bridge_without_coupling.patch sizes the bridge in layout/bridge.py from Cp_L without taking
off C(top, topl), and carries the width that such a pass writes into cells/cdac.py (3.90 µm in place of
3.80 µm). The drawn bridge is about 0.6 fF too large and the LSB half too heavy, so dnl_lsb reaches 1.0 in
2 of the 10 samples of `signoff sim signoff/sar_adc.toml linearity --corner tt` on a patched copy and exceeds
0.9 in 4 (model, extracted array, the drawing with the bit 9 trim). The [[fault]] entry
bridge_without_coupling expects spec:dnl to fail.
