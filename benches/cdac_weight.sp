cdac_weight: bottom-plate steps on the array in the conversion state
.include $ROOT/cells/array_wires.spice
.option reltol=1e-5 vntol=1e-8
.param wire_scale=1

* supply and references
vsupply vdd 0 {vdd}
vrefp_source refp_in 0 0.9
rrefp refp_in vrefp 100
vcm_source cm_in 0 0.55
rcm cm_in vcm 100
vterm_source term_in 0 0.1

* top switches open at 20 ns
vtrke_source trke_in 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
rtrke trke_in trke 50
vtrken_source trken_in 0 pwl(0 0 20n 0 20.5n {vdd})
rtrken trken_in trken 50

* plate steps, 0.1 V to 0.9 V and back, one bit every 40 ns from 40 ns
vbot9_source bot9_in 0 pwl(0 0.1 40n 0.1 40.5n 0.9 60n 0.9 60.5n 0.1)
vbot8_source bot8_in 0 pwl(0 0.1 80n 0.1 80.5n 0.9 100n 0.9 100.5n 0.1)
vbot7_source bot7_in 0 pwl(0 0.1 120n 0.1 120.5n 0.9 140n 0.9 140.5n 0.1)
vbot6_source bot6_in 0 pwl(0 0.1 160n 0.1 160.5n 0.9 180n 0.9 180.5n 0.1)
vbot5_source bot5_in 0 pwl(0 0.1 200n 0.1 200.5n 0.9 220n 0.9 220.5n 0.1)
vbot4_source bot4_in 0 pwl(0 0.1 240n 0.1 240.5n 0.9 260n 0.9 260.5n 0.1)
vbot3_source bot3_in 0 pwl(0 0.1 280n 0.1 280.5n 0.9 300n 0.9 300.5n 0.1)
vbot2_source bot2_in 0 pwl(0 0.1 320n 0.1 320.5n 0.9 340n 0.9 340.5n 0.1)
vbot1_source bot1_in 0 pwl(0 0.1 360n 0.1 360.5n 0.9 380n 0.9 380.5n 0.1)
vbot0_source bot0_in 0 pwl(0 0.1 400n 0.1 400.5n 0.9 420n 0.9 420.5n 0.1)

* array and its outer wires
rbot9 bot9_in bot9 100
rbot8 bot8_in bot8 100
rbot7 bot7_in bot7 100
rbot6 bot6_in bot6 100
rbot5 bot5_in bot5 100
rbot4 bot4_in bot4 100
rbot3 bot3_in bot3 100
rbot2 bot2_in bot2 100
rbot1 bot1_in bot1 100
rbot0 bot0_in bot0 100
rterm term_in term 100
xarray top topl bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 term 0 cdac
xswitch vdd 0 top topl vcm vrefp trke trken top_switch
xwires top topl 0 0 array_wires wire={wire_scale}

* parasitic probe: switch and wiring without the array, switch open
vprobe_top probe_top 0 dc 0.55 ac 0
vprobe_topl probe_topl 0 dc 0.9 ac 1
vprobe_trke probe_trke 0 0
vprobe_trken probe_trken 0 {vdd}
xswitch_probe vdd 0 probe_top probe_topl vcm vrefp probe_trke probe_trken top_switch
xwires_probe probe_top probe_topl 0 0 array_wires wire=1

.save v(top) i(vprobe_top) i(vprobe_topl)
.tran 50p 440n

.control
* outer wires at 0.8, 1.0 and 1.2 of the estimate on the same array. reset keeps the mismatch
* sample, so the three runs differ only by the wires.
set scales = ( 0.8 1.0 1.2 )
let worst = 0
let index = 0
foreach tag low nom high
  let index = index + 1
  alterparam wire_scale = $scales[$&index]
  reset
  run

  * without the reset the circuit keeps its old wires and nothing else complains
  let applied = @c.xwires.ctopl[capacitance] / @c.xwires_probe.ctopl[capacitance]
  if abs(applied - $scales[$&index]) > 1e-6
    echo "Error: outer wires at $&applied of the estimate, not $scales[$&index]"
  end

  * step of each bit, up and down averaged so that a slow drift cancels
  let steps = vector(10)
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let rise = 40e-9 + 40e-9 * (9 - $bit)
    let before = rise - 5e-9
    let settled = rise + 15e-9
    let fall = rise + 20e-9
    let after = rise + 35e-9
    let back = rise + 40e-9
    meas tran level_before avg v(top) from=$&before to=$&rise
    meas tran level_up avg v(top) from=$&settled to=$&fall
    meas tran level_after avg v(top) from=$&after to=$&back
    let steps[$bit] = level_up - (level_before + level_after) / 2
  end

  * lsb half against 31/32 of the msb unit, in lsb
  let lsb = steps[5] / 32
  let error = (steps[4] + steps[3] + steps[2] + steps[1] + steps[0] - 31 * lsb) / lsb
  let msb_half = (steps[9] + steps[8] + steps[7] + steps[6] + steps[5]) / lsb
  echo "lsb_error_wire_$tag = $&error"
  echo "msb_half_lsb_wire_$tag = $&msb_half"
  if abs(error) > worst
    let worst = abs(error)
  end
end
echo "lsb_half_error_lsb = $&worst"

* outer parasitics at 1 MHz: top_switch and the wires outside cdac, whose own share is in
* cp_topl of signoff/cdac.toml
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c_total = -imag(i(vprobe_topl)) / omega
let c_couple = imag(i(vprobe_top)) / omega
let outer_cp_l_ff = (c_total - c_couple) * 1e15
let outer_c_top_topl_ff = c_couple * 1e15
echo "outer_cp_l_ff = $&outer_cp_l_ff"
echo "outer_c_top_topl_ff = $&outer_c_top_topl_ff"
.endc
.end
