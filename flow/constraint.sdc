# zebsel control constraints

source /opt/signoff/sdc.tcl

# The platform takes abc's clock period from the line that sets clk_period.
set clk_period 3.333
set half_period [expr {$clk_period / 2}]

# clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# The phase outputs see 60 fF of wire, the 41 fF of the sg13g2_inv_16 that makes the
# shifter's complement and about 80 fF of gate on its 30 um x 0.6 um hv pull-down.
set comparator_inputs [get_ports {c0 c1 c2 f0 f1 f2}]
set phase_outputs [get_ports {sample cstrobe fstrobe}]
set data_outputs [get_ports {dout[*] drdy}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $comparator_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports rst_n]
set_load 0.18 $phase_outputs
set_load 0.02 $data_outputs
set_max_fanout 8 [current_design]

# port budgets
set outside [at_mean_arrival clk]

# comparator decisions
# c and f follow the strobes that rise on the falling clock edge, and reach the logic
# through the analog blocks within the arrival windows below, in ns after that edge.
# The register takes c at the end of the next A and f at the end of the next B, each
# 2.5 cycles after its launching edge, so both are three-cycle paths.
set coarse_arrival_min 1.2
set coarse_arrival_max 5.5
set fine_arrival_min 1.8
set fine_arrival_max 6.5
set coarse_inputs [get_ports {c0 c1 c2}]
set fine_inputs [get_ports {f0 f1 f2}]
set_input_delay {*}$outside -clock_fall -max $coarse_arrival_max $coarse_inputs
set_input_delay {*}$outside -clock_fall -min $coarse_arrival_min $coarse_inputs
set_input_delay {*}$outside -clock_fall -max $fine_arrival_max $fine_inputs
set_input_delay {*}$outside -clock_fall -min $fine_arrival_min $fine_inputs
set_multicycle_path -setup 3 -from $comparator_inputs
set_multicycle_path -hold 2 -from $comparator_inputs

# phase outputs
# Each phase is checked against both clock edges, so that every phase edge settles
# within the same 1.0 ns of the clock edge that launches it, rising or falling.
set logic_budget 1.0
set outside_budget [expr {$half_period - $logic_budget}]
set_output_delay {*}$outside -max $outside_budget $phase_outputs
set_output_delay {*}$outside -min 0.0 $phase_outputs
set_output_delay {*}$outside -clock_fall -max $outside_budget -add_delay $phase_outputs
set_output_delay {*}$outside -clock_fall -min 0.0 -add_delay $phase_outputs

# microcontroller outputs
set_output_delay {*}$outside -max [expr {0.4 * $clk_period}] $data_outputs
set_output_delay {*}$outside -min 0.0 $data_outputs

# asynchronous reset
# rst_n clears the reset synchroniser at any time, so only its arrival is bounded
# and its hold check is dropped.
set_max_delay -ignore_clock_latency $clk_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
