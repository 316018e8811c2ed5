clockgen delays, track phase lag and supply power

vsupply vdd 0 {vdd}
vss vss 0 0

* 12 mhz clock through 50 ohm with 0.5 ns edges
vclock clock 0 pulse(0 {vdd} 20n 0.5n 0.5n 41.1667n 83.3333n)
rclock clock clk 50

* trk as the logic drives it, high for 2 of 12 cycles, just after a rising edge of clkb
vtrack track 0 pulse(0 {vdd} 526.5n 0.3n 0.3n 166.37n 1u)
rtrack track trk 100

xdut vdd vss clk trk clkb clkl trke trken trkl trkln clockgen

* the preamplifier's reset pulse on a supply of its own, so that clockgen_uw stays clockgen's
vpulse_supply vdd_pulse 0 {vdd}
xpulse vdd_pulse vss clkb trkl prst reset_pulse
cprst prst vss 5f

* loads
xcclkb clkb vss sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcclkl clkl vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xctrke trke vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xctrken trken vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xctrkl trkl vss sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xctrkln trkln vss sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17

.control
save v(vdd) v(clk) v(clkb) v(clkl) v(trke) v(trkl) v(prst) vsupply#branch
tran 0.05n 1.7u

let supply = vecmax(v(vdd))
let half = supply / 2
meas tran clkb_delay_s trig v(clk) val=half rise=6 targ v(clkb) val=half rise=6
meas tran clkl_delay_s trig v(clk) val=half rise=6 targ v(clkl) val=half rise=6
let low_edge = supply * 0.1
let high_edge = supply * 0.9
meas tran clkb_rise_s trig v(clkb) val=low_edge rise=6 targ v(clkb) val=high_edge rise=6
meas tran trkl_lag_s trig v(trke) val=half fall=1 targ v(trkl) val=half fall=1
meas tran supply_a avg vsupply#branch from=0.52u to=1.52u

meas tran prst_width_s trig v(prst) val=half rise=6 targ v(prst) val=half fall=6
meas tran trkl_fall when v(trkl)=half fall=1
meas tran prst_release when v(prst)=half fall=1 from=$&trkl_fall
let prst_width_ns = prst_width_s * 1e9
let prst_after_trkl_ns = (prst_release - trkl_fall) * 1e9
echo "prst_width_ns = $&prst_width_ns"
echo "prst_after_trkl_ns = $&prst_after_trkl_ns"

let clkb_delay_ns = clkb_delay_s * 1e9
let clkl_delay_ns = clkl_delay_s * 1e9
let clkb_rise_ns = clkb_rise_s * 1e9
let trkl_lag_ns = trkl_lag_s * 1e9
let clockgen_uw = -supply_a * supply * 1e6
echo "clkb_delay_ns = $&clkb_delay_ns"
echo "clkl_delay_ns = $&clkl_delay_ns"
echo "clkb_rise_ns = $&clkb_rise_ns"
echo "trkl_lag_ns = $&trkl_lag_ns"
echo "clockgen_uw = $&clockgen_uw"
.endc

.end
