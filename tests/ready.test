# Start-up script tests

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts ready.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ready-test-[pid]]
file mkdir $scratch

# Build a record with 10 ns steps from a command giving diff and common mode
proc record {stop shape} {
    set times {}
    set outp {}
    set outn {}
    set vocm {}
    set count [expr {round($stop / 10e-9)}]
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$k / 100.0}]
        lassign [{*}$shape $x] diff common
        lappend times [expr {$x / 1e6}]
        lappend outp [expr {$common + $diff / 2}]
        lappend outn [expr {$common - $diff / 2}]
        lappend vocm [expr {1.65 * min(1.0, $x / 5)}]
    }
    return [list $times $outp $outn $vocm]
}

# First-order rise of both outputs from 0 V, times in us
proc rise {expected common diffTau commonTau x} {
    list [expr {$expected * (1 - exp(-$x / $diffTau))}] \
        [expr {$common * (1 - exp(-$x / $commonTau))}]
}

# Linear rise over 5 us, then offsets held until given times in us
proc plateaus {expected diffSteps commonSteps x} {
    set share [expr {min(1.0, $x / 5)}]
    set diff [expr {$expected * $share + [offset $diffSteps $x]}]
    set common [expr {1.65 * $share + [offset $commonSteps $x]}]
    list $diff $common
}

proc offset {steps x} {
    foreach {until value} $steps {
        if {$x <= $until} {
            return $value
        }
    }
    return 0.0
}

# Differential ramp of 10 mV/us through -0.6 V at 39.5 us
proc drift {x} {
    list [expr {-0.6 + 0.01 * ($x - 39.5)}] [lindex [rise 0 1.65 1.0 1.0 $x] 1]
}

# Differential pulse of 5 mV from 39.3 to 39.4 us on a settled output
proc pulse {x} {
    lassign [rise -0.6 1.65 1.0 1.0 $x] diff common
    if {$x >= 39.3 && $x <= 39.4} {
        set diff [expr {$diff + 5e-3}]
    }
    list $diff $common
}

# Differential step of 50 mV at 40.5 us on a settled output
proc late {x} {
    lassign [rise -0.6 1.65 2.5 1.0 $x] diff common
    if {$x >= 40.5} {
        set diff [expr {$diff + 50e-3}]
    }
    list $diff $common
}

# Outputs settled from the first sample
proc steady {x} {
    list -0.6 1.65
}

# Exchange outp and outn in a record
proc exchange {data} {
    lassign $data times outp outn vocm
    list $times $outn $outp $vocm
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
    wave::write $path {time v(outp) v(outn) v(vocm)} $data
    return $path
}

# Run the script, returning exit status, figures and stderr
proc run {args} {
    set errors [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root scripts ready.tcl] \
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

proc measure {data end expected} {
    ready::measure {*}$data $end $expected
}

# Both outputs rise to 1.65 V with tau 2 us and the differential output
# stays at 0 V, so only the common mode leaves its band. It is 10 mV from
# its final value when 1.65 exp(-t/2 us) = 0.01, at 2 ln(165) = 10.2119 us.
# A 5 mV or 20 mV band would give 11.5982 or 8.8256 us, and a time in ns
# or s misses by far.
test ready-1.1 {exponential rise to the common mode} -body {
    near [measure [record 40e-6 {rise 0.0 1.65 1.0 2.0}] 40e-6 0.0] {
        ready_us 10.2119 final_diff_v 0.0 final_cm_v 1.65
    } 0.001
} -result ok

# Differential tau 2.5 us, common-mode tau 1 us. The differential output
# is 2 mV from -0.6 V at 2.5 ln(300) = 14.2595 us, the common mode 10 mV
# from 1.65 V at ln(165) = 5.1059 us, so the differential band decides.
# The tail left in the final span shifts the final mean by 83 nV, which
# moves the exit 0.1 ns earlier, well inside the 1 ns tolerance.
test ready-2.1 {differential output settles last} -body {
    near [measure [record 40e-6 {rise -0.6 1.65 2.5 1.0}] 40e-6 -0.6] {
        ready_us 14.2595 final_diff_v -0.6 final_cm_v 1.65
    } 0.001
} -result ok

# Taus exchanged. The common mode settles at 2.5 ln(165) = 12.7649 us and
# the differential output at ln(300) = 5.7038 us.
test ready-2.2 {common mode settles last} -body {
    near [measure [record 40e-6 {rise -0.6 1.65 1.0 2.5}] 40e-6 -0.6] {
        ready_us 12.7649 final_diff_v -0.6 final_cm_v 1.65
    } 0.001
} -result ok

# The record runs on to 42 us, and the step at 40.5 us must be left out
test ready-2.3 {samples after the end ignored} -body {
    near [measure [record 42e-6 late] 40e-6 -0.6] {
        ready_us 14.2595 final_diff_v -0.6 final_cm_v 1.65
    } 0.001
} -result ok

# The differential output holds 3 mV off until 12 us and 1.5 mV off until
# 16 us, with 10 ns steps between. The 2 mV edge is crossed at
# 12 + 0.01 (3 - 2) / (3 - 1.5) = 12.00667 us. A 4 mV band would pass both
# plateaus and give the end of the ramp at 4.99167 us, a 1 mV band 16.00333 us.
test ready-3.1 {differential band, factor of two} -body {
    set data [record 40e-6 {plateaus -0.6 {12 3e-3 16 1.5e-3} {}}]
    near [measure $data 40e-6 -0.6] {ready_us 12.00667} 0.0001
} -result ok

# The common mode holds 15 mV off until 12 us and 7 mV off until 16 us.
# The 10 mV edge is crossed at 12 + 0.01 (15 - 10) / (15 - 7) = 12.00625 us.
# A 20 mV band would give 4.98485 us, a 5 mV band 16.00286 us.
test ready-3.2 {common-mode band, factor of two} -body {
    set data [record 40e-6 {plateaus -0.6 {} {12 15e-3 16 7e-3}}]
    near [measure $data 40e-6 -0.6] {ready_us 12.00625} 0.0001
} -result ok

# The final mean is -0.6 V, but the last sample is 5 mV above it
test ready-4.1 {record ends outside the band} -body {
    measure [record 40e-6 drift] 40e-6 -0.6
} -returnCodes error -result {differential output is outside its 2 mV band at the end of the record}

# The pulse raises the final mean by 0.55 mV and leaves the band at 39.405 us
test ready-4.2 {band exit inside the final span} -body {
    measure [record 40e-6 pulse] 40e-6 -0.6
} -returnCodes error -match glob -result {outputs do not settle before the last 1 us*39.40*}

test ready-4.3 {final differential 0.1 V from the expected value} -body {
    measure [record 40e-6 {rise -0.5 1.65 1.0 1.0}] 40e-6 -0.6
} -returnCodes error -match glob -result {final differential output -0.5 V is 100 mV from*did not come up}

test ready-4.4 {expected value of the wrong sign} -body {
    set data [record 40e-6 {rise -0.6 1.65 1.0 1.0}]
    list [catch {measure $data 40e-6 0.6}] [catch {measure [exchange $data] 40e-6 -0.6}]
} -result {1 1}

# Limits of 20 mV on the differential output and 50 mV on the common mode
test ready-4.5 {come-up limits} -body {
    lmap shape {
        {rise -0.615 1.65 1.0 1.0} {rise -0.63 1.65 1.0 1.0}
        {rise -0.6 1.61 1.0 1.0} {rise -0.6 1.59 1.0 1.0}
    } {
        catch {measure [record 40e-6 $shape] 40e-6 -0.6}
    }
} -result {0 1 0 1}

test ready-4.6 {outputs never leave their bands} -body {
    measure [record 40e-6 steady] 40e-6 -0.6
} -returnCodes error -match glob -result {*no start-up is seen}

test ready-4.7 {record shorter than the final span} -body {
    measure [record 0.5e-6 {rise 0.0 1.65 1.0 1.0}] 0.5e-6 0.0
} -returnCodes error -match glob -result {*outside the record*}

# Script runs on files
test ready-5.1 {script prints every figure} -body {
    set path [save rise.txt [record 40e-6 {rise -0.6 1.65 2.5 1.0}]]
    lassign [run $path 40e-6 -0.6] status figures message
    list $status [dict keys $figures] [near $figures {ready_us 14.2595} 0.001]
} -result {0 {ready_us final_diff_v final_cm_v} ok}

test ready-5.2 {file found in the run folder} -body {
    save rise.txt [record 40e-6 {rise -0.6 1.65 1.0 2.5}]
    set env(SIGNOFF_DIR) $scratch
    lassign [run rise.txt 40e-6 -0.6] status figures message
    list $status [near $figures {ready_us 12.7649} 0.001]
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {0 ok}

test ready-5.3 {channel not up, no figures} -body {
    set path [save low.txt [record 40e-6 {rise -0.5 1.65 1.0 1.0}]]
    lassign [run $path 40e-6 -0.6] status figures message
    list $status $figures [string match {ready: *did not come up} $message]
} -result {1 {} 1}

test ready-5.4 {missing file} -body {
    lassign [run [file join $scratch absent.txt] 40e-6 -0.6] status figures message
    list $status $figures [string match {*no such file*} $message]
} -result {1 {} 1}

test ready-5.5 {missing column} -body {
    lassign [run [file join $cases ready_missing_vocm.txt] 3e-6 -0.6] status figures message
    list $status $figures [string match {*no column v(vocm)*} $message]
} -result {1 {} 1}

test ready-5.6 {garbled number} -body {
    lassign [run [file join $cases ready_garbled.txt] 3e-6 -0.6] status figures message
    list $status $figures [string match {*line 4: 1.9500O000e+00 is not a number*} $message]
} -result {1 {} 1}

test ready-5.7 {end outside the record} -body {
    set path [save rise.txt [record 40e-6 {rise -0.6 1.65 2.5 1.0}]]
    lassign [run $path 41e-6 -0.6] status figures message
    list $status $figures [string match {*outside the record*} $message]
} -result {1 {} 1}

test ready-5.8 {arguments that are not numbers} -body {
    set path [save rise.txt [record 40e-6 {rise -0.6 1.65 2.5 1.0}]]
    lassign [run $path 40us -0.6] status1 figures1 message1
    lassign [run $path 40e-6] status2 figures2 message2
    list $status1 $figures1 [string match {*not a record end*} $message1] \
        $status2 $figures2 [string match {*usage:*} $message2]
} -result {1 {} 1 1 {} 1}

file delete -force $scratch
cleanupTests
