comparator offset and hysteresis from a fine ramp up and down around the trip point of a bisection and a coarse ramp
.include $ROOT/cells/preamp_wells.spice
.include $ROOT/cells/latch_wells.spice

* trtol of 1 as under d_cosim: with ngspice's 7, one time step could span the start of regeneration,
* and decisions within about 0.3 mV of the trip point came out either way
.option trtol=1

vsupply vdd 0 {vdd}
vcmsrc vcmsrc 0 0.55
rcm vcmsrc inn 100
ibias ibias 0 5u

* the level is held at 0.54 V for two decisions and set to 0.55 V. after each of the next ten
* decisions it moves toward the trip point by 8 mV, halved each time. each move is made 20 ns to 32 ns
* after clk, while cmp holds the decision
vmove move 0 pulse(0 1 40n 1n 1n 10n 83.3333n)
bsearch 0 level i = v(move) / 11 * (time < 100n ? 0 : time < 180n ? 10m : time < 986.6667n ?
+ 8m * pow(2, -floor((time - 186.6666n) / 83.3333n)) * (v(cmp) > {vdd / 2} ? -1 : 1) : 0)
clevel level 0 1n
.ic v(level)=0.54

* from 986.67 ns the coarse ramp of 0.4 mV a decision starts 0.8 mV to 1.2 mV below the bisection's
* level. it is shifted by whole clock periods, so its decisions fall on the levels of the former ramp
* from 0.54 V at 100 ns to 0.56 V at 4.2667 us. select picks the fine ramp in the second run
vfine fine 0 0
vselect select 0 0
btop topsrc 0 v = v(select) > 0.5 ? v(fine) : time < 986.6667n ? v(level) :
+ 0.54 + (time - 100n - 83.3333n * ceil((886.6667n - (v(level) - 0.5408) * (4.2667u - 100n) / 0.02) / 83.3333n))
+ * 0.02 / (4.2667u - 100n)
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
save v(vdd) v(topsrc) v(vcmsrc) v(cmp) v(level)

* bisection and coarse ramp, which crosses the trip point at clk edge 14 or 15
tran 0.2n 1.28667u 0 0.2n
let preamp_wells = @d.xpre.dtail[cd] * 1e15
echo "preamp_wells_ff = $&preamp_wells"
let latch_wells = @d.xlat.dtail[cd] * 1e15
echo "latch_wells_ff = $&latch_wells"
let half = v(vdd)[0] / 2
meas tran estimate find v(level) at=986.6667n
meas tran coarse_time when v(cmp)=half rise=1 from=986.6667n
meas tran coarse find v(topsrc) at=coarse_time

* fine ramp at 15 uV a decision on the grid of the former ramp, which ran 40 decisions up from 0.5 mV
* below the coarse trip point and 40 down again. this one runs 12 decisions up from seven or eight
* below the bisection's level and back. the bisection ends within 16 uV of the trip point, and the
* window leaves room below it for a hysteresis of 0.1 lsb. the offset is the trip point going up.
* the loads use positive feedback, so a memory of the last decisions would show as a difference
* between the two trip points.
let step = 0.6m / 3.3333u * 83.3333n
let start = coarse - 0.5m + (floor((estimate - coarse + 0.5m) / step) - 7) * step
let turn = start + 12 * step
alter @vfine[pwl] = [ 0 $&start 200n $&start 1.2u $&turn 2.2u $&start ]
alter vselect dc = 1
tran 0.2n 2.233u 0 0.2n
let half = v(vdd)[0] / 2
meas tran first_level find v(cmp) at=200n
meas tran turn_level find v(cmp) at=1.2u
meas tran last_level find v(cmp) at=2.233u
meas tran up_time when v(cmp)=half rise=last from=200n to=1.2u
meas tran down_time when v(cmp)=half fall=last from=1.2u to=2.2u
meas tran trip_up find v(topsrc) at=up_time
meas tran trip_down find v(topsrc) at=down_time
meas tran reference find v(vcmsrc) at=up_time

* both trip points inside the ramp, or no figures
if first_level < half & turn_level > half & last_level < half
  let offset_mv = (trip_up - reference) * 1e3
  echo "offset_mv = $&offset_mv"
  let hysteresis_uv = (trip_up - trip_down) * 1e6
  * one lsb at top is the input lsb times the smallest attenuation onto top over the corners, 0.9
  let hysteresis_lsb = abs(trip_up - trip_down) / (0.9 * 781.25e-6)
  echo "hysteresis_uv = $&hysteresis_uv"
  echo "hysteresis_lsb = $&hysteresis_lsb"
else
  echo "error: the fine ramp did not cross the trip point both ways"
end
.endc
.end
