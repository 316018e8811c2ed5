bootstrap on-resistance after a long hold

vsupply vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0

* input through the source resistance, 0.9 v down to 0.1 v at the pin once a conversion.
* the source sits 0.1 v higher to carry the test current through its 1 kohm.
vsource source 0 pwl(0 1.0
+ 6.5u 1.0 6.501u 0.9 7.5u 0.9 7.501u 0.8 8.5u 0.8 8.501u 0.7 9.5u 0.7 9.501u 0.6
+ 10.5u 0.6 10.501u 0.5 11.5u 0.5 11.501u 0.4 12.5u 0.4 12.501u 0.3 13.5u 0.3 13.501u 0.2)
rsource source vin 1k

* clockgen makes trkl and trkln from the 12 mhz clock and trk, which tracks for two
* cycles of every microsecond from 6 us on, 0.5 ns after clkb
vclock clock 0 pulse(0 {vdd} 77.833n 0.5n 0.5n 41.1667n 83.3333n)
rclock clock clk 50
vtrack track 0 pulse(0 {vdd} 6u 0.3n 0.3n 166.37n 1u)
rtrack track trk 100
xclockgen vdd vss clk trk clkb clkl trke trken trkl trkln clockgen

* dac_switch input legs on both phases, 70 ff each
xctrkl trkl vss sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77
xctrkln trkln vss sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77

xdut vdd vss vin bus trkl trkln bootstrap

* bus load: eleven input legs and 63 unit plates, about 1.45 pf
xcbus bus vss sky130_fd_pr__cap_mim_m3_1 w=26.78 l=26.78

* test current, on only while tracking
itest bus vss pulse(0 100u 6u 1n 1n 165n 1u)

.control
save v(vin) v(bus)
tran 0.5n 14.2u

* on-resistance at the end of each track window
let ron = (v(vin) - v(bus)) / 100u
meas tran ron_0v9_ohm find ron at=6.16u
meas tran ron_0v8_ohm find ron at=7.16u
meas tran ron_0v7_ohm find ron at=8.16u
meas tran ron_0v6_ohm find ron at=9.16u
meas tran ron_0v5_ohm find ron at=10.16u
meas tran ron_0v4_ohm find ron at=11.16u
meas tran ron_0v3_ohm find ron at=12.16u
meas tran ron_0v2_ohm find ron at=13.16u
meas tran ron_0v1_ohm find ron at=14.16u

let worst = ron_0v9_ohm
let best = worst
foreach name ron_0v8_ohm ron_0v7_ohm ron_0v6_ohm ron_0v5_ohm ron_0v4_ohm ron_0v3_ohm ron_0v2_ohm ron_0v1_ohm
  let value = $name
  if value > worst
    let worst = value
  end
  if value < best
    let best = value
  end
end
echo "ron_max_ohm = $&worst"
echo "ron_min_ohm = $&best"
.endc

.end
