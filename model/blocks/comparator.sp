comparator trip point by successive approximation on a held input
.include $ROOT/cells/preamp_wells.spice
.include $ROOT/cells/latch_wells.spice
.include $ROOT/cells/array_wires.spice
.param level=0

* trtol of 1 as in the offset bench, so that one time step cannot span the start of regeneration
.option trtol=1
vsupply vdd 0 {vdd}
vcm_source cm_in 0 0.55
rcm cm_in inn 100
ibias ibias 0 5u

* inp floats on the array as top does in conversion, with bottom plates and topl held. on a stiff
* source the kick of the latch back through the preamplifier cannot move inp, and the trip point
* came out 0.12 mV lower than the converter's at ff_hot. 1 GOhm sets the level and is open for the
* 140 ns of a search step.
vtop_source top_in 0 {0.55+level}
rtop top_in inp 1g
vbottom bottom 0 0.1
vtopl_source topl_in 0 0.9
rtopl topl_in topl 1g
xarray inp topl bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom 0 cdac
xwires inp topl 0 0 array_wires wire=1

* two decisions at 12 MHz, clkl and prst from clockgen as in the converter
vclk clk_in 0 pulse(0 {vdd} 20n 0.5n 0.5n 41.1667n 83.3333n)
rclk clk_in clk 50
xclock vdd 0 clk 0 clkb clkl trke trken trkl trkln clockgen
xpulse vdd 0 clkb trkl prst reset_pulse

xpre vdd 0 inp inn outp outn ibias prst preamp_wells
xlat vdd 0 outp outn clkl cmp cmpn latch_wells

* one logic input on each output
xldpn cmpl cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xldpp cmpl cmp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldnn cmpnl cmpn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xldnp cmpnl cmpn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(vdd) v(cmp) v(cmpn)

* the trip point lies within 20 mV of vcm; fourteen halvings leave 2.4 uV
let low = -0.02
let high = 0.02
let step = 0
dowhile step < 14
  let middle = (low + high) / 2
  alterparam level = $&middle
  reset
  tran 0.1n 140n 0 0.1n
  meas tran decided find v(cmp) at=135n
  meas tran decided_n find v(cmpn) at=135n
  let half = v(vdd)[0] / 2
  if abs(decided - decided_n) < half
    echo "comparator_undecided = $&middle"
  end
  if decided > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let comparator_offset_v = (low + high) / 2
echo "comparator_offset_v = $&comparator_offset_v"
let preamp_wells = @d.xpre.dtail[cd] * 1e15
echo "preamp_wells_ff = $&preamp_wells"
let latch_wells = @d.xlat.dtail[cd] * 1e15
echo "latch_wells_ff = $&latch_wells"
.endc
.end
