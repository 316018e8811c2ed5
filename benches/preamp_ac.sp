preamp gain, bandwidth, output common mode, current and recovery
.include $ROOT/cells/preamp_wells.spice
.include $ROOT/cells/latch_wells.spice

vsupply vdd 0 {vdd}
vsense vdd vdda 0
vcmsrc vcmsrc 0 0.55
rcm vcmsrc inn 100
* top steps to full scale and back to 0.25 LSB of the other sign, both ways, through 430 ohm into
* 800 fF, so that it comes within 10 mV about 1.4 ns after the step starts, as the array does
vtopsrc topsrc 0 pwl(0 0.55 20n 0.55 20.5n 0.9 100n 0.9 100.5n 0.5498 300n 0.5498 300.5n 0.2 400n 0.2 400.5n 0.5502) ac 1
rtop topsrc inp 430
ctop inp 0 800f
ibias ibias 0 5u

* clkb rises 2 ns before each step of top. in convert the update moves top 2.03 ns to 2.08 ns after
* prst rises at ss_hot and ff_hot, so prst ends as soon after the step as in the converter.
vclkb_source clkb_in 0 pwl(0 0 18n 0 18.2n {vdd} 60n {vdd} 60.2n 0 98n 0 98.2n {vdd} 200n {vdd} 200.2n 0
+ 298n 0 298.2n {vdd} 350n {vdd} 350.2n 0 398n 0 398.2n {vdd})
rclkb clkb_in clkb 50
xpulse vdd 0 clkb 0 prst reset_pulse
xpre vdda 0 inp inn outp outn ibias prst preamp_wells

* copy of the tail source at the tail's own bias, for its vdsat: the drawn preamplifier's devices
* cannot be probed by name. the copy's gate and drain follow through e-sources, so it loads nothing.
egate_copy gate_copy 0 ibias 0 1
etail_copy tail_copy 0 xpre.tail 0 1
xtail_copy tail_copy gate_copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=288 l=1 ad=83.52 as=83.52 pd=576.58 ps=576.58
* latch held in reset as the load
xlat vdd 0 outp outn clkl cmp cmpn latch_wells
vclk clksrc 0 0
rclk clksrc clkl 50

.control
save v(outp) v(outn) v(inp) v(vdda) v(xpre.tail) i(vsense) @m.xtail_copy.msky130_fd_pr__pfet_01v8_lvt[vdsat]
op
let preamp_wells = @d.xpre.dtail[cd] * 1e15
echo "preamp_wells_ff = $&preamp_wells"
let latch_wells = @d.xlat.dtail[cd] * 1e15
echo "latch_wells_ff = $&latch_wells"
let out_cm = (v(outp) + v(outn)) / 2
let current = i(vsense) * 1e6
echo "out_cm_v = $&out_cm"
echo "preamp_ua = $&current"

* tail headroom
let tail_vds = (v(vdda) - v(xpre.tail)) * 1e3
let tail_vdsat = abs(@m.xtail_copy.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1e3
let tail_margin = tail_vds - tail_vdsat
echo "tail_vds_mv = $&tail_vds"
echo "tail_vdsat_mv = $&tail_vdsat"
echo "tail_margin_mv = $&tail_margin"

ac dec 20 1k 10g
let gain_ac = mag(v(outp) - v(outn))
meas ac dc_gain find gain_ac at=1k
let edge = dc_gain * 0.7071
meas ac corner_hz when gain_ac=edge fall=1
let bw_mhz = corner_hz / 1e6
echo "gain = $&dc_gain"
echo "bw_mhz = $&bw_mhz"

tran 0.05n 500n
let diff = v(outp) - v(outn)
meas tran fall_cross when diff=0 cross=last from=100n to=300n
meas tran rise_cross when diff=0 cross=last from=400n to=500n
meas tran fall_end find diff at=299n
meas tran rise_end find diff at=499n
let recovery_fall = (fall_cross - 100n) * 1e9
let recovery_rise = (rise_cross - 400n) * 1e9
* an output still on the wrong sign at the end of its window counts as the whole window
if fall_end > 0
  let recovery_fall = 200
end
if rise_end < 0
  let recovery_rise = 100
end
let recovery_ns = recovery_fall
if recovery_rise > recovery_fall
  let recovery_ns = recovery_rise
end
echo "recovery_fall_ns = $&recovery_fall"
echo "recovery_rise_ns = $&recovery_rise"
echo "recovery_ns = $&recovery_ns"
.endc
.end
