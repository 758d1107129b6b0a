# Centroid script tests

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts centroid.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] centroid-test-[pid]]
file mkdir $scratch

# Tables of the test layouts
set pairTable {
    ports {inp inn da db}
    inner {s {sg13_hv_nmos inp {da ?}}}
    sets {pair {A {{sg13_hv_nmos inp {da s}}} B {{sg13_hv_nmos inn {db s}}}}}
    unmatched {}
}
set worstTable {
    ports {inp inn da db s nb out avss}
    inner {}
    sets {
        pair {A {{sg13_hv_nmos inp {da s}}} B {{sg13_hv_nmos inn {db s}}}}
        mirror {M {{sg13_hv_nmos nb {s avss}}} N {{sg13_hv_nmos nb {out avss}}}}
    }
    unmatched {}
}
set chainTable {
    ports {pa pb na nb fo}
    inner {}
    sets {ladder {p {{rppd chain {pa pb}}} n {{rppd chain {na nb}}} f {{rppd chain {pb fo}}}}}
    unmatched {}
}
set quadTable {
    ports {pa pb na nb}
    inner {}
    sets {quad {p {{rppd chain {pa pb}}} n {{rppd chain {na nb}}}}}
    unmatched {}
}

# Measure one test layout
proc measure {name table} {
    centroid::measure [file join $::cases $name] $table
}

# Give a set's offset and a group's centroid to 1 nm
proc offset {report set} {
    format %.3f [dict get $report $set offset]
}
proc point {report set group} {
    lmap value [dict get $report $set centroids $group] {format %.3f $value}
}

# Draw the four-unit layout in Magic in the given order and extract it
proc draw {name order} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set channel [open [file join $folder draw.tcl] w]
    puts $channel [list set order $order]
    puts $channel [list source [file join $::cases centroid_quad.tcl]]
    close $channel
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set here [pwd]
    cd $folder
    catch {exec magic -dnull -noconsole -rcfile $rcfile draw.tcl < /dev/null > draw.log 2>@1}
    cd $here
    if {![file exists [file join $folder quad.gds]]} {
        error "Magic drew no quad.gds, see [file join $folder draw.log]"
    }
    exec [info nameofexecutable] [file join $::root scripts extract.tcl] quad \
        [file join $folder quad.gds] $folder
    return [file join $folder quad.ext]
}

# Area weighting: A has a 2 um finger centred at (0.5, 1) and a 4 um finger
# at (4.5, 2), so (19/6, 10/6); B sits at (-1.5, 1). The offset is 4.714 um,
# against 4.031 by finger, 9.428 with the unit doubled and 0.943 with B's
# sign lost.
test centroid-1.1 {known centroids weighted by area} -body {
    set report [measure centroid_pair.ext $pairTable]
    list [point $report pair A] [point $report pair B] [offset $report pair]
} -result {{3.167 1.667} {-1.500 1.000} 4.714}

test centroid-1.2 {unlabelled source found from its ports, dummy joined by equiv left out} -body {
    set report [measure centroid_pair.ext $pairTable]
    dict get $report pair counts
} -result {A 2 B 1}

# Units 3.12 um apart: p at columns 0 and 2, n at 1 and 3, f at 4, so the
# centroids lie at 4.68, 7.80 and 14.04 um and the worst pair is p and f.
test centroid-1.3 {chains walked through unlabelled nets, largest pair of three} -body {
    set report [measure centroid_chains.ext $chainTable]
    list [point $report ladder p] [point $report ladder n] [point $report ladder f] \
        [offset $report ladder] [dict get $report ladder between]
} -result {{4.680 0.000} {7.800 0.000} {14.040 0.000} 9.360 {p f}}

test centroid-2.1 {worst set picked when it comes first} -body {
    set report [measure centroid_worst_first.ext $worstTable]
    list [centroid::worst $report] [offset $report pair] [offset $report mirror]
} -result {pair 2.000 0.500}

test centroid-2.2 {worst set picked when it comes second} -body {
    set report [measure centroid_worst_second.ext $worstTable]
    list [centroid::worst $report] [offset $report pair] [offset $report mirror]
} -result {mirror 0.500 3.000}

# Drawn in Magic: p n n p shares one centre, p p n n puts two pitches
# (6.24 um) between the groups.
test centroid-3.1 {common-centroid units drawn in Magic} -body {
    set report [measure [draw common {p n n p}] $quadTable]
    list [point $report quad p] [point $report quad n] [offset $report quad]
} -result {{6.240 0.000} {6.240 0.000} 0.000}

test centroid-3.2 {units drawn in Magic two pitches apart} -body {
    set report [measure [draw apart {p p n n}] $quadTable]
    list [point $report quad p] [point $report quad n] [offset $report quad]
} -result {{3.120 0.000} {9.360 0.000} 6.240}

test centroid-4.1 {missing file fails} -body {
    measure centroid_none.ext $pairTable
} -returnCodes error -match glob -result {cannot open *: no such file}

test centroid-4.2 {garbled device line fails} -body {
    measure centroid_garbled.ext $pairTable
} -returnCodes error -match glob -result {*terminals of sg13_hv_nmos are cut short}

test centroid-4.3 {file without a scale line fails} -body {
    measure centroid_no_scale.ext $pairTable
} -returnCodes error -match glob -result {*no scale line}

test centroid-4.4 {empty group fails} -body {
    set table $pairTable
    dict set table sets pair C {{sg13_hv_nmos inp {db s}}}
    measure centroid_pair.ext $table
} -returnCodes error -result {group C of set pair is empty}

test centroid-4.5 {device that fits no group fails} -body {
    set table $worstTable
    dict set table sets [dict remove [dict get $table sets] mirror]
    measure centroid_worst_first.ext $table
} -returnCodes error -match glob -result {device sg13_hv_nmos on line * (nb s avss) fits no group}

test centroid-4.6 {inner net found twice fails} -body {
    set table $worstTable
    dict set table ports {inp inn da db nb avss}
    dict set table inner drain {sg13_hv_nmos nb {? avss}}
    measure centroid_worst_first.ext $table
} -returnCodes error -match glob -result {inner net drain is not labelled and * finds 2 unlabelled nets}

test centroid-4.7 {port without a label fails} -body {
    set table $pairTable
    dict lappend table ports vocm
    measure centroid_pair.ext $table
} -returnCodes error -result {port vocm is not labelled in */centroid_pair.ext} -match glob

test centroid-4.8 {set of one group fails} -body {
    set table $pairTable
    dict set table sets pair [dict remove [dict get $table sets pair] B]
    measure centroid_pair.ext $table
} -returnCodes error -result {set pair needs two groups or more}

test centroid-5.1 {devices counted alike in the layout and the netlist} -body {
    set layout [centroid::parse [file join $cases centroid_pair.ext]]
    centroid::compare [centroid::census [dict get $layout devices]] \
        [centroid::netlist [file join $cases centroid_pair.spice] pair]
} -result {}

test centroid-5.2 {a netlist with a narrower finger differs} -body {
    set layout [centroid::parse [file join $cases centroid_pair.ext]]
    centroid::compare [centroid::census [dict get $layout devices]] \
        [centroid::netlist [file join $cases centroid_pair.spice] pair_short]
} -result {{sg13_hv_nmos w 2.000 l 1.000: 3 drawn, 4 in the netlist} {sg13_hv_nmos w 4.000 l 1.000: 1 drawn, 0 in the netlist}}

test centroid-5.3 {netlist without the block fails} -body {
    centroid::netlist [file join $cases centroid_pair.spice] ota
} -returnCodes error -match glob -result {*holds no subcircuit ota}

# Run the script itself
proc script {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root scripts centroid.tcl] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set lines [split $output \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    list $status [lindex $lines end]
}

test centroid-6.1 {block without a table fails} -body {
    script nokit
} -result {1 {centroid: FAILED, no matched sets for block nokit}}

test centroid-6.2 {no block given} -body {
    script
} -result {2 {usage: tclsh scripts/centroid.tcl BLOCK}}

file delete -force $scratch
cleanupTests
