dac_settle: array settling after the msb set toggles
.include $ROOT/cells/preamp_wells.spice
.include $ROOT/cells/latch_wells.spice
.include $ROOT/cells/array_wires.spice
* gear, because trapezoidal ringing on the reference nodes outlasts the 0.1 lsb band
.option method=gear

* supply and references
vsupply vdd 0 {vdd}
vrefp_source refp_in 0 0.9
rrefp refp_in vrefp 100
vrefn_source refn_in 0 0.1
rrefn refn_in vrefn 100
vcm_source cm_in 0 0.55
rcm cm_in vcm 100

* input through source and bootstrap resistance
vin_source in 0 0.5
rin in bus 1.3k

* track phases, trkl 2 ns after trke, tracking again from 235 ns
vtrke_source trke_in 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
rtrke trke_in trke 50
vtrken_source trken_in 0 pwl(0 0 100.05n 0 100.25n {vdd})
rtrken trken_in trken 50
vtrkl_source trkl_in 0 pwl(0 {vdd} 102n {vdd} 102.2n 0 235n 0 235.2n {vdd})
rtrkl trkl_in trkl 50

* msb set, up at 130 ns and down at 180 ns
vset_source set_in 0 pwl(0 0 130n 0 130.1n {vdd} 180n {vdd} 180.1n 0)
rset set_in set9 50

* switches
xswitch9 vdd 0 bus bot9 vrefp vrefn trkl set9 dac_switch scale=16
xswitch8 vdd 0 bus bot8 vrefp vrefn trkl 0 dac_switch scale=8
xswitch7 vdd 0 bus bot7 vrefp vrefn trkl 0 dac_switch scale=4
xswitch6 vdd 0 bus bot6 vrefp vrefn trkl 0 dac_switch scale=2
xswitch5 vdd 0 bus bot5 vrefp vrefn trkl 0 dac_switch scale=1
xswitch4 vdd 0 bus bot4 vrefp vrefn trkl 0 dac_switch scale=16
xswitch3 vdd 0 bus bot3 vrefp vrefn trkl 0 dac_switch scale=8
xswitch2 vdd 0 bus bot2 vrefp vrefn trkl 0 dac_switch scale=4
xswitch1 vdd 0 bus bot1 vrefp vrefn trkl 0 dac_switch scale=2
xswitch0 vdd 0 bus bot0 vrefp vrefn trkl 0 dac_switch scale=1
xswitch_term vdd 0 bus term vrefp vrefn trkl 0 dac_switch scale=1

* array
xarray top topl bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 term 0 cdac
xtop vdd 0 top topl vcm vrefp trke trken top_switch
xwires top topl bus 0 array_wires wire=1

* comparator as the load on top, latch held in reset
ibias ibias 0 5u
* prst from clkb, which rises 1.7 ns before each set edge. in convert the update moves top about 2 ns
* after clkb, of which dac_switch takes about 0.3 ns.
vclkb_source clkb_in 0 pwl(0 0 128.3n 0 128.5n {vdd} 150n {vdd} 150.2n 0 178.3n 0 178.5n {vdd})
rclkb clkb_in clkb 50
xpulse vdd 0 clkb 0 prst reset_pulse
xpre vdd 0 top vcm outp outn ibias prst preamp_wells
xlatch vdd 0 outp outn clkl cmp cmpn latch_wells
cwire_outp outp 0 3f
cwire_outn outn 0 3f
cwire_cmp cmp 0 5f
cwire_clkl clkl 0 8f
vclkl_source clkl_in 0 0
rclkl clkl_in clkl 50

.save v(top) v(set9) v(xswitch9.input_gate_n) v(xswitch9.low_gate) v(xswitch0.input_gate_n) v(xswitch0.low_gate)
.tran 20p 250n

.control
run
let preamp_wells = @d.xpre.dtail[cd] * 1e15
echo "preamp_wells_ff = $&preamp_wells"
let latch_wells = @d.xlatch.dtail[cd] * 1e15
echo "latch_wells_ff = $&latch_wells"

* levels and edges
meas tran set_rise when v(set9)=0.9 rise=1
meas tran set_fall when v(set9)=0.9 fall=1
meas tran top_low avg v(top) from=125n to=130n
meas tran top_high avg v(top) from=175n to=180n
meas tran top_end avg v(top) from=225n to=230n

* last exit from the 0.1 lsb band
let step = abs(top_high - top_low)
let band = 0.1 * step / 512
let error_rise = abs(v(top) - top_high)
let error_fall = abs(v(top) - top_end)
meas tran last_out_rise when error_rise=band cross=last from=130n to=179n
meas tran last_out_fall when error_fall=band cross=last from=180n to=229n
let settle_rise = (last_out_rise - set_rise) * 1e9
let settle_fall = (last_out_fall - set_fall) * 1e9
let settle = settle_rise
if settle_fall > settle_rise
  let settle = settle_fall
end
let step_mv = step * 1e3
echo "msb_step_mv = $&step_mv"
echo "settle_rise_ns = $&settle_rise"
echo "settle_fall_ns = $&settle_fall"
echo "settle_ns = $&settle"

* break before make on the largest and smallest group, gate midpoints
meas tran input_open when v(xswitch9.input_gate_n)=0.9 fall=1
meas tran ref_close when v(xswitch9.low_gate)=0.9 rise=1
meas tran ref_open when v(xswitch9.low_gate)=0.9 fall=last
meas tran input_close when v(xswitch9.input_gate_n)=0.9 rise=1
let gap_to_ref = (ref_close - input_open) * 1e9
let gap_to_input = (input_close - ref_open) * 1e9
echo "gap_to_reference_ns_group9 = $&gap_to_ref"
echo "gap_to_input_ns_group9 = $&gap_to_input"

meas tran input_open when v(xswitch0.input_gate_n)=0.9 fall=1
meas tran ref_close when v(xswitch0.low_gate)=0.9 rise=1
meas tran ref_open when v(xswitch0.low_gate)=0.9 fall=last
meas tran input_close when v(xswitch0.input_gate_n)=0.9 rise=1
let gap_to_ref = (ref_close - input_open) * 1e9
let gap_to_input = (input_close - ref_open) * 1e9
echo "gap_to_reference_ns_group0 = $&gap_to_ref"
echo "gap_to_input_ns_group0 = $&gap_to_input"
.endc
.end
