coolsar convert: eight dc inputs from power-up through the whole converter
.include ../cells/sar_adc.spice
.include ../rtl/sar_logic.spice

.param fclk=12e6
.param tclk={1/fclk}
.param lsb={0.8/1024}

* codes 1, 31, 32, 511, 512, 767, 992 and 1022 at their centres: both ends, the msb step and a 32-code step
.param k1=1 k2=31 k3=32 k4=511 k5=512 k6=767 k7=992 k8=1022

.include rig.spice
.param tsw={trun+7*tclk}
.param tc={12*tclk}

* input through 1 kohm, stepped after each tracking window
vin_src in_s 0 pwl(0 {0.1+(k1+0.5)*lsb}
+ {tsw} {0.1+(k1+0.5)*lsb} {tsw+1n} {0.1+(k2+0.5)*lsb}
+ {tsw+tc} {0.1+(k2+0.5)*lsb} {tsw+tc+1n} {0.1+(k3+0.5)*lsb}
+ {tsw+2*tc} {0.1+(k3+0.5)*lsb} {tsw+2*tc+1n} {0.1+(k4+0.5)*lsb}
+ {tsw+3*tc} {0.1+(k4+0.5)*lsb} {tsw+3*tc+1n} {0.1+(k5+0.5)*lsb}
+ {tsw+4*tc} {0.1+(k5+0.5)*lsb} {tsw+4*tc+1n} {0.1+(k6+0.5)*lsb}
+ {tsw+5*tc} {0.1+(k6+0.5)*lsb} {tsw+5*tc+1n} {0.1+(k7+0.5)*lsb}
+ {tsw+6*tc} {0.1+(k7+0.5)*lsb} {tsw+6*tc+1n} {0.1+(k8+0.5)*lsb})
rin in_s vin 1k

xadc vdd 0 vin vrefp vrefn vcm ibias clk rst_n start
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc sar_adc

* the regeneration nodes of the latch carry less than 1e-14 C. with chgtol at that value and nothing
* else, one time step spanned the start of regeneration and residues of 0.5 lsb were decided the wrong
* way at ff_hot, so the steps are held short around each decision. the logic is a cosim model without
* charge nodes, and the 2 ns maximum step only covers the settled stretches. klu is faster here, and
* the bench has no .noise
.include decision_steps.spice
.option chgtol=1e-14 klu
.tran 0.5n {trun+8*tc+3*tclk} 0 2n

.control
save v(eoc) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
run
let preamp_wells = @d.xadc.xcore.xpre.dtail[cd] * 1e15
echo "preamp_wells_ff = $&preamp_wells"
let latch_wells = @d.xadc.xcore.xlatch.dtail[cd] * 1e15
echo "latch_wells_ff = $&latch_wells"

* read each result one cycle after eoc, while data still holds it
let expected = vector(8)
let expected[0] = 1
let expected[1] = 31
let expected[2] = 32
let expected[3] = 511
let expected[4] = 512
let expected[5] = 767
let expected[6] = 992
let expected[7] = 1022
let worst = 0
let conversion = 0
dowhile conversion < 8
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
