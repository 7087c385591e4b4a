current_design ht_ctrl

# CLOCK
# The calibration state and the reset release move at the falling edge. The single clock
# definition times those half-cycle paths, so no multicycle or false path is set.
set clock_period 20.0
create_clock -name clk -period $clock_period [get_ports clk]

# INPUTS
# The user's inputs change in the low phase, 2 ns after the falling edge. The replica outputs
# follow the replica strobe in the high phase, which the logic testbench places 3 ns after the
# rising edge.
set user_inputs [get_ports {rst_n se we waddr[*] wdata[*] key[*] trim_en trim_code[*]}]
set_input_delay 2.0 -clock clk -clock_fall $user_inputs
set_input_delay 3.0 -clock clk [get_ports {rep_o[*]}]

# OUTPUTS
# The core's input latches close a few hundred ps after the rising edge, before EVAL rises.
# Every output is given 30 % of a period ahead of the edge for wiring and latch setup, and
# those into the core must hold 0.5 ns past it.
set core_outputs [get_ports {se_i we_i row_i[*] wd_i[*] key_i[*] code_i[*]}]
set_output_delay -max [expr {0.3 * $clock_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_output_delay -min -0.5 -clock clk $core_outputs
