.subckt latch vdd vss inp inn clkl cmp cmpn

* strongarm core
xtail tail clkl vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ about 70 uA a side at the start of integration, delay under 3 ns at ff
xinp da inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 14 at 70 uA (tt table) for noise, 10 um2 for offset
xinn db inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 14 at 70 uA (tt table) for noise, 10 um2 for offset

* integration capacitors
xcapa da vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 $ 80 fF: integration about 0.5 ns, sets the latch noise
xcapb db vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 $ 80 fF: integration about 0.5 ns, sets the latch noise

* regeneration
xna ln lp da vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low switched charge
xnb lp ln db vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low switched charge
xpa ln lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low switched charge
xpb lp ln vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low switched charge

* reset while clkl is low
xrla ln clkl vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half a cycle to reset, minimum size
xrlb lp clkl vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half a cycle to reset, minimum size
xrda da clkl vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ clears the memory of the pair drains
xrdb db clkl vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ clears the memory of the pair drains

* buffers give ln and lp the same load in either output state
xbsn set ln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, light load on ln
xbsp set ln vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum size, light load on ln
xbrn reset lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, light load on lp
xbrp reset lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum size, light load on lp

* nor sr latch, holds while the core resets
xq1n cmp reset vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ drives one logic input
xq2n cmp cmpn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ drives one logic input
xq1p q1 reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ series pair at twice the nmos width
xq2p cmp cmpn q1 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ series pair at twice the nmos width
xb1n cmpn set vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ mirror of the cmp side
xb2n cmpn cmp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ mirror of the cmp side
xb1p b1 set vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ mirror of the cmp side
xb2p cmpn cmp b1 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ mirror of the cmp side
.ends
