comparator offset and hysteresis from a fine ramp up and down around the trip point of a coarse ramp
.include $ROOT/cells/preamp_wells.spice
.include $ROOT/cells/latch_wells.spice

* trtol of 1 as under d_cosim: with ngspice's 7, one time step could span the start of regeneration,
* and decisions within about 0.3 mV of the trip point came out either way
.option trtol=1

vsupply vdd 0 {vdd}
vcmsrc vcmsrc 0 0.55
rcm vcmsrc inn 100
ibias ibias 0 5u

* coarse ramp of 20 mV over 50 clock cycles, 0.4 mV a decision
vtopsrc topsrc 0 pwl(0 0.54 100n 0.54 4.2667u 0.56)
rtop topsrc inp 100

* 12 MHz clock through a two-stage clkl buffer, and clkb 6 ns after clk as clockgen gives it at tt
vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 41.1667n 83.3333n)
rclk clksrc clk 50
xbuf1n clkm clk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf1p clkm clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf2n clkl clkm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf2p clkl clkm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vclkb clkbsrc 0 pulse(0 {vdd} 26n 0.3n 0.3n 41.3667n 83.3333n)
rclkb clkbsrc clkb 50
xpulse vdd 0 clkb 0 prst reset_pulse

xpre vdd 0 inp inn outp outn ibias prst preamp_wells
xlat vdd 0 outp outn clkl cmp cmpn latch_wells

* one logic input on each output
xldpn cmpl cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xldpp cmpl cmp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldnn cmpnl cmpn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xldnp cmpnl cmpn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save v(vdd) v(topsrc) v(vcmsrc) v(cmp)
tran 0.2n 4.28u 0 0.2n
let preamp_wells = @d.xpre.dtail[cd] * 1e15
echo "preamp_wells_ff = $&preamp_wells"
let latch_wells = @d.xlat.dtail[cd] * 1e15
echo "latch_wells_ff = $&latch_wells"
let half = v(vdd)[0] / 2
meas tran coarse_time when v(cmp)=half rise=1 from=150n
meas tran coarse find v(topsrc) at=coarse_time

* fine ramp at 15 uV a decision, up over 40 decisions from 0.5 mV below the coarse trip point and
* down again. the offset is the trip point going up. the loads use positive feedback, so a memory
* of the last decisions would show as a difference between the two trip points.
let start = coarse - 0.5m
let turn = coarse + 0.1m
alter @vtopsrc[pwl] = [ 0 $&start 200n $&start 3.5333u $&turn 6.8667u $&start ]
tran 0.2n 6.9u 0 0.2n
let half = v(vdd)[0] / 2
meas tran up_time when v(cmp)=half rise=last from=200n to=3.5333u
meas tran down_time when v(cmp)=half fall=last from=3.5333u to=6.8667u
meas tran trip_up find v(topsrc) at=up_time
meas tran trip_down find v(topsrc) at=down_time
meas tran reference find v(vcmsrc) at=up_time
let offset_mv = (trip_up - reference) * 1e3
echo "offset_mv = $&offset_mv"
let hysteresis_uv = (trip_up - trip_down) * 1e6
* one lsb at top is the input lsb times the smallest attenuation onto top over the corners, 0.9
let hysteresis_lsb = abs(trip_up - trip_down) / (0.9 * 781.25e-6)
echo "hysteresis_uv = $&hysteresis_uv"
echo "hysteresis_lsb = $&hysteresis_lsb"
.endc
.end
