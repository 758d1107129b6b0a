# Sagvane CMFB layout

load cmfb -silent
snap internal
drc off

# Paint a rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Drop a via2 with its metal pads
proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Tie a guard ring to Metal3 through a via1 on the ring
# The via2 sits 0.4 um outward, so its pad keeps clear of the outer strip,
# and the via1's pads run along the ring.
proc tie {x y dx dy} {
    set along [expr {0.13 + 0.12 * abs($dy)}]
    set across [expr {0.13 + 0.12 * abs($dx)}]
    set x2 [expr {$x + 0.4 * $dx}]
    set y2 [expr {$y + 0.4 * $dy}]
    rect metal1 [expr {$x - $along}] [expr {$y - $across}] [expr {$x + $along}] [expr {$y + $across}]
    rect metal2 [expr {min($x - $along, $x2 - 0.2)}] [expr {min($y - $across, $y2 - 0.2)}] [expr {max($x + $along, $x2 + 0.2)}] [expr {max($y + $across, $y2 + 0.2)}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    via2 $x2 $y2
}

# Place one device by the lower left of its guard ring
# The kit's hv fingers sit l + 0.38 um apart and the ring lies 0.51 um
# beyond the outer strips and 0.59 um beyond the diffusion.
proc device {name type w l nf x y} {
    global dev
    set pitch [expr {$l + 0.38}]
    set width [expr {$nf * $pitch + 1.02}]
    set height [expr {$w + 1.18}]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf $nf guard 1
    set dev($name) [list [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}] $w $l $nf $pitch]
    return [expr {$x + $width}]
}

# Strip i of a device, counted from the left
proc strip {name i} {
    global dev
    lassign $dev($name) cx cy w l nf pitch
    return [expr {$cx + ($i - $nf / 2.0) * $pitch}]
}

# Cover a dummy's strips and gates with Metal2 and tie it to a track
proc dummy {name y} {
    global dev
    lassign $dev($name) cx cy w l nf pitch
    set half [expr {$nf * $pitch / 2.0 + 0.1}]
    set top [expr {$w / 2.0 + 0.37}]
    rect metal2 [expr {$cx - $half}] [expr {$cy - $top}] [expr {$cx + $half}] [expr {$cy + $top}]
    via2 $cx $y
}

# Run a Metal3 track from x1 to x2
proc track {y x1 x2} {
    rect metal3 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
}

# Give each net a Metal2 column on both sides of the rows
# A pair net's column on the left faces its partner's on the right, and
# each pair's two columns stand side by side on both sides.
set slots {
    avss avss
    nb nb
    sa1 sb1
    sb1 sa1
    sa2 sb2
    sb2 sa2
    outp outn
    outn outp
    vocm vocm
    cmc cmc
    avdd avdd
    pb pb
}
set slot 0
foreach {left right} $slots {
    incr slot
    set column(left,$left) [expr {-65.0 - $slot}]
    set column(right,$right) [expr {65.0 + $slot}]
}

# Join a net's terminals to its columns
# A pair net runs to the column on the side of its terminals. A net that is
# its own mirror image runs across the whole row to both columns, unless
# told to keep to each side, where its terminals on the centre line count
# on both sides.
proc reach {net y xs {across 1}} {
    global column taps
    if {$across && $column(left,$net) == -$column(right,$net)} {
        set xs [concat $xs $column(left,$net) $column(right,$net)]
        track $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        foreach side {left right} {
            via2 $column($side,$net) $y
            lappend taps($side,$net) $y
        }
        return
    }
    foreach side {left right} sign {-1 1} {
        set near {}
        foreach x $xs {
            if {$sign * $x >= 0} {
                lappend near $x
            }
        }
        if {[llength $near] == 0} continue
        set x $column($side,$net)
        track $y [expr {min($x, [tcl::mathfunc::min {*}$near]) - 0.2}] [expr {max($x, [tcl::mathfunc::max {*}$near]) + 0.2}]
        via2 $x $y
        lappend taps($side,$net) $y
    }
}

# Device terminals: drain, source and gate
set role {
    MTA1 {sa1 avss nb}
    MTA2 {sa2 avss nb}
    MTB1 {sb1 avss nb}
    MTB2 {sb2 avss nb}
    MA1 {cmc sa1 outp}
    MA2 {avdd sa2 vocm}
    MB1 {cmc sb1 outn}
    MB2 {avdd sb2 vocm}
    MD {cmc avdd cmc}
    MF {cmc avdd pb}
}

# Gate contact row of each gate net, top (1) or bottom (-1)
set contact {nb 1 outp 1 outn 1 vocm -1 cmc 1 pb -1}

# Track heights above each row's centre
set heights(tail) {sa1 1.8 sb1 1.8 sa2 0.9 sb2 0.9 avss 0.0}
set heights(pair) {cmc 2.7 avdd 1.8 sa1 0.9 sb1 0.9 sa2 0.0 sb2 0.0 avss -0.9}
set heights(pmos) {cmc 0.9 avdd -0.9}

# Device sizes of each row kind: type, w, l, fingers of a device, of a dummy
set sizes {
    tail {nmos 5 4 6 2}
    pair {nmos 7 2 6 2}
}

# Resistor row and the rows above it, bottom to top
set resistorBottom 14.5
set resistorTop [expr {$resistorBottom + 35.98}]
set base [expr {$resistorTop + 5.52}]

# Rows of the pairs and their tails
# D is a dummy. Each device takes an outer or inner place on the left in one
# row and the same place on the right in the other, so that all four of a
# kind share one centroid and every left device faces its partner.
set rows {
    tail1 tail 0.0 {D MTA1 MTA2 MTB2 MTB1 D}
    tail2 tail 8.18 {D MTB1 MTB2 MTA2 MTA1 D}
    pair1 pair 16.36 {D MA1 MA2 MB2 MB1 D}
    pair2 pair 26.54 {D MB1 MB2 MA2 MA1 D}
}

# Wire one placed device: strips to their tracks, gates along a contact row
# Drains are the even strips and sources the odd ones.
proc wire {name device kind terminals} {
    global dev role contact heights
    upvar $terminals found
    lassign $dev($name) cx cy w l nf pitch
    lassign [dict get $role $device] drain source gate
    foreach net [list $drain $source] parity {0 1} {
        set y [expr {$cy + [dict get $heights($kind) $net]}]
        for {set i $parity} {$i <= $nf} {incr i 2} {
            set x [strip $name $i]
            via2 $x $y
            dict lappend found $net:$y $x
        }
    }
    set y [expr {$cy + [dict get $contact $gate] * ($w / 2.0 + 0.22)}]
    for {set i 0} {$i < $nf} {incr i} {
        set x [expr {[strip $name $i] + $pitch / 2.0}]
        via2 $x $y
        dict lappend found $gate:$y $x
    }
}

# Place and wire the rows
foreach {name kind offset pattern} $rows {
    set y [expr {$base + $offset}]
    lassign [dict get $sizes $kind] type w l fingers dummyFingers
    set pitch [expr {$l + 0.38}]
    set width 0.0
    foreach token $pattern {
        set count [expr {$token eq "D" ? $dummyFingers : $fingers}]
        set width [expr {$width + $count * $pitch + 1.02}]
    }
    set x [expr {-$width / 2.0}]
    set terminals {}
    set index 0
    foreach token $pattern {
        incr index
        set count [expr {$token eq "D" ? $dummyFingers : $fingers}]
        set instance $name$token$index
        set x [device $instance $type $w $l $count $x $y]
        if {$token eq "D"} {
            set cy [lindex $dev($instance) 1]
            set level [expr {$cy + [dict get $heights($kind) avss]}]
            dummy $instance $level
            dict lappend terminals avss:$level [lindex $dev($instance) 0]
        } else {
            wire $instance $token $kind terminals
        }
    }
    dict for {key xs} $terminals {
        lassign [split $key :] net level
        reach $net $level $xs
    }
    set cy [expr {$y + ($w + 1.18) / 2.0}]
    set level [expr {$cy + [dict get $heights($kind) avss]}]
    tie [expr {-$width / 2.0}] $level -1 0
    tie [expr {$width / 2.0}] $level 1 0
    puts "placed and wired $name: $pattern"
}

# Place MF and, above it, the cmc diode MD, each centred
foreach {name w nf offset} {MF 4.85 10 36.72 MD 5 2 45.5} {
    set y [expr {$base + $offset}]
    set width [expr {$nf * 1.38 + 1.02}]
    device $name pmos $w 1 $nf [expr {-$width / 2.0}] $y
    set terminals {}
    wire $name $name pmos terminals
    dict for {key xs} $terminals {
        lassign [split $key :] net level
        reach $net $level $xs
    }
    set level [expr {[lindex $dev($name) 1] + [dict get $heights(pmos) avdd]}]
    tie [expr {-$width / 2.0}] $level -1 0
    tie [expr {$width / 2.0}] $level 1 0
}
puts "placed and wired MF and MD"

# Place the degeneration resistors as one row of 34 um segments
# RA and RB are each four segments in series, interleaved so that both have
# their centroid on the centre line and each segment's mirror image is its
# partner in the other resistor. RD is a dummy.
set resistors {RD1 RA1 RB4 RB3 RA2 RB2 RA3 RA4 RB1 RD2}
set x [expr {-[llength $resistors] * 2.12 / 2.0}]
foreach name $resistors {
    box ${x}um ${resistorBottom}um ${x}um ${resistorBottom}um
    magic::gencell sg13g2::rppd $name w 1 l 34 bar 0
    set res($name) [expr {$x + 1.06}]
    set x [expr {$x + 2.12}]
}

# Add EXTBlock over the resistor cell
# Magic's GDS style writes no EXTBlock for rppd, so the segments' cell gets a
# mask hint where the kit's own PCell draws it, 0.2 um past the body's sides
# and 0.18 um past the poly ends.
cellname property [instance list celldef RA1] MASKHINTS_EXTBLOCK "-0.7 -17.61 0.7 17.61"

# Tie the dummies' terminals to their rings
foreach name {RD1 RD2} {
    set x $res($name)
    rect metal1 [expr {$x - 0.3}] [expr {$resistorBottom + 0.05}] [expr {$x + 0.3}] [expr {$resistorBottom + 0.7}]
    rect metal1 [expr {$x - 0.3}] [expr {$resistorTop - 0.7}] [expr {$x + 0.3}] [expr {$resistorTop - 0.05}]
}

# Join the segments and take the ends to their columns
# Each strap runs on Metal3 at its level beyond the row's end and reaches
# the terminal pads through Metal2 stubs. The middle straps ra2 and rb2
# cross the centre line, so they alone stand at two levels.
set straps {
    ra1 bottom 0 {RA1 RA2}
    rb1 bottom 0 {RB1 RB2}
    ra3 bottom 1 {RA3 RA4}
    rb3 bottom 1 {RB3 RB4}
    ra2 top 0 {RA2 RA3}
    rb2 top 1 {RB2 RB3}
    sa1 top 2 {RA1}
    sb1 top 2 {RB1}
    sb2 top 3 {RB4}
    sa2 top 3 {RA4}
}
foreach {net side level names} $straps {
    set pad [expr {$side eq "top" ? $resistorTop - 0.75 : $resistorBottom + 0.75}]
    set y [expr {$side eq "top" ? $resistorTop + 1.0 + $level : $resistorBottom - 1.0 - $level}]
    set xs {}
    foreach name $names {
        set x $res($name)
        rect metal2 [expr {$x - 0.2}] $pad [expr {$x + 0.2}] $y
        via2 $x $y
        lappend xs $x
    }
    if {[llength $xs] == 2} {
        track $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        box [expr {[tcl::mathfunc::min {*}$xs] + 0.5}]um ${y}um [expr {[tcl::mathfunc::min {*}$xs] + 0.5}]um ${y}um
        label $net c metal3
    } else {
        reach $net $y $xs
    }
}

# Tie the resistor rings to avss beside the dummies
set ring [expr {$resistorBottom - 0.4}]
foreach name {RD1 RD2} sign {-1 1} {
    tie $res($name) $resistorBottom 0 -1
    reach avss $ring [list $res($name)] 0
}

# Join the left and right halves of each pair net below the resistors
# Each pair has its own channel between avss shields, the p net's track
# above its partner's. Each lower channel's columns stand outside the
# tracks above it, so that a column crosses only its partner's track.
set channels {sa1 sb1 sa2 sb2 outp outn}
set edge [expr {$column(right,outp) + 0.7}]
set y 11.0
foreach {p n} $channels {
    foreach net [list avss $p $n] {
        set y [expr {$y - 1.0}]
        if {$net eq "avss"} {
            track $y -$edge $edge
        } else {
            track $y [expr {$column(left,$net) - 0.2}] [expr {$column(right,$net) + 0.2}]
        }
        foreach side {left right} {
            via2 $column($side,$net) $y
            lappend taps($side,$net) $y
        }
    }
}
set y [expr {$y - 1.0}]
track $y -$edge $edge
foreach side {left right} {
    via2 $column($side,avss) $y
    lappend taps($side,avss) $y
}
puts "wired the resistors and the channel"

# Draw the columns from their lowest tap to their highest
foreach key [array names taps] {
    set x $column($key)
    set ys $taps($key)
    rect metal2 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# Label the ports and the pair nets on their columns
set index 0
foreach {net side} {outp left outn right vocm left cmc left nb left pb left avdd left avss left} {
    incr index
    set x $column($side,$net)
    set y [tcl::mathfunc::max {*}$taps($side,$net)]
    box ${x}um ${y}um ${x}um ${y}um
    label $net c metal2
    port make $index
}
foreach {net side} {sa1 left sa2 left sb1 right sb2 right} {
    set x $column($side,$net)
    set y [tcl::mathfunc::max {*}$taps($side,$net)]
    box ${x}um ${y}um ${x}um ${y}um
    label $net c metal2
}

gds write cmfb
puts "wrote cmfb.gds"
quit -noprompt
