preamp gain at balance, the block alone
.include $ROOT/cells/preamp_wells.spice

vsupply vdd 0 {vdd}
vcmsrc vcmsrc 0 0.55
rcm vcmsrc inn 100
vinp inp 0 0.55 ac 1
ibias ibias 0 5u
vprst prst 0 0
xpre vdd 0 inp inn outp outn ibias prst preamp_wells

.control
save v(outp) v(outn)
op
let preamp_wells = @d.xpre.dtail[cd] * 1e15
echo "preamp_wells_ff = $&preamp_wells"

ac lin 1 1k 1k
let gain = mag(v(outp) - v(outn))
echo "gain = $&gain"
.endc
.end
