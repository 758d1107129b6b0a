# Settling time and slew rate of the output step

source [file join [file dirname [info script]] wave.tcl]

namespace eval settle {
    variable span 100e-9
    variable band 2e-3
    variable minimumStep 1.0
    variable minimumOutputStep 0.25
    variable minimumSamples 10
}

# Find where a window first reaches a level, interpolated
proc settle::crossing {times values level direction} {
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set v2 [lindex $values $index]
        if {($v2 - $level) * $direction >= 0} {
            set t1 [lindex $times $index-1]
            set t2 [lindex $times $index]
            set v1 [lindex $values $index-1]
            return [expr {$t1 + ($level - $v1) / ($v2 - $v1) * ($t2 - $t1)}]
        }
    }
    error "level $level V is never reached"
}

# Find the settling of the differential output in one window
proc settle::window {times diff start stop} {
    variable span
    variable band
    variable minimumStep
    variable minimumSamples

    if {$stop - $start <= $span} {
        error "window from $start to $stop s is not longer than the final-value span"
    }
    lassign [wave::clip $times $diff $start $stop] t v
    if {[llength $t] < $minimumSamples} {
        error "too few samples in the window from $start to $stop s"
    }
    set final [wave::mean $times $diff [expr {$stop - $span}] $stop]
    set step [expr {$final - [lindex $v 0]}]
    if {abs($step) < $minimumStep} {
        error [format "step at %g s is %.4g V, under %g V" $start $step $minimumStep]
    }

    # Walk back to the last sample outside the band
    set index [llength $t]
    while {[incr index -1] >= 0} {
        if {abs([lindex $v $index] - $final) > $band} {
            break
        }
    }
    if {$index == [llength $t] - 1} {
        error "output never enters the band in the window from $start to $stop s"
    }

    # Interpolate the exit through the band edge
    set v1 [lindex $v $index]
    set v2 [lindex $v $index+1]
    set t1 [lindex $t $index]
    set t2 [lindex $t $index+1]
    set edge [expr {$v1 > $final ? $final + $band : $final - $band}]
    set exit [expr {$t1 + ($edge - $v1) / ($v2 - $v1) * ($t2 - $t1)}]

    # Refuse a settling point inside the final-value span, where the final value itself is not settled
    if {$exit > $stop - $span} {
        error "output does not settle before the last 100 ns of the window from $start to $stop s"
    }
    return [dict create step $step final $final settle [expr {$exit - $start}]]
}

# Measure the slew rate of one output from its own 20% to 80% points
proc settle::slew {times values start stop} {
    variable span
    variable minimumOutputStep

    lassign [wave::clip $times $values $start $stop] t v
    set first [lindex $v 0]
    set final [wave::mean $times $values [expr {$stop - $span}] $stop]
    set step [expr {$final - $first}]
    if {abs($step) < $minimumOutputStep} {
        error [format "output step at %g s is %.4g V, too small for a slew rate" $start $step]
    }
    set direction [expr {$step > 0 ? 1 : -1}]
    set low [crossing $t $v [expr {$first + 0.2 * $step}] $direction]
    set high [crossing $t $v [expr {$first + 0.8 * $step}] $direction]
    if {$high <= $low} {
        error "output transition at $start s is too fast to resolve"
    }
    return [expr {0.6 * abs($step) / ($high - $low)}]
}

# Measure both steps of a record
proc settle::measure {times outp outn edge1 edge2 end} {
    if {!($edge1 < $edge2 && $edge2 < $end)} {
        error "edges $edge1, $edge2 and $end s are not in increasing order"
    }
    if {$edge1 < [lindex $times 0] || $end > [lindex $times end]} {
        error "window from $edge1 to $end s is outside the record from\
            [lindex $times 0] to [lindex $times end] s"
    }
    set diff [lmap p $outp n $outn {expr {$p - $n}}]

    # Label each window by the sign of its differential step
    foreach {start stop} [list $edge1 $edge2 $edge2 $end] {
        set window [window $times $diff $start $stop]
        set label [expr {[dict get $window step] > 0 ? "up" : "down"}]
        if {[info exists settle($label)]} {
            error "both differential steps go $label"
        }
        set settle($label) [expr {[dict get $window settle] * 1e9}]
        set slew(outp,$label) [expr {[slew $times $outp $start $stop] * 1e-6}]
        set slew(outn,$label) [expr {[slew $times $outn $start $stop] * 1e-6}]
    }

    return [dict create \
        settle_up_ns $settle(up) \
        settle_down_ns $settle(down) \
        settle_ns [expr {max($settle(up), $settle(down))}] \
        slew_outp_up_vus $slew(outp,up) \
        slew_outp_down_vus $slew(outp,down) \
        slew_outn_up_vus $slew(outn,up) \
        slew_outn_down_vus $slew(outn,down) \
        slew_min_vus [tcl::mathfunc::min {*}[lmap key [array names slew] {set slew($key)}]]]
}

proc settle::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: tclsh scripts/settle.tcl FILE EDGE1 EDGE2 END"
    }
    lassign $arguments file edge1 edge2 end
    foreach time [list $edge1 $edge2 $end] {
        if {![string is double -strict $time]} {
            error "$time is not a time in seconds"
        }
    }

    lassign [wave::columns [wave::locate $file] time v(outp) v(outn)] times outp outn
    puts "settle: [llength $times] samples from [lindex $times 0] to [lindex $times end] s"

    set end [wave::snap $times $end]

    puts "settle: steps at $edge1 and $edge2 s, record end at $end s"
    wave::report [measure $times $outp $outn $edge1 $edge2 $end]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {settle::main $argv} message]} {
        puts stderr "settle: $message"
        exit 1
    }
}
