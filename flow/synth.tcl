# Synthesis of the SAR control onto sky130_fd_sc_hd

yosys -import
set liberty $::env(LIBERTY)

# Read and map
read_slang rtl/sar_control.sv
synth -top sar_control -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe* -dont_use *_0
opt_clean

# Tie constants and write the netlist
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean
stat -liberty $liberty
write_verilog -noattr build/logic/sar_control_gates.v
