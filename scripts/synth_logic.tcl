# Logic synthesis

yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(LOGIC_OUT)

# read and map
read_slang rtl/tag_logic.sv
synth -top tag_logic -flatten
read_liberty -lib $lib
dfflibmap -liberty $lib
abc -liberty $lib

# buffer the carrier clock, whose edge from the comparator's thick-oxide
# inverter is too slow for the counter's own hold path
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__dfrtp_1/w:CLK
clkbufmap -buf sky130_fd_sc_hd__clkbuf_2 X:A
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge

# write views
stat -liberty $lib
write_verilog -noattr $out/tag_logic.v
write_json $out/tag_logic.json
