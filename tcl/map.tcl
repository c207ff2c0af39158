# ============================================================================
# map.tcl    Yosys and ABC mapping onto the walef library
# ============================================================================

# Settings of the run file
foreach name {library rtl top verilog json stat} {
    if {![info exists $name]} {
        error "the run file does not set $name"
    }
}

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

# Library cells as black boxes
yosys read_liberty -lib $library
yosys read_verilog $rtl
yosys synth -top $top -flatten

# The design holds no flip-flop, so dfflibmap is not run and any register
# left over fails the check below. ABC crashes on a library without a buffer
# or with fewer than three cell classes.
yosys abc -liberty $library
yosys opt_clean -purge

# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

yosys stat -liberty $library
yosys select -assert-none {t:$*}
yosys check -assert

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

yosys tee -q -o $stat stat -json -liberty $library
yosys write_verilog -noattr $verilog
yosys write_json $json
