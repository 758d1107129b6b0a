# Layout rule script tests

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root scripts layout_rules.py]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] layout-rules-test-[pid]]
file mkdir $scratch
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# Write a GDS from a case's boxes
# Layer numbers come from the kit's layer properties, not from the script
# under test, so a wrong number in the script shows up here.
set writer {
import os, re, sys
import klayout.db as db
properties = open(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                               "klayout", "tech", "sg13g2.lyp")).read()
layers = {name: (int(layer), int(datatype)) for name, layer, datatype in re.findall(
    r"<name>(\w+)\.drawing</name>\s*<source>(\d+)/(\d+)</source>", properties)}
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("case")
for line in open(sys.argv[1]):
    words = line.split("#")[0].split()
    if not words:
        continue
    name, *corners = words
    if name not in layers or len(corners) != 4:
        sys.exit(f"bad line: {line.strip()}")
    index = layout.layer(*layers[name])
    top.shapes(index).insert(db.DBox(*map(float, corners)))
layout.write(sys.argv[2])
}

proc layout {name} {
    global python writer cases scratch
    set path [file join $scratch $name.gds]
    exec $python -c $writer [file join $cases $name.txt] $path
    return $path
}

# Run the script on some files, giving its exit status and output
proc rules {args} {
    global python script
    set status [catch {exec $python $script {*}$args 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "layout_rules.py did not run: $output"
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list [lindex $code 2] $output]
}

# Pick figures out of the output
proc violations {output rule} {
    if {![regexp -line "^  [string map {. \\.} $rule] .* (\\d+) violations\$" $output -> count]} {
        error "no count for $rule in:\n$output"
    }
    return $count
}

proc worst {output} {
    if {![regexp -line {^  LU\.b +worst distance ([0-9.]+) um} $output -> distance]} {
        error "no LU.b distance in:\n$output"
    }
    return $distance
}

proc counts {output} {
    lmap rule {LU.b M1.e Mn.e M1.f Mn.f TM2.bR} {violations $output $rule}
}

# Known answers
test layout_rules-1.1 {legal layout with near misses passes with a worst LU.b distance of 15 um} -body {
    lassign [rules [layout layout_pass]] status output
    list $status [worst $output] [counts $output] [regexp {passes$} $output]
} -result {0 15.00 {0 0 0 0 0 0} 1}

test layout_rules-1.2 {the same distances mirrored, far area listed first} -body {
    lassign [rules [layout layout_pass_mirrored]] status output
    list $status [worst $output] [violations $output LU.b]
} -result {0 15.00 0}

# Rule breaks
test layout_rules-2.1 {N+ 22 um from the only tie fails LU.b, a p+ in an n-well does not count} -body {
    lassign [rules [layout layout_lub_far]] status output
    list $status [worst $output] [counts $output] [regexp {FAILED, 1 violations$} $output]
} -result {1 22.00 {1 0 0 0 0 0} 1}

test layout_rules-2.2 {N+ with no substrate tie at all fails LU.b for each area} -body {
    lassign [rules [layout layout_no_tie]] status output
    list $status [regexp -line {^  LU\.b +no substrate tie} $output] [counts $output]
} -result {1 1 {2 0 0 0 0 0}}

test layout_rules-2.3 {Metal1 at 0.2 um beside a 0.32 um line and between two wide lines fails M1.e twice} -body {
    lassign [rules [layout layout_metal1_space]] status output
    list $status [counts $output]
} -result {1 {0 2 0 0 0 0}}

test layout_rules-2.4 {Metal3 at 0.23 um beside a 0.5 um line fails Mn.e} -body {
    lassign [rules [layout layout_metal3_space]] status output
    list $status [counts $output]
} -result {1 {0 0 1 0 0 0}}

test layout_rules-2.5 {Metal2 at 0.5 um beside a 12 um block fails the 10 um rule} -body {
    lassign [rules [layout layout_metal2_block_space]] status output
    list $status [counts $output]
} -result {1 {0 0 0 0 1 0}}

test layout_rules-2.6 {TopMetal2 at 4 um between 6 um lines over 60 um fails TM2.bR} -body {
    lassign [rules [layout layout_topmetal2_space]] status output
    list $status [counts $output]
} -result {1 {0 0 0 0 0 1}}

# Inputs that cannot be checked
test layout_rules-3.1 {a missing file fails} -body {
    lassign [rules [file join $scratch missing.gds]] status output
    list [expr {$status != 0}] [regexp {pass} $output]
} -result {1 0}

test layout_rules-3.2 {a text file in place of a GDS fails} -body {
    set path [file join $scratch text.gds]
    file copy -force [file join $cases layout_pass.txt] $path
    lassign [rules $path] status output
    list [expr {$status != 0}] [regexp {pass} $output]
} -result {1 0}

test layout_rules-3.3 {a GDS cut short fails} -body {
    set whole [layout layout_pass]
    set path [file join $scratch short.gds]
    set input [open $whole rb]
    set data [read $input]
    close $input
    set output [open $path wb]
    puts -nonewline $output [string range $data 0 [expr {[string length $data] / 2}]]
    close $output
    lassign [rules $path] status output
    list [expr {$status != 0}] [regexp {pass} $output]
} -result {1 0}

test layout_rules-3.4 {a GDS with none of the checked layers fails} -body {
    lassign [rules [layout layout_poly_only]] status output
    list [expr {$status != 0}] [regexp {pass} $output]
} -result {1 0}

test layout_rules-3.5 {a missing file after a good one fails the run, and only the good one passes} -body {
    lassign [rules [layout layout_pass] [file join $scratch missing.gds]] status output
    list [expr {$status != 0}] [regexp -all {passes} $output] [regexp {missing.gds FAILED} $output]
} -result {1 1 1}

file delete -force $scratch
cleanupTests
