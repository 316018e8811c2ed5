comparator noise at top, estimate from .noise of the preamplifier and a latch input pair replica
.include $ROOT/cells/preamp_wells.spice
.include $ROOT/cells/latch_wells.spice
* .options sparse keeps the default solver because KLU breaks .noise
.options sparse

vsupply vdd 0 {vdd}
vcm_source cm_in 0 0.55
rcm cm_in vcm 100

.include $ROOT/benches/comparator_noise.spice

.control
set num_threads=1
save v(drain_p) v(drain_n) v(outp_pre) v(outn_pre) v(vdd)
ac lin 1 1k 1k
let preamp_wells = @d.xpre.dtail[cd] * 1e15
echo "preamp_wells_ff = $&preamp_wells"
let latch_wells = @d.xlat.dtail[cd] * 1e15
echo "latch_wells_ff = $&latch_wells"
let gain_pre = mag(v(outp_pre) - v(outn_pre))
let gain_rep = mag(v(drain_n) - v(drain_p))
set gain_pre = "$&gain_pre"
set gain_rep = "$&gain_rep"

* noise vectors are dropped under a save list
save all
noise v(outp_pre, outn_pre) vpre_in dec 20 1k 10g
let preamp_noise = onoise_total / $gain_pre
set preamp_noise = "$&preamp_noise"
noise v(drain_n, drain_p) vrep_in dec 20 1k 10g
let latch_noise = onoise_total / $gain_rep / $gain_pre
let comparator_noise = sqrt($preamp_noise^2 + latch_noise^2)
echo "preamp_noise_v = $preamp_noise"
echo "latch_noise_v = $&latch_noise"
echo "comparator_noise_v = $&comparator_noise"
.endc
.end
