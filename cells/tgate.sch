v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differential transmission gate} -300 -500 0 0 0.4 0.4 {}
T {Typed out by schematics.tcl from its table, edit it there} -300 -540 0 0 0.2 0.2 {}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=outp}
C {iopin.sym} -300 -320 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 -300 0 0 {name=p5 lab=en}
C {iopin.sym} -300 -280 0 0 {name=p6 lab=enb}
C {iopin.sym} -300 -260 0 0 {name=p7 lab=avdd}
C {iopin.sym} -300 -240 0 0 {name=p8 lab=avss}
T {36u keeps Ron under 105 ohm and the avdd tone term under 50 ohm/V} 60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNp l=0.45u w=36u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avss}
T {3x the NMOS width flattens Ron from 0.9 to 2.4 V} 860 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPp l=0.4u w=108u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 820 -30 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 820 0 0 0 {name=l8 lab=avdd}
T {36u keeps Ron under 105 ohm and the avdd tone term under 50 ohm/V} 1660 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MNn l=0.45u w=36u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 1620 30 0 0 {name=l11 lab=outn}
C {lab_pin.sym} 1620 0 0 0 {name=l12 lab=avss}
T {3x the NMOS width flattens Ron from 0.9 to 2.4 V} 2460 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MPn l=0.4u w=108u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 2380 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 2420 -30 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 2420 0 0 0 {name=l16 lab=avdd}
