* sar_logic: the RTL in ngspice through d_cosim, a Verilator build made by `make cosim`
.subckt sar_logic vdd vss clk rst_n start cmp trk code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc

* input thresholds at half the corner's supply
ain [clk rst_n start cmp] [dclk drst dstart dcmp] sar_logic_in
.model sar_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* d_cosim maps the first node of each list to the vector's top bit
acore [dcmp dstart drst dclk]
+ [deoc ddata9 ddata8 ddata7 ddata6 ddata5 ddata4 ddata3 ddata2 ddata1 ddata0
+ dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dtrk] sar_logic_core
.model sar_logic_core d_cosim simulation="$ROOT/build/rtl/sar_logic_cosim.so"

* the kit's rails and 0.1 ns edges, stated because the bridges default to 1 ns
aout [dtrk dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+ ddata9 ddata8 ddata7 ddata6 ddata5 ddata4 ddata3 ddata2 ddata1 ddata0 deoc]
+ [trk code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc] sar_logic_out
.model sar_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n
.ends
