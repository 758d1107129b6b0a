# Sagvane gain resistors

# Unit row, left to right
# The groups run C A D D B C and D B C C A D, then the same turned end for
# end with p and n exchanged (C rf p, A rin p, D rf n, B rin n). Every group
# has its centroid at the middle of the row, and each unit's partner of the
# other side sits at its image through that middle.
set row {
    RDI1 RDF1
    RFP8 RIP1 RFN2 RFN1 RIN4 RFP7
    RFN3 RIN3 RFP6 RFP5 RIP2 RFN4
    RFP4 RIN2 RFN5 RFN6 RIP3 RFP3
    RFN7 RIP4 RFP1 RFP2 RIN1 RFN8
    RDF2 RDI2
}

# Unit lengths by name prefix, as in the schematic
set lengths {RIP 75.63 RIN 75.63 RDI 75.63 RFP 76.88 RFN 76.88 RDF 76.88}
set width 2

# Straps, each joining the unit terminals of one net
# The n units are turned end for end, so each line holds a strap above the
# row and its image below it, at the same distance from the row. The ports
# come first, nearest the row, in the order outp vxp mxp above and outn vxn
# mxn below.
set straps {
    outp {RFP8 top}            outn {RFN8 bottom}
    vxp  {RIP4 top RFP1 top}   vxn  {RIN4 bottom RFN1 bottom}
    mxp  {RIP1 top}            mxn  {RIN1 bottom}
    ip2  {RIP2 top RIP3 top}   in2  {RIN2 bottom RIN3 bottom}
    in1  {RIN1 top RIN2 top}   ip1  {RIP1 bottom RIP2 bottom}
    fp2  {RFP2 top RFP3 top}   fn2  {RFN2 bottom RFN3 bottom}
    fn1  {RFN1 top RFN2 top}   fp1  {RFP1 bottom RFP2 bottom}
    fp4  {RFP4 top RFP5 top}   fn4  {RFN4 bottom RFN5 bottom}
    in3  {RIN3 top RIN4 top}   ip3  {RIP3 bottom RIP4 bottom}
    fp6  {RFP6 top RFP7 top}   fn6  {RFN6 bottom RFN7 bottom}
    fn3  {RFN3 top RFN4 top}   fp3  {RFP3 bottom RFP4 bottom}
    fn5  {RFN5 top RFN6 top}   fp5  {RFP5 bottom RFP6 bottom}
    fn7  {RFN7 top RFN8 top}   fp7  {RFP7 bottom RFP8 bottom}
}
set ports {mxp mxn vxp vxn outp outn avss}
set dummies {RDI1 RDF1 RDF2 RDI2}

# Strap geometry in um
# The unit pitch is the width of the generator's guard ring, so neighbouring
# rings share one bar and join into a single substrate tie.
set pitch 3.12
set track_width 0.5
set track_pitch 1.0
set stub_width 0.5
set channel_gap 0.5

# Paint one layer in a box given in um
proc paint_box {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place the units, centred on y = 0
load rnet
box 0 0 0 0
set column 0
foreach unit $row {
    set length [dict get $lengths [string range $unit 0 2]]
    set x [expr {$column * $pitch}]
    set y [expr {-($length / 2 + 0.99)}]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::rppd $unit w $width l $length bar 0
    dict set centre $unit [expr {$x + $pitch / 2}]
    dict set half $unit [expr {$length / 2}]
    incr column
}
set right [expr {$column * $pitch}]

# Add EXTBlock over each resistor body and its contacts
# Magic's GDS style writes no EXTBlock for rppd, so each device cell gets a
# mask hint where the kit's own PCell draws it, 0.2 um past the body's sides
# and 0.18 um past the poly ends.
foreach unit $row {
    set cell [instance list celldef $unit]
    if {[info exists hinted($cell)]} continue
    set x [expr {$width / 2 + 0.2}]
    set y [expr {[dict get $half $unit] + 0.43 + 0.18}]
    cellname property $cell MASKHINTS_EXTBLOCK "-$x -$y $x $y"
    set hinted($cell) 1
}

# Return the y of a terminal pad's inner edge, as the generator draws it
proc pad {unit side} {
    global half
    set y [expr {[dict get $half $unit] + 0.055}]
    expr {$side eq "top" ? $y : -$y}
}

# Tie the dummies' terminals to their guard rings
foreach unit $dummies {
    set x [dict get $centre $unit]
    set y1 [expr {[dict get $half $unit] + 0.1}]
    set y2 [expr {[dict get $half $unit] + 1.0}]
    paint_box m1 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    paint_box m1 [expr {$x - 0.3}] -$y2 [expr {$x + 0.3}] -$y1
}

# Paint each strap as a Metal1 track with a Metal2 stub to every terminal
# The tracks of a channel start clear of the taller units' guard ring.
set ring [expr {[tcl::mathfunc::max {*}[dict values $half]] + 1.07}]
set count(top) 0
set count(bottom) 0
foreach {net terminals} $straps {
    set side [lindex $terminals 1]
    set sign [expr {$side eq "top" ? 1 : -1}]
    set offset [expr {$ring + $channel_gap + $track_width / 2 + $count($side) * $track_pitch}]
    set y [expr {$sign * $offset}]
    set far [expr {$sign * ($offset + $track_width / 2)}]
    incr count($side)

    set xs {}
    foreach {unit terminal} $terminals {
        set x [dict get $centre $unit]
        lappend xs $x
        set near [pad $unit $terminal]
        paint_box m2 [expr {$x - $stub_width / 2}] [expr {min($near, $far)}] \
            [expr {$x + $stub_width / 2}] [expr {max($near, $far)}]
        paint_box via1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }

    # Run each port's track to the nearer edge of the block
    set left [expr {[tcl::mathfunc::min {*}$xs] - $stub_width / 2}]
    set right_end [expr {[tcl::mathfunc::max {*}$xs] + $stub_width / 2}]
    set edge ""
    if {$net in $ports} {
        if {$left < $right - $right_end} {
            set left 0
            set edge $left
        } else {
            set right_end $right
            set edge [expr {$right - 0.5}]
        }
    }
    paint_box m1 $left [expr {$y - $track_width / 2}] $right_end [expr {$y + $track_width / 2}]
    set track($net) [list [expr {$edge eq "" ? ($left + $right_end) / 2 : $edge + 0.25}] $y]
}

# Label the ports and the inner nets on their metal
set number 0
foreach net $ports {
    incr number
    if {$net eq "avss"} {
        set x [dict get $centre RDI1]
        set y [expr {[dict get $half RDI1] + 0.5}]
    } else {
        lassign $track($net) x y
    }
    box ${x}um ${y}um ${x}um ${y}um
    label $net c m1
    port make $number
}
foreach {net terminals} $straps {
    if {$net ni $ports} {
        lassign $track($net) x y
        box ${x}um ${y}um ${x}um ${y}um
        label $net c m1
    }
}

gds write rnet
quit -noprompt
