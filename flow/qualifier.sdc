current_design lesvane_qualifier

set period 1000.0
set io_delay [expr {0.2 * $period}]
set derate [expr {$::env(QUALIFIER_DERATE_PCT) / 100.0}]

create_clock -name clk -period $period [get_ports clk]

set_input_delay $io_delay -clock clk [get_ports {en bias_ok comp}]
set_output_delay $io_delay -clock clk [get_ports {ota_rst ota_fast wake}]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]

# ASYNCHRONOUS PATHS
# EN comes from the host with no relation to CLK. A runt GCLK pulse at either EN edge
# is harmless, because the flops are then held in reset or, apart from the
# synchroniser stages, reload their reset values.
set_false_path -from [get_ports en] -to [get_pins clock_gate/GATE]
# BIAS_OK only resets. After its release every flop but the synchroniser stages
# reloads its reset value until ready rises two clocks later.
set_false_path -from [get_ports bias_ok]
