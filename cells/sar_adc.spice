* sar_adc: the converter's top level with estimated wire loads; the logic view comes from the bench
.include array_wires.spice
.include preamp_wells.spice
.include latch_wells.spice

* every block on the one rail
.subckt sar_adc vdd vss vin vrefp vrefn vcm ibias clk rst_n start
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc
xcore vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vss vin vrefp vrefn vcm ibias clk rst_n start
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc sar_adc_core
.ends

* each block on a supply port of its own, so that the power bench can feed them through sense sources
.subckt sar_adc_core vdd_bootstrap vdd_switch9 vdd_switch8 vdd_switch7 vdd_switch6 vdd_switch5
+ vdd_switch4 vdd_switch3 vdd_switch2 vdd_switch1 vdd_switch0 vdd_switch_term vdd_top_switch vdd_preamp vdd_latch vdd_clockgen vdd_logic
+ vss vin vrefp vrefn vcm ibias clk rst_n start
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc

* sampling
xboot vdd_bootstrap vss vin bus trkl trkln bootstrap

* bottom-plate switches, msb array then lsb array and termination
xsw9 vdd_switch9 vss bus bot9 vrefp vrefn trkl code9 dac_switch scale=16
xsw8 vdd_switch8 vss bus bot8 vrefp vrefn trkl code8 dac_switch scale=8
xsw7 vdd_switch7 vss bus bot7 vrefp vrefn trkl code7 dac_switch scale=4
xsw6 vdd_switch6 vss bus bot6 vrefp vrefn trkl code6 dac_switch scale=2
xsw5 vdd_switch5 vss bus bot5 vrefp vrefn trkl code5 dac_switch scale=1
xsw4 vdd_switch4 vss bus bot4 vrefp vrefn trkl code4 dac_switch scale=16
xsw3 vdd_switch3 vss bus bot3 vrefp vrefn trkl code3 dac_switch scale=8
xsw2 vdd_switch2 vss bus bot2 vrefp vrefn trkl code2 dac_switch scale=4
xsw1 vdd_switch1 vss bus bot1 vrefp vrefn trkl code1 dac_switch scale=2
xsw0 vdd_switch0 vss bus bot0 vrefp vrefn trkl code0 dac_switch scale=1
xswt vdd_switch_term vss bus term vrefp vrefn trkl vss dac_switch scale=1

* array
xdac top topl bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 term vss cdac
xtop vdd_top_switch vss top topl vcm vrefp trke trken top_switch
xwires top topl bus vss array_wires wire=1

* comparator
xpre vdd_preamp vss top vcm outp outn ibias prst preamp_wells
xlatch vdd_latch vss outp outn clkl cmp cmpn latch_wells

* timing and logic, the preamp's reset pulse counted with the clocks
xclock vdd_clockgen vss clk trk clkb clkl trke trken trkl trkln clockgen
xpulse vdd_clockgen vss clkb trkl prst reset_pulse
xlogic vdd_logic vss clkb rst_n start cmp trk code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc sar_logic

* estimated wire loads, met1 and met2 at about 0.1 fF/um
cwire_outp outp vss 3f
cwire_outn outn vss 3f
cwire_cmp cmp vss 5f
cwire_clkb clkb vss 20f
cwire_clkl clkl vss 8f
cwire_prst prst vss 5f
cwire_trkl trkl vss 30f
cwire_trkln trkln vss 10f
cwire_trke trke vss 5f
cwire_trken trken vss 5f
cwire_trk trk vss 5f
cwire_code9 code9 vss 10f
cwire_code8 code8 vss 10f
cwire_code7 code7 vss 10f
cwire_code6 code6 vss 10f
cwire_code5 code5 vss 10f
cwire_code4 code4 vss 10f
cwire_code3 code3 vss 10f
cwire_code2 code2 vss 10f
cwire_code1 code1 vss 10f
cwire_code0 code0 vss 10f
.ends
