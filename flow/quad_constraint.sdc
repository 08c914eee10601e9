# Four-channel calibration logic constraints

current_design jonto_quad_cal

set clk_period 50.0
set pin_delay_max 10.0
set pin_delay_min 0.0

# Define the bench clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_input_transition 1.0 [get_ports clk]

# Budget the pins, rst_n included, so that recovery and removal are checked
set pin_inputs [get_ports {rst_n thr[*] hyst_pin[*]}]
set_input_delay -clock clk -max $pin_delay_max $pin_inputs
set_input_delay -clock clk -min $pin_delay_min $pin_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]

# cmp is asynchronous to clk and enters the two-flop synchroniser, so it gets
# a relaxed input delay of 80 % of the period rather than a false path. That
# still bounds the wire to the first stage.
set_input_delay -clock clk -max [expr {0.8 * $clk_period}] [get_ports {cmp[*]}]
set_input_delay -clock clk -min $pin_delay_min [get_ports {cmp[*]}]

# Budget the outputs to the DAC, discriminator and pads
set_output_delay -clock clk -max $pin_delay_max [all_outputs]
set_output_delay -clock clk -min $pin_delay_min [all_outputs]
set_load 0.01 [all_outputs]

# Derate cells and nets by 5 %
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
