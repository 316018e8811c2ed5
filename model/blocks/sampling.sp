sampling network: charge left on top when tracking ends, and the tracking lag of a sine
.include $ROOT/cells/preamp_wells.spice
.include $ROOT/cells/latch_wells.spice
.include $ROOT/cells/array_wires.spice
* gear, because trapezoidal ringing on the reference nodes would bias the averages.
* chgtol as in convert, since no gate-level logic is here
.option method=gear chgtol=1e-14

* one sample at 0.1 V with code 0, then tracking without end from 400 ns while a -0.5 dBFS sine
* at 511/1024 of 1 MS/s starts at 500 ns
.param tclk={1/12e6}

vsupply vdd 0 {vdd}
vrefp_source refp_in 0 0.9
rrefp refp_in vrefp 100
vrefn_source refn_in 0 0.1
rrefn refn_in vrefn 100
vcm_source cm_in 0 0.55
rcm cm_in vcm 100
ibias ibias 0 5u

* input through 1 kOhm
vin_level level 0 pwl(0 0.1 330n 0.1 335n 0.5)
vin_sine in level sin(0 0.377624 499.0234375k 500n)
rin in vin 1k

* trk as the logic drives it, clk held low so that the latch stays in reset
vtrk_source trk_in 0 pwl(0 0 20n 0 20.5n {vdd} {20n+2*tclk} {vdd} {20.5n+2*tclk} 0 400n 0 400.5n {vdd})
rtrk trk_in trk 50
rclk clk 0 50

xclock vdd 0 clk trk clkb clkl trke trken trkl trkln clockgen
xboot vdd 0 vin bus trkl trkln bootstrap
xsw9 vdd 0 bus bot9 vrefp vrefn trkl 0 dac_switch scale=16
xsw8 vdd 0 bus bot8 vrefp vrefn trkl 0 dac_switch scale=8
xsw7 vdd 0 bus bot7 vrefp vrefn trkl 0 dac_switch scale=4
xsw6 vdd 0 bus bot6 vrefp vrefn trkl 0 dac_switch scale=2
xsw5 vdd 0 bus bot5 vrefp vrefn trkl 0 dac_switch scale=1
xsw4 vdd 0 bus bot4 vrefp vrefn trkl 0 dac_switch scale=16
xsw3 vdd 0 bus bot3 vrefp vrefn trkl 0 dac_switch scale=8
xsw2 vdd 0 bus bot2 vrefp vrefn trkl 0 dac_switch scale=4
xsw1 vdd 0 bus bot1 vrefp vrefn trkl 0 dac_switch scale=2
xsw0 vdd 0 bus bot0 vrefp vrefn trkl 0 dac_switch scale=1
xswt vdd 0 bus term vrefp vrefn trkl 0 dac_switch scale=1
xdac top topl bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 term 0 cdac
xtop vdd 0 top topl vcm vrefp trke trken top_switch
xwires top topl bus 0 array_wires wire=1
xpulse vdd 0 clkb trkl prst reset_pulse
xpre vdd 0 top vcm outp outn ibias prst preamp_wells
xlat vdd 0 outp outn clkl cmp cmpn latch_wells

.control
set num_threads=1
save v(in) v(top) v(vcm) v(bot9) v(bot8) v(bot7) v(bot6) v(bot5) v(bot4) v(bot3) v(bot2) v(bot1) v(bot0) v(term)

* the sample at 0.1 V on a fine step: top against vcm with every plate back on vrefn, which is
* where it was sampled, so that top holds only the charge that the switches left
tran 0.5n 320n 0 0.5n
let preamp_wells = @d.xpre.dtail[cd] * 1e15
echo "preamp_wells_ff = $&preamp_wells"
let latch_wells = @d.xlat.dtail[cd] * 1e15
echo "latch_wells_ff = $&latch_wells"
meas tran top_held avg v(top) from=280n to=320n
meas tran cm_held avg v(vcm) from=280n to=320n
let sampled_offset = top_held - cm_held
echo "sampled_offset_v = $&sampled_offset"

* the whole run again on a coarser step for the sine, whose lag the fit needs to about 1 %
tran 1n 2.6u 0 2n
linearize v(in) v(top) v(vcm) v(bot9) v(bot8) v(bot7) v(bot6) v(bot5) v(bot4) v(bot3) v(bot2) v(bot1) v(bot0) v(term)
wrdata tracking.txt v(in) v(top) v(vcm) v(bot9) v(bot8) v(bot7) v(bot6) v(bot5) v(bot4) v(bot3) v(bot2) v(bot1) v(bot0) v(term)
.endc
.end
