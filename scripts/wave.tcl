# ngspice wrdata waveforms

namespace eval wave {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Resolve a file name against the run folder
proc wave::locate {name} {
    global env
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""
            && [file pathtype $name] eq "relative"} {
        return [file join $env(SIGNOFF_DIR) $name]
    }
    return $name
}

# Read a wrdata file into a dict of column name to values
proc wave::load {path {axis time}} {
    variable number
    if {![file isfile $path]} {
        error "cannot open $path: no such file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # Take the vector names from the first line
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne $axis} {
        error "$path: first line does not name $axis as the first vector"
    }
    set width [llength $names]

    # Check and collect every row
    set row 1
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $width} {
            error "$path line $row: [llength $fields] fields where the header has $width"
        }
        set index 0
        foreach field $fields {
            if {![regexp $number $field] || abs(double($field)) > 1e100} {
                error "$path line $row: $field is not a number"
            }
            lappend values($index) [expr {double($field)}]
            incr index
        }
        set time [lindex $fields 0]
        if {$time < $previous} {
            error "$path line $row: $axis goes backwards"
        }
        set previous $time
    }
    if {![info exists values(0)]} {
        error "$path: no samples"
    }

    set data [dict create]
    set index 0
    foreach name $names {
        dict set data $name $values($index)
        incr index
    }
    return $data
}

# Read the named columns of a wrdata file, v(x) also found as x
proc wave::columns {path args} {
    set data [load $path]
    set result {}
    foreach name $args {
        set bare [regsub {^v\((.*)\)$} $name {\1}]
        if {[dict exists $data $name]} {
            lappend result [dict get $data $name]
        } elseif {[dict exists $data $bare]} {
            lappend result [dict get $data $bare]
        } else {
            error "$path: no column $name"
        }
    }
    return $result
}

# Interpolate linearly at one time
proc wave::at {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    set last [expr {[llength $times] - 1}]
    if {$index < 0 || $time > [lindex $times end]} {
        error "time $time s is outside the record"
    }
    if {$index == $last} {
        return [lindex $values end]
    }
    set t1 [lindex $times $index]
    set t2 [lindex $times $index+1]
    set v1 [lindex $values $index]
    set v2 [lindex $values $index+1]
    return [expr {$v1 + ($v2 - $v1) * ($time - $t1) / ($t2 - $t1)}]
}

# Resample uniformly over a window, the stop point left out
proc wave::resample {times values start stop count} {
    set step [expr {($stop - $start) / $count}]
    set index [lsearch -sorted -real -bisect $times $start]
    set last [expr {[llength $times] - 1}]
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$start + $k * $step}]
        while {$index < $last - 1 && [lindex $times $index+1] <= $time} {
            incr index
        }
        set t1 [lindex $times $index]
        set t2 [lindex $times $index+1]
        set v1 [lindex $values $index]
        set v2 [lindex $values $index+1]
        lappend samples [expr {$v1 + ($v2 - $v1) * ($time - $t1) / ($t2 - $t1)}]
    }
    return $samples
}

# Cut out a window with interpolated end points
proc wave::clip {times values start stop} {
    set first [expr {[lsearch -sorted -real -bisect $times $start] + 1}]
    set last [lsearch -sorted -real -bisect $times $stop]
    if {[lindex $times $last] == $stop} {
        incr last -1
    }
    set startValue [at $times $values $start]
    set stopValue [at $times $values $stop]
    return [list \
        [list $start {*}[lrange $times $first $last] $stop] \
        [list $startValue {*}[lrange $values $first $last] $stopValue]]
}

# Average over a window by the trapezoidal rule
proc wave::mean {times values start stop} {
    lassign [clip $times $values $start $stop] t v
    set sum 0.0
    foreach t1 [lrange $t 0 end-1] t2 [lrange $t 1 end] \
            v1 [lrange $v 0 end-1] v2 [lrange $v 1 end] {
        set sum [expr {$sum + 0.5 * ($v1 + $v2) * ($t2 - $t1)}]
    }
    return [expr {$sum / ($stop - $start)}]
}

# Write columns in the wrdata layout
proc wave::write {path names columns} {
    set channel [open $path w]
    puts $channel [join [lmap name $names {format " %-15s" $name}] ""]
    set count [llength [lindex $columns 0]]
    for {set row 0} {$row < $count} {incr row} {
        puts $channel [join [lmap column $columns {
            format "% .8e " [lindex $column $row]
        }] " "]
    }
    close $channel
}

# Accept an end time that misses the last sample by rounding only
proc wave::snap {times time} {
    set last [lindex $times end]
    if {$time > $last && $time - $last < 1e-12} {
        return $last
    }
    return $time
}

# Print each figure in the form the sign-off tool reads
proc wave::report {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
