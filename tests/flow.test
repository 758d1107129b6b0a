# Flow and logic report tests

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic.tcl]
set cases [file join $root tests cases]

# Read one canned report
proc canned {name} {
    flow::slurp [file join $::cases $name] "the case"
}

# Route metrics
test route-count {the router's count is read} -body {
    flow::route_errors [canned flow_route.json]
} -result 4

test route-garbled {a count that is not a number fails} -body {
    flow::route_errors [canned flow_route_garbled.json]
} -returnCodes error -match glob -result {*route DRC count is not a usable number*}

test route-missing {a missing metrics file fails} -body {
    flow::slurp [file join $cases no_such_route.json] "the route metrics"
} -returnCodes error -match glob -result {*is missing*}

# Maximal DRC deck
test drc-clean {a clean run gives no error and counts its rules} -body {
    flow::drc_errors [canned flow_drc_clean.txt]
} -result {0 4}

test drc-errors {errors on two rules add up to the total} -body {
    flow::drc_errors [canned flow_drc_errors.txt]
} -result {3 4}

test drc-sum-differs {a total that the rules do not add up to fails} -body {
    flow::drc_errors [canned flow_drc_sum_differs.txt]
} -returnCodes error -match glob -result {*add up to 2 errors against its total of 5*}

test drc-no-total {a log without its total fails} -body {
    flow::drc_errors [canned flow_drc_no_total.txt]
} -returnCodes error -match glob -result {*has no error count*}

test drc-no-rules {a total without any rule fails} -body {
    flow::drc_errors [canned flow_drc_no_rules.txt]
} -returnCodes error -match glob -result {*lists no rule*}

# Kit LVS deck
test lvs-match {a match is no violation} -body {
    flow::lvs_errors [canned flow_lvs_match.txt]
} -result 0

test lvs-mismatch {a mismatch is one violation} -body {
    flow::lvs_errors [canned flow_lvs_mismatch.txt]
} -result 1

test lvs-no-status {a log without its status fails} -body {
    flow::lvs_errors [canned flow_lvs_no_status.txt]
} -returnCodes error -match glob -result {*has no status*}

test lvs-unknown {an unknown status fails} -body {
    flow::lvs_errors [canned flow_lvs_unknown.txt]
} -returnCodes error -match glob -result {*unknown status 'MAYBE'*}

test lvs-pass-no-match {a pass without the match line fails} -body {
    flow::lvs_errors [canned flow_lvs_pass_no_match.txt]
} -returnCodes error -match glob -result {*without a netlist match*}

# Timing results
test timing-read {every figure of a corner is read} -body {
    set figures [flow::read_figures [canned flow_timing.txt]]
    list [flow::figure $figures setup_slack_ns timing] [flow::figure $figures hold_slack_ns timing] \
        [flow::figure $figures cells timing]
} -result {9.157 0.382 24}

test timing-garbled {a line of three words fails} -body {
    flow::read_figures [canned flow_timing_garbled.txt]
} -returnCodes error -match glob -result {*not a name and a value*}

test timing-absent {a figure that is absent fails} -body {
    flow::figure [flow::read_figures [canned flow_timing.txt]] wns_ns timing
} -returnCodes error -match glob -result {*has no wns_ns*}

# Flow install
test home-default {an unset FLOW_HOME takes the default install} -body {
    set saved [array get env FLOW_HOME]
    unset -nocomplain env(FLOW_HOME)
    set home [flow::home]
    array set env $saved
    set home
} -result /opt/orfs/flow

test home-set {a set FLOW_HOME is kept} -body {
    set saved [array get env FLOW_HOME]
    set env(FLOW_HOME) /somewhere/flow
    set home [flow::home]
    unset env(FLOW_HOME)
    array set env $saved
    set home
} -result /somewhere/flow

# Channel count
test channels-default {no count means four channels} -body {
    flow::channels ""
} -result 4

test channels-eight {a count of eight is kept} -body {
    flow::channels 8
} -result 8

test channels-other {a count other than four or eight fails} -body {
    flow::channels 6
} -returnCodes error -match glob -result {*must be 4 or 8, not '6'*}

test channels-folders {each count has its own configuration and build folder} -body {
    list [file tail [flow::config 4]] [file tail [flow::config 8]] \
        [file tail [flow::built 4]] [file tail [flow::built 8]]
} -result {config.mk config8.mk flow flow8}

# Routed netlist's select port
test select-width {the select port's width is read} -setup {
    set netlist [makeFile "module sagvane_select (clk, sel);\n input clk;\n output \[7:0\] sel;\nendmodule" routed8.v]
} -body {
    logic::select_width $netlist
} -cleanup {
    removeFile routed8.v
} -result 8

test select-width-missing {a netlist without the select port fails} -setup {
    set netlist [makeFile "module sagvane_select (clk, sel0);\n input clk;\n output sel0;\nendmodule" routed.v]
} -body {
    logic::select_width $netlist
} -cleanup {
    removeFile routed.v
} -returnCodes error -match glob -result {*has no select port sel*}

# Logic testbench summary
test logic-summary {cycles, checks and failures are read} -body {
    logic::summary [canned logic_summary.txt]
} -result {20180 82912 1}

test logic-no-checks {a run without checks fails} -body {
    logic::summary [canned logic_no_checks.txt]
} -returnCodes error -match glob -result {*made no checks*}

test logic-two-summaries {two summary lines fail} -body {
    logic::summary [canned logic_two_summaries.txt]
} -returnCodes error -match glob -result {*more than one summary line*}

test logic-garbled {a garbled summary fails} -body {
    logic::summary [canned logic_garbled.txt]
} -returnCodes error -match glob -result {*no summary line*}

cleanupTests
