# ============================================================================
# path.tcl    OpenSTA timing of one walef chain
# ============================================================================

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

# Settings of the run file, in ps and fF
foreach name {library verilog mode sdf_file input_edge input_slew output_load stages sides} {
    if {![info exists $name]} {
        error "the run file does not set $name"
    }
}
if {$mode ni {disabled case sdf}} {
    error "mode $mode is not disabled, case or sdf"
}

read_liberty $library
read_verilog $verilog
link_design path
set_cmd_units -time ps -capacitance fF

# Output pin of each instance
foreach stage $stages {
    lassign $stage instance input output edge
    set output_of($instance) $output
}

# Open inputs
# An open input takes no case value and leaves every `when` group of the arc
# live, so every input of every stage must be on a net.
set connected {}
foreach net [get_nets *] {
    foreach pin [get_pins -quiet -of_objects $net] {
        lappend connected [get_full_name $pin]
    }
}
foreach stage $stages {
    set instance [lindex $stage 0]
    set cell [get_cells $instance]
    set lib_cell [get_lib_cells -of_objects $cell]
    foreach port [get_lib_pins -of_objects $lib_cell -filter "direction == input"] {
        set name [get_property $port name]
        if {"$instance/$name" ni $connected} {
            error "input $name of $instance ([get_property $cell ref_name]) is not connected"
        }
    }
}

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------

set_input_transition $input_slew [get_ports path_in]
set_load $output_load [get_ports path_out]

# Side inputs
# Case analysis alone keeps the arcs from the constant inputs, and OpenSTA
# takes the output slew as the largest over them, so they are cut in the
# disabled and sdf modes. The `when` groups of the stage's own input that do
# not hold still count toward that slew in every mode.
foreach side $sides {
    lassign $side port instance pin level
    set_case_analysis $level [get_ports $port]
    if {$mode ne "case"} {
        set_disable_timing -from $pin -to $output_of($instance) [get_cells $instance]
    }
}

if {$mode eq "sdf"} {
    read_sdf $sdf_file
}

# ----------------------------------------------------------------------------
# Path
# ----------------------------------------------------------------------------

# Each stage output is passed on its own edge
set options [list -${input_edge}_from [get_ports path_in]]
foreach stage $stages {
    lassign $stage instance input output edge
    lappend options -${edge}_through [get_pins $instance/$output]
}
lappend options -${edge}_to [get_ports path_out] -unconstrained
set ends [find_timing_paths {*}$options]
if {[llength $ends] != 1} {
    error "found [llength $ends] paths from path_in $input_edge to path_out $edge, not one"
}

foreach point [get_property [lindex $ends 0] points] {
    set arrival([get_full_name [get_property $point pin]]) [get_property $point arrival]
}
set pins path_out
foreach stage $stages {
    lappend pins [lindex $stage 0]/[lindex $stage 2]
}
foreach pin $pins {
    if {![info exists arrival($pin)]} {
        error "the path does not pass $pin"
    }
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

puts "arrival = $arrival(path_out)"
foreach stage $stages {
    lassign $stage instance input output edge
    set pin $instance/$output
    puts "${instance}_arrival = $arrival($pin)"
    puts "${instance}_slew = [get_property [get_pins $pin] slew_max_$edge]"
}
