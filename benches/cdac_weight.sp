cdac_weight: bottom-plate steps on the array in the conversion state
.include $ROOT/cells/array_wires.spice
.option reltol=1e-5 vntol=1e-8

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

* array with wiring at 0.8 of the estimate
rbot9_low bot9_in bot9_low 100
rbot8_low bot8_in bot8_low 100
rbot7_low bot7_in bot7_low 100
rbot6_low bot6_in bot6_low 100
rbot5_low bot5_in bot5_low 100
rbot4_low bot4_in bot4_low 100
rbot3_low bot3_in bot3_low 100
rbot2_low bot2_in bot2_low 100
rbot1_low bot1_in bot1_low 100
rbot0_low bot0_in bot0_low 100
rterm_low term_in term_low 100
xarray_low top_low topl_low bot9_low bot8_low bot7_low bot6_low bot5_low bot4_low bot3_low bot2_low bot1_low bot0_low term_low 0 cdac
xswitch_low vdd 0 top_low topl_low vcm vrefp trke trken top_switch
xwires_low top_low topl_low 0 0 array_wires wire=0.8

* array with wiring at 1.0 of the estimate
rbot9_nom bot9_in bot9_nom 100
rbot8_nom bot8_in bot8_nom 100
rbot7_nom bot7_in bot7_nom 100
rbot6_nom bot6_in bot6_nom 100
rbot5_nom bot5_in bot5_nom 100
rbot4_nom bot4_in bot4_nom 100
rbot3_nom bot3_in bot3_nom 100
rbot2_nom bot2_in bot2_nom 100
rbot1_nom bot1_in bot1_nom 100
rbot0_nom bot0_in bot0_nom 100
rterm_nom term_in term_nom 100
xarray_nom top_nom topl_nom bot9_nom bot8_nom bot7_nom bot6_nom bot5_nom bot4_nom bot3_nom bot2_nom bot1_nom bot0_nom term_nom 0 cdac
xswitch_nom vdd 0 top_nom topl_nom vcm vrefp trke trken top_switch
xwires_nom top_nom topl_nom 0 0 array_wires wire=1.0

* array with wiring at 1.2 of the estimate
rbot9_high bot9_in bot9_high 100
rbot8_high bot8_in bot8_high 100
rbot7_high bot7_in bot7_high 100
rbot6_high bot6_in bot6_high 100
rbot5_high bot5_in bot5_high 100
rbot4_high bot4_in bot4_high 100
rbot3_high bot3_in bot3_high 100
rbot2_high bot2_in bot2_high 100
rbot1_high bot1_in bot1_high 100
rbot0_high bot0_in bot0_high 100
rterm_high term_in term_high 100
xarray_high top_high topl_high bot9_high bot8_high bot7_high bot6_high bot5_high bot4_high bot3_high bot2_high bot1_high bot0_high term_high 0 cdac
xswitch_high vdd 0 top_high topl_high vcm vrefp trke trken top_switch
xwires_high top_high topl_high 0 0 array_wires wire=1.2

* parasitic probe: switch and wiring without the array, switch open
vprobe_top probe_top 0 dc 0.55 ac 0
vprobe_topl probe_topl 0 dc 0.9 ac 1
vprobe_trke probe_trke 0 0
vprobe_trken probe_trken 0 {vdd}
xswitch_probe vdd 0 probe_top probe_topl vcm vrefp probe_trke probe_trken top_switch
xwires_probe probe_top probe_topl 0 0 array_wires wire=1


.save v(top_low) v(top_nom) v(top_high) i(vprobe_top) i(vprobe_topl) i(vprobe_unit)
.tran 50p 440n

.control
run

* step of each bit, up and down averaged so that a slow drift cancels
let worst = 0
foreach tag low nom high
  let steps = vector(10)
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let rise = 40e-9 + 40e-9 * (9 - $bit)
    let before = rise - 5e-9
    let settled = rise + 15e-9
    let fall = rise + 20e-9
    let after = rise + 35e-9
    let back = rise + 40e-9
    meas tran level_before avg v(top_$tag) from=$&before to=$&rise
    meas tran level_up avg v(top_$tag) from=$&settled to=$&fall
    meas tran level_after avg v(top_$tag) from=$&after to=$&back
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
