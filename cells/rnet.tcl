# Sagvane gain resistor schematic

# The rnet schematic is a regular array, so it is typed out from the table
# below as rnet.sch beside this file. Edit the table, not the schematic, then
# run "make schematics". Each unit is name, nets (P then M, body at avss),
# sizes and the reason for its size.

namespace eval rnet {
    variable folder [file dirname [file normalize [info script]]]
}

# Write the array, every pin joined by a label placed on it
proc rnet::write {ports title units} {
    variable folder
    set lines {
        "v {xschem version=3.4.7 file_version=1.2}"
        "G {}" "K {}" "V {}" "S {}" "E {}"
    }
    lappend lines "T {$title} -300 -500 0 0 0.4 0.4 {}"
    lappend lines "T {Typed out by rnet.tcl from its table, edit it there} -300 -540 0 0 0.2 0.2 {}"

    # Place the ports
    set index 0
    foreach port $ports {
        incr index
        lappend lines "C {iopin.sym} -300 [expr {-400 + 20 * $index}] 0 0 {name=p$index lab=$port}"
    }

    # Place the units four to a row
    set index 0
    set label 0
    foreach {name nets sizes reason} $units {
        set x [expr {800 * ($index % 4)}]
        set y [expr {300 * ($index / 4)}]
        incr index
        set w [dict get $sizes w]
        set l [dict get $sizes l]
        lappend lines "T {$reason} [expr {$x + 60}] [expr {$y - 90}] 0 0 0.2 0.2 {}"
        lappend lines "C {sg13g2_pr/rppd.sym} $x $y 0 0 {name=$name w=$w l=$l model=rppd body=avss spiceprefix=X b=0 m=1}"
        foreach net $nets dy {-30 30} {
            incr label
            lappend lines "C {lab_pin.sym} $x [expr {$y + $dy}] 0 0 {name=l$label lab=$net}"
        }
    }

    set channel [open [file join $folder rnet.sch] w]
    puts $channel [join $lines \n]
    close $channel
    puts "wrote rnet.sch"
}

rnet::write {mxp mxn vxp vxn outp outn avss} {Gain resistors} {
    RIP1 {mxp ip1} {w 2e-6 l 75.63e-6} {rin unit of four, 9.84 kOhm, length trimmed for a gain of -2 at tt; 2 um wide for ratio matching}
    RIP2 {ip1 ip2} {w 2e-6 l 75.63e-6} {rin unit of four, 9.84 kOhm, length trimmed for a gain of -2 at tt; 2 um wide for ratio matching}
    RIP3 {ip2 ip3} {w 2e-6 l 75.63e-6} {rin unit of four, 9.84 kOhm, length trimmed for a gain of -2 at tt; 2 um wide for ratio matching}
    RIP4 {ip3 vxp} {w 2e-6 l 75.63e-6} {rin unit of four, 9.84 kOhm, length trimmed for a gain of -2 at tt; 2 um wide for ratio matching}
    RFP1 {vxp fp1} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    RFP2 {fp1 fp2} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    RFP3 {fp2 fp3} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    RFP4 {fp3 fp4} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    RFP5 {fp4 fp5} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    RFP6 {fp5 fp6} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    RFP7 {fp6 fp7} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    RFP8 {fp7 outp} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    RIN1 {mxn in1} {w 2e-6 l 75.63e-6} {rin unit of four, 9.84 kOhm, length trimmed for a gain of -2 at tt; 2 um wide for ratio matching}
    RIN2 {in1 in2} {w 2e-6 l 75.63e-6} {rin unit of four, 9.84 kOhm, length trimmed for a gain of -2 at tt; 2 um wide for ratio matching}
    RIN3 {in2 in3} {w 2e-6 l 75.63e-6} {rin unit of four, 9.84 kOhm, length trimmed for a gain of -2 at tt; 2 um wide for ratio matching}
    RIN4 {in3 vxn} {w 2e-6 l 75.63e-6} {rin unit of four, 9.84 kOhm, length trimmed for a gain of -2 at tt; 2 um wide for ratio matching}
    RFN1 {vxn fn1} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    RFN2 {fn1 fn2} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    RFN3 {fn2 fn3} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    RFN4 {fn3 fn4} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    RFN5 {fn4 fn5} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    RFN6 {fn5 fn6} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    RFN7 {fn6 fn7} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    RFN8 {fn7 outn} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    RDI1 {avss avss} {w 2e-6 l 75.63e-6} {rin array end dummy}
    RDI2 {avss avss} {w 2e-6 l 75.63e-6} {rin array end dummy}
    RDF1 {avss avss} {w 2e-6 l 76.88e-6} {rf array end dummy}
    RDF2 {avss avss} {w 2e-6 l 76.88e-6} {rf array end dummy}
}

