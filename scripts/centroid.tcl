# Centroids of the drawn matched groups

namespace eval centroid {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tables
}

# Matched sets of each block, in the schematic's net names
# A MOS pattern is {model gate {diffusion diffusion}} and a resistor pattern
# {model chain {end end}}, which takes every unit of the series chains that
# run between the two ends. An inner net without a label in the layout is
# found by its pattern, in which ? stands for the net. Patterns under
# unmatched are drawn devices outside every set, * matches any net, and a
# device with all its terminals on one net is a dummy.
set centroid::tables(ota) {
    ports {vxp vxn outp outn cmc nb avdd avss}
    inner {
        g2n {sg13_hv_pmos ? {outn avdd}}
        g2p {sg13_hv_pmos ? {outp avdd}}
        tail {sg13_hv_nmos nb {? avss}}
    }
    sets {
        input_pair {
            M1 {{sg13_hv_nmos vxp {g2n tail}}}
            M2 {{sg13_hv_nmos vxn {g2p tail}}}
        }
        loads {
            M4 {{sg13_hv_pmos cmc {g2n avdd}}}
            M5 {{sg13_hv_pmos cmc {g2p avdd}}}
        }
        second_stage {
            M6 {{sg13_hv_pmos g2n {outn avdd}}}
            M7 {{sg13_hv_pmos g2p {outp avdd}}}
        }
        mirror {
            M3 {{sg13_hv_nmos nb {tail avss}}}
            M8 {{sg13_hv_nmos nb {outn avss}}}
            M9 {{sg13_hv_nmos nb {outp avss}}}
        }
    }
    unmatched {
        {rppd chain {g2n *}}
        {rppd chain {g2p *}}
        {cap_cmim - {* outn}}
        {cap_cmim - {* outp}}
    }
}

set centroid::tables(cmfb) {
    ports {outp outn vocm cmc nb pb avdd avss}
    inner {
        sa1 {sg13_hv_nmos outp {cmc ?}}
        sb1 {sg13_hv_nmos outn {cmc ?}}
        sa2 {rppd chain {sa1 ?}}
        sb2 {rppd chain {sb1 ?}}
    }
    sets {
        pair_ab {
            A {{sg13_hv_nmos outp {cmc sa1}} {sg13_hv_nmos vocm {avdd sa2}}}
            B {{sg13_hv_nmos outn {cmc sb1}} {sg13_hv_nmos vocm {avdd sb2}}}
        }
        pair_a {
            MA1 {{sg13_hv_nmos outp {cmc sa1}}}
            MA2 {{sg13_hv_nmos vocm {avdd sa2}}}
        }
        pair_b {
            MB1 {{sg13_hv_nmos outn {cmc sb1}}}
            MB2 {{sg13_hv_nmos vocm {avdd sb2}}}
        }
        tails {
            MTA1 {{sg13_hv_nmos nb {sa1 avss}}}
            MTA2 {{sg13_hv_nmos nb {sa2 avss}}}
            MTB1 {{sg13_hv_nmos nb {sb1 avss}}}
            MTB2 {{sg13_hv_nmos nb {sb2 avss}}}
        }
        degeneration {
            RA {{rppd chain {sa1 sa2}}}
            RB {{rppd chain {sb1 sb2}}}
        }
    }
    unmatched {
        {sg13_hv_pmos cmc {cmc avdd}}
        {sg13_hv_pmos pb {cmc avdd}}
    }
}

set centroid::tables(rnet) {
    ports {mxp mxn vxp vxn outp outn avss}
    inner {}
    sets {
        rin_rf {
            rin_p {{rppd chain {mxp vxp}}}
            rin_n {{rppd chain {mxn vxn}}}
            rf_p {{rppd chain {vxp outp}}}
            rf_n {{rppd chain {vxn outn}}}
        }
    }
    unmatched {}
}

# Read a flat .ext file into devices and net names
# Magic gives one corner of each device, the lower left of its gate or body,
# so the centre is taken in the generator's own orientation, gates and
# resistor bodies vertical. Every block script places its devices unrotated.
proc centroid::parse {path} {
    if {![file isfile $path]} {
        error "cannot open $path: no such file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set unit ""
    set devices {}
    set nodes [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set tokens [lmap token [regexp -all -inline {"[^"]*"|\S+} $line] {string trim $token \"}]
        set keyword [lindex $tokens 0]
        switch -- $keyword {
            timestamp - version - tech - style - resistclasses - parameters - cap {
            }
            scale {
                lassign [lrange $tokens 1 end] resistance capacitance length
                if {[llength $tokens] != 4 || ![string is double -strict $length] || $length <= 0} {
                    error "$path:$number: unreadable scale line"
                }
                set unit [expr {$length / 100.0}]
            }
            node - substrate - port {
                if {[llength $tokens] < 2} {
                    error "$path:$number: $keyword without a net"
                }
                dict set nodes [lindex $tokens 1] 1
            }
            equiv {
                if {[llength $tokens] != 3} {
                    error "$path:$number: equiv needs two names"
                }
                lappend equivs [lrange $tokens 1 2]
            }
            device {
                lappend devices [list $number {*}[lrange $tokens 1 end]]
            }
            default {
                error "$path:$number: unknown record $keyword"
            }
        }
    }
    if {$unit eq ""} {
        error "$path: no scale line"
    }
    if {[llength $devices] == 0} {
        error "$path: no devices"
    }

    # Join the names that equiv lines give one net
    set names [dict create]
    dict for {name -} $nodes {
        dict set names $name $name
    }
    if {[info exists equivs]} {
        foreach pair $equivs {
            set classes [lmap name $pair {net $names $name}]
            set first [lindex $classes 0]
            set second [lindex $classes 1]
            if {$first eq $second} {
                continue
            }
            dict for {name class} $names {
                if {$class eq $second} {
                    dict set names $name $first
                }
            }
            foreach name $pair {
                if {![dict exists $names $name]} {
                    dict set names $name $first
                }
            }
        }
    }

    # Parse each device into its model, corner, size and terminals
    set parsed {}
    foreach record $devices {
        set tokens [lassign $record number class model]
        set corner [lrange $tokens 0 1]
        set tokens [lrange $tokens 4 end]
        foreach value $corner {
            if {![string is integer -strict $value]} {
                error "$path:$number: unreadable device position"
            }
        }
        set size [dict create]
        while {[llength $tokens] && [regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} [lindex $tokens 0] -> key value]} {
            dict set size $key $value
            set tokens [lrange $tokens 1 end]
        }
        foreach key {w l} {
            if {![dict exists $size $key] || ![string is double -strict [dict get $size $key]] || [dict get $size $key] <= 0} {
                error "$path:$number: $model has no readable $key"
            }
        }
        set terminals {}
        set tokens [lrange $tokens 1 end]
        if {[llength $tokens] % 3} {
            error "$path:$number: terminals of $model are cut short"
        }
        foreach {name length attributes} $tokens {
            lappend terminals [net $names $name]
        }
        switch -- $class {
            msubckt {
                if {[llength $terminals] ni {2 3}} {
                    error "$path:$number: $model has [llength $terminals] terminals"
                }
                set kind mos
                set gate [lindex $terminals 0]
                set ends [lrange $terminals 1 2]
                if {[llength $ends] == 1} {
                    lappend ends [lindex $ends 0]
                }
            }
            rsubckt {
                if {[llength $terminals] != 3} {
                    error "$path:$number: $model has [llength $terminals] terminals"
                }
                set kind resistor
                set gate ""
                set ends [lrange $terminals 1 2]
            }
            csubckt {
                if {[llength $terminals] != 2} {
                    error "$path:$number: $model has [llength $terminals] terminals"
                }
                set kind capacitor
                set gate ""
                set ends $terminals
            }
            default {
                error "$path:$number: unknown device class $class"
            }
        }
        lassign $corner x y
        set w [expr {[dict get $size w] * $unit}]
        set l [expr {[dict get $size l] * $unit}]
        set x [expr {$x * $unit}]
        set y [expr {$y * $unit}]
        if {$kind eq "mos"} {
            set centre [list [expr {$x + $l / 2.0}] [expr {$y + $w / 2.0}]]
        } else {
            set centre [list [expr {$x + $w / 2.0}] [expr {$y + $l / 2.0}]]
        }
        lappend parsed [dict create line $number kind $kind model $model gate $gate ends $ends \
            centre $centre area [expr {$w * $l}] size [list [format %.3f $w] [format %.3f $l]]]
    }
    return [dict create unit $unit names $names devices $parsed]
}

# Give the net of a name, which is the name itself when no record lists it
proc centroid::net {names name} {
    if {[dict exists $names $name]} {
        return [dict get $names $name]
    }
    return $name
}

# Tell whether a device is a dummy, every terminal on one net
proc centroid::dummy {device} {
    set nets [dict get $device ends]
    if {[dict get $device kind] eq "mos"} {
        lappend nets [dict get $device gate]
    }
    expr {[llength [lsort -unique $nets]] == 1}
}

# Count the terminals on each net, resistor ends apart from all others
proc centroid::incidence {devices} {
    set counts [dict create]
    foreach device $devices {
        if {[dummy $device]} {
            continue
        }
        set kind [expr {[dict get $device kind] eq "resistor" ? "ends" : "others"}]
        set nets [dict get $device ends]
        if {[dict get $device kind] eq "mos"} {
            lappend nets [dict get $device gate]
        }
        foreach net $nets {
            dict update counts $net entry {
                if {![info exists entry]} {
                    set entry {ends 0 others 0}
                }
                dict incr entry $kind
            }
        }
    }
    return $counts
}

# Walk every resistor chain that starts on a net
# A chain runs on through a net that is no port and joins exactly two
# resistor ends, and stops on any other net. Each chain comes back as its
# end net and the indices of its units.
proc centroid::chains {state model start} {
    set devices [dict get $state devices]
    set counts [dict get $state counts]
    set stops [dict get $state stops]
    set found {}
    set index 0
    foreach device $devices {
        if {[dict get $device kind] eq "resistor" && [dict get $device model] eq $model
                && ![dummy $device] && $start in [dict get $device ends]} {
            set path [list $index]
            set here $start
            set current $device
            while 1 {
                lassign [dict get $current ends] first second
                set next [expr {$first eq $here ? $second : $first}]
                set count [dict get $counts $next]
                if {$next in $stops || [dict get $count others] > 0 || [dict get $count ends] != 2} {
                    break
                }
                set step -1
                set other 0
                foreach candidate $devices {
                    if {[dict get $candidate kind] eq "resistor" && $other ni $path
                            && $next in [dict get $candidate ends] && ![dummy $candidate]} {
                        set step $other
                        break
                    }
                    incr other
                }
                if {$step < 0 || [llength $path] > [llength $devices]} {
                    error "resistor chain from $start breaks at $next"
                }
                lappend path $step
                set here $next
                set current [lindex $devices $step]
            }
            lappend found [list $next $path]
        }
        incr index
    }
    return $found
}

# Give the indices of the devices that one pattern takes
proc centroid::matches {state pattern} {
    lassign $pattern model gate ends
    if {[llength $pattern] != 3 || [llength $ends] != 2} {
        error "pattern {$pattern} needs a model, a gate or kind and two nets"
    }
    set nets [lmap name $ends {resolve $state $name}]
    set taken {}
    if {$gate eq "chain"} {
        set start [lindex $nets 0]
        set end [lindex $nets 1]
        if {$start eq "*"} {
            error "pattern {$pattern} must start on a named net"
        }
        foreach chain [chains $state $model $start] {
            lassign $chain reached path
            if {$end eq "*" || $reached eq $end} {
                lappend taken {*}$path
            }
        }
        return [lsort -integer -unique $taken]
    }
    set gateNet [expr {$gate eq "-" ? "-" : [resolve $state $gate]}]
    set index 0
    foreach device [dict get $state devices] {
        if {[dict get $device model] eq $model && ![dummy $device]
                && ($gateNet eq "-" ? [dict get $device kind] ne "mos"
                    : [dict get $device kind] eq "mos" && ($gateNet eq "*" || $gateNet eq [dict get $device gate]))
                && [pair $nets [dict get $device ends]]} {
            lappend taken $index
        }
        incr index
    }
    return $taken
}

# Match two nets against a device's two ends in either order
proc centroid::pair {wanted ends} {
    lassign $wanted a b
    lassign $ends c d
    expr {(($a eq "*" || $a eq $c) && ($b eq "*" || $b eq $d))
        || (($a eq "*" || $a eq $d) && ($b eq "*" || $b eq $c))}
}

# Give the extracted net of a schematic net name
proc centroid::resolve {state name} {
    if {$name eq "*"} {
        return *
    }
    if {[dict exists $state bound $name]} {
        return [dict get $state bound $name]
    }
    error "net $name is neither labelled in the layout nor found from its ports"
}

# Find an unlabelled inner net from its pattern
proc centroid::find {state name pattern} {
    lassign $pattern model gate ends
    set known [dict values [dict get $state bound]]
    set candidates {}
    if {$gate eq "chain"} {
        lassign $ends start end
        if {$end ne "?"} {
            error "inner net $name: a chain pattern finds its far end only"
        }
        foreach chain [chains $state $model [resolve $state $start]] {
            lappend candidates [lindex $chain 0]
        }
    } else {
        set slots [list $gate {*}$ends]
        if {[llength [lsearch -all $slots ?]] != 1} {
            error "inner net $name: pattern {$pattern} needs exactly one ?"
        }
        foreach device [dict get $state devices] {
            if {[dict get $device kind] ne "mos" || [dict get $device model] ne $model || [dummy $device]} {
                continue
            }
            lassign [dict get $device ends] first second
            if {$gate eq "?"} {
                if {[pair [lmap net $ends {resolve $state $net}] [list $first $second]]} {
                    lappend candidates [dict get $device gate]
                }
                continue
            }
            if {[resolve $state $gate] ne [dict get $device gate]} {
                continue
            }
            set other [resolve $state [lindex $ends [expr {[lindex $ends 0] eq "?"}]]]
            if {$first eq $other} {
                lappend candidates $second
            }
            if {$second eq $other} {
                lappend candidates $first
            }
        }
    }
    set fresh {}
    foreach net [lsort -unique $candidates] {
        if {$net ni $known} {
            lappend fresh $net
        }
    }
    set candidates $fresh
    if {[llength $candidates] != 1} {
        error "inner net $name is not labelled and its pattern {$pattern} finds [llength $candidates] unlabelled nets"
    }
    return [lindex $candidates 0]
}

# Measure every matched set of a table on a parsed layout
proc centroid::measure {path table} {
    set layout [parse $path]
    set names [dict get $layout names]
    set devices [dict get $layout devices]
    puts "centroid: read [llength $devices] devices from $path, [format %g [dict get $layout unit]] um a unit"

    # Bind the ports and labelled inner nets by name
    set bound [dict create]
    foreach name [dict get $table ports] {
        if {![dict exists $names $name]} {
            error "port $name is not labelled in $path"
        }
        dict set bound $name [dict get $names $name]
    }
    dict for {name pattern} [dict get $table inner] {
        if {[dict exists $names $name]} {
            dict set bound $name [dict get $names $name]
        }
    }
    set state [dict create devices $devices counts [incidence $devices] bound $bound \
        stops [lmap name [dict get $table ports] {dict get $bound $name}]]

    # Find each inner net without a label from the ports it touches
    dict for {name pattern} [dict get $table inner] {
        if {![dict exists $state bound $name]} {
            set net [find $state $name $pattern]
            dict set state bound $name $net
            puts "centroid: net $name carries no label, found as $net"
        }
    }

    # Sort the devices into the groups of each set
    # A device may stand in several sets but in one group of each.
    set owner [dict create]
    set results [dict create]
    dict for {set groups} [dict get $table sets] {
        if {[dict size $groups] < 2} {
            error "set $set needs two groups or more"
        }
        set seen [dict create]
        dict for {group patterns} $groups {
            set members {}
            foreach pattern $patterns {
                lappend members {*}[matches $state $pattern]
            }
            set members [lsort -integer -unique $members]
            if {[llength $members] == 0} {
                error "group $group of set $set is empty"
            }
            foreach index $members {
                if {[dict exists $seen $index]} {
                    error "device on line [dict get [lindex $devices $index] line] is in both [dict get $seen $index] and $group"
                }
                dict set seen $index $group
                dict set owner $index $set
            }
            dict set results $set $group members $members
        }
    }
    foreach pattern [dict get $table unmatched] {
        foreach index [matches $state $pattern] {
            if {[dict exists $owner $index] && [dict get $owner $index] ne "unmatched"} {
                error "device on line [dict get [lindex $devices $index] line] is in [dict get $owner $index] and outside every set"
            }
            dict set owner $index unmatched
        }
    }

    # Fail on any device that is no dummy and fits nowhere
    set dummies 0
    set index 0
    foreach device $devices {
        if {[dummy $device]} {
            incr dummies
        } elseif {![dict exists $owner $index]} {
            set terminals [join [concat [dict get $device gate] [dict get $device ends]]]
            error "device [dict get $device model] on line [dict get $device line] ($terminals) fits no group"
        }
        incr index
    }
    puts "centroid: $dummies dummies left out"

    # Take each group's centroid, weighted by drawn area w times l
    set report [dict create]
    dict for {set groups} $results {
        puts "centroid: set $set"
        set points {}
        dict for {group entry} $groups {
            set sumX 0.0
            set sumY 0.0
            set sumArea 0.0
            foreach index [dict get $entry members] {
                set device [lindex $devices $index]
                set area [dict get $device area]
                lassign [dict get $device centre] x y
                set sumX [expr {$sumX + $area * $x}]
                set sumY [expr {$sumY + $area * $y}]
                set sumArea [expr {$sumArea + $area}]
            }
            set point [lmap value [list [expr {$sumX / $sumArea}] [expr {$sumY / $sumArea}]] {
                expr {abs($value) < 5e-7 ? 0.0 : $value}
            }]
            lappend points $group $point
            puts [format "  %-8s %3d devices  centroid %9.3f %9.3f um" $group \
                [llength [dict get $entry members]] {*}$point]
        }

        # Give the set the largest distance between two of its centroids
        set offset 0.0
        set between [lrange [dict keys $groups] 0 1]
        foreach {first one} $points {
            foreach {second other} $points {
                set distance [expr {hypot([lindex $one 0] - [lindex $other 0], [lindex $one 1] - [lindex $other 1])}]
                if {$distance > $offset} {
                    set offset $distance
                    set between [list $first $second]
                }
            }
        }
        puts [format "  offset %.3f um, %s against %s" $offset {*}$between]
        dict set report $set [dict create offset $offset between $between \
            centroids [dict create {*}$points] \
            counts [dict map {group entry} $groups {llength [dict get $entry members]}]]
    }
    return $report
}

# Count devices by model and drawn size, w and l in um
proc centroid::census {devices} {
    set counts [dict create]
    foreach device $devices {
        dict incr counts [list [dict get $device model] {*}[dict get $device size]]
    }
    return $counts
}

# Read a value with an SI suffix into um
proc centroid::microns {text} {
    set scales {f 1e-9 p 1e-6 n 1e-3 u 1 m 1e3}
    if {![regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$} [string tolower $text] -> value suffix]
            || ![string is double -strict $value]} {
        error "unreadable size $text"
    }
    if {$suffix eq ""} {
        return [expr {$value * 1e6}]
    }
    expr {$value * [dict get $scales $suffix]}
}

# Count the devices of one subcircuit in a SPICE netlist, as census does
proc centroid::netlist {path block} {
    if {![file isfile $path]} {
        error "cannot open $path: no such file"
    }
    set channel [open $path r]
    set text [regsub -all {\n\s*\+} [read $channel] " "]
    close $channel
    set inside 0
    set found 0
    set counts [dict create]
    foreach line [split $text \n] {
        set tokens [split [regsub -all {\s+} [string trim $line] " "]]
        set first [string tolower [lindex $tokens 0]]
        if {$first eq ".subckt" && [lindex $tokens 1] eq $block} {
            set inside 1
            set found 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $first]} {
            set model ""
            set size [dict create]
            foreach token [lrange $tokens 1 end] {
                if {[regexp {^([^=]+)=(.*)$} $token -> key value]} {
                    dict set size [string tolower $key] $value
                } else {
                    set model $token
                }
            }
            if {![dict exists $size w] || ![dict exists $size l]} {
                error "$path: device [lindex $tokens 0] has no w and l"
            }
            dict incr counts [list $model [format %.3f [microns [dict get $size w]]] \
                [format %.3f [microns [dict get $size l]]]]
        }
    }
    if {!$found} {
        error "$path holds no subcircuit $block"
    }
    return $counts
}

# Compare the measured layout's devices with those of the signed-off netlist
proc centroid::compare {measured signed} {
    set misses {}
    foreach key [lsort -unique [concat [dict keys $measured] [dict keys $signed]]] {
        set here [expr {[dict exists $measured $key] ? [dict get $measured $key] : 0}]
        set there [expr {[dict exists $signed $key] ? [dict get $signed $key] : 0}]
        if {$here != $there} {
            lappend misses "[lindex $key 0] w [lindex $key 1] l [lindex $key 2]: $here drawn, $there in the netlist"
        }
    }
    return $misses
}

# Pick the set with the largest offset
proc centroid::worst {report} {
    set worst ""
    set largest -1.0
    dict for {set entry} $report {
        if {[dict get $entry offset] > $largest} {
            set largest [dict get $entry offset]
            set worst $set
        }
    }
    return $worst
}

# Extract a block's layout and print its worst offset
proc centroid::run {block} {
    variable tables
    variable root
    if {![info exists tables($block)]} {
        error "no matched sets for block $block"
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build centroid $block]
    }
    set gds [file join $root build gds $block.gds]
    set status [catch {exec [info nameofexecutable] [file join $root scripts extract.tcl] \
        $block $gds $folder 2>@1} output]
    puts $output
    if {$status} {
        error "extraction of $block failed"
    }
    set path [file join $folder $block.ext]
    set report [measure $path $tables($block)]

    # Check that the layout measured is the one signed off
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        set misses [compare [census [dict get [parse $path] devices]] \
            [netlist $::env(SIGNOFF_NETLIST) $block]]
        if {[llength $misses]} {
            error "the layout measured differs from the signed-off netlist: [join $misses {; }]"
        }
        puts "centroid: every device matches $::env(SIGNOFF_NETLIST) by model and size"
    } else {
        puts "centroid: SIGNOFF_NETLIST is not set, so the devices are not compared with a signed-off netlist"
    }
    set worst [worst $report]
    set entry [dict get $report $worst]
    puts [format "centroid: worst set %s, %s against %s, %.3f um" $worst {*}[dict get $entry between] [dict get $entry offset]]
    puts [format "centroid_offset_um = %.3f" [dict get $entry offset]]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} {
        puts "usage: tclsh scripts/centroid.tcl BLOCK"
        exit 2
    }
    if {[catch {centroid::run [lindex $argv 0]} message]} {
        puts "centroid: FAILED, $message"
        exit 1
    }
}
