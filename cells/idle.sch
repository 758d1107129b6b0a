v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Idle shunt enable} -300 -500 0 0 0.4 0.4 {}
T {Typed out by schematics.tcl from its table, edit it there} -300 -540 0 0 0.2 0.2 {}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=en0}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=en1}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=en2}
C {iopin.sym} -300 -320 0 0 {name=p4 lab=en3}
C {iopin.sym} -300 -300 0 0 {name=p5 lab=en}
C {iopin.sym} -300 -280 0 0 {name=p6 lab=enb}
C {iopin.sym} -300 -260 0 0 {name=p7 lab=avdd}
C {iopin.sym} -300 -240 0 0 {name=p8 lab=avss}
T {NOR pull-down, one channel enable} 60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=nor}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=avss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avss}
T {NOR pull-down, one channel enable} 860 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l5 lab=nor}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=en1}
C {lab_pin.sym} 820 30 0 0 {name=l7 lab=avss}
C {lab_pin.sym} 820 0 0 0 {name=l8 lab=avss}
T {NOR pull-down, one channel enable} 1660 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l9 lab=nor}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=en2}
C {lab_pin.sym} 1620 30 0 0 {name=l11 lab=avss}
C {lab_pin.sym} 1620 0 0 0 {name=l12 lab=avss}
T {NOR pull-down, one channel enable} 2460 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l13 lab=nor}
C {lab_pin.sym} 2380 0 0 0 {name=l14 lab=en3}
C {lab_pin.sym} 2420 30 0 0 {name=l15 lab=avss}
C {lab_pin.sym} 2420 0 0 0 {name=l16 lab=avss}
T {series stack of four, 4u so en rises as fast as it falls} 60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MP0 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l17 lab=s1}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=en0}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=avdd}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=avdd}
T {series stack of four, 4u so en rises as fast as it falls} 860 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MP1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l21 lab=s2}
C {lab_pin.sym} 780 300 0 0 {name=l22 lab=en1}
C {lab_pin.sym} 820 270 0 0 {name=l23 lab=s1}
C {lab_pin.sym} 820 300 0 0 {name=l24 lab=avdd}
T {series stack of four, 4u so en rises as fast as it falls} 1660 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MP2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l25 lab=s3}
C {lab_pin.sym} 1580 300 0 0 {name=l26 lab=en2}
C {lab_pin.sym} 1620 270 0 0 {name=l27 lab=s2}
C {lab_pin.sym} 1620 300 0 0 {name=l28 lab=avdd}
T {series stack of four, 4u so en rises as fast as it falls} 2460 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 300 0 0 {name=MP3 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 330 0 0 {name=l29 lab=nor}
C {lab_pin.sym} 2380 300 0 0 {name=l30 lab=en3}
C {lab_pin.sym} 2420 270 0 0 {name=l31 lab=s3}
C {lab_pin.sym} 2420 300 0 0 {name=l32 lab=avdd}
T {enb driver for the shunt PMOS gates} 60 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MN4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=enb}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=nor}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=avss}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=avss}
T {enb driver for the shunt PMOS gates} 860 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MP4 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l37 lab=enb}
C {lab_pin.sym} 780 600 0 0 {name=l38 lab=nor}
C {lab_pin.sym} 820 570 0 0 {name=l39 lab=avdd}
C {lab_pin.sym} 820 600 0 0 {name=l40 lab=avdd}
T {en driver for the shunt NMOS gates} 1660 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MN5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l41 lab=en}
C {lab_pin.sym} 1580 600 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 1620 630 0 0 {name=l43 lab=avss}
C {lab_pin.sym} 1620 600 0 0 {name=l44 lab=avss}
T {en driver for the shunt NMOS gates} 2460 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 600 0 0 {name=MP5 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 630 0 0 {name=l45 lab=en}
C {lab_pin.sym} 2380 600 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 2420 570 0 0 {name=l47 lab=avdd}
C {lab_pin.sym} 2420 600 0 0 {name=l48 lab=avdd}
