.subckt preamp vdd vss inp inn outp outn ibias

* bias mirror, 5 uA in, 30 uA tail
xbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ one sixth of the tail, same l, so the mirror ratio is set by width alone
xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=288 l=1 ad=83.52 as=83.52 pd=576.58 ps=576.58 $ gm/id 17.5 at l 1 (ss_cold table), vdsat 68 mV under the 133 mV left at ss_cold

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
