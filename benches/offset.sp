comparator offset from one slow ramp

vsupply vdd 0 {vdd}
vcmsrc vcmsrc 0 0.55
rcm vcmsrc inn 100
ibias ibias 0 5u

* ramp of 20 mV over 100 clock cycles, 0.2 mV a decision
vtopsrc topsrc 0 pwl(0 0.54 100n 0.54 8.433u 0.56)
rtop topsrc inp 100

* 12 MHz clock and a two-stage clkl buffer
vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 41.17n 83.33n)
rclk clksrc clk 50
xbuf1n clkm clk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf1p clkm clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf2n clkl clkm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf2p clkl clkm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xpre vdd 0 inp inn outp outn ibias preamp
xlat vdd 0 outp outn clkl cmp cmpn latch

* one logic input on each output
xldpn cmpl cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xldpp cmpl cmp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldnn cmpnl cmpn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xldnp cmpnl cmpn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save v(vdd) v(topsrc) v(vcmsrc) v(cmp)
tran 0.2n 8.45u 0 0.2n
let half = v(vdd)[0] / 2
meas tran trip_time when v(cmp)=half rise=1 from=150n
meas tran trip find v(topsrc) at=trip_time
meas tran reference find v(vcmsrc) at=trip_time
let offset_mv = (trip - reference) * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
