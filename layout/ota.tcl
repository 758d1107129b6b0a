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

# Place a kit device centred on x y
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x1 + $x - ($x1 + $x2) / 2.0}]um [expr {$y1 + $y - ($y1 + $y2) / 2.0}]um
    select clear
}

# Spell out a row of two-finger units around their drains
# D is a dummy finger. The units' sources and the dummies lie on the rail.
proc fingers {rail pattern drains gates} {
    set strips [list $rail]
    set fingers {}
    foreach token $pattern {
        if {$token eq "D"} {
            lappend fingers $rail
            lappend strips $rail
        } else {
            lappend fingers [dict get $gates $token] [dict get $gates $token]
            lappend strips [dict get $drains $token] $rail
        }
    }
    return [list $strips $fingers]
}

# Draw one row of fingers in one kit device, centred on x = 0
# Strips and gates name the net of each diffusion strip and each finger, left
# to right. Straps run on Metal3, sources and drains below the row and gates
# above it, at the level given for each net, and reach their terminals
# through Metal2 risers. A finger whose gate is the rail is a dummy: its gate
# and its outer strip are joined to the guard ring in Metal1. The generator's
# gate vias are left out, so that the risers below the row can cross the
# lower gate contacts. The offsets follow the generator's hv geometry.
proc row {name device w l y layout below above {extra {}}} {
    global rows
    lassign $layout strips gates
    set rail [expr {[string match *pmos $device] ? "avdd" : "avss"}]
    set pitch [expr {$l + 0.38}]
    set nf [llength $gates]
    puts "drawing row $name: $gates"
    place $name $device 0 $y w $w l $l nf $nf guard 1 viagate 0
    set ring [expr {$nf * $pitch / 2.0 + 0.51}]
    set top [expr {$y + $w / 2.0}]
    set bottom [expr {$y - $w / 2.0}]
    set spans [dict create]

    # Raise sources and drains to their straps
    set k 0
    foreach net $strips {
        set x [expr {($k - $nf / 2.0) * $pitch}]
        if {$net eq $rail && ($k == 0 || $k == $nf)} {
            rect metal1 $x [expr {$bottom + 0.3}] [expr {$x < 0 ? -$ring : $ring}] [expr {$top - 0.3}]
        } else {
            set level [expr {$bottom - 1.8 - 0.8 * [dict get $below $net]}]
            rect metal2 [expr {$x - 0.15}] [expr {$level - 0.2}] [expr {$x + 0.15}] [expr {$bottom + 0.2}]
            via via2 $x $level
            dict lappend spans below:$net:$level $x
        }
        incr k
    }

    # Raise gates to their straps
    set j 0
    set half [expr {($l - 0.22) / 2.0}]
    foreach net $gates {
        set x [expr {($j + 0.5 - $nf / 2.0) * $pitch}]
        if {$net eq $rail} {
            rect metal1 [expr {$x - $half - 0.05}] [expr {$top + 0.115}] [expr {$x + $half + 0.05}] [expr {$top + 0.55}]
        } else {
            set level [expr {$top + 0.9 + 0.8 * [dict get $above $net]}]
            rect metal1 [expr {$x - $half - 0.05}] [expr {$top + 0.115}] [expr {$x + $half + 0.05}] [expr {$top + 0.325}]
            rect via1 [expr {$x - $half}] [expr {$top + 0.12}] [expr {$x + $half}] [expr {$top + 0.32}]
            rect metal2 [expr {$x - 0.15}] [expr {$top + 0.12}] [expr {$x + 0.15}] [expr {$level + 0.2}]
            via via2 $x $level
            dict lappend spans above:$net:$level $x
        }
        incr j
    }

    # Run each strap over its terminals and the spines it meets
    dict for {key xs} $spans {
        lassign [split $key :] side net level
        if {[dict exists $extra $side.$net]} {
            lappend xs {*}[dict get $extra $side.$net]
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        rect metal3 $x1 [expr {$level - 0.2}] $x2 [expr {$level + 0.2}]
        dict set rows $name $side.$net $level
    }
    dict set rows $name ring $ring
    dict set rows $name top [expr {$top + 0.59}]
}

# Give the height of a row's strap
proc level {name strap} {
    global rows
    return [dict get $rows $name $strap]
}

# Tie a guard ring to Metal3 at both top corners
proc ties {name {ring {}}} {
    if {$ring eq ""} {
        set ring [level $name ring]
    }
    foreach x [list [expr {-$ring}] $ring] {
        stack $x [level $name top] 1 3
    }
}

# Place a dummy device with every terminal on its guard ring
# The Metal1 plate covers the strips, the gate contacts and the ring.
proc dummy {name device w l nf x y} {
    place $name $device $x $y w $w l $l nf $nf guard 1
    set half [expr {$nf * ($l + 0.38) / 2.0 + 0.51}]
    rect metal1 [expr {$x - $half}] [expr {$y - $w / 2.0 - 0.59}] [expr {$x + $half}] [expr {$y + $w / 2.0 + 0.59}]
}

# Draw a vertical Metal4 spine with a via3 at each strap it meets
proc spine {x y1 y2 taps} {
    rect metal4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    foreach y $taps {
        via via3 $x $y
    }
}

# Join the two halves of a differential pair across the centre line
# The p net's halves lie on spines at -inner and +outer, the n net's on the
# mirror images. Each pair of spines meets on a Metal5 jog, the p jog above
# the channel's centre line and the n jog as far below it, so that every
# spine it crosses sees both jogs alike. Metal5 shields on the avss spines
# at +-reach close the channel above and below.
proc crossing {centre inner outer reach} {
    foreach sign {1 -1} {
        set y [expr {$centre + 0.4 * $sign}]
        set x1 [expr {-$sign * $inner}]
        set x2 [expr {$sign * $outer}]
        rect metal5 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        via via4 $x1 $y
        via via4 $x2 $y

        set y [expr {$centre + 1.2 * $sign}]
        set half [expr {max($inner, $outer, $reach) + 0.2}]
        rect metal5 -$half [expr {$y - 0.2}] $half [expr {$y + 0.2}]
        via via4 -$reach $y
        via via4 $reach $y
    }
}

# Label a net on drawn metal, as a port where it has a number
proc pin {name layer x y {port 0}} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    if {$port} {
        port make $port
    }
}

# Spines, mirrored about the centre line
# Each pair gives the left and right spine of the nets on the left side
# (vxp, g2n, outn), whose partners run on the mirror images.
set xTail 0.0
set xCmc 0.0
set xInputSpines {4.0 5.0}
set xGateSpines {12.0 10.0}
set xOutputSpines {22.0 26.0}
set xBias 40.0
set xResistor 16.0
set xCapacitor 42.0

# Row heights, bottom to top, with a clear channel for each join
set yMirror {0.0 9.5 19.0 28.5}
set yOutputJoin 34.3
set yInput {40.8 50.9}
set yInputJoin 45.0
set yLoad {59.4 68.9}
set yGateJoin 74.7
set ySecond {82.2 91.7}
set yCapacitor 53.0
lassign $xInputSpines inputLeft inputRight
lassign $xGateSpines gateLeft gateRight
lassign $xOutputSpines outputLeft outputRight

# Tail M3 and sinks M8, M9, common centroid over four rows
# M3 holds the middle unit of every row. M8 takes the left half in the outer
# rows and the right half in the inner ones, M9 the other halves.
set mirrorRows {
    {D 8 8 8 8 3 9 9 9 9 D}
    {D 9 9 9 9 3 8 8 8 8 D}
    {D 9 9 9 9 3 8 8 8 8 D}
    {D 8 8 8 8 3 9 9 9 9 D}
}
foreach pattern $mirrorRows y $yMirror index {1 2 3 4} {
    row mirror$index sg13_hv_nmos 5 4 $y [fingers avss $pattern {8 outn 9 outp 3 tail} {8 nb 9 nb 3 nb}] \
        {outn 0 outp 0 tail 0 avss 1} {nb 0} \
        [dict create below.avss {-44.31 44.31} above.nb [list -$xBias $xBias]]
    ties mirror$index
}
set tieMirror [level mirror1 ring]

# Input pair M1, M2, common centroid over two rows, dummies apart on avss
# Each row holds one unit of each device, M1 on the left in the upper row
# and on the right in the lower one.
set inputRows {
    {{tail g2p tail g2n tail} {vxn vxn vxp vxp}}
    {{tail g2n tail g2p tail} {vxp vxp vxn vxn}}
}
set tieInput [expr {2 * 1.38 + 0.51 + 3.78}]
foreach layout $inputRows y $yInput index {1 2} {
    if {$index == 1} {
        set reach [dict create below.g2n $gateRight below.g2p -$gateRight \
            above.vxp $inputRight above.vxn -$inputRight]
    } else {
        set reach [dict create below.g2n -$gateLeft below.g2p $gateLeft \
            above.vxp -$inputLeft above.vxn $inputLeft]
    }
    row input$index sg13_hv_nmos 3 1 $y $layout {g2n 0 g2p 0 tail 1} {vxp 0 vxn 0} $reach
    foreach side {-1 1} name {left right} {
        dummy dummy$index$name sg13_hv_nmos 3 1 2 [expr {$side * ($tieInput - 1.89)}] $y
    }
    ties input$index $tieInput
}

# PMOS loads M4, M5, one finger of each in two rows, common centroid
# The upper row's straps also reach the nulling resistors.
set loadRows {
    {{g2p avdd g2n} {cmc cmc}}
    {{g2n avdd g2p} {cmc cmc}}
}
foreach layout $loadRows y $yLoad index {1 2} {
    if {$index == 1} {
        set reach [dict create below.g2n $gateRight below.g2p -$gateRight]
    } else {
        set reach [dict create below.g2n [list -$gateLeft -$xResistor] below.g2p [list $gateLeft $xResistor]]
    }
    dict set reach below.avdd {-1.89 1.89}
    row load$index sg13_hv_pmos 5 1 $y $layout {g2n 0 g2p 0 avdd 1} {cmc 0} $reach
    ties load$index
}

# Second stage M6, M7, common centroid over two rows with dummies
# M6 takes the right half of the lower row and the left half of the upper one.
set secondRows {
    {D 7 7 7 7 7 7 6 6 6 6 6 6 D}
    {D 6 6 6 6 6 6 7 7 7 7 7 7 D}
}
foreach pattern $secondRows y $ySecond index {1 2} {
    if {$index == 1} {
        set reach [dict create below.outn $outputRight below.outp -$outputRight]
    } else {
        set reach [dict create below.outn -$outputLeft below.outp $outputLeft]
    }
    dict set reach below.avdd {-18.45 18.45}
    row second$index sg13_hv_pmos 5 1 $y [fingers avdd $pattern {6 outn 7 outp} {6 g2n 7 g2p}] \
        {outn 0 outp 0 avdd 1} {g2n 0 g2p 0} $reach
    ties second$index
}
set tieSecond [level second1 ring]
set tieLoad [level load1 ring]

# Run the supply spines from each ring tie
foreach side {-1 1} {
    set x [expr {$side * $tieMirror}]
    set taps {}
    foreach index {1 2 3 4} {
        lappend taps [level mirror$index top] [level mirror$index below.avss]
    }
    spine $x [level mirror1 below.avss] [level mirror4 top] $taps

    set x [expr {$side * $tieInput}]
    spine $x [level mirror4 below.avss] [expr {$yGateJoin + 1.4}] \
        [list [level mirror4 below.avss] [level input1 top] [level input2 top]]

    set x [expr {$side * $tieLoad}]
    spine $x [level load1 below.avdd] [level second1 below.avdd] \
        [list [level load1 below.avdd] [level load1 top] [level load2 below.avdd] [level load2 top] \
            [level second1 below.avdd]]

    set x [expr {$side * $tieSecond}]
    spine $x [level second1 below.avdd] [level second2 top] \
        [list [level second1 below.avdd] [level second1 top] [level second2 below.avdd] [level second2 top]]

    set x [expr {$side * $xBias}]
    spine $x [level mirror1 above.nb] [level mirror4 above.nb] \
        [lmap index {1 2 3 4} {level mirror$index above.nb}]
}

# Run the tail and cmc spines on the centre line
spine $xTail [level mirror1 below.tail] [level input2 below.tail] \
    [concat [lmap index {1 2 3 4} {level mirror$index below.tail}] \
        [level input1 below.tail] [level input2 below.tail]]
spine $xCmc [level load1 above.cmc] [level load2 above.cmc] \
    [list [level load1 above.cmc] [level load2 above.cmc]]

# Run the output spines and join their halves above the mirror rows
foreach sign {-1 1} net {outn outp} {
    spine [expr {$sign * $outputLeft}] [level mirror1 below.$net] [level second2 below.$net] \
        [list [level mirror1 below.$net] [level mirror4 below.$net] [level second2 below.$net]]
    spine [expr {-$sign * $outputRight}] [level mirror2 below.$net] [level second1 below.$net] \
        [list [level mirror2 below.$net] [level mirror3 below.$net] [level second1 below.$net]]
}
crossing $yOutputJoin $outputLeft $outputRight $tieInput

# Run the first-stage output spines and join their halves below the second stage
foreach sign {-1 1} net {g2n g2p} {
    spine [expr {$sign * $gateLeft}] [level input2 below.$net] [level second2 above.$net] \
        [list [level input2 below.$net] [level load2 below.$net] [level second2 above.$net]]
    spine [expr {-$sign * $gateRight}] [level input1 below.$net] [level second1 above.$net] \
        [list [level input1 below.$net] [level load1 below.$net] [level second1 above.$net]]
}
crossing $yGateJoin $gateLeft $gateRight $tieInput

# Run the input spines and join their halves between the input rows
foreach sign {-1 1} net {vxp vxn} {
    spine [expr {$sign * $inputLeft}] [expr {$yInputJoin - 0.6}] [level input2 above.$net] \
        [list [level input2 above.$net]]
    spine [expr {-$sign * $inputRight}] [level input1 above.$net] [expr {$yInputJoin + 0.6}] \
        [list [level input1 above.$net]]
}
crossing $yInputJoin $inputLeft $inputRight $tieInput

# Place the nulling resistors and Miller capacitors
# Each resistor hangs from the upper load row's strap of its first-stage
# output and reaches its capacitor's top plate on TopMetal1.
puts "placing R1, R2, C1 and C2"
set resistorLength 15.21
set hints {}
foreach side {-1 1} index {1 2} {
    set x [expr {$side * $xResistor}]
    set end [expr {$resistorLength / 2 + 0.24}]
    set upper [level load2 below.[expr {$side < 0 ? "g2n" : "g2p"}]]
    set yResistor [expr {$upper - $end}]
    set lower [expr {$yResistor - $end}]
    place R$index rppd $x $yResistor w 1 l $resistorLength bar 0
    via via2 $x $upper
    stack $x $lower 2 6
    rect metal6 $x [expr {$lower - 0.9}] [expr {$side * $xCapacitor}] [expr {$lower + 0.9}]
    set poly [expr {$resistorLength / 2 + 0.43 + 0.18}]
    foreach value [list [expr {$x - 0.68}] [expr {$yResistor - $poly}] [expr {$x + 0.68}] [expr {$yResistor + $poly}]] {
        lappend hints [format %.3fum $value]
    }
    set plate($index) [list [expr {($x + $side * $xCapacitor) / 2.0}] $lower]

    place C$index cap_cmim [expr {$side * $xCapacitor}] $yCapacitor w 28.87 l 28.87
    set yPlate [expr {$yCapacitor - 8.0}]
    via via4 [expr {$side * $outputLeft}] $yPlate
    rect metal5 [expr {$side * ($outputLeft - 0.2)}] [expr {$yPlate - 0.5}] [expr {$side * ($xCapacitor - 12.0)}] [expr {$yPlate + 0.5}]
}

# Mark the resistors with EXTBlock
# Magic writes rppd without its EXTBlock (111/0), so the kit's shape, the
# poly grown by 0.18 um as for pSD, is added as a mask hint.
property MASKHINTS_EXTBLOCK $hints

# Label the ports and the inner differential nets on metal
pin vxp metal3 -1.38 [level input2 above.vxp] 1
pin vxn metal3 1.38 [level input2 above.vxn] 2
pin outp metal4 $outputLeft [level mirror1 below.outp] 3
pin outn metal4 -$outputLeft [level mirror1 below.outn] 4
pin cmc metal3 0 [level load2 above.cmc] 5
pin nb metal3 0 [level mirror1 above.nb] 6
pin avdd metal3 0 [level second2 below.avdd] 7
pin avss metal3 0 [level mirror1 below.avss] 8
pin tail metal3 0 [level input2 below.tail]
pin g2n metal3 -1.38 [level input2 below.g2n]
pin g2p metal3 1.38 [level input2 below.g2p]
pin zn metal6 {*}$plate(1)
pin zp metal6 {*}$plate(2)

puts "writing ota.gds"
gds write ota
