# Logic synthesis

yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(LOGIC_OUT)

# read and map
read_slang rtl/tag_logic.sv
synth -top tag_logic -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge

# write views
stat -liberty $lib
write_verilog -noattr $out/tag_logic.v
write_json $out/tag_logic.json
