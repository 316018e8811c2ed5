* the preamplifier with the junctions of its floating wells to the substrate, which magic does not extract

.subckt preamp_wells vdd vss inp inn outp outn ibias prst
xcore vdd vss inp inn outp outn ibias prst tail drainp drainn preamp

* area in um2 and perimeter in um of each drawn well
dtail vss tail sky130_fd_pr__model__parasitic__diode_ps2nw area=300 pj=70 $ input pair
dcasp vss drainp sky130_fd_pr__model__parasitic__diode_ps2nw area=50 pj=30 $ cascode on outp
dcasn vss drainn sky130_fd_pr__model__parasitic__diode_ps2nw area=50 pj=30 $ cascode on outn
.ends
