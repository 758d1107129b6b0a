# Settling script tests

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts settle.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] settle-test-[pid]]
file mkdir $scratch

# Build a record with 1 ns steps from a command giving outp and outn
proc record {stop shape} {
    set times {}
    set outp {}
    set outn {}
    set count [expr {round($stop / 1e-9)}]
    for {set k 0} {$k <= $count} {incr k} {
        set time [expr {$k * 1e-9}]
        lassign [{*}$shape $time] p n
        lappend times $time
        lappend outp $p
        lappend outn $n
    }
    return [list $times $outp $outn]
}

# Split a differential value around a 1.65 V common mode
proc halves {diff} {
    list [expr {1.65 + $diff / 2}] [expr {1.65 - $diff / 2}]
}

# First-order steps at 1 us and 4 us, -1 V to +1 V and back, times in ns
proc exponential {sign tau1 tau2 time} {
    set x [expr {$time * 1e9}]
    if {$x < 1000} {
        set diff -1.0
    } elseif {$x < 4000} {
        set diff [expr {1 - 2 * exp(-($x - 1000) / $tau1)}]
    } else {
        set before [expr {1 - 2 * exp(-3000.0 / $tau1)}]
        set diff [expr {-1 + ($before + 1) * exp(-($x - 4000) / $tau2)}]
    }
    halves [expr {$sign * $diff}]
}

# Damped ringing steps at 1 us and 4 us, 200 ns decay, 100 ns period
proc ringing {time} {
    set x [expr {$time * 1e9}]
    set omega [expr {2 * acos(-1) / 100}]
    if {$x < 1000} {
        set diff -1.0
    } elseif {$x < 4000} {
        set diff [expr {1 - 2 * exp(-($x - 1000) / 200) * cos($omega * ($x - 1000))}]
    } else {
        set before [expr {1 - 2 * exp(-3000 / 200.0) * cos($omega * 3000)}]
        set diff [expr {-1 + ($before + 1) * exp(-($x - 4000) / 200) * cos($omega * ($x - 4000))}]
    }
    halves $diff
}

# Linear ramps of 1 V on each output at 1 us and 4 us
proc ramp {x start length from to} {
    set share [expr {min(1.0, max(0.0, ($x - $start) / $length))}]
    expr {$from + ($to - $from) * $share}
}

proc ramps {time} {
    set x [expr {$time * 1e9}]
    if {$x < 4000} {
        list [ramp $x 1000 200 1.15 2.15] [ramp $x 1000 250 2.15 1.15]
    } else {
        list [ramp $x 4000 400 2.15 1.15] [ramp $x 4000 500 1.15 2.15]
    }
}

# Steps between three levels in 10 ns at 1 us and 4 us
proc levels {first second third time} {
    set x [expr {$time * 1e9}]
    if {$x < 4000} {
        halves [ramp $x 1000 10 $first $second]
    } else {
        halves [ramp $x 4000 10 $second $third]
    }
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

# Write a record to the scratch folder
proc save {name data} {
    set path [file join $::scratch $name]
    wave::write $path {time v(outp) v(outn)} $data
    return $path
}

# Run the script, returning exit status, figures and stderr
proc run {args} {
    set errors [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root scripts settle.tcl] \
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

# First-order step, tau 100 ns: 0.1% of a 2 V step is left after
# 100 ns * ln(1000) = 690.776 ns. A band of 1 mV or 4 mV would give
# 760.09 or 621.46 ns, and a time in us 0.691, so 0.5 ns catches either.
test settle-1.1 {first-order step, both directions} -body {
    lassign [record 7e-6 [list exponential 1 100.0 100.0]] times outp outn
    near [settle::measure $times $outp $outn 1e-6 4e-6 7e-6] {
        settle_up_ns 690.776 settle_down_ns 690.776 settle_ns 690.776
    } 0.5
} -result ok

# Ringing step, deviation 2 V * exp(-x/200 ns) * |cos(2 pi x/100 ns)|.
# The envelope falls to 2 mV at 200 ln(1000) = 1381.6 ns, so the last
# peak outside the band is at 1350 ns (2.342 mV). Solving
# exp(-(1350 + y)/200) cos(2 pi y/100) = 1e-3 by Newton gives y = 7.630,
# so the last exit is at 1357.630 ns in both windows.
test settle-1.2 {ringing step, last band exit} -body {
    lassign [record 7e-6 ringing] times outp outn
    near [settle::measure $times $outp $outn 1e-6 4e-6 7e-6] {
        settle_up_ns 1357.630 settle_down_ns 1357.630 settle_ns 1357.630
    } 0.05
} -result ok

# Rising tau 100 ns gives 690.776 ns, falling tau 150 ns gives
# 150 ln(1000) = 1036.163 ns, which is the worst in either order.
test settle-2.1 {unequal steps, up first} -body {
    lassign [record 7e-6 [list exponential 1 100.0 150.0]] times outp outn
    near [settle::measure $times $outp $outn 1e-6 4e-6 7e-6] {
        settle_up_ns 690.776 settle_down_ns 1036.163 settle_ns 1036.163
    } 0.5
} -result ok

test settle-2.2 {unequal steps, down first} -body {
    lassign [record 7e-6 [list exponential -1 150.0 100.0]] times outp outn
    near [settle::measure $times $outp $outn 1e-6 4e-6 7e-6] {
        settle_up_ns 690.776 settle_down_ns 1036.163 settle_ns 1036.163
    } 0.5
} -result ok

# Exchanging outp and outn turns the 100 ns rising step into a falling one
test settle-2.3 {outputs exchanged, labels follow} -body {
    lassign [record 7e-6 [list exponential 1 100.0 150.0]] times outp outn
    near [settle::measure $times $outn $outp 1e-6 4e-6 7e-6] {
        settle_up_ns 1036.163 settle_down_ns 690.776 settle_ns 1036.163
    } 0.5
} -result ok

# Ramps of 1 V: outp up in 200 ns (5 V/us) and down in 400 ns (2.5 V/us),
# outn down in 250 ns (4 V/us) on the rising differential step and up in
# 500 ns (2 V/us) on the falling one. The differential
# output is last moved by outn alone, so it enters the band 2 mV / 4 V/us
# = 0.5 ns before 250 ns, and 2 mV / 2 V/us = 1 ns before 500 ns.
test settle-3.1 {slew rates of known ramps} -body {
    lassign [record 7e-6 ramps] times outp outn
    near [settle::measure $times $outp $outn 1e-6 4e-6 7e-6] {
        slew_outp_up_vus 5.0 slew_outp_down_vus 2.5
        slew_outn_up_vus 4.0 slew_outn_down_vus 2.0 slew_min_vus 2.0
        settle_up_ns 249.5 settle_down_ns 499.0 settle_ns 499.0
    } 0.01
} -result ok

# Half or twice 5 V/us, or the 9 V/us of the differential output, miss by far
test settle-3.2 {slew rate of one output, factor of two} -body {
    lassign [record 7e-6 ramps] times outp outn
    set rate [settle::slew $times $outp 1e-6 4e-6]
    expr {abs($rate * 1e-6 - 5.0) < 0.01 ? "ok" : $rate}
} -result ok

test settle-3.3 {slew labels follow exchanged outputs} -body {
    lassign [record 7e-6 ramps] times outp outn
    near [settle::measure $times $outn $outp 1e-6 4e-6 7e-6] {
        slew_outp_down_vus 4.0 slew_outp_up_vus 2.0
        slew_outn_down_vus 5.0 slew_outn_up_vus 2.5
    } 0.01
} -result ok

# Tau 1 us leaves 2 V * exp(-3) = 100 mV at the end of the falling window
test settle-4.1 {output never settles} -body {
    lassign [record 7e-6 [list exponential 1 100.0 1000.0]] times outp outn
    settle::measure $times $outp $outn 1e-6 4e-6 7e-6
} -returnCodes error -match glob -result {*never enters the band*}

test settle-4.2 {steps of the same sign} -body {
    lassign [record 7e-6 {levels -1.2 0.0 1.2}] times outp outn
    settle::measure $times $outp $outn 1e-6 4e-6 7e-6
} -returnCodes error -result {both differential steps go up}

test settle-4.3 {step under 1 V} -body {
    lassign [record 7e-6 {levels -0.4 0.4 -0.4}] times outp outn
    settle::measure $times $outp $outn 1e-6 4e-6 7e-6
} -returnCodes error -match glob -result {*under 1 V}

# Script runs on files
test settle-5.1 {script prints every figure} -body {
    set path [save exponential.txt [record 7e-6 [list exponential 1 100.0 150.0]]]
    lassign [run $path 1e-6 4e-6 7e-6] status figures message
    list $status [dict keys $figures] [near $figures {settle_ns 1036.163} 0.5]
} -result {0 {settle_up_ns settle_down_ns settle_ns slew_outp_up_vus slew_outp_down_vus slew_outn_up_vus slew_outn_down_vus slew_min_vus} ok}

test settle-5.2 {file found in the run folder} -body {
    save exponential.txt [record 7e-6 [list exponential 1 100.0 150.0]]
    set env(SIGNOFF_DIR) $scratch
    lassign [run exponential.txt 1e-6 4e-6 7e-6] status figures message
    list $status [near $figures {settle_up_ns 690.776} 0.5]
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {0 ok}

test settle-5.3 {missing file} -body {
    lassign [run [file join $scratch absent.txt] 1e-6 4e-6 7e-6] status figures message
    list $status $figures [string match {*no such file*} $message]
} -result {1 {} 1}

test settle-5.4 {missing column} -body {
    lassign [run [file join $cases missing_column.txt] 1e-9 2e-9 3e-9] status figures message
    list $status $figures [string match {*no column v(outn)*} $message]
} -result {1 {} 1}

test settle-5.5 {garbled number} -body {
    lassign [run [file join $cases garbled.txt] 1e-9 2e-9 3e-9] status figures message
    list $status $figures [string match {*line 4:*not a number*} $message]
} -result {1 {} 1}

test settle-5.6 {short row} -body {
    lassign [run [file join $cases short_row.txt] 1e-9 2e-9 3e-9] status figures message
    list $status $figures [string match {*line 5: 2 fields*} $message]
} -result {1 {} 1}

test settle-5.7 {edge outside the record} -body {
    set path [save exponential.txt [record 7e-6 [list exponential 1 100.0 150.0]]]
    lassign [run $path 1e-6 4e-6 8e-6] status figures message
    list $status $figures [string match {*outside the record*} $message]
} -result {1 {} 1}

test settle-5.8 {too few samples} -body {
    set path [file join $scratch sparse.txt]
    wave::write $path {time v(outp) v(outn)} {
        {0 1e-6 2e-6 3e-6 4e-6 5e-6 6e-6 7e-6}
        {1.15 2.15 2.15 2.15 1.15 1.15 1.15 1.15}
        {2.15 1.15 1.15 1.15 2.15 2.15 2.15 2.15}
    }
    lassign [run $path 1e-6 4e-6 7e-6] status figures message
    list $status $figures [string match {*too few samples*} $message]
} -result {1 {} 1}

file delete -force $scratch
cleanupTests
