* the latch with the junction of its input pair's floating well to the substrate, which magic does not extract

.subckt latch_wells vdd vss inp inn clkl cmp cmpn
xcore vdd vss inp inn clkl cmp cmpn tail latch

* area in um2 and perimeter in um of the well as drawn by layout/latch.py
dtail vss tail sky130_fd_pr__model__parasitic__diode_ps2nw area=119.42 pj=45.26 $ input pair
.ends
