# OTA layout

units microns
load ota

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Paint a square via centred on a point
proc via {layer x y {size 0.4}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias from one metal up to another
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 5} {
            via via5 $x $y 0.9
            via metal6 $x $y 1.8
        } else {
            via via$level $x $y [expr {$level == 1 ? 0.32 : 0.4}]
        }
    }
}

# Place a kit device with its origin at x y
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x1 + $x - ($x1 + $x2) / 2.0}]um [expr {$y1 + $y - ($y1 + $y2) / 2.0}]um
    select clear
}

# Draw one matched row
# Each token of the pattern is a dummy finger (D) or a unit of two fingers
# that share the drain. Straps run on metal3, sources and drains below the
# row and gates above it, each at the level given for its net, and reach
# their terminals through metal2 risers. The generator's gate vias are left
# out, so that the risers below the row can cross the lower gate contacts.
# The offsets follow the generator's geometry of hv devices.
proc row {name device w l y source pattern drains gates below above extra} {
    global rows
    set pitch [expr {$l + 0.38}]
    set diffs [list $source]
    set fingers {}
    foreach token $pattern {
        if {$token eq "D"} {
            lappend fingers [expr {[dict exists $gates D] ? [dict get $gates D] : "dummy"}]
            lappend diffs $source
        } else {
            lappend fingers [dict get $gates $token] [dict get $gates $token]
            lappend diffs [dict get $drains $token] $source
        }
    }
    set nf [llength $fingers]
    puts "drawing row $name: $pattern"
    place $name $device 0 $y w $w l $l nf $nf guard 1 viagate 0
    set tie [expr {$nf * $pitch / 2.0 + 0.51}]
    set top [expr {$y + $w / 2.0}]
    set bottom [expr {$y - $w / 2.0}]
    set spans [dict create]

    # Tie the guard ring at both top corners
    foreach x [list [expr {-$tie}] $tie] {
        stack $x [expr {$top + 0.59}] 1 3
    }

    # Raise sources and drains to their straps
    set k 0
    foreach net $diffs {
        set x [expr {($k - $nf / 2.0) * $pitch}]
        set level [expr {$bottom - 1.8 - 0.8 * [dict get $below $net]}]
        rect metal2 [expr {$x - 0.15}] [expr {$level - 0.2}] [expr {$x + 0.15}] [expr {$bottom + 0.2}]
        via via2 $x $level
        dict lappend spans below:$net:$level $x
        incr k
    }

    # Raise gates to their straps
    set j 0
    foreach net $fingers {
        set x [expr {($j + 0.5 - $nf / 2.0) * $pitch}]
        set level [expr {$top + 0.9 + 0.8 * [dict get $above $net]}]
        set half [expr {($l - 0.22) / 2.0}]
        rect metal1 [expr {$x - $half - 0.05}] [expr {$top + 0.115}] [expr {$x + $half + 0.05}] [expr {$top + 0.325}]
        rect via1 [expr {$x - $half}] [expr {$top + 0.12}] [expr {$x + $half}] [expr {$top + 0.32}]
        rect metal2 [expr {$x - 0.15}] [expr {$top + 0.12}] [expr {$x + 0.15}] [expr {$level + 0.2}]
        via via2 $x $level
        if {$net eq "dummy"} {
            dict lappend spans above:dummy$j:$level $x [expr {$x < 0 ? -$tie : $tie}]
        } else {
            dict lappend spans above:$net:$level $x
        }
        incr j
    }

    # Run each strap over its terminals and the spines it meets
    dict for {key xs} $spans {
        lassign [split $key :] side net level
        if {[dict exists $extra $side.$net]} {
            foreach x [dict get $extra $side.$net] {
                lappend xs [string map [list tie $tie] $x]
            }
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        rect metal3 $x1 [expr {$level - 0.2}] $x2 [expr {$level + 0.2}]
        dict set rows $name $side.$net $level
    }
    dict set rows $name tie $tie
    dict set rows $name ring [expr {$top + 0.59}]
    dict set rows $name bottom $bottom
}

# Give the height of a row's strap
proc level {name strap} {
    global rows
    return [dict get $rows $name $strap]
}

# Draw a vertical metal4 spine with a via3 at each strap it meets
proc spine {x y1 y2 taps} {
    rect metal4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    foreach y $taps {
        via via3 $x $y
    }
}

# Row positions
set yMirror -3.0
set yInput 13.55
set yLoad 26.54
set ySecond 39.16

# Spines and passives, mirrored about the centre line
set xOutput 21.0
set xFirst 11.0
set xResistor 15.0
set xCapacitor 42.0
set yCapacitor 20.0
set yPlate 30.0
set resistorLength 15.21

# Second stage M6, M7, each on its own side of the centre line
row second sg13_hv_pmos 10 1 $ySecond avdd {D 6 6 6 6 6 6 7 7 7 7 7 7 D} \
    {6 outn 7 outp} {6 g2n 7 g2p} \
    {avdd 0 outn 1 outp 1} {g2n 0 g2p 0 dummy 0} \
    [dict create below.avdd {-tie tie} below.outn -$xOutput below.outp $xOutput]
set tieSecond [dict get $rows second tie]

# PMOS loads M4, M5, common centroid
row load sg13_hv_pmos 2.5 1 $yLoad avdd {D 4 5 5 4 D} \
    {4 g2n 5 g2p} {4 cmc 5 cmc} \
    {avdd 0 g2n 1 g2p 2} {cmc 0 dummy 0} \
    [dict create below.avdd [list -$tieSecond $tieSecond] \
        below.g2n -$xFirst below.g2p $xFirst]

# Input pair M1, M2, common centroid, dummy gates on the tail
row input sg13_hv_nmos 3 1 $yInput tail {D 1 2 2 1 D} \
    {1 g2n 2 g2p} {1 vxp 2 vxn D tail} \
    {tail 0 g2n 1 g2p 2} {vxn 0 vxp 1 tail 2} \
    [dict create below.g2n -$xFirst below.g2p $xFirst below.tail 0 above.tail 0]

# Tail M3 and sinks M8, M9, common centroid
row mirror sg13_hv_nmos 10 4 $yMirror avss {D 8 9 8 9 8 9 3 3 9 8 9 8 9 8 D} \
    {8 outn 9 outp 3 tail} {8 nb 9 nb 3 nb} \
    {avss 0 outn 1 outp 2 tail 3} {nb 0 dummy 0} \
    [dict create below.avss {-tie tie} below.outn -$xOutput below.outp $xOutput below.tail 0]

# Join the input pair's ring to the mirror row's
set link [expr {[dict get $rows input bottom] - 1.8 - 0.8 * 3}]
set tieInput [dict get $rows input tie]
set tieMirror [dict get $rows mirror tie]
rect metal3 [expr {-$tieMirror - 0.2}] [expr {$link - 0.2}] [expr {$tieMirror + 0.2}] [expr {$link + 0.2}]

# Run the supply spines from each ring tie
foreach side {-1 1} {
    spine [expr {$side * $tieSecond}] [level load below.avdd] [dict get $rows second ring] \
        [list [dict get $rows second ring] [level second below.avdd] [level load below.avdd]]
    spine [expr {$side * [dict get $rows load tie]}] [level load below.avdd] [dict get $rows load ring] \
        [list [dict get $rows load ring] [level load below.avdd]]
    spine [expr {$side * $tieInput}] $link [dict get $rows input ring] \
        [list [dict get $rows input ring] $link]
    spine [expr {$side * $tieMirror}] [level mirror below.avss] $link \
        [list [dict get $rows mirror ring] [level mirror below.avss] $link]
}

# Run the signal spines
spine 0 [level mirror below.tail] [level input above.tail] \
    [list [level mirror below.tail] [level input below.tail] [level input above.tail]]
foreach side {-1 1} net {g2n g2p} {
    spine [expr {$side * $xFirst}] [level input below.$net] [level second above.$net] \
        [list [level input below.$net] [level load below.$net] [level second above.$net]]
}
foreach side {-1 1} net {outn outp} {
    spine [expr {$side * $xOutput}] [level mirror below.$net] [level second below.$net] \
        [list [level mirror below.$net] [level second below.$net]]
}

# Place the nulling resistors and Miller capacitors
puts "placing R1, R2, C1 and C2"
# Both resistors reach their first-stage output spines at one height.
set hints {}
foreach side {-1 1} index {1 2} {
    set x [expr {$side * $xResistor}]
    set end [expr {$resistorLength / 2 + 0.24}]
    set upper [level load below.g2n]
    set yResistor [expr {$upper - $end}]
    set lower [expr {$yResistor - $end}]
    place R$index rppd $x $yResistor w 1 l $resistorLength bar 0
    via via2 $x $upper
    rect metal3 [expr {$x + $side * 0.2}] [expr {$upper - 0.2}] [expr {$side * ($xFirst + 0.2)}] [expr {$upper + 0.2}]
    via via3 [expr {$side * $xFirst}] $upper
    stack $x $lower 2 6
    rect metal6 $x [expr {$lower - 0.9}] [expr {$side * $xCapacitor}] [expr {$lower + 0.9}]
    set poly [expr {$resistorLength / 2 + 0.43 + 0.18}]
    foreach value [list [expr {$x - 0.68}] [expr {$yResistor - $poly}] [expr {$x + 0.68}] [expr {$yResistor + $poly}]] {
        lappend hints [format %.3fum $value]
    }

    place C$index cap_cmim [expr {$side * $xCapacitor}] $yCapacitor w 28.87 l 28.87
    via via4 [expr {$side * $xOutput}] $yPlate
    rect metal5 [expr {$side * ($xOutput - 0.5)}] [expr {$yPlate - 0.5}] [expr {$side * ($xCapacitor - 12.0)}] [expr {$yPlate + 0.5}]
}

# Mark the resistors with EXTBlock
# Magic writes rppd without its EXTBlock (111/0), so the kit's shape, the
# poly grown by 0.18 um as for pSD, is added as a mask hint.
property MASKHINTS_EXTBLOCK $hints

# Label the ports on metal
proc pin {name layer x y} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make
}
pin vxp metal3 0 [level input above.vxp]
pin vxn metal3 0 [level input above.vxn]
pin cmc metal3 0 [level load above.cmc]
pin nb metal3 0 [level mirror above.nb]
pin avdd metal3 0 [level second below.avdd]
pin avss metal3 0 [level mirror below.avss]
pin outn metal4 -$xOutput 0
pin outp metal4 $xOutput 0

puts "writing ota.gds"
gds write ota
