coolsar power: three conversions at 1 MS/s with the routed logic as kit cells, power over the last two
.include ../cells/sar_adc.spice
.include ../build/logic/sar_logic_routed.spice

.param fclk=12e6
.param tclk={1/fclk}
.param lsb={0.8/1024}
.param k1=100 k2=600 k3=900

.include rig.spice
.param tsw={trun+7*tclk}
.param tc={12*tclk}

vin_src in_s 0 pwl(0 {0.1+(k1+0.5)*lsb}
+ {tsw} {0.1+(k1+0.5)*lsb} {tsw+1n} {0.1+(k2+0.5)*lsb}
+ {tsw+tc} {0.1+(k2+0.5)*lsb} {tsw+tc+1n} {0.1+(k3+0.5)*lsb})
rin in_s vin 1k

* each block fed from vdd through its own sense source
vsense_bootstrap vdd vdd_bootstrap 0
vsense_switch9 vdd vdd_switch9 0
vsense_switch8 vdd vdd_switch8 0
vsense_switch7 vdd vdd_switch7 0
vsense_switch6 vdd vdd_switch6 0
vsense_switch5 vdd vdd_switch5 0
vsense_switch4 vdd vdd_switch4 0
vsense_switch3 vdd vdd_switch3 0
vsense_switch2 vdd vdd_switch2 0
vsense_switch1 vdd vdd_switch1 0
vsense_switch0 vdd vdd_switch0 0
vsense_switch_term vdd vdd_switch_term 0
vsense_top_switch vdd vdd_top_switch 0
vsense_preamp vdd vdd_preamp 0
vsense_latch vdd vdd_latch 0
vsense_clockgen vdd vdd_clockgen 0
vsense_logic vdd vdd_logic 0

xadc vdd_bootstrap vdd_switch9 vdd_switch8 vdd_switch7 vdd_switch6 vdd_switch5
+ vdd_switch4 vdd_switch3 vdd_switch2 vdd_switch1 vdd_switch0 vdd_switch_term vdd_top_switch vdd_preamp vdd_latch vdd_clockgen vdd_logic
+ 0 vin vrefp vrefn vcm ibias clk rst_n start
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc sar_adc_core

* klu factors this matrix faster than the default sparse solver, and power has no .noise
.option klu
.tran 0.5n {trun+3*tc+3*tclk} 0 2n

.control
save v(eoc) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ i(vsupply) i(vrefp_src) i(vrefn_src) i(vcm_src) v(vdd)
+ i(vsense_bootstrap) i(vsense_switch9) i(vsense_switch8) i(vsense_switch7) i(vsense_switch6) i(vsense_switch5)
+ i(vsense_switch4) i(vsense_switch3) i(vsense_switch2) i(vsense_switch1) i(vsense_switch0) i(vsense_switch_term)
+ i(vsense_top_switch) i(vsense_preamp) i(vsense_latch) i(vsense_clockgen) i(vsense_logic)
run
let preamp_wells = @d.xadc.xpre.dtail[cd] * 1e15
echo "preamp_wells_ff = $&preamp_wells"
let latch_wells = @d.xadc.xlatch.dtail[cd] * 1e15
echo "latch_wells_ff = $&latch_wells"

* every eoc pulse is one clock period high, so its integral over the first pulse's counts them
meas tran eoc_area integ v(eoc)
meas tran eoc_width trig v(eoc) val=0.8 rise=1 targ v(eoc) val=0.8 fall=1
let supply = v(vdd)[length(v(vdd)) - 1]
let eoc_count = floor(eoc_area / (supply * eoc_width) + 0.5)
echo "eoc_count = $&eoc_count"

let expected = vector(3)
let expected[0] = 100
let expected[1] = 600
let expected[2] = 900
let wrong = 0
let conversion = 0
dowhile conversion < 3
  let count = conversion + 1
  meas tran eoc_fall when v(eoc)=0.8 fall=$&count
  let at_time = eoc_fall - 2e-9
  let code = 0
  let bit = 0
  dowhile bit < 10
    meas tran level find v(data$&bit) at=$&at_time
    if level > 0.8
      let code = code + 2^bit
    end
    let bit = bit + 1
  end
  if abs(code - expected[conversion]) > 1
    let wrong = wrong + 1
  end
  echo "code_$&count = $&code"
  let conversion = conversion + 1
end
echo "codes_wrong = $&wrong"

* the last two conversions, eoc to eoc
meas tran window_start when v(eoc)=0.8 rise=1
meas tran window_end when v(eoc)=0.8 rise=3
meas tran i_supply avg i(vsupply) from=$&window_start to=$&window_end
meas tran i_refp avg i(vrefp_src) from=$&window_start to=$&window_end
meas tran i_refn avg i(vrefn_src) from=$&window_start to=$&window_end
meas tran i_cm avg i(vcm_src) from=$&window_start to=$&window_end
let supply_uw = -supply * i_supply * 1e6
let reference_uw = -(0.9 * i_refp + 0.1 * i_refn + 0.55 * i_cm) * 1e6
echo "supply_uw = $&supply_uw"
echo "reference_uw = $&reference_uw"

* power by block over the same window
let switches_uw = 0
foreach group switch9 switch8 switch7 switch6 switch5 switch4 switch3 switch2 switch1 switch0 switch_term
  meas tran i_{$group} avg i(vsense_{$group}) from=$&window_start to=$&window_end
  let power = supply * i_{$group} * 1e6
  echo "{$group}_uw = $&power"
  let switches_uw = switches_uw + power
end
echo "switches_uw = $&switches_uw"
let parts_uw = switches_uw
foreach block preamp latch clockgen bootstrap top_switch logic
  meas tran i_{$block} avg i(vsense_{$block}) from=$&window_start to=$&window_end
  let power = supply * i_{$block} * 1e6
  echo "{$block}_uw = $&power"
  let parts_uw = parts_uw + power
end

* reference pins at their sources' voltages, as in reference_uw
let vrefp_uw = -0.9 * i_refp * 1e6
let vrefn_uw = -0.1 * i_refn * 1e6
let vcm_uw = -0.55 * i_cm * 1e6
echo "vrefp_uw = $&vrefp_uw"
echo "vrefn_uw = $&vrefn_uw"
echo "vcm_uw = $&vcm_uw"

* the parts against supply and references as measured at their sources
let parts_uw = parts_uw + vrefp_uw + vrefn_uw + vcm_uw
let measured_uw = supply_uw + reference_uw
let closure_pct = 100 * (parts_uw - measured_uw) / measured_uw
echo "parts_uw = $&parts_uw"
echo "closure_pct = $&closure_pct"

* a wrong code or a lost conversion leaves the row without its figure
if wrong = 0
  if eoc_count = 3
    let total_uw = supply_uw + reference_uw
    echo "total_uw = $&total_uw"
  end
end
.endc
.end
