# Device stress of every instance of a cell over a waveform record

source [file join [file dirname [info script]] wave.tcl]

namespace eval stress {
    # A MOS channel counts as inverted while its gate is this far past
    # either channel terminal, and gate-to-bulk is counted only without one.
    variable inversion 0.5
}

proc stress::fail {text} {
    error "stress: $text"
}

# Read a subcircuit's ports and MOS devices from a netlist
# Continuation lines are joined first. Each device is name, drain, gate,
# source, bulk and type (n or p); other elements carry no stress rule here.
proc stress::cell {path name} {
    if {![file isfile $path]} {
        fail "cannot open $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text [regsub -all {\n\+} $text " "]
    set inside 0
    set ports {}
    set devices {}
    set instances {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {[lindex $words 1] eq $name} {
                set inside 1
                set ports [lmap word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} continue
                    set word
                }]
            }
            continue
        }
        if {$head eq ".ends"} {
            if {$inside} {
                return [dict create ports $ports devices $devices instances $instances]
            }
            continue
        }
        if {!$inside || [string index $head 0] ne "x"} {
            continue
        }
        set nodes [lmap word [lrange $words 1 end] {
            if {[string first = $word] >= 0} continue
            set word
        }]
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        switch -glob -- $model {
            *_nmos {set type n}
            *_pmos {set type p}
            default {
                lappend instances [list [lindex $words 0] $model $nodes]
                continue
            }
        }
        if {[llength $nodes] != 4} {
            fail "$name: device [lindex $words 0] has [llength $nodes] terminals, not 4"
        }
        lappend devices [list [lindex $words 0] {*}$nodes $type]
    }
    if {$inside} {
        fail "$name in $path has no .ends"
    }
    fail "no subcircuit $name in $path"
}

# Map each instance of a cell in the parent to the record's vector names
# Parent ports are renamed through the given map, and the parent's own nets
# take the instance path. The ground net 0 stays 0.
proc stress::instances {parent cellName path portMap} {
    set result {}
    foreach instance [dict get $parent instances] {
        lassign $instance name model nodes
        if {$model ne $cellName} {
            continue
        }
        set nets {}
        foreach node $nodes {
            if {[dict exists $portMap $node]} {
                lappend nets [dict get $portMap $node]
            } elseif {$node in [dict get $parent ports]} {
                fail "parent port $node has no name in the record"
            } else {
                lappend nets $path.$node
            }
        }
        lappend result [string tolower $path.$name] $nets
    }
    if {[dict size $result] == 0} {
        fail "the parent has no instance of $cellName"
    }
    return $result
}

# Find one net's values in the record
proc stress::vector {data net count} {
    if {$net eq "0"} {
        return [lrepeat $count 0.0]
    }
    foreach name [list v($net) $net [string tolower v($net)]] {
        if {[dict exists $data $name]} {
            return [dict get $data $name]
        }
    }
    fail "the record has no v($net)"
}

# Worst stress of every device against avdd at each instant
proc stress::measure {cell instances data} {
    variable inversion
    set count [llength [dict get $data time]]
    set supply [vector $data avdd $count]
    set worst [dict create excess -Inf volts 0 where ""]
    foreach {instance nets} $instances {
        set ports [dict get $cell ports]
        if {[llength $nets] != [llength $ports]} {
            fail "$instance has [llength $nets] nets for [llength $ports] ports"
        }
        set map [dict create]
        foreach port $ports net $nets {
            dict set map $port $net
        }
        foreach device [dict get $cell devices] {
            lassign $device name drain gate source bulk type
            set wave {}
            foreach node [list $drain $gate $source $bulk] {
                set net [expr {[dict exists $map $node] ? [dict get $map $node] : "$instance.$node"}]
                lappend wave [vector $data $net $count]
            }
            lassign $wave vd vg vs vb
            set sign [expr {$type eq "n" ? 1 : -1}]
            foreach d $vd g $vg s $vs b $vb rail $supply {
                set pairs [list gs [expr {$g - $s}] gd [expr {$g - $d}] ds [expr {$d - $s}]]
                if {$sign * ($g - $s) < $inversion && $sign * ($g - $d) < $inversion} {
                    lappend pairs gb [expr {$g - $b}]
                }
                foreach {pair value} $pairs {
                    set excess [expr {abs($value) - $rail}]
                    if {$excess > [dict get $worst excess]} {
                        set worst [dict create excess $excess volts [expr {abs($value)}] \
                            where "$instance.[string tolower $name] $pair"]
                    }
                }
            }
        }
    }
    return $worst
}

proc stress::main {arguments} {
    set usage "usage: stress.tcl CELL_NETLIST CELL PARENT_NETLIST PARENT PATH PORT=NET,... RECORD"
    if {[llength $arguments] != 7} {
        fail $usage
    }
    lassign $arguments cellPath cellName parentPath parentName path ports record
    set portMap [dict create]
    foreach pair [split $ports ,] {
        if {![regexp {^([^=]+)=([^=]+)$} $pair -> port net]} {
            fail "port map entry '$pair' is not PORT=NET"
        }
        dict set portMap $port $net
    }
    set cell [cell $cellPath $cellName]
    set parent [cell $parentPath $parentName]
    set instances [instances $parent $cellName $path $portMap]
    puts "stress: [dict size $instances] instances of $cellName, [llength [dict get $cell devices]] devices each"
    set data [wave::load [wave::locate $record]]
    puts "stress: [llength [dict get $data time]] samples"
    set worst [measure $cell $instances $data]
    puts "stress: worst [dict get $worst where], [format %.4f [dict get $worst volts]] V"
    puts "stress_max_v = [format %.5g [dict get $worst volts]]"
    puts "stress_excess_v = [format %.5g [dict get $worst excess]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stress::main $argv} message]} {
        puts $message
        exit 1
    }
}
