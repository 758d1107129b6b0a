# Distortion script tests

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts thd.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thd-test-[pid]]
file mkdir $scratch
set frequency 1e4

# Sum of harmonics of 10 kHz, given as order, peak amplitude and phase
proc tone {harmonics time} {
    set sum 0.0
    foreach {order amplitude phase} $harmonics {
        set sum [expr {$sum + $amplitude * sin(2 * acos(-1) * $order * $::frequency * $time + $phase)}]
    }
    return $sum
}

# Put the tone on outp alone, or split it in antiphase over a common mode
proc single {harmonics time} {
    list [expr {1.65 + [tone $harmonics $time]}] 1.65
}

proc antiphase {harmonics common time} {
    set diff [tone $harmonics $time]
    set mode [expr {1.65 + [tone $common $time]}]
    list [expr {$mode + $diff / 2}] [expr {$mode - $diff / 2}]
}

# Write a record of whole periods, uniform or with random steps
proc record {name periods points shape {jitter 0}} {
    set period [expr {1.0 / $::frequency}]
    set stop [expr {$periods * $period}]
    set step [expr {$period / $points}]
    set times {}
    set outp {}
    set outn {}
    set k 0
    set time 0.0
    while {$time < $stop} {
        lassign [{*}$shape $time] p n
        lappend times $time
        lappend outp $p
        lappend outn $n
        if {$jitter} {
            set time [expr {$time + $step * (1 - $jitter + 2 * $jitter * rand())}]
        } else {
            set time [expr {[incr k] * $step}]
        }
    }
    lassign [{*}$shape $stop] p n
    set path [file join $::scratch $name]
    wave::write $path {time v(outp) v(outn)} [list \
        [lappend times $stop] [lappend outp $p] [lappend outn $n]]
    return $path
}

# Compare figures with a tolerance, returning ok or the misses
proc near {figures expected tolerance} {
    set misses {}
    dict for {name value} $expected {
        if {![dict exists $figures $name]} {
            lappend misses "$name missing"
        } elseif {abs([dict get $figures $name] - $value) > $tolerance} {
            lappend misses "$name [dict get $figures $name] not $value"
        }
    }
    expr {[llength $misses] ? $misses : "ok"}
}

# Run the script, returning exit status, figures and stderr
proc run {args} {
    set errors [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root scripts thd.tcl] \
            {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set channel [open $errors]
    set message [read -nonewline $channel]
    close $channel

    # Keep figure lines, and flag any other line holding an equals sign
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[string first = $line] >= 0} {
            dict set figures stray $line
        }
    }
    list $status $figures $message
}

# Second harmonic at -60 dB (1 mV) and third at -70 dB (0.316 mV) of 1 V:
# THD = 10 log10(1e-6 + 1e-7) = -59.586 dB
set distorted {1 1.0 0.3 2 1e-3 1.1 3 3.16228e-4 2.0}
set expected {thd_db -59.586 h2_db -60.0 h3_db -70.0 fund_vpk 1.0}

test thd-1.1 {pure sine} -body {
    lassign [run [record pure.txt 6 256 {single {1 1.0 0.3}}] 1e4 4] status figures message
    list $status [expr {[dict get $figures thd_db] < -120}] [near $figures {fund_vpk 1.0} 1e-6]
} -result {0 1 ok}

test thd-1.2 {known second and third harmonics} -body {
    lassign [run [record distorted.txt 6 256 [list single $distorted]] 1e4 4] status figures message
    list $status [near $figures $expected 0.05]
} -result {0 ok}

# A 0.3 V offset on outp alone
test thd-1.3 {offset removed} -body {
    set shape [list apply {{harmonics time} {
        lassign [single $harmonics $time] p n
        list [expr {$p + 0.3}] $n
    }} $distorted]
    lassign [run [record offset.txt 6 256 $shape] 1e4 4] status figures message
    list $status [near $figures $expected 0.05]
} -result {0 ok}

# A 10 mV common-mode second harmonic cancels in outp - outn
test thd-2.1 {differential outputs} -body {
    lassign [run [record antiphase.txt 6 256 [list antiphase $distorted {2 0.01 0.5}]] 1e4 4] \
        status figures message
    list $status [near $figures $expected 0.05]
} -result {0 ok}

test thd-2.2 {differential outputs exchanged} -body {
    set shape [list apply {{harmonics time} {
        lreverse [antiphase $harmonics {2 0.01 0.5} $time]
    }} $distorted]
    lassign [run [record swapped.txt 6 256 $shape] 1e4 4] status figures message
    list $status [near $figures $expected 0.05]
} -result {0 ok}

# Steps drawn evenly from 0.5 to 1.5 of 1/2000 period, fixed seed
test thd-2.3 {non-uniform samples} -body {
    expr {srand(7)}
    lassign [run [record jitter.txt 5 2000 [list antiphase $distorted {}] 0.5] 1e4 3] \
        status figures message
    list $status [near $figures $expected 0.05]
} -result {0 ok}

# 0.25 V peak on each output is 0.5 V peak differential, not 1 V or 0.25 V
test thd-2.4 {fundamental amplitude, factor of two} -body {
    lassign [run [record half.txt 6 256 {antiphase {1 0.5 0.3} {}}] 1e4 4] status figures message
    list $status [near $figures {fund_vpk 0.5} 1e-4]
} -result {0 ok}

test thd-2.5 {analysis on lists} -body {
    set times {}
    set diff {}
    for {set k 0} {$k <= 1024} {incr k} {
        set time [expr {$k * 1e-4 / 256}]
        lappend times $time
        lappend diff [tone $distorted $time]
    }
    near [thd::analyze $times $diff 1e4 4 9] $expected 0.05
} -result ok

test thd-2.6 {figure lines only} -body {
    lassign [run [record distorted.txt 6 256 [list single $distorted]] 1e4 4 5] status figures message
    list $status [dict keys $figures]
} -result {0 {thd_db fund_vpk h2_db h3_db}}

# Failures
test thd-3.1 {record shorter than the periods asked} -body {
    lassign [run [record short.txt 3 256 [list single $distorted]] 1e4 4] status figures message
    list $status $figures [string match {*shorter than 4 periods*} $message]
} -result {1 {} 1}

test thd-3.2 {fundamental under 1 mV} -body {
    lassign [run [record faint.txt 6 256 {single {1 5e-4 0.3 2 1e-4 0.0}}] 1e4 4] status figures message
    list $status $figures [string match {*under 0.001 V*} $message]
} -result {1 {} 1}

test thd-3.3 {too few samples} -body {
    lassign [run [record sparse.txt 6 20 [list single $distorted]] 1e4 4] status figures message
    list $status $figures [string match {*too few samples*} $message]
} -result {1 {} 1}

test thd-3.4 {missing file} -body {
    lassign [run [file join $scratch absent.txt] 1e4 4] status figures message
    list $status $figures [string match {*no such file*} $message]
} -result {1 {} 1}

test thd-3.5 {garbled number} -body {
    lassign [run [file join $cases garbled.txt] 1e4 4] status figures message
    list $status $figures [string match {*line 4:*not a number*} $message]
} -result {1 {} 1}

test thd-3.6 {missing column} -body {
    lassign [run [file join $cases missing_column.txt] 1e4 4] status figures message
    list $status $figures [string match {*no column v(outn)*} $message]
} -result {1 {} 1}

file delete -force $scratch
cleanupTests
