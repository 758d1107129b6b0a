# Loop gain from two transient injections, by Tian's method

source [file join [file dirname [info script]] wave.tcl]

namespace eval tian {
    variable points 4000
    variable pi [expr {acos(-1)}]
}

proc tian::fail {text} {
    error "tian: $text"
}

# Phasor of a record at one frequency over a window of whole periods
# The record is resampled at the middles of a uniform grid first, because
# ngspice's time steps are not uniform. The phasor is the cosine reference's:
# a sine of amplitude A gives A at -90 degrees.
proc tian::phasor {times values frequency start stop} {
    variable points
    variable pi
    set periods [expr {($stop - $start) * $frequency}]
    if {abs($periods - round($periods)) > 1e-6 || round($periods) < 1} {
        fail "the window from $start to $stop s does not hold whole periods of $frequency Hz"
    }
    lassign [wave::clip $times $values $start $stop] t
    if {[llength $t] < 20} {
        fail "too few samples between $start and $stop s"
    }
    set step [expr {($stop - $start) / $points}]
    set samples [wave::resample $times $values [expr {$start + $step / 2}] \
        [expr {$stop + $step / 2}] $points]
    set re 0.0
    set im 0.0
    set k 0
    foreach value $samples {
        set angle [expr {2 * $pi * $frequency * ($start + ($k + 0.5) * $step)}]
        set re [expr {$re + $value * cos($angle)}]
        set im [expr {$im - $value * sin($angle)}]
        incr k
    }
    return [list [expr {2 * $re / $points}] [expr {2 * $im / $points}]]
}

# Complex arithmetic on {re im} pairs
proc tian::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc tian::scale {a k} {
    list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}]
}
proc tian::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc tian::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        fail "division by a zero phasor"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

# Combine both injections into the loop gain
# sign is -1 for the differential loop and +1 for the common-mode loop.
# tv = -(out_p + s out_n)/(sense_p + s sense_n) from the voltage injection,
# ti = (2 J + i_p + s i_n)/(-(i_p + s i_n)) from the current injection J on
# each side, and T = (tv ti - 1)/(tv + ti + 2).
proc tian::loop {outp outn senp senn ip in injected sign} {
    set tv [scale [divide [add $outp [scale $outn $sign]] [add $senp [scale $senn $sign]]] -1]
    set net [add $ip [scale $in $sign]]
    set ti [divide [add [scale $injected 2] $net] [scale $net -1]]
    return [divide [add [multiply $tv $ti] {-1 0}] [add [add $tv $ti] {2 0}]]
}

# Gain in dB and phase in degrees of a phasor
proc tian::polar {value} {
    variable pi
    lassign $value re im
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude == 0} {
        fail "the loop gain is zero"
    }
    list [expr {20 * log10($magnitude)}] [expr {atan2($im, $re) * 180 / $pi}]
}

# Interpolate the unity crossing and its phase margin, log in frequency
# Each entry is frequency, gain in dB and phase in degrees. The gain must
# fall through 0 dB exactly once between two listed frequencies.
proc tian::crossing {entries} {
    set entries [lsort -real -index 0 $entries]
    set found {}
    for {set k 1} {$k < [llength $entries]} {incr k} {
        lassign [lindex $entries $k-1] f1 g1 p1
        lassign [lindex $entries $k] f2 g2 p2
        if {$g1 >= 0 && $g2 < 0} {
            if {$found ne ""} {
                fail "the loop gain crosses 0 dB more than once"
            }
            set x [expr {double($g1) / ($g1 - $g2)}]
            set frequency [expr {exp(log($f1) + $x * (log($f2) - log($f1)))}]
            if {$p2 - $p1 > 180} {
                set p2 [expr {$p2 - 360}]
            } elseif {$p1 - $p2 > 180} {
                set p2 [expr {$p2 + 360}]
            }
            set phase [expr {$p1 + $x * ($p2 - $p1)}]
            set margin [expr {180 + $phase}]
            while {$margin > 180} {
                set margin [expr {$margin - 360}]
            }
            while {$margin <= -180} {
                set margin [expr {$margin + 360}]
            }
            set found [list $frequency $margin]
        }
    }
    if {$found eq ""} {
        fail "the loop gain does not cross 0 dB between [lindex $entries 0 0] and [lindex $entries end 0] Hz"
    }
    return $found
}

# Measure one loop at its injected frequencies
proc tian::measure {voltage current start stop amplitude frequencies sign} {
    set times [dict get $voltage time]
    set itimes [dict get $current time]
    set entries {}
    foreach frequency $frequencies {
        set outp [phasor $times [dict get $voltage v(outp)] $frequency $start $stop]
        set outn [phasor $times [dict get $voltage v(outn)] $frequency $start $stop]
        set senp [phasor $times [dict get $voltage v(senp)] $frequency $start $stop]
        set senn [phasor $times [dict get $voltage v(senn)] $frequency $start $stop]
        set ip [phasor $itimes [dict get $current i(vprobep)] $frequency $start $stop]
        set in [phasor $itimes [dict get $current i(vproben)] $frequency $start $stop]
        set injected [list 0.0 [expr {-$amplitude}]]
        lassign [polar [loop $outp $outn $senp $senn $ip $in $injected $sign]] gain phase
        puts [format "tian: %.3g Hz %s loop %.2f dB %.1f deg" $frequency \
            [expr {$sign < 0 ? "differential" : "common-mode"}] $gain $phase]
        lappend entries [list $frequency $gain $phase]
    }
    return [crossing $entries]
}

# Read a record and check that it has the named columns
proc tian::record {name columns} {
    set data [wave::load [wave::locate $name]]
    foreach column $columns {
        if {![dict exists $data $column]} {
            fail "$name has no column $column"
        }
    }
    return $data
}

proc tian::main {arguments} {
    if {[llength $arguments] != 7} {
        fail "usage: tian.tcl VOLTAGE_RECORD CURRENT_RECORD START STOP AMPLITUDE DM_FREQUENCIES CM_FREQUENCIES"
    }
    lassign $arguments voltageName currentName start stop amplitude dm cm
    foreach value [list $start $stop $amplitude] {
        if {![string is double -strict $value]} {
            fail "'$value' is not a number"
        }
    }
    set voltage [record $voltageName {v(outp) v(outn) v(senp) v(senn)}]
    set current [record $currentName {i(vprobep) i(vproben)}]
    lassign [measure $voltage $current $start $stop $amplitude [split $dm ,] -1] fdm dmMargin
    lassign [measure $voltage $current $start $stop $amplitude [split $cm ,] 1] fcm cmMargin
    puts [format "dm_pm_deg = %.4g" $dmMargin]
    puts [format "cm_pm_deg = %.4g" $cmMargin]
    puts [format "f_dm_mhz = %.4g" [expr {$fdm / 1e6}]]
    puts [format "f_cm_mhz = %.4g" [expr {$fcm / 1e6}]]
    puts [format "fcm_fdm = %.4g" [expr {$fcm / $fdm}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tian::main $argv} message]} {
        puts $message
        exit 1
    }
}
