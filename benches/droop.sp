droop: leakage of top and topl over one conversion at vin = 0.9 V
.include $ROOT/cells/array_wires.spice
* gear, because trapezoidal ringing on the reference nodes would bias the averages
.option method=gear

* supply and references
vsupply vdd 0 {vdd}
vrefp_source refp_in 0 0.9
rrefp refp_in vrefp 100
vrefn_source refn_in 0 0.1
rrefn refn_in vrefn 100
vcm_source cm_in 0 0.55
rcm cm_in vcm 100

* input through source and bootstrap resistance
vin_source in 0 0.9
rin in bus 1.3k

* track phases, trkl 2 ns after trke
vtrke_source trke_in 0 pwl(0 {vdd} 40n {vdd} 40.2n 0)
rtrke trke_in trke 50
vtrken_source trken_in 0 pwl(0 0 40.05n 0 40.25n {vdd})
rtrken trken_in trken 50
vtrkl_source trkl_in 0 pwl(0 {vdd} 42n {vdd} 42.2n 0)
rtrkl trkl_in trkl 50

* conversion of a full-scale input, every trial kept, one bit every 83.33 ns
* at 875 ns the code returns to 512, where top and topl are compared with their start,
* then bot5 and bot4 are stepped to measure how top and topl couple
vset9_source set9_in 0 pwl(0 0 42n 0 42.1n {vdd})
rset9 set9_in set9 50
vset8_source set8_in 0 pwl(0 0 125.3n 0 125.4n {vdd} 875n {vdd} 875.1n 0)
rset8 set8_in set8 50
vset7_source set7_in 0 pwl(0 0 208.7n 0 208.8n {vdd} 875n {vdd} 875.1n 0)
rset7 set7_in set7 50
vset6_source set6_in 0 pwl(0 0 292n 0 292.1n {vdd} 875n {vdd} 875.1n 0)
rset6 set6_in set6 50
vset5_source set5_in 0 pwl(0 0 375.3n 0 375.4n {vdd} 875n {vdd} 875.1n 0 910n 0 910.1n {vdd})
rset5 set5_in set5 50
vset4_source set4_in 0 pwl(0 0 458.7n 0 458.8n {vdd} 875n {vdd} 875.1n 0 940n 0 940.1n {vdd})
rset4 set4_in set4 50
vset3_source set3_in 0 pwl(0 0 542n 0 542.1n {vdd} 875n {vdd} 875.1n 0)
rset3 set3_in set3 50
vset2_source set2_in 0 pwl(0 0 625.3n 0 625.4n {vdd} 875n {vdd} 875.1n 0)
rset2 set2_in set2 50
vset1_source set1_in 0 pwl(0 0 708.7n 0 708.8n {vdd} 875n {vdd} 875.1n 0)
rset1 set1_in set1 50
vset0_source set0_in 0 pwl(0 0 792n 0 792.1n {vdd} 875n {vdd} 875.1n 0)
rset0 set0_in set0 50

* switches
xswitch9 vdd 0 bus bot9 vrefp vrefn trkl set9 dac_switch scale=16
xswitch8 vdd 0 bus bot8 vrefp vrefn trkl set8 dac_switch scale=8
xswitch7 vdd 0 bus bot7 vrefp vrefn trkl set7 dac_switch scale=4
xswitch6 vdd 0 bus bot6 vrefp vrefn trkl set6 dac_switch scale=2
xswitch5 vdd 0 bus bot5 vrefp vrefn trkl set5 dac_switch scale=1
xswitch4 vdd 0 bus bot4 vrefp vrefn trkl set4 dac_switch scale=16
xswitch3 vdd 0 bus bot3 vrefp vrefn trkl set3 dac_switch scale=8
xswitch2 vdd 0 bus bot2 vrefp vrefn trkl set2 dac_switch scale=4
xswitch1 vdd 0 bus bot1 vrefp vrefn trkl set1 dac_switch scale=2
xswitch0 vdd 0 bus bot0 vrefp vrefn trkl set0 dac_switch scale=1
xswitch_term vdd 0 bus term vrefp vrefn trkl 0 dac_switch scale=1

* array
xarray top topl bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 term 0 cdac
xtop vdd 0 top topl vcm vrefp trke trken top_switch
xwires top topl bus 0 array_wires wire=1

* preamp input device as the load on top
vtail tail 0 1.2
vdiode diode 0 0.45
xpreamp_input diode top tail vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.save v(top) v(topl)
.tran 0.1n 965n

.control
run

* charge lost at code 512 over the conversion
meas tran top_start avg v(top) from=70n to=80n
meas tran topl_start avg v(topl) from=70n to=80n
meas tran top_end avg v(top) from=895n to=905n
meas tran topl_end avg v(topl) from=895n to=905n
meas tran top_bit5 avg v(top) from=925n to=935n
meas tran topl_bit5 avg v(topl) from=925n to=935n
meas tran top_bit4 avg v(top) from=955n to=965n
meas tran topl_bit4 avg v(topl) from=955n to=965n
let top_change = top_end - top_start
let topl_change = topl_end - topl_start

* coupling: charge put on top moves topl by to_topl, charge put on topl moves top by to_top
let lsb_top = (top_bit5 - top_end) / 32
let to_topl = (topl_bit5 - topl_end) / (top_bit5 - top_end)
let to_top = (top_bit4 - top_bit5) / (topl_bit4 - topl_bit5)

* split the two changes into the part from each node's own leakage
let own_top = (top_change - to_top * topl_change) / (1 - to_top * to_topl)
let own_topl = (topl_change - to_topl * top_change) / (1 - to_top * to_topl)
let droop_top = abs(own_top / lsb_top)
let droop_topl = abs(to_top * own_topl / lsb_top)
let droop_total = abs(top_change / lsb_top)
let top_start_mv = top_start * 1e3
let topl_start_mv = topl_start * 1e3
echo "top_at_code_512_mv = $&top_start_mv"
echo "topl_at_code_512_mv = $&topl_start_mv"
echo "droop_top_lsb = $&droop_top"
echo "droop_topl_lsb = $&droop_topl"
echo "droop_total_lsb = $&droop_total"
.endc
.end
