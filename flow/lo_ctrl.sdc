# lo_ctrl: timing constraints (flow/config.mk). The reference clock is 50 MHz (rtl/lo_ctrl.sv, CLK_MHZ).
current_design lo_ctrl

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# the chip's own logic drives en, wr and code_in on this clock and takes READY; EN_LDO, EN_VCO, B1 and B0 go
# to the macro's pins (no clock there: held to the same budget)
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_input_delay  -max [expr {0.4 * $clk_period}] -clock clk [get_ports {en wr code_in[*]}]
set_input_delay  -min 0.0 -clock clk [get_ports {en wr code_in[*]}]
set_output_delay -max [expr {0.4 * $clk_period}] -clock clk [get_ports {EN_LDO EN_VCO B1 B0 READY}]
set_output_delay -min 0.0 -clock clk [get_ports {EN_LDO EN_VCO B1 B0 READY}]

# rst_n is asynchronous: it clears the registers at once and is released through the two-stage reset
# synchroniser in rtl/lo_ctrl.sv, so no path from the pin is timed
set_false_path -from [get_ports rst_n]

# after the clock tree (flow/post_cts.tcl sets clock_tree_built), the clock's propagated latency
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
