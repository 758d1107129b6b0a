v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode feedback} -300 -500 0 0 0.4 0.4 {}
T {Typed out by schematics.tcl from its table, edit it there} -300 -540 0 0 0.2 0.2 {}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=outp}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=outn}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=vocm}
C {iopin.sym} -300 -320 0 0 {name=p4 lab=cmc}
C {iopin.sym} -300 -300 0 0 {name=p5 lab=nb}
C {iopin.sym} -300 -280 0 0 {name=p6 lab=pb}
C {iopin.sym} -300 -260 0 0 {name=p7 lab=avdd}
C {iopin.sym} -300 -240 0 0 {name=p8 lab=avss}
T {pair A sense device, gate outp; 2 um long so the drain step to avdd on MA2 adds little offset} 60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MA1 l=2u w=14u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=cmc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=outp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=sa1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avss}
T {pair A reference device, matched to MA1} 860 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MA2 l=2u w=14u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l5 lab=avdd}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=vocm}
C {lab_pin.sym} 820 30 0 0 {name=l7 lab=sa2}
C {lab_pin.sym} 820 0 0 0 {name=l8 lab=avss}
T {28.6 kOhm degeneration, both pairs give about gm1/3 and steer under half a tail at 0.5 V} 1660 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RA w=1e-6 l=110.39e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 lab=sa1}
C {lab_pin.sym} 1600 30 0 0 {name=l10 lab=sa2}
T {device tail, 2.3 units, 23 uA} 2460 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MTA1 l=4u w=46u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l11 lab=sa1}
C {lab_pin.sym} 2380 0 0 0 {name=l12 lab=nb}
C {lab_pin.sym} 2420 30 0 0 {name=l13 lab=avss}
C {lab_pin.sym} 2420 0 0 0 {name=l14 lab=avss}
T {device tail, matched to MTA1} 60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MTA2 l=4u w=46u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l15 lab=sa2}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 20 330 0 0 {name=l17 lab=avss}
C {lab_pin.sym} 20 300 0 0 {name=l18 lab=avss}
T {pair B sense device, gate outn; 2 um long so the drain step to avdd on MB2 adds little offset} 860 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MB1 l=2u w=14u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l19 lab=cmc}
C {lab_pin.sym} 780 300 0 0 {name=l20 lab=outn}
C {lab_pin.sym} 820 330 0 0 {name=l21 lab=sb1}
C {lab_pin.sym} 820 300 0 0 {name=l22 lab=avss}
T {pair B reference device, matched to MB1} 1660 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MB2 l=2u w=14u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l23 lab=avdd}
C {lab_pin.sym} 1580 300 0 0 {name=l24 lab=vocm}
C {lab_pin.sym} 1620 330 0 0 {name=l25 lab=sb2}
C {lab_pin.sym} 1620 300 0 0 {name=l26 lab=avss}
T {28.6 kOhm degeneration, both pairs give about gm1/3 and steer under half a tail at 0.5 V} 2460 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 300 0 0 {name=RB w=1e-6 l=110.39e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 270 0 0 {name=l27 lab=sb1}
C {lab_pin.sym} 2400 330 0 0 {name=l28 lab=sb2}
T {device tail, 2.3 units, 23 uA} 60 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MTB1 l=4u w=46u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l29 lab=sb1}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 20 630 0 0 {name=l31 lab=avss}
C {lab_pin.sym} 20 600 0 0 {name=l32 lab=avss}
T {device tail, matched to MTB1} 860 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MTB2 l=4u w=46u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l33 lab=sb2}
C {lab_pin.sym} 780 600 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 820 630 0 0 {name=l35 lab=avss}
C {lab_pin.sym} 820 600 0 0 {name=l36 lab=avss}
T {cmc diode, 1:1 with each ota load, carries the 10 uA load current} 1660 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=MD l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l37 lab=cmc}
C {lab_pin.sym} 1580 600 0 0 {name=l38 lab=cmc}
C {lab_pin.sym} 1620 570 0 0 {name=l39 lab=avdd}
C {lab_pin.sym} 1620 600 0 0 {name=l40 lab=avdd}
T {fixed source for the 36 uA excess; 3.5 units, not 3.6, because the pb mirror runs 3% high} 2460 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 600 0 0 {name=MF l=1u w=35u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 630 0 0 {name=l41 lab=cmc}
C {lab_pin.sym} 2380 600 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 2420 570 0 0 {name=l43 lab=avdd}
C {lab_pin.sym} 2420 600 0 0 {name=l44 lab=avdd}
