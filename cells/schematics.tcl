# Sagvane leaf schematics

# Every leaf cell of the channel is typed out from the tables below as
# CELL.sch beside this file. Edit the tables, not the schematics, then run
# "make schematics". Each device is kind, name, nets, sizes and the reason
# for its size. Nets are D G S B for a MOS, P M for rppd (body at avss) and
# top then bottom plate for cap_cmim.

namespace eval schematic {
    variable folder [file dirname [file normalize [info script]]]
    variable symbols {
        nmos sg13g2_pr/sg13_hv_nmos.sym
        pmos sg13g2_pr/sg13_hv_pmos.sym
        lvnmos sg13g2_pr/sg13_lv_nmos.sym
        lvpmos sg13g2_pr/sg13_lv_pmos.sym
        rppd sg13g2_pr/rppd.sym
        cmim sg13g2_pr/cap_cmim.sym
    }
    variable models {
        nmos sg13_hv_nmos pmos sg13_hv_pmos lvnmos sg13_lv_nmos lvpmos sg13_lv_pmos
    }

    # Pin offsets of the kit symbols at rotation 0, in net order
    variable offsets {
        nmos {{20 -30} {-20 0} {20 30} {20 0}}
        lvnmos {{20 -30} {-20 0} {20 30} {20 0}}
        pmos {{20 30} {-20 0} {20 -30} {20 0}}
        lvpmos {{20 30} {-20 0} {20 -30} {20 0}}
        rppd {{0 -30} {0 30}}
        cmim {{0 -30} {0 30}}
    }
}

# Give the xschem attributes of one device
proc schematic::attributes {kind name sizes} {
    variable models
    set w [dict get $sizes w]
    set l [dict get $sizes l]
    switch $kind {
        rppd {
            return "name=$name w=$w l=$l model=rppd body=avss spiceprefix=X b=0 m=1"
        }
        cmim {
            return "name=$name model=cap_cmim w=$w l=$l m=1 spiceprefix=X"
        }
        default {
            set fingers [expr {[dict exists $sizes ng] ? [dict get $sizes ng] : 1}]
            set model [dict get $models $kind]
            return "name=$name l=$l w=$w ng=$fingers m=1 model=$model spiceprefix=X"
        }
    }
}

# Write one cell, every pin joined by a label placed on it
proc schematic::cell {name ports title devices} {
    variable folder
    variable symbols
    variable offsets
    set lines {
        "v {xschem version=3.4.7 file_version=1.2}"
        "G {}" "K {}" "V {}" "S {}" "E {}"
    }
    lappend lines "T {$title} -300 -500 0 0 0.4 0.4 {}"
    lappend lines "T {Typed out by schematics.tcl from its table, edit it there} -300 -540 0 0 0.2 0.2 {}"

    # Place the ports
    set index 0
    foreach port $ports {
        incr index
        lappend lines "C {iopin.sym} -300 [expr {-400 + 20 * $index}] 0 0 {name=p$index lab=$port}"
    }

    # Place the devices on a grid, four to a row
    set index 0
    set label 0
    foreach {kind device nets sizes reason} $devices {
        set x [expr {800 * ($index % 4)}]
        set y [expr {300 * ($index / 4)}]
        incr index
        if {[llength $nets] != [llength [dict get $offsets $kind]]} {
            error "$name $device: [llength $nets] nets for a $kind"
        }
        lappend lines "T {$reason} [expr {$x + 60}] [expr {$y - 90}] 0 0 0.2 0.2 {}"
        lappend lines "C {[dict get $symbols $kind]} $x $y 0 0 {[attributes $kind $device $sizes]}"
        foreach net $nets offset [dict get $offsets $kind] {
            lassign $offset dx dy
            incr label
            lappend lines "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 0 {name=l$label lab=$net}"
        }
    }

    set channel [open [file join $folder $name.sch] w]
    puts $channel [join $lines \n]
    close $channel
    puts "wrote $name.sch"
}

schematic::cell esd {pad core avdd avss} {Secondary input ESD} {
    rppd R1 {pad core} {w 2u l 3.6u} {500 ohm at typ including heads, 2u wide to track rin}
    nmos M1 {core avss avss avss} {w 40u l 0.6u ng 8} {40u secondary clamp to avss, 0.6u for snapback margin, under 0.9 nA at ff_hot}
    pmos M2 {core avdd avdd avdd} {w 40u l 1u ng 8} {clamp to avdd, 1u cuts its ff_hot leakage to 1.3 nA}
}

schematic::cell tgate {inp inn outp outn en enb avdd avss} {Differential transmission gate} {
    nmos MNp {inp en outp avss} {w 36u l 0.45u ng 4} {36u keeps Ron under 105 ohm and the avdd tone term under 50 ohm/V}
    pmos MPp {outp enb inp avdd} {w 108u l 0.4u ng 12} {3x the NMOS width flattens Ron from 0.9 to 2.4 V}
    nmos MNn {inn en outn avss} {w 36u l 0.45u ng 4} {36u keeps Ron under 105 ohm and the avdd tone term under 50 ohm/V}
    pmos MPn {outn enb inn avdd} {w 108u l 0.4u ng 12} {3x the NMOS width flattens Ron from 0.9 to 2.4 V}
}

schematic::cell idle {en0 en1 en2 en3 en enb avdd avss} {Idle shunt enable} {
    nmos MN0 {nor en0 avss avss} {w 1u l 0.45u} {NOR pull-down, one channel enable}
    nmos MN1 {nor en1 avss avss} {w 1u l 0.45u} {NOR pull-down, one channel enable}
    nmos MN2 {nor en2 avss avss} {w 1u l 0.45u} {NOR pull-down, one channel enable}
    nmos MN3 {nor en3 avss avss} {w 1u l 0.45u} {NOR pull-down, one channel enable}
    pmos MP0 {s1 en0 avdd avdd} {w 4u l 0.4u} {series stack of four, 4u so en rises as fast as it falls}
    pmos MP1 {s2 en1 s1 avdd} {w 4u l 0.4u} {series stack of four, 4u so en rises as fast as it falls}
    pmos MP2 {s3 en2 s2 avdd} {w 4u l 0.4u} {series stack of four, 4u so en rises as fast as it falls}
    pmos MP3 {nor en3 s3 avdd} {w 4u l 0.4u} {series stack of four, 4u so en rises as fast as it falls}
    nmos MN4 {enb nor avss avss} {w 2u l 0.45u} {enb driver for the shunt PMOS gates}
    pmos MP4 {enb nor avdd avdd} {w 4u l 0.4u} {enb driver for the shunt PMOS gates}
    nmos MN5 {en enb avss avss} {w 2u l 0.45u} {en driver for the shunt NMOS gates}
    pmos MP5 {en enb avdd avdd} {w 4u l 0.4u} {en driver for the shunt NMOS gates}
}

schematic::cell lshift {sel hold en enb dvdd avdd avss} {Select level shifter} {
    lvnmos MI1 {selb sel avss avss} {w 1u l 0.13u} {dvdd inverter, only drives one gate}
    lvpmos MI2 {selb sel dvdd dvdd} {w 2u l 0.13u} {dvdd inverter, only drives one gate}
    nmos M1 {xb sel avss avss} {w 2.4u l 0.45u} {pull-down at dvdd 1.08 V, 1.5x the 1.55u flip width at ss -40 C, avdd 3.6 V}
    nmos M2 {x selb avss avss} {w 2.4u l 0.45u} {matches M1}
    pmos M3 {xb x avdd avdd} {w 1u l 1u} {weak long load so the 1.08 V pull-down can flip it}
    pmos M4 {x xb avdd avdd} {w 1u l 1u} {matches M3}
    nmos M5 {x hold avss avss} {w 1u l 0.45u} {hold reset, full avdd drive beats M4 by far}
    nmos M6 {en xb avss avss} {w 2u l 0.45u} {en buffer, drives the tgate NMOS gates}
    pmos M7 {en xb avddf avddf} {w 4u l 0.4u} {en buffer on the filtered rail so avdd ripple stays off the NMOS gates}
    nmos M8 {enb x avss avss} {w 2u l 0.45u} {enb buffer, drives the tgate PMOS gates}
    pmos M9 {enb x avdd avdd} {w 4u l 0.4u} {enb buffer, drives the tgate PMOS gates}
    rppd R1 {avdd avddf} {w 0.5u l 1540u} {about 800 kohm, with C1 to C4 puts the en rail pole near 20 kHz}
    cmim C1 {avddf avss} {w 41u l 41u} {2.5 pF each, an en edge droops the rail by 30 to 65 mV}
    cmim C2 {avddf avss} {w 41u l 41u} {2.5 pF each, an en edge droops the rail by 30 to 65 mV}
    cmim C3 {avddf avss} {w 41u l 41u} {2.5 pF each, an en edge droops the rail by 30 to 65 mV}
    cmim C4 {avddf avss} {w 41u l 41u} {2.5 pF each, an en edge droops the rail by 30 to 65 mV}
    cmim C5 {avdd xb} {w 6u l 6u} {55 fF, five times the node, lifts xb with avdd so the latch powers up off}
}

schematic::cell monitor {dvdd hold avdd avss} {dvdd presence monitor} {
    nmos M1 {x dvdd avss avss} {w 0.4u l 5u} {narrow long sense device puts the dvdd trip between 0.72 and 0.92 V}
    pmos M2 {s1 avss avdd avdd} {w 0.3u l 30u} {series long PMOS, load under 0.5 uA at every corner}
    pmos M3 {s2 avss s1 avdd} {w 0.3u l 30u} {series long PMOS, load under 0.5 uA at every corner}
    pmos M4 {s3 avss s2 avdd} {w 0.3u l 30u} {series long PMOS, load under 0.5 uA at every corner}
    pmos M5 {x avss s3 avdd} {w 0.3u l 30u} {series long PMOS, load under 0.5 uA at every corner}
    nmos M6 {holdb x avss avss} {w 0.3u l 2u} {first inverter kept weak to limit crowbar current}
    pmos M7 {holdb x avdd avdd} {w 0.3u l 2u} {first inverter kept weak to limit crowbar current}
    nmos M8 {hold holdb avss avss} {w 1u l 0.45u} {hold driver for four lshift gates}
    pmos M9 {hold holdb avdd avdd} {w 2u l 0.4u} {hold driver for four lshift gates}
    cmim C1 {avdd x} {w 6u l 6u} {55 fF lifts x with avdd, so hold is high from the start of a ramp}
}

schematic::cell bias {ibias nb pb avdd avss} {Bias reference} {
    nmos MN0 {ibias ibias avss avss} {w 20u l 4u ng 4} {nb diode at 10 uA, the 20u/4u unit of every NMOS source; 4 um long to keep the mirror error near 3% at a 2.4 V drain}
    rppd R0 {ibias nb} {w 2e-6 l 15.16e-6} {2 kOhm link from the diode to the nb pin, carries no DC current}
    nmos MN1 {pb nb avss avss} {w 20u l 4u ng 4} {one unit, 10 uA into the pb diode}
    pmos MP0 {pb pb avdd avdd} {w 10u l 1u ng 2} {pb diode, same 10u/1u as the ota loads so pb sits at the cmc level}
}

schematic::cell ota {vxp vxn outp outn cmc nb avdd avss} {Fully differential two-stage OTA} {
    nmos M1 {g2n vxp tail avss} {w 12u l 1u ng 2} {input, 12u/1u at 10 uA for gm1 about 128 uA/V, drives the outn side}
    nmos M2 {g2p vxn tail avss} {w 12u l 1u ng 2} {input, matched to M1, drives the outp side}
    nmos M3 {tail nb avss avss} {w 40u l 4u ng 8} {tail, two units, 20 uA}
    pmos M4 {g2n cmc avdd avdd} {w 10u l 1u ng 2} {load, 10u/1u at 10 uA, 1:1 with the cmc diode}
    pmos M5 {g2p cmc avdd avdd} {w 10u l 1u ng 2} {load, matched to M4}
    pmos M6 {outn g2n avdd avdd} {w 120u l 1u ng 24} {second stage, 120u/1u at 60 uA for gm2 about 0.6 mA/V}
    pmos M7 {outp g2p avdd avdd} {w 120u l 1u ng 24} {second stage, matched to M6}
    nmos M8 {outn nb avss avss} {w 120u l 4u ng 24} {output sink, six units, 60 uA}
    nmos M9 {outp nb avss avss} {w 120u l 4u ng 24} {output sink, matched to M8}
    rppd R1 {g2n zn} {w 1e-6 l 15.21e-6} {nulling resistor 4 kOhm, above 1/gm2 (2.2 kOhm at ff_hot) at every corner}
    rppd R2 {g2p zp} {w 1e-6 l 15.21e-6} {nulling resistor, matched to R1}
    cmim C1 {zn outn} {w 28.87e-6 l 28.87e-6} {Miller capacitor 1.25 pF, gm1/(3 2 pi Cc) near 5 MHz}
    cmim C2 {zp outp} {w 28.87e-6 l 28.87e-6} {Miller capacitor, matched to C1}
}

schematic::cell cmfb {outp outn vocm cmc nb pb avdd avss} {Common-mode feedback} {
    nmos MA1 {cmc outp sa1 avss} {w 14u l 2u ng 4} {pair A sense device, gate outp; 2 um long so the drain step to avdd on MA2 adds little offset}
    nmos MA2 {avdd vocm sa2 avss} {w 14u l 2u ng 4} {pair A reference device, matched to MA1}
    rppd RA {sa1 sa2} {w 1e-6 l 110.39e-6} {28.6 kOhm degeneration, both pairs give about gm1/3 and steer under half a tail at 0.5 V}
    nmos MTA1 {sa1 nb avss avss} {w 46u l 4u ng 8} {device tail, 2.3 units, 23 uA}
    nmos MTA2 {sa2 nb avss avss} {w 46u l 4u ng 8} {device tail, matched to MTA1}
    nmos MB1 {cmc outn sb1 avss} {w 14u l 2u ng 4} {pair B sense device, gate outn; 2 um long so the drain step to avdd on MB2 adds little offset}
    nmos MB2 {avdd vocm sb2 avss} {w 14u l 2u ng 4} {pair B reference device, matched to MB1}
    rppd RB {sb1 sb2} {w 1e-6 l 110.39e-6} {28.6 kOhm degeneration, both pairs give about gm1/3 and steer under half a tail at 0.5 V}
    nmos MTB1 {sb1 nb avss avss} {w 46u l 4u ng 8} {device tail, 2.3 units, 23 uA}
    nmos MTB2 {sb2 nb avss avss} {w 46u l 4u ng 8} {device tail, matched to MTB1}
    pmos MD {cmc cmc avdd avdd} {w 10u l 1u ng 2} {cmc diode, 1:1 with each ota load, carries the 10 uA load current}
    pmos MF {cmc pb avdd avdd} {w 35u l 1u ng 8} {fixed source for the 36 uA excess; 3.5 units, not 3.6, because the pb mirror runs 3% high}
}

schematic::cell rnet {mxp mxn vxp vxn outp outn avss} {Gain resistors} {
    rppd RIP1 {mxp ip1} {w 2e-6 l 75.63e-6} {rin unit of four, 9.84 kOhm, length trimmed for a gain of -2 at tt; 2 um wide for ratio matching}
    rppd RIP2 {ip1 ip2} {w 2e-6 l 75.63e-6} {rin unit of four, 9.84 kOhm, length trimmed for a gain of -2 at tt; 2 um wide for ratio matching}
    rppd RIP3 {ip2 ip3} {w 2e-6 l 75.63e-6} {rin unit of four, 9.84 kOhm, length trimmed for a gain of -2 at tt; 2 um wide for ratio matching}
    rppd RIP4 {ip3 vxp} {w 2e-6 l 75.63e-6} {rin unit of four, 9.84 kOhm, length trimmed for a gain of -2 at tt; 2 um wide for ratio matching}
    rppd RFP1 {vxp fp1} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    rppd RFP2 {fp1 fp2} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    rppd RFP3 {fp2 fp3} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    rppd RFP4 {fp3 fp4} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    rppd RFP5 {fp4 fp5} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    rppd RFP6 {fp5 fp6} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    rppd RFP7 {fp6 fp7} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    rppd RFP8 {fp7 outp} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    rppd RIN1 {mxn in1} {w 2e-6 l 75.63e-6} {rin unit of four, 9.84 kOhm, length trimmed for a gain of -2 at tt; 2 um wide for ratio matching}
    rppd RIN2 {in1 in2} {w 2e-6 l 75.63e-6} {rin unit of four, 9.84 kOhm, length trimmed for a gain of -2 at tt; 2 um wide for ratio matching}
    rppd RIN3 {in2 in3} {w 2e-6 l 75.63e-6} {rin unit of four, 9.84 kOhm, length trimmed for a gain of -2 at tt; 2 um wide for ratio matching}
    rppd RIN4 {in3 vxn} {w 2e-6 l 75.63e-6} {rin unit of four, 9.84 kOhm, length trimmed for a gain of -2 at tt; 2 um wide for ratio matching}
    rppd RFN1 {vxn fn1} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    rppd RFN2 {fn1 fn2} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    rppd RFN3 {fn2 fn3} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    rppd RFN4 {fn3 fn4} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    rppd RFN5 {fn4 fn5} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    rppd RFN6 {fn5 fn6} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    rppd RFN7 {fn6 fn7} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    rppd RFN8 {fn7 outn} {w 2e-6 l 76.88e-6} {rf unit, 10 kOhm, one of eight; same width and near the rin length}
    rppd RDI1 {avss avss} {w 2e-6 l 75.63e-6} {rin array end dummy}
    rppd RDI2 {avss avss} {w 2e-6 l 75.63e-6} {rin array end dummy}
    rppd RDF1 {avss avss} {w 2e-6 l 76.88e-6} {rf array end dummy}
    rppd RDF2 {avss avss} {w 2e-6 l 76.88e-6} {rf array end dummy}
}

