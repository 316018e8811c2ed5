.subckt latch vdd vss inp inn clkl cmp cmpn tail

* tail is a port because it carries the input pair's floating well, whose junction to the substrate
* sits in latch_wells

* clock for the pmos core, on while clkl is high
xclkn clkn clkl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the tail and four reset gates
xclkp clkn clkl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail and four reset gates

* strongarm core, pmos input because the preamp outputs sit at 0.5 V to 0.7 V
xtail tail clkn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ clk to cmp 4.1 ns at ss_cold, 2.3 ns ahead of clkb
xinp da inp tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt: vsg about 1 V from the preamp level. wide for gm/id and offset
xinn db inn tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt: vsg about 1 V from the preamp level. wide for gm/id and offset

* integration capacitors
xcapa da vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 $ 83 fF, and about 19 fF of drawn wiring on da: 102 fF in all sets the latch noise
xcapb db vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 $ 83 fF, and about 19 fF of drawn wiring on db: 102 fF in all sets the latch noise

* regeneration
xpa lp ln da vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low switched charge
xpb ln lp db vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low switched charge
xna lp ln vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low switched charge
xnb ln lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low switched charge

* reset to vss while clkl is low
xrla lp clkn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half a cycle to reset, minimum size
xrlb ln clkn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half a cycle to reset, minimum size
xrda da clkn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ clears the memory of the pair drains
xrdb db clkn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ clears the memory of the pair drains

* buffers give ln and lp the same load in either output state
xbsn setn ln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, light load on ln
xbsp setn ln vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum size, light load on ln
xbrn resetn lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, light load on lp
xbrp resetn lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum size, light load on lp

* nand sr latch, holds while the core resets
xq1p cmp setn vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ drives one logic input
xq2p cmp cmpn vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ drives one logic input
xq1n cmp setn q1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ series pair, each half the pmos width
xq2n q1 cmpn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ series pair, each half the pmos width
xb1p cmpn resetn vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ mirror of the cmp side
xb2p cmpn cmp vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ mirror of the cmp side
xb1n cmpn resetn b1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ mirror of the cmp side
xb2n b1 cmp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ mirror of the cmp side
.ends
