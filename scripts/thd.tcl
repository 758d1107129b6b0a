# Harmonic distortion of the differential output

source [file join [file dirname [info script]] wave.tcl]

namespace eval thd {
    variable minimumPoints 256
    variable minimumDensity 64
    variable minimumFundamental 1e-3
}

# Take the peak amplitude of one DFT bin
proc thd::amplitude {samples bin} {
    set count [llength $samples]
    set omega [expr {2.0 * acos(-1) * $bin / $count}]
    set real 0.0
    set imaginary 0.0
    set k 0
    foreach sample $samples {
        set real [expr {$real + $sample * cos($omega * $k)}]
        set imaginary [expr {$imaginary + $sample * sin($omega * $k)}]
        incr k
    }
    return [expr {2.0 * hypot($real, $imaginary) / $count}]
}

# Analyze the last whole periods of a record
proc thd::analyze {times diff frequency periods harmonics} {
    variable minimumPoints
    variable minimumDensity
    variable minimumFundamental

    set stop [lindex $times end]
    set start [expr {$stop - $periods / double($frequency)}]
    if {$start < [lindex $times 0]} {
        error "record of [expr {$stop - [lindex $times 0]}] s is shorter than $periods periods of $frequency Hz"
    }

    # Count the samples from a hair after the start, so that a sample on the
    # start point cannot raise the count by one. A uniform record is then
    # resampled on its own grid.
    set after [expr {$start + 1e-6 / $frequency}]
    set inside [expr {[llength $times] - 1 - [lsearch -sorted -real -bisect $times $after]}]
    set density [expr {$inside / double($periods)}]
    if {$density < $minimumDensity} {
        error [format "too few samples, %.1f a period where %d are needed" $density $minimumDensity]
    }
    set points [expr {max($minimumPoints, round($density))}]
    if {$harmonics >= $points / 2} {
        error "harmonic $harmonics is beyond the resampling limit"
    }
    set samples [wave::resample $times $diff $start $stop [expr {$points * $periods}]]

    # Remove the mean
    set mean [expr {[tcl::mathop::+ {*}$samples] / [llength $samples]}]
    set samples [lmap sample $samples {expr {$sample - $mean}}]

    set fundamental [amplitude $samples $periods]
    if {$fundamental < $minimumFundamental} {
        error [format "fundamental of %.3g V is under %g V" $fundamental $minimumFundamental]
    }
    set power 0.0
    for {set order 2} {$order <= $harmonics} {incr order} {
        set level($order) [amplitude $samples [expr {$order * $periods}]]
        set power [expr {$power + $level($order) ** 2}]
    }
    if {$level(2) == 0 || $level(3) == 0} {
        error "a harmonic is exactly zero, its level in dB is undefined"
    }

    return [dict create \
        thd_db [expr {20 * log10(sqrt($power) / $fundamental)}] \
        fund_vpk $fundamental \
        h2_db [expr {20 * log10($level(2) / $fundamental)}] \
        h3_db [expr {20 * log10($level(3) / $fundamental)}]]
}

proc thd::main {arguments} {
    if {[llength $arguments] < 3 || [llength $arguments] > 4} {
        error "usage: tclsh scripts/thd.tcl FILE F0 PERIODS \[HARMONICS\]"
    }
    lassign $arguments file frequency periods harmonics
    if {$harmonics eq ""} {
        set harmonics 9
    }
    if {![string is double -strict $frequency] || $frequency <= 0} {
        error "$frequency is not a frequency in Hz"
    }
    if {![string is integer -strict $periods] || $periods < 1} {
        error "$periods is not a whole number of periods"
    }
    if {![string is integer -strict $harmonics] || $harmonics < 3} {
        error "$harmonics is not a harmonic order of 3 or more"
    }

    lassign [wave::columns [wave::locate $file] time v(outp) v(outn)] times outp outn
    puts "thd: [llength $times] samples from [lindex $times 0] to [lindex $times end] s"
    set diff [lmap p $outp n $outn {expr {$p - $n}}]

    puts "thd: last $periods periods of $frequency Hz, harmonics 2 to $harmonics"
    wave::report [analyze $times $diff $frequency $periods $harmonics]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {thd::main $argv} message]} {
        puts stderr "thd: $message"
        exit 1
    }
}
