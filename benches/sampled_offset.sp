sampled_offset: top-plate charge left by top_switch when tracking ends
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
vin_source in 0 {vin_level}
rin in bus 1.3k

* track phases, trkl 2 ns after trke
vtrke_source trke_in 0 pwl(0 {vdd} 40n {vdd} 40.2n 0)
rtrke trke_in trke 50
vtrken_source trken_in 0 pwl(0 0 40.05n 0 40.25n {vdd})
rtrken trken_in trken 50
vtrkl_source trkl_in 0 pwl(0 {vdd} 42n {vdd} 42.2n 0)
rtrkl trkl_in trkl 50

* code applied as trkl falls, then the msb flipped at 60 ns to size the lsb at top
.param vin_level=0.5 msb_on=1 rest_on=0
vset9_source set9_in 0 pwl(0 0 42n 0 42.1n {vdd*msb_on} 60n {vdd*msb_on} 60.1n {vdd*(1-msb_on)})
rset9 set9_in set9 50
vrest_source rest_in 0 pwl(0 0 42n 0 42.1n {vdd*rest_on})
rrest rest_in rest 50

* switches
xswitch9 vdd 0 bus bot9 vrefp vrefn trkl set9 dac_switch scale=16
xswitch8 vdd 0 bus bot8 vrefp vrefn trkl rest dac_switch scale=8
xswitch7 vdd 0 bus bot7 vrefp vrefn trkl rest dac_switch scale=4
xswitch6 vdd 0 bus bot6 vrefp vrefn trkl rest dac_switch scale=2
xswitch5 vdd 0 bus bot5 vrefp vrefn trkl rest dac_switch scale=1
xswitch4 vdd 0 bus bot4 vrefp vrefn trkl rest dac_switch scale=16
xswitch3 vdd 0 bus bot3 vrefp vrefn trkl rest dac_switch scale=8
xswitch2 vdd 0 bus bot2 vrefp vrefn trkl rest dac_switch scale=4
xswitch1 vdd 0 bus bot1 vrefp vrefn trkl rest dac_switch scale=2
xswitch0 vdd 0 bus bot0 vrefp vrefn trkl rest dac_switch scale=1
xswitch_term vdd 0 bus term vrefp vrefn trkl 0 dac_switch scale=1

* array
xarray top topl bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 term 0 cdac
xtop vdd 0 top topl vcm vrefp trke trken top_switch
xwires top topl bus 0 array_wires wire=1

* preamp input device as the load on top
vtail tail 0 1.2
vdiode diode 0 0.45
xpreamp_input diode top tail vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.save v(top) v(vcm)
.tran 20p 85n

.control
set worst = 0
set lowest = 1e3
set highest = -1e3

* vin 0.1 at code 0, 0.5 at code 512, 0.9 at code 1023 (one lsb below it)
foreach case 1 2 3
  if $case = 1
    alterparam vin_level=0.1
    alterparam msb_on=0
    alterparam rest_on=0
    set name = low
    set code_error = 0
  end
  if $case = 2
    alterparam vin_level=0.5
    alterparam msb_on=1
    alterparam rest_on=0
    set name = mid
    set code_error = 0
  end
  if $case = 3
    alterparam vin_level=0.9
    alterparam msb_on=1
    alterparam rest_on=1
    set name = high
    set code_error = -1
  end
  reset
  run

  * top against vcm at the trial code, in lsb at top
  * top is read at the code nearest vin and not just after trke, because the plates still
  * carry the kick of the top switch then. the charge on top is the same in both.
  meas tran top_trial avg v(top) from=55n to=60n
  meas tran cm_trial avg v(vcm) from=55n to=60n
  meas tran top_flipped avg v(top) from=80n to=85n
  let lsb_top = abs(top_trial - top_flipped) / 512
  let offset = (top_trial - cm_trial) / lsb_top - $code_error
  let magnitude = abs(offset)
  echo "offset_lsb_vin_$name = $&offset"
  if magnitude > $worst
    set worst = "$&magnitude"
  end
  if offset < $lowest
    set lowest = "$&offset"
  end
  if offset > $highest
    set highest = "$&offset"
  end
end
let spread = $highest - $lowest
echo "sampled_offset_lsb = $worst"
echo "offset_spread_lsb = $&spread"
.endc
.end
