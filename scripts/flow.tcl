#!/usr/bin/env tclsh
# Select logic through the stock flow

namespace eval flow {
    variable corners {slow fast}
    variable stages {synth floorplan place cts route finish}
    variable derate 0.05
    variable defaultHome /opt/orfs/flow
    variable top sagvane_select
    variable counts {4 8}
    variable script [file normalize [info script]]
    variable root [file dirname [file dirname $script]]

    # The flow's extraction rules hold one nominal corner, so the slow corner
    # takes R and C 11% high and the fast corner 11% low.
    variable rcScale {slow 1.11 fast 0.89}
}

proc flow::say {text} {
    puts "flow: $text"
    flush stdout
}

proc flow::fail {text} {
    error "flow: FAILED, $text"
}

proc flow::need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

# Take FLOW_HOME from the environment, or the default install
proc flow::home {} {
    variable defaultHome
    if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} {
        return $::env(FLOW_HOME)
    }
    return $defaultHome
}

proc flow::number {value what} {
    if {![string is double -strict $value] || abs($value) >= 1e6} {
        fail "$what is not a usable number: '$value'"
    }
    return $value
}

proc flow::slurp {path what} {
    if {![file exists $path]} {
        fail "$what $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Take the channel count from an argument, four when it is empty
proc flow::channels {argument} {
    variable counts
    if {$argument eq ""} {
        return [lindex $counts 0]
    }
    if {$argument ni $counts} {
        fail "the channel count must be [join $counts " or "], not '$argument'"
    }
    return $argument
}

# Give each count its own flow configuration and build folder
proc flow::config {count} {
    variable root
    set name [expr {$count == 4 ? "config.mk" : "config$count.mk"}]
    return [file join $root flow $name]
}

proc flow::built {count} {
    variable root
    return [file join $root build [expr {$count == 4 ? "flow" : "flow$count"}]]
}

# Read the router's DRC count after its last iteration from its metrics
proc flow::route_errors {text} {
    if {![regexp {"detailedroute__route__drc_errors":\s*([^,\s\}]+)} $text -> count]} {
        fail "the route metrics have no DRC count"
    }
    return [expr {int([number $count "route DRC count"])}]
}

# Read the maximal deck's total, and check it against its rule lines
proc flow::drc_errors {text} {
    if {![regexp {Number of DRC errors for maximum rule set: (\S+)} $text -> total]} {
        fail "the DRC log has no error count"
    }
    set total [number $total "KLayout DRC count"]
    set rules 0
    set sum 0
    foreach {-> count} [regexp -all -inline -line {^Rule \S+: (\d+) error\(s\)$} $text] {
        incr rules
        incr sum $count
    }
    if {$rules == 0} {
        fail "the DRC log lists no rule"
    }
    if {$sum != $total} {
        fail "the DRC log's rules add up to $sum errors against its total of $total"
    }
    return [list [expr {int($total)}] $rules]
}

# Count an LVS run that does not match as one violation
proc flow::lvs_errors {text} {
    if {![regexp -line {\|\s*Status\s*\|\s*(\S+)\s*\|} $text -> status]} {
        fail "the LVS log has no status"
    }
    switch -- $status {
        PASS {
            if {![string match "*Netlists match*" $text]} {
                fail "the LVS log passes without a netlist match"
            }
            return 0
        }
        FAIL {
            return 1
        }
        default {
            fail "the LVS log has an unknown status '$status'"
        }
    }
}

# Read a results file of name and value lines
proc flow::read_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2} {
            fail "the timing results have a line that is not a name and a value: '$line'"
        }
        dict set figures {*}$line
    }
    return $figures
}

proc flow::figure {figures name what} {
    if {![dict exists $figures $name]} {
        fail "$what has no $name"
    }
    return [number [dict get $figures $name] "$name of $what"]
}

# Run a command into the log, showing its tail when it fails
proc flow::run {log args} {
    if {[catch {exec {*}$args >>& $log} message]} {
        set lines [lrange [split [slurp $log "the log"] \n] end-20 end]
        puts [join $lines \n]
        fail "[lindex $args 0] failed ($message), see $log"
    }
}

# The flow's make command with its work folder
proc flow::make_command {work count} {
    return [list make -f [file join [home] Makefile] \
        DESIGN_CONFIG=[config $count] WORK_HOME=[file join $work orfs]]
}

# Read the flow's settings for the design
proc flow::settings {work count names} {
    set make [make_command $work $count]
    if {[catch {exec {*}$make {*}[lmap name $names {string cat print- $name}] 2>@1} printed]} {
        fail "the flow's settings can't be read: $printed"
    }
    set settings [dict create]
    foreach line [split $printed \n] {
        if {[regexp {^([A-Z_]+): (.*)$} $line -> name value]} {
            dict set settings $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $settings $name] || [dict get $settings $name] eq ""} {
            fail "the flow gives no $name"
        }
    }
    return $settings
}

# Harden the logic stage by stage into a folder, with its LVS netlist
proc flow::harden {work count} {
    variable stages
    if {![file exists [file join [home] Makefile]]} {
        fail "no OpenROAD-flow-scripts in [home]"
    }
    foreach tool {make openroad yosys} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
    set work [file normalize $work]
    file delete -force [file join $work orfs]
    file mkdir [file join $work orfs]
    set ::env(TMPDIR) /tmp
    set make [make_command $work $count]
    set objects [dict get [settings $work $count OBJECTS_DIR] OBJECTS_DIR]

    set log [file join $work flow.log]
    file delete $log
    say "hardening $count channels into $work"
    set started [clock seconds]
    foreach stage $stages {
        say $stage
        run $log {*}$make $stage
    }
    say "cdl"
    run $log {*}$make [file join $objects 6_final_concat.cdl]
    say "routed in [expr {[clock seconds] - $started}] s"
}

# Time the final database at one corner, inside openroad
proc flow::time_corner {} {
    set corner [need FLOW_CORNER]
    set out [need FLOW_OUT]

    foreach lib [need FLOW_LIBS] {
        read_liberty $lib
    }
    read_db [need FLOW_ODB]
    set block [ord::get_db_block]

    # Extract and scale to the corner
    set scale [need FLOW_RC_SCALE]
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file [need FLOW_RULES]
    adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
    set spef [file rootname $out].spef
    write_spef $spef

    # Read the parasitics before the SDC, which measures the clock arrival,
    # and again after it, because a load set after read_spef is timed
    # wrongly until the next read
    set ::clock_tree_built 1
    read_spef $spef
    source [need FLOW_SDC]
    set factor [need FLOW_DERATE]
    set_timing_derate -early [expr {1.0 - $factor}]
    set_timing_derate -late [expr {1.0 + $factor}]
    read_spef $spef

    report_checks -path_delay max -format full_clock_expanded -digits 3
    report_checks -path_delay min -format full_clock_expanded -digits 3
    set figures [list setup_slack_ns [worst_slack -max] hold_slack_ns [worst_slack -min]]

    # The fanout count crashes openroad unless the check was reported first
    report_check_types -max_slew -max_capacitance -max_fanout -violators
    lappend figures max_slew [sta::max_slew_violation_count]
    lappend figures max_capacitance [sta::max_capacitance_violation_count]
    lappend figures max_fanout [sta::max_fanout_violation_count]

    lappend figures antenna_nets [check_antennas]

    # Count signal nets with pins but no routed wire
    set open 0
    foreach net [$block getNets] {
        if {[$net getSigType] in {POWER GROUND}} continue
        if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
        if {[$net getWire] eq "NULL"} {
            incr open
        }
    }
    lappend figures open_nets $open

    # Count logic cells, leaving out fillers and diodes
    set micron [$block getDbUnitsPerMicron]
    set cells 0
    set area 0.0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[$master getType] in {CORE_SPACER CORE_ANTENNACELL CORE_WELLTAP}} continue
        incr cells
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
    }
    lappend figures cells $cells area_um2 $area

    set channel [open $out w]
    foreach {name value} $figures {
        puts $channel "$name $value"
    }
    close $channel
}

# Judge the hardened logic: route, maximal DRC, LVS and timing
proc flow::check {built work count} {
    variable corners
    variable derate
    variable rcScale
    variable top
    variable script
    variable root
    foreach tool {make openroad klayout python3} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
    set built [file normalize $built]
    set work [file normalize $work]
    file mkdir $work
    set names {RESULTS_DIR LOG_DIR OBJECTS_DIR RCX_RULES SLOW_LIB_FILES FAST_LIB_FILES}
    set settings [settings $built $count $names]
    set results [dict get $settings RESULTS_DIR]
    set gds [file join $results 6_final.gds]
    set cdl [file join [dict get $settings OBJECTS_DIR] 6_final_concat.cdl]
    foreach path [list $gds $cdl [file join $results 6_final.odb]] {
        if {![file exists $path]} {
            fail "$path is missing, run make flow"
        }
    }
    say "checking $count channels from $built"
    set started [clock seconds]

    set metrics [file join [dict get $settings LOG_DIR] 5_2_route.json]
    set routeErrors [route_errors [slurp $metrics "the route metrics"]]

    # Check the GDS with the kit's maximal deck on one thread
    # Density rules are left to the IP's top level, where fill is placed,
    # because the flow places no active or poly fill and a block this small
    # can't meet them alone. The deck takes its thread count from
    # --density_thr even with density off, and --mp alone does not set it.
    set tech [file join [need PDK_ROOT] ihp-sg13g2 libs.tech klayout tech]
    say "klayout drc, maximal deck"
    set drcLog [file join $work drc.log]
    file delete -force $drcLog [file join $work drc]
    run $drcLog python3 [file join $tech drc run_drc.py] --path=$gds --topcell=$top \
        --run_dir=[file join $work drc] --no_density --mp=1 --density_thr=1
    lassign [drc_errors [slurp $drcLog "the DRC log"]] drcErrors drcRules

    # Compare the GDS with the flow's netlist by the kit's own LVS deck
    say "klayout lvs"
    set lvsLog [file join $work lvs.log]
    file delete -force $lvsLog [file join $work lvs]
    run $lvsLog python3 [file join $tech lvs run_lvs.py] --layout=$gds --netlist=$cdl \
        --topcell=$top --run_dir=[file join $work lvs] --run_mode=deep
    set lvsErrors [lvs_errors [slurp $lvsLog "the LVS log"]]

    # Time each corner in its own openroad session
    foreach corner $corners {
        say "timing at $corner"
        set ::env(FLOW_CORNER) $corner
        set ::env(FLOW_OUT) [file join $work timing_$corner.txt]
        set ::env(FLOW_LIBS) [dict get $settings [string toupper $corner]_LIB_FILES]
        set ::env(FLOW_ODB) [file join $results 6_final.odb]
        set ::env(FLOW_RULES) [dict get $settings RCX_RULES]
        set ::env(FLOW_RC_SCALE) [dict get $rcScale $corner]
        set ::env(FLOW_SDC) [file join $root flow select.sdc]
        set ::env(FLOW_DERATE) $derate
        file delete $::env(FLOW_OUT)
        run [file join $work timing_$corner.log] openroad -exit -no_init -threads 1 $script
        dict set timing $corner [read_figures [slurp $::env(FLOW_OUT) "the timing results"]]
    }

    # Report every corner, then the worst
    set first [dict get $timing [lindex $corners 0]]
    set antenna [figure $first antenna_nets "the timing"]
    set open [figure $first open_nets "the timing"]
    set violations [expr {int($routeErrors + $drcErrors + $lvsErrors + $antenna + $open)}]
    puts "route_drc_errors = $routeErrors"
    puts "klayout_drc_errors = $drcErrors"
    puts "klayout_drc_rules = $drcRules"
    puts "lvs_errors = $lvsErrors"
    puts "antenna_nets = [expr {int($antenna)}]"
    puts "open_nets = [expr {int($open)}]"
    puts "cells = [expr {int([figure $first cells "the timing"])}]"
    puts [format "cell_area_um2 = %.1f" [figure $first area_um2 "the timing"]]

    set setup {}
    set hold {}
    foreach corner $corners {
        set figures [dict get $timing $corner]
        foreach check {max_slew max_capacitance max_fanout} {
            set count [expr {int([figure $figures $check "the $corner timing"])}]
            puts "${check}_violations_$corner = $count"
            incr violations $count
        }
        set cornerSetup [figure $figures setup_slack_ns "the $corner timing"]
        set cornerHold [figure $figures hold_slack_ns "the $corner timing"]
        puts [format "setup_slack_%s_ns = %.3f" $corner $cornerSetup]
        puts [format "hold_slack_%s_ns = %.3f" $corner $cornerHold]
        lappend setup $cornerSetup
        lappend hold $cornerHold
    }

    puts "violations = $violations"
    puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
    puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
    say "checked in [expr {[clock seconds] - $started}] s"
}

# Inside openroad the script only times one corner
if {[info commands ord::get_db] ne ""} {
    if {[catch flow::time_corner message]} {
        puts $message
        exit 1
    }
    exit 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv command argument
    set status [catch {
        if {[llength $argv] > 2 || $command ni {harden check home}} {
            flow::fail "usage: tclsh scripts/flow.tcl harden|check \[4|8\] or home"
        }
        set count [flow::channels $argument]
        set built [flow::built $count]
        switch -- $command {
            harden {
                flow::harden $built $count
            }
            check {
                set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $built check]}]
                flow::check $built $work $count
            }
            home {
                puts [flow::home]
            }
        }
    } message]
    if {$status} {
        puts $message
        exit 1
    }
}
