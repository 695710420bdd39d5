# ---------------------------------------------------------------------------
# pitsplit_ctrl.sdc: 12 MHz clock and the controller's ports
# ---------------------------------------------------------------------------
set clk_period 83.333

# bench clock, 12 MHz
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]   ;# bench clock jitter
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]   ;# bench and power-on reset
set_load 0.010 [all_outputs]   ;# kit sg13g2_inv_1 (2.9 fF) and ~40 um of wire

# rst_n, pd: asynchronous (power-on reset, bench); a bench edge up to 20 % of the period after clk
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk [get_ports {rst_n pd}]
set_input_delay -min 0.0 -clock clk [get_ports {rst_n pd}]
# their release is synchronised in the RTL (two flops), so removal is no requirement
set_false_path -hold -from [get_ports {rst_n pd}]
# their assertion clears the flops with no clock: the enables it moves are not timed to clk
set_false_path -from [get_ports {rst_n pd}] -to [all_outputs]

# enables: settled 10 ns after clk, ahead of the level shifters' 6-10 ns dead time
set_output_delay -max [expr {$clk_period - 10.0}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]   ;# none moves before the edge
