* sources and loads around the whole converter, shared by convert, full_steps and power
* the including deck sets tclk

* supplies, references and ibias ramp up in 0.3 us, and rst_n and start are released 0.5 us later, the
* datasheet's start-up time: the preamplifier's bias node, which carries the tail's hold capacitor, is pulled
* down by the 5 uA bias current alone, and with 0.25 us the first conversion read one code low
.param tramp=0.3u
.param trun=0.8u

* supply and references, ramped together
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vrefp_src refp_s 0 pwl(0 0 {tramp} 0.9)
vrefn_src refn_s 0 pwl(0 0 {tramp} 0.1)
vcm_src cm_s 0 pwl(0 0 {tramp} 0.55)
rrefp refp_s vrefp 100
rrefn refn_s vrefn 100
rcm cm_s vcm 100
ibias ibias 0 pwl(0 0 {tramp} 5u)

* clock and controls through 50 ohm with 0.5 ns edges
vclk_src clk_s 0 pulse(0 {vdd} {tramp} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_s clk 50
vrst_src rst_s 0 pwl(0 0 {trun} 0 {trun+0.5n} {vdd})
rrst rst_s rst_n 50
vstart_src start_s 0 pwl(0 0 {trun} 0 {trun+0.5n} {vdd})
rstart start_s start 50

* output pins into the next stage's inputs
cdata9 data9 0 5f
cdata8 data8 0 5f
cdata7 data7 0 5f
cdata6 data6 0 5f
cdata5 data5 0 5f
cdata4 data4 0 5f
cdata3 data3 0 5f
cdata2 data2 0 5f
cdata1 data1 0 5f
cdata0 data0 0 5f
ceoc eoc 0 5f
