bootstrap terminal voltages over track and hold

vsupply vdd 0 pwl(0 0 1u {vdd})

* 0.9 v for the first track window, 1.2 v for the second
vsource source 0 pwl(0 0.9 2.5u 0.9 2.51u 1.2)
rsource source vin 1k

* trkl and trkln from clockgen, trk high for two cycles from 2 us on
vclock clock 0 pulse(0 {vdd} 77.833n 0.5n 0.5n 41.1667n 83.3333n)
rclock clock clk 50
vtrack track 0 pulse(0 {vdd} 2u 0.3n 0.3n 166.37n 1u)
rtrack track trk 100
xclockgen vdd 0 clk trk clkb clkl trke trken trkl trkln clockgen

* 70 ff on each phase. sar_adc has only about 10 ff of wire on trkln, and with that and its bus
* the 1.2 v window fails the 1.95 v rule on mn7
xctrkl trkl 0 sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77
xctrkln trkln 0 sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77

xdut vdd 0 vin bus trkl trkln bootstrap
xcbus bus 0 sky130_fd_pr__cap_mim_m3_1 w=26.78 l=26.78

.control
save v(bus) v(trkl) v(trkln) v(vdd) v(vin) v(xdut.boost) v(xdut.gate) v(xdut.low) v(xdut.mid) v(xdut.pgate) v(xdut.hold) v(xdut.holdn)
* limit the step to 10 ps, because 0.1 ns steps made the integrator ring by 0.1 v on pgate
tran 0.01n 3.3u 0 0.01n

* largest terminal voltages of each device
define peak(a, b) vecmax(abs(a - b))
let msw_vgs_max_v = peak(v(xdut.gate), v(vin))
let msw_vgd_max_v = peak(v(xdut.gate), v(bus))
let msw_vds_max_v = peak(v(bus), v(vin))

let mp4_vgs_max_v = peak(v(xdut.gate), v(xdut.boost))
let mp4_vgd_max_v = peak(v(xdut.gate), v(vdd))
let mp4_vds_max_v = peak(v(vdd), v(xdut.boost))

let mn3_vgs_max_v = peak(v(xdut.hold), 0)
let mn3_vgd_max_v = peak(v(xdut.hold), v(xdut.low))
let mn3_vds_max_v = peak(v(xdut.low), 0)

let mn1_vgs_max_v = peak(v(xdut.gate), v(vin))
let mn1_vgd_max_v = peak(v(xdut.gate), v(xdut.low))
let mn1_vds_max_v = peak(v(xdut.low), v(vin))

let mp2_vgs_max_v = peak(v(xdut.pgate), v(xdut.boost))
let mp2_vgd_max_v = peak(v(xdut.pgate), v(xdut.gate))
let mp2_vds_max_v = peak(v(xdut.gate), v(xdut.boost))

let mn6_vgs_max_v = peak(v(xdut.gate), v(xdut.low))
let mn6_vgd_max_v = peak(v(xdut.gate), v(xdut.pgate))
let mn6_vds_max_v = peak(v(xdut.pgate), v(xdut.low))

let mp6_vgs_max_v = peak(v(trkl), v(vdd))
let mp6_vgd_max_v = peak(v(trkl), v(xdut.pgate))
let mp6_vds_max_v = peak(v(xdut.pgate), v(vdd))

let mn6s_vgs_max_v = peak(v(trkl), v(xdut.low))
let mn6s_vgd_max_v = peak(v(trkl), v(xdut.pgate))
let mn6s_vds_max_v = peak(v(xdut.pgate), v(xdut.low))

let mn7_vgs_max_v = peak(v(vdd), v(xdut.mid))
let mn7_vgd_max_v = peak(v(vdd), v(xdut.gate))
let mn7_vds_max_v = peak(v(xdut.gate), v(xdut.mid))

let mn5_vgs_max_v = peak(v(trkln), 0)
let mn5_vgd_max_v = peak(v(trkln), v(xdut.mid))
let mn5_vds_max_v = peak(v(xdut.mid), 0)

let mi1_vgs_max_v = peak(v(trkln), 0)
let mi1_vgd_max_v = peak(v(trkln), v(xdut.holdn))
let mi1_vds_max_v = peak(v(xdut.holdn), 0)

let mi2_vgs_max_v = peak(v(trkln), v(vdd))
let mi2_vgd_max_v = peak(v(trkln), v(xdut.holdn))
let mi2_vds_max_v = peak(v(xdut.holdn), v(vdd))

let mi3_vgs_max_v = peak(v(xdut.holdn), 0)
let mi3_vgd_max_v = peak(v(xdut.holdn), v(xdut.hold))
let mi3_vds_max_v = peak(v(xdut.hold), 0)

let mi4_vgs_max_v = peak(v(xdut.holdn), v(vdd))
let mi4_vgd_max_v = peak(v(xdut.holdn), v(xdut.hold))
let mi4_vds_max_v = peak(v(xdut.hold), v(vdd))

let mi5_vgs_max_v = peak(v(xdut.holdn), 0)

let worst = 0
foreach figure msw_vgs_max_v msw_vgd_max_v msw_vds_max_v
+ mp4_vgs_max_v mp4_vgd_max_v mp4_vds_max_v
+ mn3_vgs_max_v mn3_vgd_max_v mn3_vds_max_v
+ mn1_vgs_max_v mn1_vgd_max_v mn1_vds_max_v
+ mp2_vgs_max_v mp2_vgd_max_v mp2_vds_max_v
+ mn6_vgs_max_v mn6_vgd_max_v mn6_vds_max_v
+ mp6_vgs_max_v mp6_vgd_max_v mp6_vds_max_v
+ mn6s_vgs_max_v mn6s_vgd_max_v mn6s_vds_max_v
+ mn7_vgs_max_v mn7_vgd_max_v mn7_vds_max_v
+ mn5_vgs_max_v mn5_vgd_max_v mn5_vds_max_v
+ mi1_vgs_max_v mi1_vgd_max_v mi1_vds_max_v
+ mi2_vgs_max_v mi2_vgd_max_v mi2_vds_max_v
+ mi3_vgs_max_v mi3_vgd_max_v mi3_vds_max_v
+ mi4_vgs_max_v mi4_vgd_max_v mi4_vds_max_v
+ mi5_vgs_max_v
  let value = $figure
  echo "$figure = $&value"
  if value > worst
    let worst = value
  end
end
echo "stress_max_v = $&worst"
.endc

.end
