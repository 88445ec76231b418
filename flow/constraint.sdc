current_design rutile_sar

# CORNER OF THE OUTPUT BOUNDS
# The stock flow loads both corners in one session and reads this file once, so it
# repairs against the slow bounds. flow/corner_check.tcl sets bound_corner and reads
# the file again with one corner loaded at a time.
if {![info exists bound_corner]} { set bound_corner slow }

# Delay of the d_cosim output bridges at each corner, as ratios to the locked tclkq
# (0.75 ns at ss_cold, 0.25 ns at ff_hot). Keep them equal to benches/sar_cosim.sp.
set tclkq [dict get {slow 0.75 fast 0.25} $bound_corner]
set clock_path_ratio 2.9
set dac_gate_ratio 0.1
set bus_gate_ratio 0.5

# CLOCK
# clk is CLKL, the inverse of CLK. The transistor runs simulate the clock buffer that
# drives it, so the port gets that buffer's edge rate and no driver delay.
set period 10.0
create_clock -name clkl -period $period [get_ports clk]
set_input_transition 0.25 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# CLK rises at the CLKL falling edge. The clock buffer holds the latch edge back by up
# to 1.7 ns (ss_cold), and COMP follows within 1.9 ns, the project's decision_logic_budget
# row, which is tighter than the specification's 3 ns. RST_N is released on the CLK edge.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {comp rst_n}]
set_input_delay -clock clkl -clock_fall -max 3.6 [get_ports comp]
set_input_delay -clock clkl -clock_fall -min 0.2 [get_ports comp]
set_input_delay -clock clkl -clock_fall -max 1.0 [get_ports rst_n]
set_input_delay -clock clkl -clock_fall -min 0.0 [get_ports rst_n]

# OUTPUTS
# Every output is bounded from the CLKL edge at the port, through the clock tree, the
# clock gates and the flow's own output buffer, to the delay of its d_cosim bridge.
# The port load is the input of the kit driver that follows the bridge in the
# transistor runs, with a short wire, because that driver is simulated there.
set_load 0.005 [all_outputs]

set plain_outputs [get_ports {sample cal latch_en dvalid done}]
set dac_outputs [get_ports {dac_up[*] dac_dn[*]}]
set bus_outputs [get_ports {trim[*] data[*]}]

set plain_bound [expr {$clock_path_ratio * $tclkq}]
set dac_bound [expr {($clock_path_ratio + $dac_gate_ratio) * $tclkq}]
set bus_bound [expr {($clock_path_ratio + $bus_gate_ratio) * $tclkq}]

set_output_delay -clock clkl -max [expr {$period - $plain_bound}] $plain_outputs
set_output_delay -clock clkl -max [expr {$period - $dac_bound}] $dac_outputs
set_output_delay -clock clkl -max [expr {$period - $bus_bound}] $bus_outputs
set_output_delay -clock clkl -min 0.0 [all_outputs]
