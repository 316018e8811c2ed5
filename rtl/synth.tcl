yosys -import
set liberty $::env(LIBERTY)

read_slang rtl/sar_logic.sv
synth -top sar_logic -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
tee -o build/logic/synth_stat.txt stat -liberty $liberty
write_json build/logic/sar_logic.json
write_verilog -noattr build/logic/sar_logic_gates.v
