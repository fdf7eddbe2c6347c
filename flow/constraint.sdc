# ============================================================================
# constraint.sdc        BITCLK timing of bist
# ============================================================================

# The period stays a literal: the platform's make file reads it from here.
create_clock -name bitclk -period 40.0 [get_ports bitclk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# DATA comes from the comparator latched on the same rising edge, so it
# can't change before that edge.
set_input_delay -clock bitclk -max 1.0 [get_ports data]
set_input_delay -clock bitclk -min 0.0 [get_ports data]

set_input_delay -clock bitclk -max 4.0 [get_ports {test rst_n}]
set_input_delay -clock bitclk -min 1.0 [get_ports {test rst_n}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {data test rst_n}]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# FLIP leaves the rising edge on which the comparator samples. The 35 ns
# output delay holds it within 5 ns of that edge, so the arm has 35 ns to
# settle before the next rising edge.
set_output_delay -clock bitclk 35.0 [get_ports flip]
set_output_delay -clock bitclk 10.0 [get_ports {pass done}]

set_load 0.02 [get_ports {flip pass done}]
