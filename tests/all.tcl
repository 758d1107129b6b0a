# Tcl script tests

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Run each test file in its own tclsh and add up its totals
foreach path [lsort [glob -directory $folder *.test]] {
    set name [file tail $path]
    puts "tcl: running $name"
    flush stdout
    set totals ""
    if {[catch {open [list | [info nameofexecutable] $path {*}$argv 2>@1] r} channel]} {
        puts "tcl: $name did not start: $channel"
        incr failed
        continue
    }
    while {[gets $channel line] >= 0} {
        puts $line
        if {[regexp {^\S+:\s+Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $line -> pass fail]} {
            set totals [list $pass $fail]
        }
    }

    # Count a file that exits with an error or prints no totals as one failure
    set status [catch {close $channel}]
    if {$totals eq ""} {
        puts "tcl: $name printed no totals"
        incr failed
        continue
    }
    if {$status} {
        puts "tcl: $name exited with an error"
        incr failed
    }
    incr passed [lindex $totals 0]
    incr failed [lindex $totals 1]
}

puts "tcl: $passed passed, $failed failed"
exit [expr {$failed > 0}]
