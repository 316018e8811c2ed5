array capacitances in the conversion state, top_switch open and the preamplifier on top
.include $ROOT/cells/preamp_wells.spice
.include $ROOT/cells/latch_wells.spice
.include $ROOT/cells/array_wires.spice

vsupply vdd 0 {vdd}
vrefp_source refp_in 0 0.9
rrefp refp_in vrefp 100
vcm_source cm_in 0 0.55
rcm cm_in vcm 100
ibias ibias 0 5u

* top and topl held at their sampling levels, every node driven in turn
vtop top 0 dc 0.55 ac 0
vtopl topl 0 dc 0.9 ac 0
vbot9 bot9 0 dc 0.1 ac 0
vbot8 bot8 0 dc 0.1 ac 0
vbot7 bot7 0 dc 0.1 ac 0
vbot6 bot6 0 dc 0.1 ac 0
vbot5 bot5 0 dc 0.1 ac 0
vbot4 bot4 0 dc 0.1 ac 0
vbot3 bot3 0 dc 0.1 ac 0
vbot2 bot2 0 dc 0.1 ac 0
vbot1 bot1 0 dc 0.1 ac 0
vbot0 bot0 0 dc 0.1 ac 0
vterm term 0 dc 0.1 ac 0

xarray top topl bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 term 0 cdac
xswitch vdd 0 top topl vcm vrefp 0 vdd top_switch
xwires top topl 0 0 array_wires wire=1
xpre vdd 0 top vcm outp outn ibias 0 preamp_wells
xlat vdd 0 outp outn 0 cmp cmpn latch_wells

.control
set num_threads=1
save i(vtop) i(vtopl)
let omega = 2 * pi * 1e6

* own and mutual capacitance of top and topl
alter vtop acmag = 1
ac lin 1 1meg 1meg
let preamp_wells = @d.xpre.dtail[cd] * 1e15
echo "preamp_wells_ff = $&preamp_wells"
let latch_wells = @d.xlat.dtail[cd] * 1e15
echo "latch_wells_ff = $&latch_wells"
let c_top_total = -imag(i(vtop)) / omega
let c_top_topl = imag(i(vtopl)) / omega
echo "c_top_total = $&c_top_total"
echo "c_top_topl = $&c_top_topl"
alter vtop acmag = 0
alter vtopl acmag = 1
ac lin 1 1meg 1meg
let c_topl_total = -imag(i(vtopl)) / omega
echo "c_topl_total = $&c_topl_total"
alter vtopl acmag = 0

* each bottom line onto top and topl
foreach line bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 term
  alter v$line acmag = 1
  ac lin 1 1meg 1meg
  let c_top_line = imag(i(vtop)) / omega
  let c_topl_line = imag(i(vtopl)) / omega
  echo "c_top_$line = $&c_top_line"
  echo "c_topl_$line = $&c_topl_line"
  alter v$line acmag = 0
end
.endc
.end
