current_design jetsam_block

# The FSM is slow control, so 20 ns is ample. The flip-flop's CLK to Q is 0.62 ns, and one cycle
# must hold both the 2 ns PUF_B pulse and the 5 ns that the slave is given to settle.
set clk_period 20.0
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ports
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.01 $outputs
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock clk $inputs
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk $outputs

# The FSM moves PUF_B only while the clock gate holds the register clock low, so there is no
# path into PUF_B to capture. The Liberty gives PUF_B no arc, so the timer warns that these pins
# are not endpoints (STA-1551); the exception takes effect if an arc is added.
set_false_path -to [get_pins -of_objects [get_cells -filter "ref_name == jetsam_pufdff_1" *] -filter "name == PUF_B"]
