* typed out by cells/cdac.py
.subckt cdac top topl bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 term vss

* msb bit 9
* unit 3.2 x 3.2: 22.4 fF, sigma 0.14 %, midscale dnl sigma 0.25 lsb
xmsb9_00 top bot9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmsb9_01 top bot9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmsb9_02 top bot9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmsb9_03 top bot9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmsb9_04 top bot9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmsb9_05 top bot9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmsb9_06 top bot9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmsb9_07 top bot9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmsb9_08 top bot9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmsb9_09 top bot9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmsb9_10 top bot9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmsb9_11 top bot9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmsb9_12 top bot9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmsb9_13 top bot9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmsb9_14 top bot9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmsb9_15 top bot9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* msb bit 8
xmsb8_0 top bot8 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmsb8_1 top bot8 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmsb8_2 top bot8 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmsb8_3 top bot8 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmsb8_4 top bot8 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmsb8_5 top bot8 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmsb8_6 top bot8 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmsb8_7 top bot8 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* msb bit 7
xmsb7_0 top bot7 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmsb7_1 top bot7 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmsb7_2 top bot7 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmsb7_3 top bot7 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* msb bit 6
xmsb6_0 top bot6 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmsb6_1 top bot6 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* msb bit 5
xmsb5_0 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* lsb bit 4
xlsb4_00 topl bot4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xlsb4_01 topl bot4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xlsb4_02 topl bot4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xlsb4_03 topl bot4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xlsb4_04 topl bot4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xlsb4_05 topl bot4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xlsb4_06 topl bot4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xlsb4_07 topl bot4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xlsb4_08 topl bot4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xlsb4_09 topl bot4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xlsb4_10 topl bot4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xlsb4_11 topl bot4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xlsb4_12 topl bot4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xlsb4_13 topl bot4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xlsb4_14 topl bot4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xlsb4_15 topl bot4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* lsb bit 3
xlsb3_0 topl bot3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xlsb3_1 topl bot3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xlsb3_2 topl bot3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xlsb3_3 topl bot3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xlsb3_4 topl bot3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xlsb3_5 topl bot3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xlsb3_6 topl bot3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xlsb3_7 topl bot3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* lsb bit 2
xlsb2_0 topl bot2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xlsb2_1 topl bot2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xlsb2_2 topl bot2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xlsb2_3 topl bot2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* lsb bit 1
xlsb1_0 topl bot1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xlsb1_1 topl bot1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* lsb bit 0
xlsb0_0 topl bot0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* termination
xterm topl term sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* bridge, capm on topl and met3 plate on top
* cb = (cu_msb - d) (32 cu_lsb + cp_l) / (32 cu_lsb - cu_msb + d) - c(top, topl), with the units' own
* fringe in cu, the outer wire estimates of array_wires in cp_l and c(top, topl), and d = 32/31 of
* the coupling from bot4 to bot0 straight onto top, c(top, lsb).
* last pass of layout/bridge.py on the extracted array at tt: cu_msb 23.08 fF, cu_lsb 23.13 fF, cp_l 5.79 fF, c(top, topl) 0.59 fF, c(top, lsb) 0.08 fF, cb 23.32 fF, fringe bit 9 0.631 fF, fringe bits 8 to 5 0.632 fF
xbridge topl top sky130_fd_pr__cap_mim_m3_1 w=3.80 l=2.80
* the met4 strap is 0.36 um wide over each bit 9 unit, as sized by the same pass

* dummy ring around the 8 x 8 core
xdummy_00 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_01 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_02 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_03 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_04 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_05 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_06 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_07 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_08 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_09 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_10 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_11 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_12 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_13 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_14 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_15 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_16 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_17 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_18 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_19 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_20 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_21 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_22 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_23 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_24 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_25 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_26 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_27 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_28 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_29 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_30 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_31 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_32 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_33 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_34 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xdummy_35 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

.ends
