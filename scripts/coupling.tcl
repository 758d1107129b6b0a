# Coupling balance of a drawn block's differential nets

namespace eval coupling {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Each net and its mirror image across the block's centre line
    variable pairs {
        ota {vxp vxn g2n g2p zn zp outn outp}
        cmfb {outp outn sa1 sb1 sa2 sb2 ra1 rb1 ra2 rb2 ra3 rb3}
        rnet {
            mxp mxn vxp vxn outp outn
            ip1 in1 ip2 in2 ip3 in3
            fp1 fn1 fp2 fn2 fp3 fn3 fp4 fn4 fp5 fn5 fp6 fn6 fp7 fn7
        }
    }

    # Two couplings that are both under the floor are left out. At the
    # loop's 5 MHz crossing 0.1 fF carries 0.025% of the current in an
    # 80 kOhm rf, which neither the loop margin nor the gain error can show,
    # and it is the size of a single crossing of two narrow wires.
    variable floor 0.1

    # Magic and signoff name an unlabelled net after a point of its first
    # tile (a_3100_9830# or net_15_5_49_15), here only the resistor bodies.
    # Such a name tells nothing of the side the net lies on, so all of them
    # count as one net, its own mirror image.
    variable unnamed {^([a-z]_n?[0-9]+_n?[0-9]+#|net_[n0-9_]+)$}
    variable pool unlabelled
}

# Convert a SPICE value to fF
proc coupling::femto {text} {
    variable number
    set scales {f 1.0 p 1e3 n 1e6 u 1e9 m 1e12}
    set scale 1e15
    set body $text
    if {[regexp -nocase {^(.*?)([fpnum])$} $text -> body suffix]} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    if {![regexp $number $body]} {
        error "$text is not a capacitance"
    }
    return [expr {double($body) * $scale}]
}

# Give the net that a netlist node belongs to
# With wire resistance a net comes in pieces named NET__..., which are
# joined again, and every unlabelled net goes to the pool.
proc coupling::net {node} {
    variable unnamed
    variable pool
    set node [regsub {__.*$} $node {}]
    expr {[regexp $unnamed $node] ? $pool : $node}
}

# Read every coupling of one subcircuit into a dict keyed by net pair
# Lines that are neither a capacitor, a device, a directive nor a comment
# stop the read, and so does a subcircuit without its end.
proc coupling::capacitances {path block} {
    if {![file isfile $path]} {
        error "cannot open $path: no such file"
    }
    set channel [open $path r]
    set lines [split [regsub -all {\n\s*\+} [read $channel] " "] \n]
    close $channel

    set caps [dict create]
    set count 0
    set index 0
    set state before
    foreach line $lines {
        incr index
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regexp {^(\S+)\s*(\S*)} $line -> first name
        set first [string tolower $first]
        if {$state eq "before"} {
            if {$first eq ".subckt" && $name eq $block} {
                set state inside
            }
            continue
        }
        if {$state eq "after"} {
            continue
        }
        if {$first eq ".ends"} {
            set state after
            continue
        }
        if {[string match {[xmrdq.]*} $first]} {
            continue
        }
        if {![regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> one two value]} {
            error "$path line $index is not a capacitor: $line"
        }
        if {[catch {femto $value} femtos]} {
            error "$path line $index: $femtos"
        }
        incr count
        set nets [list [net $one] [net $two]]
        if {[lindex $nets 0] eq [lindex $nets 1]} {
            continue
        }
        set key [lsort $nets]
        dict set caps $key [expr {([dict exists $caps $key] ? [dict get $caps $key] : 0.0) + $femtos}]
    }
    if {$state eq "before"} {
        error "$path holds no subcircuit $block"
    }
    if {$state eq "inside"} {
        error "$path ends inside subcircuit $block"
    }
    if {$count == 0} {
        error "$path holds no capacitance"
    }
    return $caps
}

# Give the coupling between two nets, zero where none was extracted
proc coupling::between {caps first second} {
    set key [lsort [list $first $second]]
    expr {[dict exists $caps $key] ? [dict get $caps $key] : 0.0}
}

# Compare each net's couplings with its partner's to the mirror images
# Each comparison is the difference as a share of the larger coupling. The
# result is the worst of each pair, as percent, net, partner, other net,
# its mirror and both couplings in fF.
proc coupling::compare {caps pairs} {
    variable floor
    set mirror [dict create]
    foreach {net partner} $pairs {
        dict set mirror $net $partner
        dict set mirror $partner $net
    }
    set neighbours [dict create]
    dict for {key value} $caps {
        lassign $key first second
        dict lappend neighbours $first $second
        dict lappend neighbours $second $first
    }

    set worsts {}
    foreach {net partner} $pairs {
        foreach name [list $net $partner] {
            if {![dict exists $neighbours $name]} {
                error "no net $name in the netlist"
            }
        }

        # Gather every net that either side couples to, on the p side's terms
        set others [dict get $neighbours $net]
        foreach other [dict get $neighbours $partner] {
            lappend others [expr {[dict exists $mirror $other] ? [dict get $mirror $other] : $other}]
        }

        set worst {}
        foreach other [lsort -unique $others] {
            set image [expr {[dict exists $mirror $other] ? [dict get $mirror $other] : $other}]
            set a [between $caps $net $other]
            set b [between $caps $partner $image]
            set larger [expr {max($a, $b)}]
            if {$larger < $floor} {
                continue
            }
            set percent [expr {100.0 * abs($a - $b) / $larger}]
            if {$worst eq "" || $percent > [lindex $worst 0]} {
                set worst [list $percent $net $partner $other $image $a $b]
            }
        }
        if {$worst ne ""} {
            lappend worsts $worst
        }
    }
    if {[llength $worsts] == 0} {
        error "no coupling of a listed pair reaches $floor fF"
    }
    return $worsts
}

# Pick the largest imbalance
proc coupling::worst {worsts} {
    lindex [lsort -real -decreasing -index 0 $worsts] 0
}

# Describe one comparison
proc coupling::describe {entry} {
    lassign $entry percent net partner other image a b
    format "%s to %s %.3f fF against %s to %s %.3f fF, %.1f%%" $net $other $a $partner $image $b $percent
}

# Measure one block's netlist and print its worst imbalance
# The netlist is signoff's extraction of the block, which a command bench
# finds in SIGNOFF_NETLIST, unless one is given.
proc coupling::run {arguments} {
    variable pairs
    variable floor
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: tclsh scripts/coupling.tcl BLOCK ?NETLIST?"
    }
    set block [lindex $arguments 0]
    if {![dict exists $pairs $block]} {
        error "no pair table for block $block"
    }
    if {[llength $arguments] == 2} {
        set netlist [lindex $arguments 1]
    } elseif {[info exists ::env(SIGNOFF_NETLIST)] && $::env(SIGNOFF_NETLIST) ne ""} {
        set netlist $::env(SIGNOFF_NETLIST)
    } else {
        error "no netlist given and SIGNOFF_NETLIST is not set"
    }

    # Read the couplings and compare each pair
    set caps [capacitances $netlist $block]
    puts "coupling: read [dict size $caps] net pairs of $block from $netlist, floor $floor fF"
    set worsts [compare $caps [dict get $pairs $block]]
    foreach entry $worsts {
        puts "coupling: [describe $entry]"
    }
    set worst [worst $worsts]
    puts "coupling: worst [describe $worst]"
    puts [format "coupling_imbalance_pct = %.3f" [lindex $worst 0]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {coupling::run $argv} message]} {
        puts "coupling: FAILED, $message"
        exit 1
    }
}
