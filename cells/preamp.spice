.subckt preamp vdd vss inp inn outp outn ibias

* bias mirror, 5 uA in, 30 uA tail
xbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/id 13 at l 1 (tt table), lvt for tail headroom at 1.71 V
xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ ratio 6, wide for a low vdsat at ss_cold

* input pair, bulk on the common source
xinp outn inp tail tail sky130_fd_pr__pfet_01v8 w=50 l=0.4 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ gm/id 16 (tt table), 20 um2 for offset, width kept down for the load on top
xinn outp inn tail tail sky130_fd_pr__pfet_01v8 w=50 l=0.4 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ gm/id 16 (tt table), 20 um2 for offset, width kept down for the load on top

* diode loads
xloadp outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=3 ad=0.33 as=0.33 pd=2.88 ps=2.88 $ gm/id 3.4 in the tt op: gain 4.3 or more, output 1.0 V to 1.1 V
xloadn outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=3 ad=0.33 as=0.33 pd=2.88 ps=2.88 $ gm/id 3.4 in the tt op: gain 4.3 or more, output 1.0 V to 1.1 V

* load capacitors
xcapp outp vss sky130_fd_pr__cap_mim_m3_1 w=8.55 l=8.55 $ 151 fF, sets the noise bandwidth
xcapn outn vss sky130_fd_pr__cap_mim_m3_1 w=8.55 l=8.55 $ 151 fF, sets the noise bandwidth
.ends
