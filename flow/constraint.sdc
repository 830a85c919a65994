# ----------------------------------------------------------------------------
# constraint.sdc  timing constraints of both logic designs
# ----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------ clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ------------------------------------------------------------------ drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ------------------------------------------------------------------ port groups
# The sequencer has no hit port, and get_ports fails on an absent bus, so
# the ports are sorted by name.
set asynchronous_inputs {}
set clocked_inputs      {}
foreach port [all_inputs -no_clocks] {
    if {[regexp {^(rst_n|hit\[[0-9]+\])$} [get_full_name $port]]} {
        lappend asynchronous_inputs $port
    } else {
        lappend clocked_inputs $port
    }
}

# ------------------------------------------------------------------ clocked ports
# Neighbours are registers on clk, in the same pixel or at the array's edge.
set outside [at_mean_arrival clk]

if {[llength $clocked_inputs]} {
    set_input_delay {*}$outside -max 2.0 $clocked_inputs
    set_input_delay {*}$outside -min 0.1 $clocked_inputs
}
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ------------------------------------------------------------------ asynchronous inputs
# The comparator outputs and the reset are not timed to clk. Each enters a
# two-stage synchroniser (the reset only clears it), so these paths are
# bounded to 2 ns instead of a clocked check, and have no hold or removal
# check. The bound keeps the four hits sampled within 2 ns of each other. The
# input delay of 0 only starts the paths, so that none is unconstrained.
set_input_delay 0.0 -clock clk $asynchronous_inputs
set_max_delay 2.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
