current_design sar_logic

set period [expr {1000.0 / 24.0}]
create_clock -name clk -period $period [get_ports clk]

# 5 % derate on cells and wires, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers: clockgen's output inverter for clk, the latch's SR stage for cmp
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_4 -pin Y [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {cmp start rst_n}]

# loads: the set inputs of dac_switch, whose gate width scales 16, 8, 4, 2, 1 in each half
foreach bit {9 8 7 6 5 4 3 2 1 0} {
  set_load [expr {0.005 * (1 << ($bit % 5))}] [get_ports "code\[$bit\]"]
}
set_load 0.02 [get_ports trk]
set_load 0.01 [get_ports {data[*] eoc}]

# cmp leaves the latch 1 ns before the clock pin rises at the latest, and holds until the
# next rising edge of clk, which comes at most 8 ns before the next one of this clock
set_input_delay -clock clk -max [expr {$period - 1.0}] [get_ports cmp]
set_input_delay -clock clk -min [expr {$period - 8.0}] [get_ports cmp]

# start and the release of rst_n are taken on the falling edge. The user holds them from the
# falling edge of clk for 10 ns, and clk leads this clock by 4 ns to 8 ns, so they arrive at
# least 4 ns before the falling edge here and stay at least 2 ns after it.
set_input_delay -clock clk -clock_fall -max [expr {$period - 4.0}] [get_ports {start rst_n}]
set_input_delay -clock clk -clock_fall -min 2.0 [get_ports {start rst_n}]

# the bit cycle gives the logic and the switch drivers 2 ns together, and the logic is held to all of it
set_output_delay -clock clk -max [expr {$period - 2.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
