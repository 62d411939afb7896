# Wake-up sequencer constraints

source /opt/signoff/sdc.tcl

set period 250.0
set input_fraction 0.5
set output_fraction 0.2

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
set inputs [get_ports {en en_fast wake_count[*]}]
set outputs [get_ports {bias_en hold ready chop}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk en en_fast wake_count[*]}]
set_load 0.02 $outputs

# Port budgets from the mean clock arrival
# en, en_fast and wake_count are asynchronous to clk, so each is allowed to arrive as late as half
# a period after the edge. The outputs drive the hold switches and bias_gen through RC delays of
# their own and get a fifth of the period.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {$period * $input_fraction}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$period * $output_fraction}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# No hold or removal check on the asynchronous inputs
# They change at any phase of clk, so a hold or removal check against its edge proves nothing.
# en feeds the two-flop synchroniser, the output gates and the counter's clocked clear, which
# repeats on every edge while en stays low. en_fast rises with en, when every register but the
# synchroniser's first stage has its clear value on D. wake_count changes only in power-down.
# Setup and recovery keep the bound above.
set_false_path -hold -from $inputs
