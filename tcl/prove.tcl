# ============================================================================
# prove.tcl    SAT proof of a mapped netlist against its RTL
# ============================================================================

# Settings of the run file
foreach name {library gold gate top} {
    if {![info exists $name]} {
        error "the run file does not set $name"
    }
}

# ----------------------------------------------------------------------------
# Designs
# ----------------------------------------------------------------------------

# Without -lib the cells are read as logic from their function attributes.
yosys read_liberty $library

yosys read_verilog $gold
yosys proc
yosys rename $top gold

yosys read_verilog $gate
yosys rename $top gate

# ----------------------------------------------------------------------------
# Proof
# ----------------------------------------------------------------------------

yosys miter -equiv -flatten -make_assert gold gate miter
yosys hierarchy -top miter

# A cell left whole has no logic to prove, so only Yosys gates may remain.
yosys select -assert-none miter/t:* {miter/t:$*} %d

yosys sat -verify -prove-asserts -show-ports miter
