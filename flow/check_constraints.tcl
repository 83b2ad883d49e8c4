# constraints as the flow read them after the clock tree
proc read_constraints {sdc} {
    set ::clock_tree_built 1
    uplevel #0 [list source $sdc]
    set_propagated_clock [all_clocks]
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05
}

proc untimed_sides {direction port} {
    set sides {}
    foreach side {max min} {
        if {![llength [find_timing_paths $direction $port -path_delay $side]]} { lappend sides $side }
    }
    return [join $sides " or "]
}

proc check_constraints {} {
    # check_setup looks only at endpoints and passes an input that has no input delay
    set untimed {}
    foreach port [all_inputs -no_clocks] {
        set sides [untimed_sides -from $port]
        if {$sides ne ""} { lappend untimed "no timed $sides path from input [get_full_name $port]" }
    }
    foreach port [all_outputs] {
        set sides [untimed_sides -to $port]
        if {$sides ne ""} { lappend untimed "no timed $sides path to output [get_full_name $port]" }
    }
    if {[llength $untimed]} {
        error [join $untimed ", "]
    }

    if {![check_setup -verbose -unconstrained_endpoints -no_input_delay -no_output_delay -no_clock -multiple_clock -loops -generated_clocks]} {
        error "the constraints leave paths untimed"
    }
}
