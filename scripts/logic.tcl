# Select logic testbench in Icarus

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $logic::root scripts flow.tcl]

proc logic::fail {text} {
    error "logic: $text"
}

# Run one tool, echo its output and return it
proc logic::run {args} {
    puts "logic: [join $args]"
    flush stdout
    if {[catch {open [list | {*}$args 2>@1] r} channel]} {
        fail $channel
    }
    set output ""
    while {[gets $channel line] >= 0} {
        puts $line
        append output $line \n
    }
    if {[catch {close $channel} message]} {
        fail "[lindex $args 0] failed: $message"
    }
    return $output
}

# Read the testbench's summary line as cycles, checks and failures
proc logic::summary {log} {
    set lines [regexp -all -inline -line {^select_tb: (\d+) cycles, (\d+) checks, (\d+) failures$} $log]
    if {[llength $lines] == 0} {
        fail "the testbench printed no summary line"
    }
    if {[llength $lines] > 4} {
        fail "the testbench printed more than one summary line"
    }
    lassign $lines -> cycles checks failures
    if {$checks == 0} {
        fail "the testbench made no checks"
    }
    return [list $cycles $checks $failures]
}

# Copy the kit's cell models without their ifnone path delays
# Icarus can't parse an ifnone with an edge-sensitive path and stops. Every
# such delay in the kit's models is zero, so the copy simulates the same.
proc logic::cell_models {folder} {
    set source [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog sg13g2_stdcell.v]
    if {![file exists $source]} {
        fail "the kit's cell models $source are missing"
    }
    set channel [open $source]
    set lines [split [read $channel] \n]
    close $channel
    set kept {}
    set dropped 0
    for {set index 0} {$index < [llength $lines]} {incr index} {
        if {[string trim [lindex $lines $index]] eq "ifnone"} {
            if {![regexp {=\s*\(0\.0,\s*0\.0\);} [lindex $lines $index+1]]} {
                fail "an ifnone path with a delay at line [expr {$index + 2}] of $source"
            }
            incr index
            incr dropped
            continue
        }
        lappend kept [lindex $lines $index]
    }
    set copy [file join $folder sg13g2_stdcell.v]
    set channel [open $copy w]
    puts -nonewline $channel [join $kept \n]
    close $channel
    puts "logic: copied the cell models without $dropped zero ifnone paths"
    return [list $copy [file join [file dirname $source] sg13g2_udp.v]]
}

# Read the width of the select port of a routed netlist
proc logic::select_width {netlist} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\s*output\s+\[(\d+):0\]\s+sel\s*;} $text -> msb]} {
        fail "the routed netlist $netlist has no select port sel"
    }
    return [expr {$msb + 1}]
}

# Compile and run the testbench around one view of the logic
# The routed netlist has its count built in, so only the testbench takes it.
proc logic::simulate {folder name count sources} {
    variable root
    set image [file join $folder select_tb_$name.vvp]
    file delete -force $image
    set netlist [expr {$name eq "gate"}]
    run iverilog -g2012 -Wall -P sagvane_select_tb.CHANNELS=$count -P sagvane_select_tb.NETLIST=$netlist \
        -o $image {*}$sources [file join $root logic select_tb.sv]
    if {![file exists $image]} {
        fail "iverilog wrote no $image"
    }
    return [summary [run vvp -n $image]]
}

# Run the testbench on the RTL and on the routed netlist of one count
proc logic::main {argument} {
    variable root
    set count [flow::channels $argument]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic [expr {$count == 4 ? "tb" : "tb$count"}]]
    }
    file mkdir $folder
    puts "logic: $count channels"

    set rtl [simulate $folder rtl $count [list [file join $root logic select.sv]]]

    set built [flow::built $count]
    set routed [file join [dict get [flow::settings $built $count RESULTS_DIR] RESULTS_DIR] 6_final.v]
    if {![file exists $routed]} {
        fail "the routed netlist $routed is missing, run make flow"
    }
    if {[select_width $routed] != $count} {
        fail "the routed netlist $routed has [select_width $routed] selects, not $count"
    }
    set gate [simulate $folder gate $count [list $routed {*}[cell_models $folder]]]

    puts "rtl_checks = [lindex $rtl 1]"
    puts "rtl_failures = [lindex $rtl 2]"
    puts "gate_checks = [lindex $gate 1]"
    puts "gate_failures = [lindex $gate 2]"
    puts "failures = [expr {[lindex $rtl 2] + [lindex $gate 2]}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts "logic: usage: tclsh scripts/logic.tcl \[4|8\]"
        exit 1
    }
    if {[catch {logic::main [lindex $argv 0]} message]} {
        puts $message
        exit 1
    }
}
