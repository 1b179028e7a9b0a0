# OpenSTA: latest arrival at each edge of every output of a benchmark netlist, inputs in NUDGE_* variables

foreach name {NUDGE_LIBERTY NUDGE_VERILOG NUDGE_SPEF NUDGE_TOP NUDGE_RISE_SLEW NUDGE_FALL_SLEW} {
    if {![info exists env($name)]} {
        error "bench.tcl: $name is not set"
    }
}

# design and loads
read_liberty $env(NUDGE_LIBERTY)
read_verilog $env(NUDGE_VERILOG)
link_design $env(NUDGE_TOP)
read_spef $env(NUDGE_SPEF)
set_input_transition -rise $env(NUDGE_RISE_SLEW) [all_inputs]
set_input_transition -fall $env(NUDGE_FALL_SLEW) [all_inputs]

# worst arrival at each output edge
foreach port [all_outputs] {
    foreach edge {rise fall} {
        foreach path_end [find_timing_paths -unconstrained -path_delay max -${edge}_to $port] {
            puts "nudge arrival [get_full_name $port] $edge [[$path_end path] arrival]"
        }
    }
}
