# Tone rejection script tests

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts tone.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tone-test-[pid]]
file mkdir $scratch
set pi [expr {acos(-1)}]

# Write a record of a 100 kHz input tone and an output tone for 20 us
# The input has amplitude 10 mV; the differential output has 10 uV in the
# first 10 us and 100 uV in the second, so the rejection reads 60 dB, then 40 dB.
proc record {name {first 10e-6} {second 100e-6}} {
    global scratch pi
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel "time v(outp) v(outn) v(avdd)"
    for {set k 0} {$k <= 4000} {incr k} {
        set time [expr {$k * 5e-9}]
        set amplitude [expr {$time < 10e-6 ? $first : $second}]
        set out [expr {$amplitude * sin(2 * $pi * 1e5 * $time + 0.3)}]
        set in [expr {3.3 + 0.01 * sin(2 * $pi * 1e5 * $time)}]
        puts $channel [format "%.12g %.12g %.12g %.12g" $time [expr {1.65 + $out / 2}] [expr {1.65 - $out / 2}] $in]
    }
    close $channel
    return $path
}

# Run the script and collect its printed figures
proc figures {arguments} {
    rename puts original_puts
    proc puts {text} {append ::printed $text \n}
    set ::printed ""
    try {
        tone::main $arguments
    } finally {
        rename puts {}
        rename original_puts puts
    }
    set result {}
    foreach {-> name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $::printed] {
        lappend result $name [format %.1f $value]
    }
    return $result
}

test tone-1.1 {a known ratio reads in dB} -body {
    figures [list [record known.txt] 1e5 first:v(avdd):0:10e-6]
} -result {first_db 60.0 rejection_db 60.0}

test tone-1.2 {the worst window is picked in either order} -body {
    set path [record order.txt]
    list [figures [list $path 1e5 a:v(avdd):0:10e-6 b:v(avdd):10e-6:20e-6]] \
        [figures [list $path 1e5 b:v(avdd):10e-6:20e-6 a:v(avdd):0:10e-6]]
} -result {{a_db 60.0 b_db 40.0 rejection_db 40.0} {b_db 40.0 a_db 60.0 rejection_db 40.0}}

test tone-1.3 {the gain option prints the worst coupling with its sign} -body {
    figures [list -gain off_channel_db [record gain.txt] 1e5 a:v(avdd):0:10e-6 b:v(avdd):10e-6:20e-6]
} -result {a_db 60.0 b_db 40.0 rejection_db 40.0 off_channel_db -40.0}

test tone-2.1 {a missing input column fails} -body {
    figures [list [record missing.txt] 1e5 a:v(dvdd):0:10e-6]
} -returnCodes error -match glob -result {*no column v(dvdd)*}

test tone-2.2 {a window that is not four fields fails} -body {
    figures [list [record fields.txt] 1e5 a:v(avdd):0]
} -returnCodes error -match glob -result {*is not NAME:INPUT:START:STOP*}

test tone-2.3 {a garbled record fails} -body {
    figures [list [file join $cases garbled.txt] 1e5 a:v(avdd):0:10e-6]
} -returnCodes error -match glob -result *

test tone-2.4 {a window without whole periods fails} -body {
    figures [list [record partial.txt] 1e5 a:v(avdd):0:9.5e-6]
} -returnCodes error -match glob -result {*whole periods*}

file delete -force $scratch
cleanupTests
