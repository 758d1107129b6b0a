# Sagvane gain resistors

# Unit row, left to right
# The four groups alternate as C A D D B C then C B D D A C (C rf p, A rin p,
# D rf n, B rin n), so every group has its centroid at the middle of the row.
set row {
    RDI1 RDF1
    RFP1 RIP1 RFN1 RFN2 RIN1 RFP2
    RFP3 RIN2 RFN3 RFN4 RIP2 RFP4
    RFP5 RIP3 RFN5 RFN6 RIN3 RFP6
    RFP7 RIN4 RFN7 RFN8 RIP4 RFP8
    RDF2 RDI2
}

# Unit lengths by name prefix, as in the schematic
set lengths {RIP 75.63 RIN 75.63 RDI 75.63 RFP 76.88 RFN 76.88 RDF 76.88}
set width 2

# Straps, each joining the unit terminals of one net
# Ports come first, so their tracks lie nearest the block edge.
set straps {
    mxp  {RIP1 top}
    mxn  {RIN1 top}
    vxp  {RIP4 top RFP1 top}
    vxn  {RIN4 top RFN1 top}
    outp {RFP8 top}
    outn {RFN8 top}
    ip1  {RIP1 bottom RIP2 bottom}
    ip2  {RIP2 top RIP3 top}
    ip3  {RIP3 bottom RIP4 bottom}
    in1  {RIN1 bottom RIN2 bottom}
    in2  {RIN2 top RIN3 top}
    in3  {RIN3 bottom RIN4 bottom}
    fp1  {RFP1 bottom RFP2 bottom}
    fp2  {RFP2 top RFP3 top}
    fp3  {RFP3 bottom RFP4 bottom}
    fp4  {RFP4 top RFP5 top}
    fp5  {RFP5 bottom RFP6 bottom}
    fp6  {RFP6 top RFP7 top}
    fp7  {RFP7 bottom RFP8 bottom}
    fn1  {RFN1 bottom RFN2 bottom}
    fn2  {RFN2 top RFN3 top}
    fn3  {RFN3 bottom RFN4 bottom}
    fn4  {RFN4 top RFN5 top}
    fn5  {RFN5 bottom RFN6 bottom}
    fn6  {RFN6 top RFN7 top}
    fn7  {RFN7 bottom RFN8 bottom}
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

    # Run port tracks to the left edge of the block
    set left [expr {[tcl::mathfunc::min {*}$xs] - $stub_width / 2}]
    if {$net in $ports} {
        set left 0
    }
    set right [expr {[tcl::mathfunc::max {*}$xs] + $stub_width / 2}]
    paint_box m1 $left [expr {$y - $track_width / 2}] $right [expr {$y + $track_width / 2}]
    set track($net) [list $left $y]
}

# Label the ports on their metal
set number 0
foreach net $ports {
    incr number
    if {$net eq "avss"} {
        set x [dict get $centre RDI1]
        set y [expr {[dict get $half RDI1] + 0.5}]
    } else {
        lassign $track($net) x y
        set x [expr {$x + 0.25}]
    }
    box ${x}um ${y}um ${x}um ${y}um
    label $net c m1
    port make $number
}

gds write rnet
quit -noprompt
