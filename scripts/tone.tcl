# Rejection of a tone, one input and window at a time

source [file join [file dirname [info script]] tian.tcl]

namespace eval tone {}

proc tone::fail {text} {
    error "tone: $text"
}

# Ratio in dB of an input's tone to the differential output's tone
proc tone::rejection {data input frequency start stop} {
    set times [dict get $data time]
    set diff [lmap p [dict get $data v(outp)] n [dict get $data v(outn)] {expr {$p - $n}}]
    lassign [tian::polar [tian::phasor $times [dict get $data $input] $frequency $start $stop]] inputDb
    lassign [tian::polar [tian::phasor $times $diff $frequency $start $stop]] outputDb
    return [expr {$inputDb - $outputDb}]
}

proc tone::main {arguments} {
    set gainName ""
    if {[lindex $arguments 0] eq "-gain"} {
        set arguments [lassign $arguments -> gainName]
    }
    if {[llength $arguments] < 3} {
        fail "usage: tone.tcl \[-gain NAME\] RECORD FREQUENCY NAME:INPUT:START:STOP ..."
    }
    set arguments [lassign $arguments name frequency]
    if {![string is double -strict $frequency] || $frequency <= 0} {
        fail "'$frequency' is not a frequency"
    }
    set data [wave::load [wave::locate $name]]
    foreach column {v(outp) v(outn)} {
        if {![dict exists $data $column]} {
            fail "$name has no column $column"
        }
    }
    set worst Inf
    foreach window $arguments {
        set fields [split $window :]
        if {[llength $fields] != 4} {
            fail "window '$window' is not NAME:INPUT:START:STOP"
        }
        lassign $fields label input start stop
        if {![dict exists $data $input]} {
            fail "$name has no column $input"
        }
        set value [rejection $data $input $frequency $start $stop]
        puts [format "%s_db = %.4g" $label $value]
        if {$value < $worst} {
            set worst $value
        }
    }
    puts [format "rejection_db = %.4g" $worst]
    if {$gainName ne ""} {
        puts [format "%s = %.4g" $gainName [expr {-$worst}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tone::main $argv} message]} {
        puts $message
        exit 1
    }
}
