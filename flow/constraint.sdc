current_design seq

set clock_period 125.0

# Clock
create_clock -name clk -period $clock_period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Enable
# EN is asynchronous to the logic but leaves the radio on the falling CLK edge, so its release is timed as recovery against the next rising edge.
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports EN]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports EN]

# Analog loads
# The outputs drive enable gates of the analog blocks across the macro. We
# take 20 fF of wire and gate, and ask each level to settle a quarter period
# before the next rising edge.
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max [expr {$clock_period / 4}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
