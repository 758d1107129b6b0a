# Flat extraction of a drawn block

namespace eval extract {}

# Stop with a reason
proc extract::fail {text} {
    puts "extract: FAILED, $text"
    exit 1
}

# Extract one block flat into FOLDER/BLOCK.ext and FOLDER/BLOCK.spice
# The .ext file holds every device at its drawn position with its terminals
# on the top cell's nets, and the netlist every coupling capacitance.
proc extract::run {block gds folder} {
    if {![file exists $gds]} {
        fail "no layout $gds"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    file mkdir $folder
    set flat ${block}_flat
    foreach suffix {ext spice} {
        file delete -force [file join $folder $block.$suffix] [file join $folder $flat.$suffix]
    }

    # Flatten first, so that every device and net lies in one cell
    # Leaf cells are flattened as the GDS is read. An EXTBlock hint in the
    # top cell, as the OTA draws it over its nulling resistors, otherwise
    # never meets the poly in the device cell, and the resistor is lost.
    set script [file join $folder extract_$block.tcl]
    set channel [open $script w]
    puts $channel "gds flatten 100000000"
    puts $channel "gds read [file normalize $gds]"
    puts $channel "load $block"
    puts $channel "flatten $flat"
    puts $channel "load $flat"
    puts $channel "extract do local"
    puts $channel "extract no resistance"
    puts $channel "extract all"
    puts $channel "ext2spice cthresh 0"
    puts $channel "ext2spice -o $flat.spice"
    puts $channel "quit -noprompt"
    close $channel

    puts "extract: $block from $gds"
    flush stdout
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile [file tail $script] < /dev/null > extract_$block.log 2>@1}]
    cd $here

    # Magic can exit 0 after a failed script, so judge it by its files
    foreach suffix {ext spice} {
        set made [file join $folder $flat.$suffix]
        if {![file exists $made] || [file size $made] == 0} {
            fail "Magic wrote no $flat.$suffix (status $status), see [file join $folder extract_$block.log]"
        }
        file rename -force $made [file join $folder $block.$suffix]
    }
    puts "extract: wrote [file join $folder $block.ext] and $block.spice"
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 3} {
        puts "usage: tclsh scripts/extract.tcl BLOCK GDS FOLDER"
        exit 2
    }
    extract::run {*}$argv
}
