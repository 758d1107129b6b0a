# Four rppd units for the centroid tests

# The caller sets order, the group of each unit from left to right, for
# example {p n n p}. Each group is a chain of two units from its a port down
# to an unlabelled strap and back up to its b port.
set pitch 3.12
set length 10
set half [expr {$length / 2.0}]

# Paint one layer in a box given in um
proc paint_box {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place the units, centred on y = 0
load quad
set column 0
foreach group $order {
    set unit U$column
    set x [expr {$column * $pitch}]
    set y [expr {-($half + 0.99)}]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::rppd $unit w 2 l $length bar 0
    dict lappend members $group [expr {$x + $pitch / 2}]
    incr column
}

# Mark the resistor bodies with EXTBlock, which Magic does not write
for {set column 0} {$column < [llength $order]} {incr column} {
    cellname property [instance list celldef U$column] MASKHINTS_EXTBLOCK \
        "-1.2 -[expr {$half + 0.61}] 1.2 [expr {$half + 0.61}]"
}

# Label each top terminal and strap each group's bottom terminals
set ring [expr {$half + 1.07}]
set track 0
dict for {group xs} $members {
    foreach x $xs port [list ${group}a ${group}b] {
        paint_box m2 [expr {$x - 0.25}] [expr {$half + 0.055}] [expr {$x + 0.25}] [expr {$ring + 1.0}]
        box ${x}um [expr {$ring + 0.8}]um ${x}um [expr {$ring + 0.8}]um
        label $port c m2
    }
    set y [expr {-($ring + 0.75 + $track)}]
    foreach x $xs {
        paint_box m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {-($half + 0.055)}]
        paint_box via1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    paint_box m1 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.25}]
    incr track
}

gds write quad
quit -noprompt
