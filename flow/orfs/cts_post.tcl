# =============================================================================
# cts_post.tcl
# Single-buffer clock root and timing repair
# =============================================================================

# -----------------------------------------------------------------------------
# Clock root
# -----------------------------------------------------------------------------

# TritonCTS always builds one H-tree level under its root buffer, even for the
# nine sinks of CLK here. The branch buffers are removed so that the root
# drives the registers and the clock gate itself, which saves their internal
# power and the net between them.
set port_loads [get_pins -quiet -of_objects [get_nets clk] -filter "direction == input"]
if {[llength $port_loads] != 1} {
    error "CLK drives [llength $port_loads] pins instead of the root buffer alone"
}
set root [get_cells -of_objects $port_loads]
if {![string match *clkbuf* [get_property $root ref_name]]} {
    error "CLK drives [get_full_name $root] ([get_property $root ref_name]), not a clock buffer"
}

proc root_branches {root} {
    set net [get_nets -of_objects [get_pins -of_objects $root -filter "direction == output"]]
    set branches {}
    foreach pin [get_pins -of_objects $net -filter "direction == input"] {
        set cell [get_cells -of_objects $pin]
        if {[string match *clkbuf* [get_property $cell ref_name]]} {
            lappend branches [get_full_name $cell]
        }
    }
    return $branches
}

set branches [root_branches $root]
if {[llength $branches] > 0} {
    remove_buffers {*}$branches
}
if {[llength [root_branches $root]] > 0} {
    error "clock buffers [root_branches $root] are still below the root"
}

set root_net [get_nets -of_objects [get_pins -of_objects $root -filter "direction == output"]]
set sinks [get_pins -of_objects $root_net -filter "direction == input"]
puts "Clock root [get_full_name $root] drives [llength $sinks] pins"

# -----------------------------------------------------------------------------
# Timing repair
# -----------------------------------------------------------------------------

# SKIP_CTS_REPAIR_TIMING leaves the stock repair out, so that hold is repaired
# on the final tree.
estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
