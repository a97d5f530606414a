# phase_update at 100 MHz

source /opt/signoff/sdc.tcl

create_clock -name clk -period 10.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Each steering bit drives the first inverter of its steer_driver, whose gate
# grows with the group weight (about 3.8 fF at weight 1 and 30 fF at weight 8,
# from the gate charge at tt), over about 10 fF of route to the DAC.
set steering_load_ff {14 18 25 40}
foreach port [concat [get_ports steer_i*] [get_ports steer_q*]] {
    regexp {\[(\d+)\]} [get_full_name $port] -> bit
    set_load -pin_load [expr {[lindex $steering_load_ff [expr {($bit % 12) / 3}]] * 1e-3}] $port
}

set control_inputs [get_ports {wr_en wr_elem* wr_code* strobe}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [concat $control_inputs [get_ports rst_n]]

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# writes and strobe from the channel controller's registers on clk
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 3.0 $control_inputs
set_input_delay {*}$outside -min 0.3 $control_inputs

# Every steering bit must reach the DAC's drivers within 3 ns of the clock
# edge, because the channel's settling is counted from that edge.
set_output_delay {*}$outside -max 7.0 [concat [get_ports steer_i*] [get_ports steer_q*]]
set_output_delay {*}$outside -min 0.0 [concat [get_ports steer_i*] [get_ports steer_q*]]

# rst_n is asynchronous and released through the two-stage synchroniser, so
# only its delay to the synchroniser is bounded and its hold is not checked.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
