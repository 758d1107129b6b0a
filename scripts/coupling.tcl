# Coupling balance of a drawn block's differential nets

namespace eval coupling {
    variable root [file dirname [file dirname [file normalize [info script]]]]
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

    # Magic names an unlabelled net after a corner of its first tile, such as
    # a resistor body's own node. Such a name tells nothing of the side the
    # net lies on, so all of them count as one net, its own mirror image.
    variable unnamed {^[a-z]_n?[0-9]+_n?[0-9]+#$}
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

# Read every coupling of an extracted netlist into a dict keyed by net pair
# Lines that are neither a capacitor, a device, a directive nor a comment
# stop the read, so that a damaged netlist never passes.
proc coupling::capacitances {path} {
    variable unnamed
    variable pool
    if {![file isfile $path]} {
        error "cannot open $path: no such file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set caps [dict create]
    set count 0
    set index 0
    foreach line $lines {
        incr index
        set line [string trim $line]
        if {$line eq "" || [string match {[*.+XxMmRrDd]*} $line]} {
            continue
        }
        if {![regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)(\s+\*\*FLOATING)?$} $line -> first second value]} {
            error "$path line $index is not a capacitor: $line"
        }
        if {[catch {femto $value} farads]} {
            error "$path line $index: $farads"
        }
        set nets {}
        foreach net [list $first $second] {
            lappend nets [expr {[regexp $unnamed $net] ? $pool : $net}]
        }
        incr count
        if {[lindex $nets 0] eq [lindex $nets 1]} {
            continue
        }
        set key [lsort $nets]
        dict set caps $key [expr {([dict exists $caps $key] ? [dict get $caps $key] : 0.0) + $farads}]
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
# Returns the worst as percent, net, partner, other net, its mirror and both
# couplings in fF, with one line of it for each pair.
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

    set worst {}
    set lines {}
    foreach {net partner} $pairs {
        foreach name [list $net $partner] {
            if {![dict exists $neighbours $name]} {
                error "no net $name in the netlist"
            }
        }

        # Gather every net that either side couples to, on the p side's terms
        set others {}
        foreach other [dict get $neighbours $net] {
            lappend others $other
        }
        foreach other [dict get $neighbours $partner] {
            lappend others [expr {[dict exists $mirror $other] ? [dict get $mirror $other] : $other}]
        }

        set pairWorst {}
        foreach other [lsort -unique $others] {
            if {$other eq $net} {
                continue
            }
            set image [expr {[dict exists $mirror $other] ? [dict get $mirror $other] : $other}]
            set a [between $caps $net $other]
            set b [between $caps $partner $image]
            set larger [expr {max($a, $b)}]
            if {$larger < $floor} {
                continue
            }
            set pct [expr {100.0 * abs($a - $b) / $larger}]
            set entry [list $pct $net $partner $other $image $a $b]
            if {$pairWorst eq "" || $pct > [lindex $pairWorst 0]} {
                set pairWorst $entry
            }
        }
        if {$pairWorst eq ""} {
            continue
        }
        lappend lines $pairWorst
        if {$worst eq "" || [lindex $pairWorst 0] > [lindex $worst 0]} {
            set worst $pairWorst
        }
    }
    if {$worst eq ""} {
        error "no coupling of a listed pair reaches $floor fF"
    }
    return [list $worst $lines]
}

# Describe one comparison
proc coupling::describe {entry} {
    lassign $entry pct net partner other image a b
    format "%s to %s %.3f fF against %s to %s %.3f fF, %.1f%%" $net $other $a $partner $image $b $pct
}

proc coupling::main {arguments} {
    variable root
    variable pairs
    variable floor
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: tclsh scripts/coupling.tcl BLOCK ?NETLIST?"
    }
    set block [lindex $arguments 0]
    if {![dict exists $pairs $block]} {
        error "no pair table for block $block"
    }

    # Extract the drawn block flat, unless a netlist is given
    if {[llength $arguments] == 2} {
        set netlist [lindex $arguments 1]
    } else {
        if {[info exists ::env(SIGNOFF_DIR)]} {
            set folder $::env(SIGNOFF_DIR)
        } else {
            set folder [file join $root build coupling $block]
        }
        uplevel #0 [list source [file join $root scripts extract.tcl]]
        ::extract::run $block [file join $root build gds $block.gds] $folder
        set netlist [file join $folder $block.spice]
    }

    # Read the couplings and compare each pair
    set caps [capacitances $netlist]
    puts "coupling: read [dict size $caps] couplings from $netlist, floor $floor fF"
    lassign [compare $caps [dict get $pairs $block]] worst lines
    foreach entry $lines {
        puts "coupling: [describe $entry]"
    }
    puts "coupling: worst [describe $worst]"
    puts [format "coupling_imbalance_pct = %.3f" [lindex $worst 0]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {coupling::main $argv} message]} {
        puts stderr "coupling: $message"
        exit 1
    }
}
