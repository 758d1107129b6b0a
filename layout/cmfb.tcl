# Sagvane CMFB layout

load cmfb -silent
snap internal
drc off

# Paint a rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Drop a via2 with its metal pads
proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Tie a guard ring to metal3 through a via1 on the ring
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

# Join strips of one parity to a metal3 track
# The kit numbers the strips D0 S1 D2 and so on, so even strips are drains.
proc strips {name parity y} {
    global dev
    lassign $dev($name) cx cy w l nf pitch
    for {set i $parity} {$i <= $nf} {incr i 2} {
        via2 [strip $name $i] $y
    }
}

# Join every gate of a device at its top or bottom contact row
proc gates {name side} {
    global dev
    lassign $dev($name) cx cy w l nf pitch
    set y [expr {$cy + $side * ($w / 2.0 + 0.22)}]
    for {set i 0} {$i < $nf} {incr i} {
        via2 [expr {[strip $name $i] + $pitch / 2.0}] $y
    }
    return $y
}

# Cover a dummy's strips and gates with metal2 and tie it to a track
proc dummy {name y} {
    global dev
    lassign $dev($name) cx cy w l nf pitch
    set half [expr {$nf * $pitch / 2.0 + 0.1}]
    set top [expr {$w / 2.0 + 0.37}]
    rect metal2 [expr {$cx - $half}] [expr {$cy - $top}] [expr {$cx + $half}] [expr {$cy + $top}]
    via2 $cx $y
}

# Run a metal3 track from x1 to x2
proc track {y x1 x2} {
    rect metal3 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
}

# Give each net a metal2 column beside the rows
set column(avss) -76
set column(avdd) -77
set column(cmc) -78
set column(nb) -79
set column(vocm) -80
set column(pb) -81
set column(outp) -82
set column(sa1) -83
set column(sa2) -84
set column(avss_right) 76
set column(sb1) 77
set column(sb2) 78
set column(outn) 79

# Set the rows, bottom to top
set tail2_y -3.09
set tail1_y 5.09
set pair_y 13.27
set pmos_y 23.45
set res_y -5.0

# Set the row patterns
# D is a dummy; each tail is split in two halves over two rows so that
# all four tails share one centroid.
set tail1_pattern {D MTA1 MTB1 MTB2 MTA2 D}
set tail2_pattern {D MTA2 MTB2 MTB1 MTA1 D}
set pair_a_pattern {D MA1 MA2 MA2 MA1 D}
set pair_b_pattern {D MB1 MB2 MB2 MB1 D}

# Place the tails, 60u/4u each as two halves of six 5 um fingers
foreach row {1 2} {
    set x -64.38
    set count 0
    foreach name [set tail${row}_pattern] {
        incr count
        set fingers [expr {$name eq "D" ? 2 : 6}]
        set x [device T$row$name$count nmos 5 4 $fingers $x [set tail${row}_y]]
    }
    set tail${row}_end $x
}

# Place the pairs, 84u/2u each as two halves of six 7 um fingers
foreach {group x} {A -73.76 B 1.0} {
    set count 0
    foreach name [set pair_[string tolower $group]_pattern] {
        incr count
        set fingers [expr {$name eq "D" ? 2 : 6}]
        set x [device P$group$name$count nmos 7 2 $fingers $x $pair_y]
    }
}
puts "placed the tails and pairs"

# Place MD and MF side by side
set md_right [device MD pmos 5 1 2 -9.8 $pmos_y]
set mf_right [device MF pmos 4.85 1 10 [expr {$md_right + 1.0}] [expr {$pmos_y + 0.075}]]

# Place each degeneration resistor as four 34 um segments in series
set x -95.48
foreach name {RA1 RA2 RA3 RA4} {
    box ${x}um ${res_y}um ${x}um ${res_y}um
    magic::gencell sg13g2::rppd $name w 1 l 34 bar 0
    set res($name) [expr {$x + 1.06}]
    set x [expr {$x + 2.12}]
}
set x 86.99
foreach name {RB4 RB3 RB2 RB1} {
    box ${x}um ${res_y}um ${x}um ${res_y}um
    magic::gencell sg13g2::rppd $name w 1 l 34 bar 0
    set res($name) [expr {$x + 1.06}]
    set x [expr {$x + 2.12}]
}

# Add EXTBlock over the resistor cell
# Magic's GDS style writes no EXTBlock for rppd, so the segments' cell gets a
# mask hint where the kit's own PCell draws it, 0.2 um past the body's sides
# and 0.18 um past the poly ends.
cellname property [instance list celldef RA1] MASKHINTS_EXTBLOCK "-0.7 -17.61 0.7 17.61"

# Wire the tail rows: drain tracks, avss in the middle, nb on the top gates
set tail_net(MTA1) sa1
set tail_net(MTA2) sa2
set tail_net(MTB1) sb1
set tail_net(MTB2) sb2
foreach row {1 2} {
    set cy [expr {[set tail${row}_y] + 3.09}]
    set level(sa1) [expr {$cy + 1.8}]
    set level(sa2) [expr {$cy + 0.9}]
    set level(avss) $cy
    set level(sb2) [expr {$cy - 0.9}]
    set level(sb1) [expr {$cy - 1.8}]
    set count 0
    foreach name [set tail${row}_pattern] {
        incr count
        if {$name eq "D"} {
            dummy T$row$name$count $level(avss)
        } else {
            strips T$row$name$count 0 $level($tail_net($name))
            strips T$row$name$count 1 $level(avss)
            set level(nb) [gates T$row$name$count 1]
        }
    }
    track $level(sa1) [expr {$column(sa1) - 0.2}] [set tail${row}_end]
    track $level(sa2) [expr {$column(sa2) - 0.2}] [set tail${row}_end]
    track $level(sb1) -64.38 [expr {$column(sb1) + 0.2}]
    track $level(sb2) -64.38 [expr {$column(sb2) + 0.2}]
    track $level(avss) [expr {$column(avss) - 0.2}] [expr {$column(avss_right) + 0.2}]
    track $level(nb) [expr {$column(nb) - 0.2}] [set tail${row}_end]
    foreach net {sa1 sa2 sb1 sb2 avss nb} {
        via2 $column($net) $level($net)
    }
    via2 $column(avss_right) $level(avss)
    tie -64.38 $level(avss) -1 0
}

# Wire the pair row: drains and sources, outp and outn on top, vocm below
set cy [expr {$pair_y + 4.09}]
set level(cmc) [expr {$cy + 2.7}]
set level(avdd) [expr {$cy + 1.8}]
set level(sa1) [expr {$cy + 0.9}]
set level(sb1) $level(sa1)
set level(sa2) $cy
set level(sb2) $level(sa2)
set level(avss) [expr {$cy - 0.9}]
set drain(MA1) cmc
set drain(MA2) avdd
set drain(MB1) cmc
set drain(MB2) avdd
set source(MA1) sa1
set source(MA2) sa2
set source(MB1) sb1
set source(MB2) sb2
foreach group {A B} {
    set count 0
    foreach name [set pair_[string tolower $group]_pattern] {
        incr count
        set inst P$group$name$count
        if {$name eq "D"} {
            dummy $inst $level(avss)
        } else {
            strips $inst 0 $level($drain($name))
            strips $inst 1 $level($source($name))
            if {$name eq "MA1" || $name eq "MB1"} {
                set level(top) [gates $inst 1]
            } else {
                set level(vocm) [gates $inst -1]
            }
        }
    }
}
set level(outp) $level(top)
set level(outn) $level(top)
track $level(cmc) [expr {$column(cmc) - 0.2}] 73.76
track $level(avdd) [expr {$column(avdd) - 0.2}] 73.76
track $level(sa1) [expr {$column(sa1) - 0.2}] -1.0
track $level(sa2) [expr {$column(sa2) - 0.2}] -1.0
track $level(sb1) 1.0 [expr {$column(sb1) + 0.2}]
track $level(sb2) 1.0 [expr {$column(sb2) + 0.2}]
track $level(avss) [expr {$column(avss) - 0.2}] [expr {$column(avss_right) + 0.2}]
track $level(outp) [expr {$column(outp) - 0.2}] -1.0
track $level(outn) 1.0 [expr {$column(outn) + 0.2}]
track $level(vocm) [expr {$column(vocm) - 0.2}] 73.76
foreach net {cmc avdd sa1 sa2 sb1 sb2 avss outp outn vocm} {
    via2 $column($net) $level($net)
}
via2 $column(avss_right) $level(avss)
tie -73.76 $level(avss) -1 0
tie 1.0 $level(avss) -1 0

# Wire MD and MF: cmc drains and MD's gate, avdd sources and rings, pb
set cy [expr {$pmos_y + 3.09}]
set level(cmc) [expr {$cy + 1.0}]
set level(avdd) [expr {$cy - 1.0}]
foreach name {MD MF} {
    strips $name 0 $level(cmc)
    strips $name 1 $level(avdd)
}
set level(gate) [gates MD 1]
set level(pb) [gates MF -1]
track $level(cmc) [expr {$column(cmc) - 0.2}] $mf_right
track $level(avdd) [expr {$column(avdd) - 0.2}] $mf_right
track $level(gate) [expr {$column(cmc) - 0.2}] $md_right
track $level(pb) [expr {$column(pb) - 0.2}] $mf_right
foreach net {cmc avdd pb} {
    via2 $column($net) $level($net)
}
via2 $column(cmc) $level(gate)
tie -9.8 $level(avdd) -1 0
tie [expr {$md_right + 1.0}] $level(avdd) -1 0
puts "wired the rows"

# Join the resistor segments on metal2 and take their ends to metal3
set top [expr {$res_y + 17.99 + 17.24}]
set bottom [expr {$res_y + 17.99 - 17.24}]
foreach {first second side} {RA1 RA2 bottom RA2 RA3 top RA3 RA4 bottom RB1 RB2 bottom RB2 RB3 top RB3 RB4 bottom} {
    set x1 [expr {min($res($first), $res($second)) - 0.43}]
    set x2 [expr {max($res($first), $res($second)) + 0.43}]
    rect metal2 $x1 [expr {[set $side] - 0.185}] $x2 [expr {[set $side] + 0.185}]
}
foreach {name net rise} {RA1 sa1 2.0 RA4 sa2 1.0 RB1 sb1 2.0 RB4 sb2 1.0} {
    set x $res($name)
    rect metal2 [expr {$x - 0.2}] $top [expr {$x + 0.2}] [expr {$top + $rise}]
    via2 $x [expr {$top + $rise}]
    via2 $column($net) [expr {$top + $rise}]
    if {$x < 0} {
        track [expr {$top + $rise}] $x [expr {$column($net) + 0.2}]
    } else {
        track [expr {$top + $rise}] [expr {$column($net) - 0.2}] $x
    }
}

# Tie the resistor rings to avss
set ring [expr {$res_y - 0.4}]
tie $res(RA1) $res_y 0 -1
tie $res(RB1) $res_y 0 -1
track $ring $res(RA1) [expr {$column(avss) + 0.2}]
track $ring [expr {$column(avss_right) - 0.2}] $res(RB1)
via2 $column(avss) $ring
via2 $column(avss_right) $ring

# Draw the columns
foreach net [array names column] {
    set x $column($net)
    rect metal2 [expr {$x - 0.15}] [expr {$res_y - 0.8}] [expr {$x + 0.15}] 33.5
}

# Label the ports on their columns
set index 0
foreach net {outp outn vocm cmc nb pb avdd avss} {
    incr index
    set x $column($net)
    box ${x}um 33.2um ${x}um 33.2um
    label $net c metal2
    port make $index
}

gds write cmfb
puts "wrote cmfb.gds"
quit -noprompt
