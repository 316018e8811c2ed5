coolsar power: three conversions at 1 MS/s with the routed logic as kit cells, power over the last two
.include ../cells/sar_adc.spice
.include ../build/logic/sar_logic_routed.spice

.param fclk=12e6
.param tclk={1/fclk}
.param lsb={0.8/1024}
.param tramp=0.3u
.param trun=0.55u
.param k1=100 k2=600 k3=900
.param tsw={trun+7*tclk}
.param tc={12*tclk}

.include rig.spice

vin_src in_s 0 pwl(0 {0.1+(k1+0.5)*lsb}
+ {tsw} {0.1+(k1+0.5)*lsb} {tsw+1n} {0.1+(k2+0.5)*lsb}
+ {tsw+tc} {0.1+(k2+0.5)*lsb} {tsw+tc+1n} {0.1+(k3+0.5)*lsb})
rin in_s vin 1k

xadc vdd 0 vin vrefp vrefn vcm ibias clk rst_n start
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc sar_adc

* klu factors this matrix faster than the default sparse solver, and power has no .noise
.option klu
.tran 0.5n {trun+3*tc+3*tclk} 0 2n

.control
save v(eoc) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ i(vsupply) i(vrefp_src) i(vrefn_src) i(vcm_src) v(vdd)
run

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

* a wrong code or a lost conversion leaves the row without its figure
if wrong = 0
  if eoc_count = 3
    let total_uw = supply_uw + reference_uw
    echo "total_uw = $&total_uw"
  end
end
.endc
.end
