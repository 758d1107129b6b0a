# Tian loop-gain script tests

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts tian.tcl]
set cases [file join $root tests cases]
set pi [expr {acos(-1)}]

# Sample a sine on uneven steps between 0 and 2 us
proc sine {amplitude phase frequency} {
    global pi
    set times {}
    set values {}
    set time 0.0
    set k 0
    while {$time <= 2e-6} {
        lappend times $time
        lappend values [expr {$amplitude * cos(2 * $pi * $frequency * $time + $phase * $pi / 180)}]
        set time [expr {$time + (0.7 + 0.6 * (($k * 7) % 5) / 4.0) * 1e-9}]
        incr k
    }
    return [list $times $values]
}

# Round a phasor to its magnitude and phase in degrees
proc rounded {value} {
    lassign [tian::polar $value] gain phase
    list [format %.3f [expr {pow(10, $gain / 20)}]] [format %.1f $phase]
}

test tian-1.1 {phasor of a known cosine on uneven steps} -body {
    lassign [sine 1.5 30 3e6] times values
    rounded [tian::phasor $times $values 3e6 0.4e-6 1.4e-6]
} -result {1.500 30.0}

test tian-1.2 {a sine reads at -90 degrees} -body {
    lassign [sine 0.2 -90 5e6] times values
    rounded [tian::phasor $times $values 5e6 0.4e-6 1.4e-6]
} -result {0.200 -90.0}

test tian-1.3 {a window without whole periods fails} -body {
    lassign [sine 1 0 3e6] times values
    tian::phasor $times $values 3e6 0.4e-6 1.3e-6
} -returnCodes error -match glob -result {*whole periods*}

test tian-1.4 {a near-ideal current injection leaves the voltage ratio} -body {
    set outp {-0.3 -0.4}
    set outn {0.3 0.4}
    set loop [tian::loop $outp $outn {1 0} {-1 0} {1e-9 0} {-1e-9 0} {0 -1} -1]
    lmap value $loop {format %.4f $value}
} -result {0.3000 0.4000}

test tian-1.5 {the common-mode sign adds both sides} -body {
    set loop [tian::loop {-0.3 -0.4} {-0.3 -0.4} {1 0} {1 0} {1e-9 0} {1e-9 0} {0 -1} 1]
    lmap value $loop {format %.4f $value}
} -result {0.3000 0.4000}

test tian-2.1 {interpolates the crossing and its margin} -body {
    set entries {{2e6 10 -100} {4e6 3 -110} {6e6 -2 -125} {9e6 -8 -150}}
    lassign [tian::crossing $entries] frequency margin
    list [format %.4g [expr {$frequency / 1e6}]] [format %.2f $margin]
} -result {5.102 61.00}

test tian-2.2 {the order of the entries does not matter} -body {
    set entries {{9e6 -8 -150} {4e6 3 -110} {2e6 10 -100} {6e6 -2 -125}}
    lassign [tian::crossing $entries] frequency margin
    list [format %.4g [expr {$frequency / 1e6}]] [format %.2f $margin]
} -result {5.102 61.00}

test tian-2.3 {a phase wrapping past -180 degrees is unwrapped} -body {
    lassign [tian::crossing {{4e6 2 -170} {6e6 -2 170}}] frequency margin
    format %.2f $margin
} -result 0.00

test tian-2.4 {no crossing fails} -body {
    tian::crossing {{2e6 10 -100} {4e6 3 -110}}
} -returnCodes error -match glob -result {*does not cross*}

test tian-2.5 {two crossings fail} -body {
    tian::crossing {{2e6 1 -100} {3e6 -1 -110} {4e6 1 -120} {5e6 -1 -130}}
} -returnCodes error -match glob -result {*more than once*}

test tian-3.1 {a garbled record fails} -body {
    tian::record [file join $cases garbled.txt] {v(outp)}
} -returnCodes error -match glob -result *

test tian-3.2 {a record without a needed column fails} -body {
    tian::record [file join $cases missing_column.txt] {v(senp)}
} -returnCodes error -match glob -result {*no column*}

test tian-3.3 {the command line needs every argument} -body {
    tian::main {one}
} -returnCodes error -match glob -result {*usage*}

cleanupTests
