# ============================================================================
# adder.tcl    OpenSTA timing of the mapped adder
# ============================================================================

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

# Settings of the run file, in ps and fF
foreach name {library verilog top mode input_slew output_load carry_in carry_out cases} {
    if {![info exists $name]} {
        error "the run file does not set $name"
    }
}
if {$mode ni {worst case disabled}} {
    error "mode $mode is not worst, case or disabled"
}

read_liberty $library
read_verilog $verilog
link_design $top
set_cmd_units -time ps -capacitance fF

# Open inputs
# An open input takes no constant and no arrival, so every input pin of every
# instance must be on a net.
set connected {}
foreach net [get_nets *] {
    foreach pin [get_pins -quiet -of_objects $net] {
        lappend connected [get_full_name $pin]
    }
}
foreach cell [get_cells *] {
    foreach pin [get_pins -of_objects $cell -filter "direction == input"] {
        if {[get_full_name $pin] ni $connected} {
            error "input [get_full_name $pin] ([get_property $cell ref_name]) is not connected"
        }
    }
}

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------

set_input_transition $input_slew [all_inputs]
set_load $output_load [all_outputs]

# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

# Worst path from one set of pins to another over the given start edges and
# both end edges: {arrival start_edge end_edge start_pin end_pin end_slew},
# or {} where none is found. A path found is read at once, because the next
# search frees it.
proc worst_path {starts from to} {
    set best {}
    foreach start $starts {
        foreach end {rise fall} {
            set found [find_timing_paths -${start}_from $from -${end}_to $to -unconstrained]
            if {[llength $found] == 0} {
                continue
            }
            set path [lindex $found 0]
            set last [lindex [get_property $path points] end]
            set arrival [get_property $last arrival]
            if {$best eq {} || $arrival > [lindex $best 0]} {
                set best [list $arrival $start $end \
                    [get_full_name [get_property $path startpoint]] \
                    [get_full_name [get_property $path endpoint]] \
                    [get_property [get_property $last pin] slew_max_$end]]
            }
        }
    }
    return $best
}

# Carry path of one input edge: arrival, edge and slew at the carry output
proc report_carry {edge} {
    global carry_in carry_out
    set best [worst_path $edge [get_ports $carry_in] [get_ports $carry_out]]
    if {$best eq {}} {
        error "no path from $carry_in $edge to $carry_out"
    }
    lassign $best arrival start end start_pin end_pin slew
    puts "${edge}_arrival = $arrival"
    puts "${edge}_edge = $end"
    puts "${edge}_slew = $slew"
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

if {$mode eq "worst"} {
    set best [worst_path {rise fall} [all_inputs] [all_outputs]]
    if {$best eq {}} {
        error "no path from any input to any output"
    }
    lassign $best arrival start end start_pin end_pin
    puts "worst_start = $start_pin"
    puts "worst_start_edge = $start"
    puts "worst_end = $end_pin"
    puts "worst_end_edge = $end"
    puts "worst_arrival = $arrival"
} else {
    foreach case $cases {
        lassign $case port level
        set_case_analysis $level [get_ports $port]
    }

    # Constant pins
    # The constants are OpenSTA's own, propagated from the case values
    # through the cell functions. In the disabled mode every arc from an
    # input pin that holds one is cut before any timing is asked for,
    # because OpenSTA keeps the slews that it has already calculated when
    # an arc is disabled later.
    set constant 0
    foreach cell [get_cells *] {
        foreach pin [get_pins -of_objects $cell -filter "direction == input"] {
            if {[sta::pin_sim_logic_value $pin] in {0 1}} {
                if {$mode eq "disabled"} {
                    set_disable_timing -from [get_property $pin lib_pin_name] $cell
                }
                incr constant
            }
        }
    }
    puts "constant_pins = $constant"
    foreach edge {rise fall} {
        report_carry $edge
    }
}
