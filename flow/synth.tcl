# Synthesis of the qualifier to sky130_fd_sc_hd cells, for the current bench and the flow.
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(QUALIFIER_OUT)

read_liberty -lib $lib
read_slang rtl/lesvane_qualifier.sv --top lesvane_qualifier
hierarchy -check -top lesvane_qualifier
synth -top lesvane_qualifier -flatten
dfflibmap -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_*
abc -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
opt_clean -purge
check -assert
stat -liberty $lib
write_verilog -noattr -noexpr $out/lesvane_qualifier.v
write_json $out/lesvane_qualifier.json
