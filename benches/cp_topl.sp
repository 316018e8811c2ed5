cp_topl: capacitance from topl to ac ground during conversion, as a share of one unit
.option reltol=1e-6

* top, the lsb bottom plates and term follow topl, so that vtopl supplies only what topl holds to vss,
* substrate and the msb bottom plates. term stays put in conversion, but its unit is the 32nd unit of
* the lsb half and belongs to 32 cu in the bridge, not to cp_l.
.include $ROOT/cells/top_switch.spice

vsupply vdd 0 {vdd}
vtopl topl 0 dc 0.9 ac 1
vtop top 0 dc 0.55 ac 1
vbot9 bot9 0 dc 0.1
vbot8 bot8 0 dc 0.1
vbot7 bot7 0 dc 0.1
vbot6 bot6 0 dc 0.1
vbot5 bot5 0 dc 0.1
vbot4 bot4 0 dc 0.1 ac 1
vbot3 bot3 0 dc 0.1 ac 1
vbot2 bot2 0 dc 0.1 ac 1
vbot1 bot1 0 dc 0.1 ac 1
vbot0 bot0 0 dc 0.1 ac 1
vterm term 0 dc 0.1 ac 1
xarray top topl bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 term 0 cdac

* top_switch in the conversion state, trke low and trken high
vcm vcm 0 0.55
vrefp vrefp 0 0.9
xswitch vdd 0 top topl vcm vrefp 0 vdd top_switch

* its topl leg alone
vleg leg 0 dc 0.9 ac 1
vleg_top leg_top 0 dc 0.55 ac 1
xleg vdd 0 leg_top leg vcm vrefp 0 vdd top_switch

* one unit of the kit at this corner
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

.control
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let cp = -imag(i(vtopl)) / w
let leg = -imag(i(vleg)) / w
let cu = -imag(i(vunit)) / w
let cp_ff = cp * 1e15
let leg_ff = leg * 1e15
let unit_ff = cu * 1e15
let pct = 100 * cp / cu
echo "cp_l_ff = $&cp_ff"
echo "topl_leg_ff = $&leg_ff"
echo "unit_ff = $&unit_ff"
echo "cp_l_pct = $&pct"
.endc
.end
