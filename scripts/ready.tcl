# Start-up time of the channel outputs

source [file join [file dirname [info script]] wave.tcl]

namespace eval ready {
    variable span 1e-6
    variable differentialBand 2e-3
    variable commonModeBand 10e-3
    variable differentialTolerance 20e-3
    variable commonModeTolerance 50e-3
    variable minimumSamples 10
}

# Find the last time a signal leaves its band, interpolated at the edge
proc ready::lastExit {times values final band name} {
    set index [llength $times]
    while {[incr index -1] >= 0} {
        if {abs([lindex $values $index] - $final) > $band} {
            break
        }
    }
    if {$index < 0} {
        return ""
    }
    if {$index == [llength $times] - 1} {
        error [format "%s is outside its %g mV band at the end of the record" \
            $name [expr {$band * 1e3}]]
    }

    set v1 [lindex $values $index]
    set v2 [lindex $values $index+1]
    set t1 [lindex $times $index]
    set t2 [lindex $times $index+1]
    set edge [expr {$v1 > $final ? $final + $band : $final - $band}]
    return [expr {$t1 + ($edge - $v1) / ($v2 - $v1) * ($t2 - $t1)}]
}

# Measure the ready time of a record up to its end
proc ready::measure {times outp outn vocm end expected} {
    variable span
    variable differentialBand
    variable commonModeBand
    variable differentialTolerance
    variable commonModeTolerance
    variable minimumSamples

    set first [lindex $times 0]
    set spanStart [expr {$end - $span}]
    if {$spanStart < $first || $end > [lindex $times end]} {
        error "final 1 us span up to $end s is outside the record from\
            $first to [lindex $times end] s"
    }
    set inSpan [expr {[lsearch -sorted -real -bisect $times $end]
        - [lsearch -sorted -real -bisect $times $spanStart]}]
    if {$inSpan < $minimumSamples} {
        error "only $inSpan samples in the final 1 us span"
    }

    # Form the differential and common-mode outputs up to the end
    set diff [lmap p $outp n $outn {expr {$p - $n}}]
    set common [lmap p $outp n $outn {expr {($p + $n) / 2}}]
    lassign [wave::clip $times $diff $first $end] clipped diff
    lassign [wave::clip $times $common $first $end] clipped common

    # Check that the channel came up
    set finalDiff [wave::mean $clipped $diff $spanStart $end]
    set finalCommon [wave::mean $clipped $common $spanStart $end]
    set finalVocm [wave::mean $times $vocm $spanStart $end]
    if {abs($finalDiff - $expected) > $differentialTolerance} {
        error [format "final differential output %.4g V is %.4g mV from the expected %g V,\
            so the channel did not come up" \
            $finalDiff [expr {abs($finalDiff - $expected) * 1e3}] $expected]
    }
    if {abs($finalCommon - $finalVocm) > $commonModeTolerance} {
        error [format "final common mode %.4g V is %.4g mV from vocm at %.4g V,\
            so the channel did not come up" \
            $finalCommon [expr {abs($finalCommon - $finalVocm) * 1e3}] $finalVocm]
    }

    # Take the later of the two band exits
    set exits {}
    foreach values [list $diff $common] final [list $finalDiff $finalCommon] \
            band [list $differentialBand $commonModeBand] \
            name {"differential output" "common mode"} {
        lappend exits {*}[lastExit $clipped $values $final $band $name]
    }

    # Refuse a record that starts inside both bands, because no start-up is seen in it
    if {[llength $exits] == 0} {
        error "outputs are inside both bands from the first sample, so no start-up is seen"
    }
    set readyTime [tcl::mathfunc::max {*}$exits]
    if {$readyTime > $spanStart} {
        error [format "outputs do not settle before the last 1 us, last band exit at %.6g us" \
            [expr {$readyTime * 1e6}]]
    }

    return [dict create \
        ready_us [expr {$readyTime * 1e6}] \
        final_diff_v $finalDiff \
        final_cm_v $finalCommon]
}

proc ready::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh scripts/ready.tcl FILE END EXPECTED"
    }
    lassign $arguments file end expected
    if {![string is double -strict $end] || $end <= 0} {
        error "$end is not a record end in seconds"
    }
    if {![string is double -strict $expected]} {
        error "$expected is not a differential output in volts"
    }

    lassign [wave::columns [wave::locate $file] time v(outp) v(outn) v(vocm)] \
        times outp outn vocm
    puts "ready: [llength $times] samples from [lindex $times 0] to [lindex $times end] s"

    set end [wave::snap $times $end]

    puts "ready: record end at $end s, expected differential output $expected V"
    wave::report [measure $times $outp $outn $vocm $end $expected]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ready::main $argv} message]} {
        puts stderr "ready: $message"
        exit 1
    }
}
