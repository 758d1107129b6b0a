# Coupling script tests

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts coupling.tcl]

# Compare the couplings of one test netlist
proc measure {name block pairs} {
    coupling::compare [coupling::capacitances [file join $::cases $name] $block] $pairs
}

# Give each pair's worst comparison as printed, and the worst of all
proc report {worsts} {
    list [lmap entry $worsts {coupling::describe $entry}] \
        [format %.3f [lindex [coupling::worst $worsts] 0]]
}

# Known answer: ap to avss is 1.6 fF plus a 0.4 fF piece against 1.8 fF
# (10%), bp to vocm 0.6 against 0.51 fF (15%). The p side's coupling to
# the other pair is compared with its mirror, ap to bp against an to bn
# (5%), couplings under the floor and to unlabelled nets balance. Taking
# the smaller coupling as base gives 17.6%, and a lost mirror 70%.
test coupling-1.1 {known imbalance, worst pair second} -body {
    report [measure coupling_known.spice pair {ap an bp bn}]
} -result {{{ap to avss 2.000 fF against an to avss 1.800 fF, 10.0%} {bp to vocm 0.600 fF against bn to vocm 0.510 fF, 15.0%}} 15.000}

test coupling-1.2 {known imbalance, worst pair first} -body {
    report [measure coupling_known.spice pair {bp bn ap an}]
} -result {{{bp to vocm 0.600 fF against bn to vocm 0.510 fF, 15.0%} {ap to avss 2.000 fF against an to avss 1.800 fF, 10.0%}} 15.000}

test coupling-1.3 {pieces joined, self couplings dropped, unlabelled nets pooled} -body {
    set caps [coupling::capacitances [file join $cases coupling_known.spice] pair]
    lmap key {{ap avss} {an unlabelled} {ap unlabelled} {bp vocm}} {
        format %.3f [coupling::between $caps {*}$key]
    }
} -result {2.000 0.300 0.300 0.600}

test coupling-1.4 {worst picked in both orders} -body {
    list [lindex [coupling::worst {{12.0 a} {30.0 b}}] 1] [lindex [coupling::worst {{30.0 b} {12.0 a}}] 1]
} -result {b b}

# A coupling on the n side alone is compared with the missing one of the
# p side, from either pair.
test coupling-1.5 {coupling of one side only} -body {
    report [measure coupling_one_sided.spice pair {ap an bp bn}]
} -result {{{ap to bn 0.000 fF against an to bp 0.300 fF, 100.0%} {bp to an 0.300 fF against bn to ap 0.000 fF, 100.0%}} 100.000}

# Port tracks in one order on both sides, with the couplings that the
# review read from rnet: vxn beside outp (4.31 fF against 0.15 fF) and vxp
# beside mxn (1.40 fF against 0.04 fF), so 97.1% breaks the 20% row.
test coupling-2.1 {unmirrored port tracks break the balance} -body {
    report [measure coupling_broken.spice rnet {mxp mxn vxp vxn outp outn}]
} -result {{{mxp to vxn 0.040 fF against mxn to vxp 1.400 fF, 97.1%} {vxp to mxn 1.400 fF against vxn to mxp 0.040 fF, 97.1%} {outp to vxn 4.310 fF against outn to vxp 0.150 fF, 96.5%}} 97.143}

test coupling-3.1 {missing file fails} -body {
    measure coupling_none.spice pair {ap an}
} -returnCodes error -match glob -result {cannot open *: no such file}

test coupling-3.2 {garbled value fails} -body {
    measure coupling_garbled.spice rnet {mxp mxn}
} -returnCodes error -match glob -result {*line 4: 1.6x is not a capacitance}

test coupling-3.3 {netlist cut off inside its subcircuit fails} -body {
    measure coupling_truncated.spice pair {ap an}
} -returnCodes error -match glob -result {*ends inside subcircuit pair}

test coupling-3.4 {netlist without the block fails} -body {
    measure coupling_known.spice ota {ap an}
} -returnCodes error -match glob -result {*holds no subcircuit ota}

test coupling-3.5 {listed net missing from the netlist fails} -body {
    measure coupling_known.spice pair {ap an cp cn}
} -returnCodes error -result {no net cp in the netlist}

test coupling-3.6 {couplings all under the floor fail} -body {
    measure coupling_faint.spice pair {ap an}
} -returnCodes error -match glob -result {*no coupling of a listed pair reaches 0.1 fF}

# Run the script itself, without signoff's netlist
proc script {args} {
    set status 0
    set saved [array get ::env SIGNOFF_NETLIST]
    unset -nocomplain ::env(SIGNOFF_NETLIST)
    if {[catch {exec [info nameofexecutable] [file join $::root scripts coupling.tcl] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    array set ::env $saved
    set lines [split $output \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    list $status [lindex $lines end]
}

test coupling-4.1 {script prints the worst of the block's table} -body {
    script rnet [file join $cases coupling_broken.spice]
} -result {0 {coupling_imbalance_pct = 97.143}}

test coupling-4.2 {script fails on a missing netlist} -body {
    script rnet [file join $cases coupling_none.spice]
} -match glob -result {1 {coupling: FAILED, cannot open *coupling_none.spice: no such file}}

test coupling-4.3 {script fails on a garbled netlist} -body {
    script rnet [file join $cases coupling_garbled.spice]
} -match glob -result {1 {coupling: FAILED, *line 4: 1.6x is not a capacitance}}

test coupling-4.4 {script fails without a netlist} -body {
    script ota
} -result {1 {coupling: FAILED, no netlist given and SIGNOFF_NETLIST is not set}}

test coupling-4.5 {script fails on a block without a table} -body {
    script bias [file join $cases coupling_known.spice]
} -result {1 {coupling: FAILED, no pair table for block bias}}

cleanupTests
