current_design scrambler

set period 20.0
# Inputs and outputs each get 30% of the period. Address, data and requests come from registers
# on the same clock outside, SO arrives from the sense latches well before the read ends, and the
# outputs go straight to the decoder, write drivers and timer. Minimum delays are 0, so the
# registers must hold at the pins against the tree's own latency.
set io_share 0.3

# CLOCK
create_clock -name CLK -period $period [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# PORTS
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_input_delay -clock CLK -max [expr {$io_share * $period}] $inputs
set_input_delay -clock CLK -min 0.0 $inputs
set_output_delay -clock CLK -max [expr {$io_share * $period}] [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
set_load 0.010 [all_outputs]

# LIMITS AND DERATE
set_max_fanout 8 [current_design]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
