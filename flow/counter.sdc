# counter constraints

# Clock
set period 5000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Gated pump clock
# The clock gate's output carries clk's own edges, so its generated clock is combinational
# and its latency is traced through the gate's clock arc, never through the enable register.
# That clock is the master of the one forwarded at the port.
create_generated_clock -name pump_gate -source [get_ports clk] -combinational [get_pins clock_gate/GCLK]
create_generated_clock -name pump_clk -source [get_pins clock_gate/GCLK] -master_clock pump_gate \
    -divide_by 1 [get_ports pump_clk]
set_clock_uncertainty -setup 0.2 [get_clocks {pump_gate pump_clk}]
set_clock_uncertainty -hold 0.05 [get_clocks {pump_gate pump_clk}]

# Port environment
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_load 0.01 [all_outputs]

# Port budgets, a fifth of the period
set_input_delay -max [expr {0.2 * $period}] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set outputs [get_ports {hold discharge}]
set_output_delay -max [expr {0.2 * $period}] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
