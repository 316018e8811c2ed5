.subckt reset_pulse vdd vss clkb trkl prst

* pulse after each clkb edge, past the dac update that follows it
* four lvt long-channel stages into gate capacitors, as in the clkb delay line of clockgen, and an
* inverter. the update moves top from about 2 ns after clkb, and the outputs must stay shorted until
* top is within a few mV: released at 3.4 ns, a full-scale step through the array left 21 ns of
* recovery at tt. a fifth stage held top off its band for 8.3 ns at ff_hot after the release.
xd1p late1 clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n late1 clkb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1n vss late1 vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xc1p vdd late1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xd2p late2 late1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2n late2 late1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2n vss late2 vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xc2p vdd late2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xd3p late3 late2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3n late3 late2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3n vss late3 vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xc3p vdd late3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xd4p late4 late3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4n late4 late3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4n vss late4 vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xc4p vdd late4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xi4p late_n late4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4n late_n late4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1p pulse_n clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2p pulse_n late_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1n pulse_n clkb pulse_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg2n pulse_mid late_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* held through tracking and the same three stages past the fall of trkl
* the first dac update of a conversion waits for trkl and break-before-make, and top dips by about
* 60 mV as the input legs open. a pulse from clkb alone ended 1 ns before that at ss_hot, and the
* outputs had not forgotten the dip 34 ns later at 24 MHz.
xt1p track1 trkl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1n track1 trkl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1n vss track1 vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xk1p vdd track1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xt2p track2 track1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2n track2 track1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2n vss track2 vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xk2p vdd track2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xt3p track3 track2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3n track3 track2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk3n vss track3 vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xk3p vdd track3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08

* nand of the two, so prst is high while either is
xo1p prst pulse_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2p prst track3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1n prst pulse_n output_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo2n output_mid track3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
