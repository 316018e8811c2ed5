coolsar full_steps: full-scale steps down and up, one conversion after another, from power-up
.include ../cells/sar_adc.spice
.include ../rtl/sar_logic.spice

.param fclk=24e6
.param tclk={1/fclk}
.param lsb={0.8/1024}

* codes 1, 1022, 1, 1022, 1 at their centres
.param klow=1 khigh=1022

.include rig.spice
.param tsw={trun+7*tclk}
.param tc={12*tclk}

* input through 1 kohm, stepped by the whole range after each tracking window
vin_src in_s 0 pwl(0 {0.1+(klow+0.5)*lsb}
+ {tsw} {0.1+(klow+0.5)*lsb} {tsw+1n} {0.1+(khigh+0.5)*lsb}
+ {tsw+tc} {0.1+(khigh+0.5)*lsb} {tsw+tc+1n} {0.1+(klow+0.5)*lsb}
+ {tsw+2*tc} {0.1+(klow+0.5)*lsb} {tsw+2*tc+1n} {0.1+(khigh+0.5)*lsb}
+ {tsw+3*tc} {0.1+(khigh+0.5)*lsb} {tsw+3*tc+1n} {0.1+(klow+0.5)*lsb})
rin in_s vin 1k

xadc vdd 0 vin vrefp vrefn vcm ibias clk rst_n start
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc sar_adc

* short steps around each decision and a chgtol of 1e-14 elsewhere, as in convert
.include decision_steps.spice
.option chgtol=1e-14 klu
.tran 0.5n {trun+5*tc+3*tclk} 0 2n

.control
save v(eoc) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
run
let preamp_wells = @d.xadc.xcore.xpre.dtail[cd] * 1e15
echo "preamp_wells_ff = $&preamp_wells"
let latch_wells = @d.xadc.xcore.xlatch.dtail[cd] * 1e15
echo "latch_wells_ff = $&latch_wells"

* read each result one cycle after eoc, while data still holds it
let expected = vector(5)
let expected[0] = 1
let expected[1] = 1022
let expected[2] = 1
let expected[3] = 1022
let expected[4] = 1
let worst = 0
let conversion = 0
dowhile conversion < 5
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
  let error = abs(code - expected[conversion])
  if error > worst
    let worst = error
  end
  echo "code_$&count = $&code"
  let conversion = conversion + 1
end
echo "conversions = $&conversion"
echo "max_error_lsb = $&worst"
.endc
.end
