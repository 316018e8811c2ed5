* the preamplifier with the junction of its input pair's floating well to the substrate, which magic does not extract

.subckt preamp_wells vdd vss inp inn outp outn ibias prst
xcore vdd vss inp inn outp outn ibias prst tail preamp

* area in um2 and perimeter in um of the input pair's well as drawn by layout/preamp.py
dtail vss tail sky130_fd_pr__model__parasitic__diode_ps2nw area=189.14 pj=71.98 $ input pair
.ends
