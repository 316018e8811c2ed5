.subckt top_switch vdd vss top topl vcm vrefp trke trken

* top to vcm
* w 1 l 0.3: 3.9 kOhm at ss_cold, tau 3 ns on 0.78 pF, charge kept small for the sampled offset
xmain top trke vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* injection dummy
* half width with both ends on top, so it takes back the half of the channel charge that lands on top
xdummy top trken top vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58

* topl to vrefp
* low-vt pmos because a standard one has 450 kOhm at 0.9 V and ss_cold. w 1.26 l 0.35 gives 18 kOhm,
* tau 14 ns on the lsb half, 1 mV well inside the track window. injection reaches top only through the bridge.
xtopl topl trken vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1
* nmos half of a transmission gate. topl floats in hold and is pulled toward vrefn by a falling input,
* and from there the pmos alone, with only 0.9 V of gate drive, left it 43 mV short after 83 ns at
* ss_cold. low-vt, because a standard device is nearly off at 0.9 V and ss_cold; minimum size for the
* load on topl, and its injection is the same in every sample.
xtopln topl trke vrefp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
