latch delay from clk for a 0.1 LSB input of either sign
.include $ROOT/cells/preamp_wells.spice
.include $ROOT/cells/latch_wells.spice

* clock fixture, from its schematics where no configuration lists it
.include $ROOT/cells/clockgen.spice
.include $ROOT/cells/reset_pulse.spice

vsupply vdd 0 {vdd}
vsense vdd vddl 0
vcmsrc vcmsrc 0 0.55
rcm vcmsrc inn 100
ibias ibias 0 5u

* input steps between +70 uV and -70 uV at each falling clk edge
vtopsrc topsrc 0 pwl(0 0.55007 61.67n 0.55007 62.17n 0.54993 145n 0.54993 145.5n 0.55007 228.3n 0.55007 228.8n 0.54993)
rtop topsrc inp 100

* 12 MHz clock, clkl, clkb and prst from clockgen
vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 41.17n 83.33n)
rclk clksrc clk 50
xclock vdd 0 clk 0 clkb clkl trke trken trkl trkln clockgen

xpulse vdd 0 clkb trkl prst reset_pulse
xpre vdd 0 inp inn outp outn ibias prst preamp_wells
xlat vddl 0 outp outn clkl cmp cmpn latch_wells

* one logic input on each output
xldpn cmpl cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xldpp cmpl cmp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldnn cmpnl cmpn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xldnp cmpnl cmpn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save v(vdd) v(clk) v(clkb) v(cmp) i(vsense)
tran 0.01n 270n
let preamp_wells = @d.xpre.dtail[cd] * 1e15
echo "preamp_wells_ff = $&preamp_wells"
let latch_wells = @d.xlat.dtail[cd] * 1e15
echo "latch_wells_ff = $&latch_wells"
let supply = v(vdd)[0]
let half = supply / 2
meas tran clk_edge_first when v(clk)=half rise=2
meas tran cmp_fall when v(cmp)=half fall=1 from=100n
meas tran clk_edge_second when v(clk)=half rise=3
meas tran cmp_rise when v(cmp)=half rise=1 from=180n
meas tran latch_charge integ i(vsense) from=103.33n to=186.67n
let delay_fall = (cmp_fall - clk_edge_first) * 1e9
let delay_rise = (cmp_rise - clk_edge_second) * 1e9
let clk_to_cmp_ns = delay_fall
if delay_rise > delay_fall
  let clk_to_cmp_ns = delay_rise
end
let latch_uw = latch_charge / 83.33n * supply * 1e6
echo "delay_fall_ns = $&delay_fall"
echo "delay_rise_ns = $&delay_rise"
echo "clk_to_cmp_ns = $&clk_to_cmp_ns"
echo "latch_uw = $&latch_uw"

* margin: clkb rises at the logic's flops, less cmp settled to 10 % or 90 % of the supply
meas tran clkb_first when v(clkb)=half rise=2
meas tran clkb_second when v(clkb)=half rise=3
let low = supply * 0.1
let high = supply * 0.9
meas tran cmp_low when v(cmp)=low fall=1 from=100n
meas tran cmp_high when v(cmp)=high rise=1 from=180n
let margin_fall = (clkb_first - cmp_low) * 1e9
let margin_rise = (clkb_second - cmp_high) * 1e9
let latch_margin_ns = margin_fall
if margin_rise < margin_fall
  let latch_margin_ns = margin_rise
end
echo "latch_margin_ns = $&latch_margin_ns"
.endc
.end
