coolsar tracking: full-scale step through 1 kohm in the 167 ns window, against a long settled track
.include $ROOT/cells/preamp_wells.spice
.include ../cells/array_wires.spice

.param tclk={1/12e6}
.param lsb={0.8/1024}
.param tramp=0.5u
.param vfull={0.1+1023.5*lsb}

* one sampler, three windows: a long settled track at full scale, a short track at 0.1 V
* followed by a conversion with every plate on vrefn, then the step with two cycles of tracking
.param tlong=0.6u
.param tlong_end={tlong+8*tclk}
.param tlow={tlong_end+6*tclk}
.param tstep={tlow+12*tclk}
.param tstep_end={tstep+2*tclk}
.param tstop={tstep_end+4*tclk}

* supply, references, common mode and bias
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vrefp_src refp_s 0 pwl(0 0 {tramp} 0.9)
vrefn_src refn_s 0 pwl(0 0 {tramp} 0.1)
vcm_src cm_s 0 pwl(0 0 {tramp} 0.55)
rrefp refp_s vrefp 100
rrefn refn_s vrefn 100
rcm cm_s vcm 100
ibias ibias 0 pwl(0 0 {tramp} 5u)

* clock, trk and the code through 50 ohm; trk and the code as the logic drives them, 6 ns after a clk edge
vclk_src clk_s 0 pulse(0 {vdd} {tramp} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_s clk 50
vtrk_src trk_s 0 pwl(0 0 {tlong+6n} 0 {tlong+6.1n} {vdd} {tlong_end+6n} {vdd} {tlong_end+6.1n} 0
+ {tlow+6n} 0 {tlow+6.1n} {vdd} {tlow+2*tclk+6n} {vdd} {tlow+2*tclk+6.1n} 0
+ {tstep+6n} 0 {tstep+6.1n} {vdd} {tstep_end+6n} {vdd} {tstep_end+6.1n} 0)
rtrk trk_s trk 50

* code 1023 after each full-scale sample, 1007 for the gain, 0 through the conversion at 0.1 V
vset_src set_s 0 pwl(0 0 {tlong_end+tclk+6n} 0 {tlong_end+tclk+6.1n} {vdd} {tlow+6n} {vdd} {tlow+6.1n} 0
+ {tstep_end+tclk+6n} 0 {tstep_end+tclk+6.1n} {vdd})
rset set_s set 50
vset4_src set4_s 0 pwl(0 0 {tlong_end+tclk+6n} 0 {tlong_end+tclk+6.1n} {vdd} {tlong_end+3*tclk+6n} {vdd}
+ {tlong_end+3*tclk+6.1n} 0 {tstep_end+tclk+6n} 0 {tstep_end+tclk+6.1n} {vdd})
rset4 set4_s set4 50

* the input steps from 0.1 V to full scale as the last tracking starts
vin_src in_s 0 pwl(0 {vfull} {tlong_end+2*tclk} {vfull} {tlong_end+2*tclk+0.5n} 0.1
+ {tstep} 0.1 {tstep+0.5n} {vfull})
rin in_s vin 1k

xclock vdd 0 clk trk clkb clkl trke trken trkl trkln clockgen
xboot vdd 0 vin bus trkl trkln bootstrap
xsw9 vdd 0 bus bot9 vrefp vrefn trkl set dac_switch scale=16
xsw8 vdd 0 bus bot8 vrefp vrefn trkl set dac_switch scale=8
xsw7 vdd 0 bus bot7 vrefp vrefn trkl set dac_switch scale=4
xsw6 vdd 0 bus bot6 vrefp vrefn trkl set dac_switch scale=2
xsw5 vdd 0 bus bot5 vrefp vrefn trkl set dac_switch scale=1
xsw4 vdd 0 bus bot4 vrefp vrefn trkl set4 dac_switch scale=16
xsw3 vdd 0 bus bot3 vrefp vrefn trkl set dac_switch scale=8
xsw2 vdd 0 bus bot2 vrefp vrefn trkl set dac_switch scale=4
xsw1 vdd 0 bus bot1 vrefp vrefn trkl set dac_switch scale=2
xsw0 vdd 0 bus bot0 vrefp vrefn trkl set dac_switch scale=1
xswt vdd 0 bus term vrefp vrefn trkl 0 dac_switch scale=1
xdac top topl bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 term 0 cdac
xtop vdd 0 top topl vcm vrefp trke trken top_switch
xwires top topl bus 0 array_wires wire=1

* the preamplifier is top's load, its outputs shorted by prst as in the converter; the latch would
* load only its outputs, so it is left out
xpulse vdd 0 clkb trkl prst reset_pulse
xpre vdd 0 top vcm outp outn ibias prst preamp_wells

.tran 0.5n {tstop}

* the well junction at the operating point; the transient runs after the control section
.control
op
let preamp_wells = @d.xpre.dtail[cd] * 1e15
echo "preamp_wells_ff = $&preamp_wells"
.endc

.meas tran top_long find v(top) at={tlong_end+3*tclk}
.meas tran top_gain find v(top) at={tlong_end+5*tclk}
.meas tran vcm_long find v(vcm) at={tlong_end+3*tclk}
.meas tran top_step find v(top) at={tstop-2n}
.meas tran alpha param='(top_long-top_gain)/(16*lsb)'
.meas tran error_lsb param='abs(top_step-top_long)/(alpha*lsb)'
.meas tran sampled_offset_lsb param='(top_long-vcm_long)/(alpha*lsb)+0.5'
.end
