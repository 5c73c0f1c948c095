# dll_ctrl timing
source /opt/signoff/sdc.tcl

# clocks
create_clock -name clk_ctrl -period 7.0 [get_ports clk_ctrl]
create_clock -name reg_clk -period 20.0 [get_ports reg_clk]
set_clock_uncertainty -setup 0.5 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# ports of the clk_ctrl domain
set ctrl_inputs [get_ports {cmp_hi cmp_lo}]
set ctrl_outputs [get_ports {band[*] preset_up preset_dn pd_en pd_hold pi_even* pi_odd* pi_weight* lock cal_fail}]
set outside [at_mean_arrival clk_ctrl]
set_input_delay {*}$outside -max 2.0 $ctrl_inputs
set_input_delay {*}$outside -min 0.2 $ctrl_inputs
set_output_delay {*}$outside -max 2.0 $ctrl_outputs
set_output_delay {*}$outside -min 0.0 $ctrl_outputs

# ports of the reg_clk domain
set reg_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set reg_outputs [get_ports {reg_rdata[*] lol}]
set outside [at_mean_arrival reg_clk]
set_input_delay {*}$outside -max 8.0 $reg_inputs
set_input_delay {*}$outside -min 1.0 $reg_inputs
set_output_delay {*}$outside -max 8.0 $reg_outputs
set_output_delay {*}$outside -min 0.0 $reg_outputs

# Asynchronous inputs are bounded to one clk_ctrl period: rst_n and clock_lost reach only reset synchronisers
# and the loss catcher's set, order_ok only its two-flop synchroniser.
set async_inputs [get_ports {rst_n clock_lost order_ok}]
set_input_delay 0.0 -clock clk_ctrl $async_inputs
set_max_delay 7.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# The request toggle into clk_ctrl passes two-flop synchronisers, and the held word into each transfer's q
# is loaded only once that toggle has passed both stages, so both are bounded to one clk_ctrl period.
set_max_delay 7.0 -ignore_clock_latency -from [get_clocks reg_clk] -to [get_pins {*u_request_sync.stage*/D}]
set_false_path -hold -from [get_clocks reg_clk] -to [get_pins {*u_request_sync.stage*/D}]
set_max_delay 7.0 -ignore_clock_latency -from [get_clocks reg_clk] -to [get_pins {*u_transfer_*.q*/D}]
set_false_path -hold -from [get_clocks reg_clk] -to [get_pins {*u_transfer_*.q*/D}]

# Acknowledge, status and band return to reg_clk through two-flop synchronisers, bounded likewise.
set_max_delay 7.0 -ignore_clock_latency -from [get_clocks clk_ctrl] \
  -to [get_pins {*u_ack_sync.stage*/D u_status_sync.stage*/D u_band_sync.stage*/D}]
set_false_path -hold -from [get_clocks clk_ctrl] \
  -to [get_pins {*u_ack_sync.stage*/D u_status_sync.stage*/D u_band_sync.stage*/D}]

# A loss event from clk_ctrl sets its catcher's flag asynchronously, and the flag is read through a two-flop
# synchroniser, so the set is bounded likewise.
set_max_delay 7.0 -ignore_clock_latency -from [get_clocks clk_ctrl] -to [get_pins {u_catch_*.flag*/RESET_B}]
set_false_path -hold -from [get_clocks clk_ctrl] -to [get_pins {u_catch_*.flag*/RESET_B}]
