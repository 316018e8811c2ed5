input-referred noise of the converter, estimate from .noise plus kT/C
.include $ROOT/cells/preamp_wells.spice
.include $ROOT/cells/latch_wells.spice
.include $ROOT/cells/array_wires.spice

* ngspice devices are silent in transient, so every term below comes from small-signal
* analyses at the conversion operating point and the total is an estimate.
* .options sparse keeps the default solver because KLU breaks .noise.
.options sparse

vsupply vdd 0 {vdd}
vrefp_source refp_in 0 0.9
rrefp refp_in vrefp 100
vcm_source cm_in 0 0.55
rcm cm_in vcm 100
ibias_alpha ibias_alpha 0 5u
ibias_total ibias_total 0 5u
btemp kelvin 0 v=temper+273.15

* array in conversion, all bottom plates stepped together: alpha, the coupling onto top over its capacitance
vbottom bottom 0 0.5 ac 1
xarray_alpha top_alpha topl_alpha bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom 0 cdac
xtop_alpha vdd 0 top_alpha topl_alpha vcm vrefp 0 vdd top_switch
xwires_alpha top_alpha topl_alpha 0 0 array_wires wire=1
xpre_alpha vdd 0 top_alpha vcm outp_alpha outn_alpha ibias_alpha 0 preamp_wells
xlat_alpha vdd 0 outp_alpha outn_alpha 0 cmp_alpha cmpn_alpha latch_wells

* top is held at vcm by a source whose current gives the coupling of the plates onto top. left
* floating, top has no dc path and settles near vss with the preamplifier fully steered.
vhold_alpha top_alpha 0 dc 0.55 ac 0

* same array with top driven: total capacitance on top
vbottom_ground bottom_ground 0 0.5
vhold_total top_total 0 dc 0.55 ac 1
xarray_total top_total topl_total bottom_ground bottom_ground bottom_ground bottom_ground bottom_ground bottom_ground
+ bottom_ground bottom_ground bottom_ground bottom_ground bottom_ground 0 cdac
xtop_total vdd 0 top_total topl_total vcm vrefp 0 vdd top_switch
xwires_total top_total topl_total 0 0 array_wires wire=1
xpre_total vdd 0 top_total vcm outp_total outn_total ibias_total 0 preamp_wells
xlat_total vdd 0 outp_total outn_total 0 cmp_total cmpn_total latch_wells

* preamplifier and latch input pair for .noise
.include $ROOT/benches/comparator_noise.spice

.control
save v(vdd) v(kelvin) v(drain_p) v(drain_n) i(vhold_alpha) v(bottom) i(vhold_total) v(outp_pre) v(outn_pre)
op
let preamp_wells = @d.xpre_total.dtail[cd] * 1e15
echo "preamp_wells_ff = $&preamp_wells"
let latch_wells = @d.xlat_total.dtail[cd] * 1e15
echo "latch_wells_ff = $&latch_wells"
let pair_current = v(drain_p) / $r_int
let latch_pair_ua = pair_current * 1e6
echo "latch_pair_ua = $&latch_pair_ua"
echo "r_int = $r_int"
let temperature = v(kelvin)
set kelvin = "$&temperature"

ac lin 1 1meg 1meg
let c_top = mag(i(vhold_total)) / (2 * pi * 1e6)
let alpha = mag(i(vhold_alpha)) / (2 * pi * 1e6 * c_top) / mag(v(bottom))
let c_top_ff = c_top * 1e15
echo "alpha = $&alpha"
echo "c_top_ff = $&c_top_ff"
let ktc = sqrt(1.380649e-23 * $kelvin / c_top) / alpha * 1e6
set alpha = "$&alpha"
set ktc = "$&ktc"

ac lin 1 1k 1k
let gain_pre = mag(v(outp_pre) - v(outn_pre))
let gain_rep = mag(v(drain_n) - v(drain_p))
echo "preamp_gain = $&gain_pre"
echo "replica_gain = $&gain_rep"
set gain_pre = "$&gain_pre"
set gain_rep = "$&gain_rep"

* noise vectors are dropped under a save list
save all
noise v(outp_pre, outn_pre) vpre_in dec 20 1k 10g
let preamp_uv = onoise_total / $gain_pre / $alpha * 1e6
set preamp_uv = "$&preamp_uv"

noise v(drain_n, drain_p) vrep_in dec 20 1k 10g
let latch_uv = onoise_total / $gain_rep / $gain_pre / $alpha * 1e6
set latch_uv = "$&latch_uv"

* the conversion-phase switch noise is taken equal to the sampled kT/C term
let total_uv = sqrt(2 * $ktc^2 + $preamp_uv^2 + $latch_uv^2)
let total_lsb = total_uv / 781.25
echo "ktc_sampled_uv = $ktc"
echo "ktc_conversion_uv = $ktc"
echo "preamp_uv = $preamp_uv"
echo "latch_uv = $latch_uv"
echo "total_uv = $&total_uv"
echo "total_lsb = $&total_lsb"
.endc
.end
