.subckt preamp vdd vss inp inn outp outn ibias prst tail

* tail is a port because it carries the input pair's floating well, whose junction to the substrate
* sits in preamp_wells

* bias mirror, 5 uA in, 30 uA tail
xbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ one sixth of the tail, same l, so the mirror ratio is set by width alone
xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=288 l=1 ad=83.52 as=83.52 pd=576.58 ps=576.58 $ gm/id 17.5 at l 1 (ss_cold table), vdsat 68 mV under the 133 mV left at ss_cold
* tail gate held against the kick of the common-source node through the tail's cgd and the fringe of
* its drain contacts, which the drawn cell adds (6.5 fF from tail to ibias, 24 fF before the contacts were
* cut back). the gate sits only 0.29 V to 0.6 V below vdd, so the device is in depletion and gives about
* a fifth of its oxide. the width is set by dac_settle with that fringe at the locked corners and the
* crossings: 28 um left top 20 ns to 24 ns off its band, 56 um 10.5 ns at ss with low passives, 80 um
* at most 7.2 ns.
xhold vdd ibias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58

* input pair, bulk on the common source
* the drain junctions sit on the common-source node, and the off side's drain falls with the starved
* output, so each device is two fingers around one drain. half the junction took 1.6 ns off the
* settling of top at ff_hot.
xinp drainn inp tail tail sky130_fd_pr__pfet_01v8 w=50 l=0.4 ad=7.25 as=14.5 pd=50.58 ps=101.16 $ gm/id 16 (tt table), 20 um2 for offset; two fingers with the drain between them
xinn drainp inn tail tail sky130_fd_pr__pfet_01v8 w=50 l=0.4 ad=7.25 as=14.5 pd=50.58 ps=101.16 $ gm/id 16 (tt table), 20 um2 for offset; two fingers with the drain between them

* cascodes, gate on vss
* the pair's drains sit one vsg of the same device type above vss, so the on side stays in saturation
* with top 0.36 V below vcm, and top no longer sees the output swing through the pair's cgd.
* bulk on vdd: a well of their own on each drain put its junction there, and the starved side's drain
* then took up to 21 ns to recover at tt
xcasn outn vss drainn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ narrow, so vsg and the room under the outputs grow: 0.66 V at ff_hot
xcasp outp vss drainp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ narrow, so vsg and the room under the outputs grow: 0.66 V at ff_hot

* loads, diodes with a weaker cross-coupled pair
* the diodes run near gm/id 12, so the outputs sit at 0.52 V to 0.59 V. the cross-coupled pair
* takes back 0.7 of their conductance for a gain near 5, and its loop gain of about 0.5 cannot latch.
* together they carry almost the gm of the input pair, so their mismatch reaches the input nearly
* undivided.
xloadp outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/id near 12 at balance
xloadn outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/id near 12 at balance
xcrossp outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 0.7 of the diode width
xcrossn outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 0.7 of the diode width

* load capacitors
xcapp outp vss sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6 $ 190 fF: the cross-coupled pair adds noise current, so more than the 150 fF of the plan
xcapn outn vss sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6 $ 190 fF: the cross-coupled pair adds noise current, so more than the 150 fF of the plan

* output reset after each decision
xreset outp prst outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 1 kOhm, shorts the outputs well within 1 ns
.ends
