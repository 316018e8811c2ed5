.subckt bootstrap vdd vss vin bus trkl trkln

* sampling switch
* ron below 170 ohm at every corner with vgs about 0.85 vdd, body effect at vin 0.9 v included
xmsw bus gate vin vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* boost capacitor
* 206 ff against about 30 ff on the gate node. the capm plate is on the boosted node, so the
* larger met3 parasitic sits on the driven low plate.
xcb boost low sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* charge path in hold
* refills the capacitor well within the hold time, bulk on the boosted node
xmp4 vdd gate boost boost sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the low plate at vss while the gate charges at the start of tracking
xmn3 low hold vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* boost path in tracking
* pulls the low plate to vin as soon as mn3 lets go
xmn1 low gate vin vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* narrow, so that the gate rises no faster than mn1 can follow
xmp2 gate pgate boost boost sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate of mp2
* minimum size, only moves the gate of mp2
xmn6 pgate gate low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp6 pgate trkl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* start-up, pulls pgate to the low plate while that is still at vss
xmn6s pgate trkl low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* release of the low plate
* mn3 lets go about 1 ns after trkln falls, once the gate is up. released together with trkln,
* the floating plate was dragged below vss by the charging gate and pgate followed, which put
* more than 1.95 v across mp6. until then the input sees mn1 and mn3 in series to vss.
xmi1 holdn trkln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* weak and short, so that little of the trkln edge couples into holdn
xmi2 holdn trkln vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 35 ff, sets the release delay and soaks up the kick from trkln
xmi5 vss holdn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stiff, or the falling low plate pulls the gate of mn3 below vss through its overlap
xmi3 hold holdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi4 hold holdn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate pull-down
* the cascode on vdd keeps vds of mn5 below vdd while the gate sits near vin + vdd. low vt, because
* mid sits one threshold below vdd and a standard device put 1.947 v across mn7 at ss, 1.89 v and 0 c
xmn7 gate vdd mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* turns the switch off within 0.2 ns, kept narrow so that trkln kicks the gate less
xmn5 mid trkln vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
