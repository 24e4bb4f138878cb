# =============================================================================
# sequencer_power.tcl
# OpenSTA power of the sequencer netlist
# =============================================================================

set mode    $::env(SEQUENCER_MODE)
set liberty $::env(SEQUENCER_LIBERTY)
set netlist $::env(SEQUENCER_NETLIST)
set vcd     $::env(SEQUENCER_VCD)
set report  $::env(SEQUENCER_REPORT)
set figure  $::env(SEQUENCER_FIGURE)
set spef    [expr {[info exists ::env(SEQUENCER_SPEF)] ? $::env(SEQUENCER_SPEF) : ""}]

# Clock period per mode (ns), as run by the activity testbench
set periods {0 41.666 1 333.334}
if {![dict exists $periods $mode]} {
    error "no clock period for mode $mode"
}
set period [dict get $periods $mode]

# -----------------------------------------------------------------------------
# Net helpers
# -----------------------------------------------------------------------------

# get_nets gives NULL for an unconnected pin.
proc pin_net {pin} {
    set net [get_nets -quiet -of_objects $pin]
    return [expr {$net eq "NULL" ? "" : $net}]
}

# A driver whose net reaches no other pin has no wire, so OpenRCX writes no
# parasitics for it.
proc dangling {pin} {
    set net [pin_net $pin]
    if {$net eq ""} {
        return 1
    }
    set ends [expr {[llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]]}]
    return [expr {$ends <= 1}]
}

# -----------------------------------------------------------------------------
# Design and constraints
# -----------------------------------------------------------------------------

read_liberty $liberty
read_verilog $netlist
link_design sequencer

# The bench drives every pin through 1 kOhm with 0.5 ns edges, and each output
# sees a few fF of clock driver gates and wire.
create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.5 [all_inputs]
set_load 0.005 [all_outputs]

# -----------------------------------------------------------------------------
# Parasitics of the routed netlist
# -----------------------------------------------------------------------------

if {$spef ne ""} {
    if {![file readable $spef]} {
        error "missing SPEF $spef"
    }
    read_spef $spef

    with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
    set section ""
    set counts  [dict create whole -1 partial -1]
    set listed  [dict create whole 0 partial 0]
    foreach line [split $annotation "\n"] {
        if {[regexp {^Found (\d+) unannotated drivers\.$} $line -> count]} {
            set section whole
            dict set counts whole $count
        } elseif {[regexp {^Found (\d+) partially unannotated drivers\.$} $line -> count]} {
            set section partial
            dict set counts partial $count
        } elseif {[string trim $line] eq ""} {
            continue
        } elseif {$section eq "whole"} {
            set pin [get_pins -quiet [string trim $line]]
            if {[llength $pin] != 1 || ![dangling $pin]} {
                error "driver without parasitics: [string trim $line]"
            }
            dict incr listed whole
        } elseif {$section eq "partial"} {
            error "driver with partial parasitics: [string trim $line]"
        } else {
            error "unparsed annotation line: $line"
        }
    }
    foreach kind {whole partial} {
        if {[dict get $counts $kind] != [dict get $listed $kind]} {
            error "annotation report lists [dict get $listed $kind] $kind drivers of [dict get $counts $kind]"
        }
    }
}

# -----------------------------------------------------------------------------
# Activity
# -----------------------------------------------------------------------------

read_vcd -scope sequencer_power_tb/dut $vcd

# A wrong scope leaves the activities propagated from defaults, so every
# connected cell output must carry its activity from the VCD. OpenSTA gives
# the buffers of the clock tree the activity of the clock, which runs at the
# testbench's period.
set outputs  0
set missing  {}
foreach pin [get_pins -hierarchical *] {
    if {[get_property $pin direction] ne "output" || [pin_net $pin] eq ""} {
        continue
    }
    incr outputs
    if {[lindex [get_property $pin activity] 2] ni {vcd clock}} {
        lappend missing [get_full_name $pin]
    }
}
if {$outputs == 0 || [llength $missing] > 0} {
    error "cell outputs without VCD activity: [llength $missing] of $outputs"
}

# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

report_power -digits 4 > $report
report_power -instances [get_cells *] >> $report

set total ""
set file [open $report r]
foreach line [split [read $file] "\n"] {
    if {[regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> internal switching leakage sum]} {
        set total $sum
        break
    }
}
close $file
if {![string is double -strict $total] || $total <= 0.0} {
    error "no total power in $report"
}

set file [open $figure w]
puts $file [format "sequencer_uw_mode%s = %.2f" $mode [expr {$total * 1e6}]]
close $file
