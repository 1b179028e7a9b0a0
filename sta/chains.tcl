# OpenSTA: paths and arc delays of one chain, its inputs in NUDGE_* environment variables

foreach name {NUDGE_LIBERTY NUDGE_VERILOG NUDGE_SPEF NUDGE_TOP NUDGE_INPUT_PORT NUDGE_OUTPUT_PORT
              NUDGE_RISE_SLEW NUDGE_FALL_SLEW} {
    if {![info exists env($name)]} {
        error "chains.tcl: $name is not set"
    }
}
set input $env(NUDGE_INPUT_PORT)
set output $env(NUDGE_OUTPUT_PORT)

# design and loads
read_liberty $env(NUDGE_LIBERTY)
read_verilog $env(NUDGE_VERILOG)
link_design $env(NUDGE_TOP)
read_spef $env(NUDGE_SPEF)
set_input_transition -rise $env(NUDGE_RISE_SLEW) [get_ports $input]
set_input_transition -fall $env(NUDGE_FALL_SLEW) [get_ports $input]

puts "nudge begin units"
report_units
puts "nudge end units"

# one path a launch edge
set arcs {}
foreach edge {rise fall} {
    puts "nudge begin path $edge"
    report_checks -unconstrained -path_delay max -${edge}_from [get_ports $input] -to [get_ports $output] \
        -format full -fields {capacitance slew input_pin} -digits 6
    puts "nudge end path $edge"

    # $path pins runs from the endpoint back to the startpoint
    foreach path_end [find_timing_paths -unconstrained -path_delay max -${edge}_from [get_ports $input] \
                          -to [get_ports $output]] {
        set from {}
        foreach pin [lreverse [[$path_end path] pins]] {
            if {[get_property $pin is_port]} {
                set from {}
            } elseif {[get_property $pin direction] == "input"} {
                set from $pin
            } elseif {$from != {}} {
                set arc [list [get_full_name $from] [get_full_name $pin]]
                if {[lsearch -exact $arcs $arc] < 0} {
                    lappend arcs $arc
                }
                set from {}
            }
        }
    }
}

# every arc on the paths, both edges
foreach arc $arcs {
    lassign $arc from to
    puts "nudge begin dcalc $from $to"
    report_dcalc -from [get_pins $from] -to [get_pins $to] -max -digits 6
    puts "nudge end dcalc $from $to"
}
