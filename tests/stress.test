# Stress script tests

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts stress.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] stress-test-[pid]]
file mkdir $scratch

# Write a record of named columns, one row a sample
proc record {name columns rows} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel [join [concat time $columns] " "]
    set time 0
    foreach row $rows {
        puts $channel [join [concat [format %g $time] $row] " "]
        set time [expr {$time + 1e-9}]
    }
    close $channel
    return $path
}

# Run the script's measurement on the two-instance parent
proc worst {path} {
    global cases
    set cell [stress::cell [file join $cases stress_cell.spice] pair]
    set parent [stress::cell [file join $cases stress_parent.spice] top]
    set map [dict create a a b b g1 g1 g2 g2 avdd avdd avss 0]
    set instances [stress::instances $parent pair x $map]
    return [stress::measure $cell $instances [wave::load $path]]
}

set names {v(a) v(b) v(g1) v(g2) v(avdd) v(x.mid) v(x.xone.node) v(x.xtwo.node)}

test stress-1.1 {reads ports and devices of the cell} -body {
    set cell [stress::cell [file join $cases stress_cell.spice] pair]
    list [dict get $cell ports] [llength [dict get $cell devices]]
} -result {{in out gate avdd avss} 2}

test stress-1.2 {gate 4 V above a grounded source gives 0.7 V over a 3.3 V rail} -body {
    set path [record known.txt $names {
        {0 0 0 0 3.3 0 3.3 3.3}
        {0 0 4.0 0 3.3 0 3.3 3.3}
    }]
    set worst [worst $path]
    list [format %.3f [dict get $worst excess]] [dict get $worst where]
} -result {0.700 {x.xone.xmn1 gs}}

test stress-1.3 {picks the worse instance whichever comes first} -body {
    set first [record first.txt $names {
        {0 0 3.6 3.5 3.3 0 3.3 3.3}
    }]
    set second [record second.txt $names {
        {0 0 3.5 3.6 3.3 0 3.3 3.3}
    }]
    list [dict get [worst $first] where] [dict get [worst $second] where]
} -result {{x.xone.xmn1 gs} {x.xtwo.xmn1 gs}}

test stress-1.4 {PMOS drain far below its gate counts with its sign} -body {
    set path [record pmos.txt $names {
        {1 1 0 0 3.3 1 0 0}
        {1 1 0 0 3.3 -2.7 3.3 3.3}
    }]
    set worst [worst $path]
    list [format %.3f [dict get $worst volts]] [dict get $worst where]
} -result {6.000 {x.xone.xmp1 gd}}

test stress-1.5 {gate to bulk counts only without a channel} -body {
    set off [record off.txt $names {
        {2 2 -1.5 0 3.3 2 3.3 3.3}
    }]
    set on [record on.txt $names {
        {2 2 5.3 0 3.3 2 3.3 3.3}
    }]
    list [dict get [worst $off] where] [format %.2f [dict get [worst $on] volts]]
} -result {{x.xone.xmn1 gs} 3.30}

test stress-1.6 {rail dips raise the excess} -body {
    set path [record dip.txt $names {
        {0 0 3.0 0 3.3 0 3.3 3.3}
        {0 0 3.0 0 2.8 0 2.8 2.8}
    }]
    format %.3f [dict get [worst $path] excess]
} -result 0.200

test stress-2.1 {a missing vector fails} -body {
    set path [record missing.txt {v(a) v(b) v(g1) v(avdd)} {{0 0 0 3.3}}]
    worst $path
} -returnCodes error -match glob -result {*has no v(*}

test stress-2.2 {a garbled record fails} -body {
    worst [file join $cases garbled.txt]
} -returnCodes error -match glob -result *

test stress-2.3 {a device with three terminals fails} -body {
    stress::cell [file join $cases stress_bad_device.spice] pair
} -returnCodes error -match glob -result {*3 terminals*}

test stress-2.4 {a missing subcircuit fails} -body {
    stress::cell [file join $cases stress_cell.spice] nokit_pair
} -returnCodes error -match glob -result {*no subcircuit*}

test stress-2.5 {an unmapped parent port fails} -body {
    set parent [stress::cell [file join $cases stress_parent.spice] top]
    stress::instances $parent pair x [dict create a a]
} -returnCodes error -match glob -result {*parent port*}

test stress-2.6 {the command line needs every argument} -body {
    stress::main {one two}
} -returnCodes error -match glob -result {*usage*}

file delete -force $scratch
cleanupTests
