.subckt clockgen vdd vss clk trk clkb clkl trke trken trkl trkln

* latch clock, held low while trkl is high
* the latch must sit in reset when trke opens. fired during tracking, it kicked the preamplifier
* outputs down by about 70 mV at that moment, and the preamplifier's cgd put 0.6 lsb onto top.
* the first stage is a nand of clk and trkln, with clk on the output side, light on the 50 ohm line
xl1p clkl_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1q clkl_n trkln vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1n clkl_n clk gate_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl1m gate_mid trkln vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 20 ff in under 0.1 ns (delay table, wn 1 at 20 ff)
xl2p clkl clkl_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xl2n clkl clkl_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* logic clock delay line
xd0p delay0 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd0n delay0 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt long-channel stages into gate capacitors, about 1.3 ns each at tt. they spread 1.55 times
* from ff_hot to ss_hot, against about 1.9 for standard vt into mim loads. the capacitors are 1.75 um
* wide so that ff at 1.89 V and 0 C still gives 4.13 ns, while ss_hot gives 7.71 ns.
xd1p delay1 delay0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n delay1 delay0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1n vss delay1 vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xc1p vdd delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xd2p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2n vss delay2 vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xc2p vdd delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xd3p delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3n vss delay3 vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xc3p vdd delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xd4p delay4 delay3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4n delay4 delay3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4n vss delay4 vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xc4p vdd delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08

* logic clock buffer
* minimum input, squares up the slow edge of the delay line
xb1p buffer1 delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n buffer1 delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* taper of about 3
xb2p buffer2 buffer1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2n buffer2 buffer1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 150 ff with a 10 to 90 % rise of 0.3 ns at tt and 0.42 ns at ss_cold
xb3p clkb buffer2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb3n clkb buffer2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* early track phase
xe1p trk_n trk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1n trk_n trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 10 ff each in about 0.05 ns (delay table, wn 1 at 10 ff)
xe2p trke trk_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe2n trke trk_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe3p trken trke vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe3n trken trke vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* late track phase
* long-channel pair into 15 ff, 1.3 ns to 2.3 ns on the falling edge of trk over the corners
xs1p late1 trk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n late1 trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs1 late1 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xs2p late2 late1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n late2 late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor of trk and its delayed copy, so trkl rises with trk and falls late
xn1p nor_mid trk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2p nor late2 nor_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1n nor trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2n nor late2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 80 ff each in about 0.2 ns (delay table, wn 1 at 100 ff scaled by 1.5)
xk1p trkl nor vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xk1n trkl nor vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xk2p trkln trkl vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xk2n trkln trkl vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends
