v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dvdd presence monitor} -300 -500 0 0 0.4 0.4 {}
T {Typed out by schematics.tcl from its table, edit it there} -300 -540 0 0 0.2 0.2 {}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=dvdd}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=hold}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=avdd}
C {iopin.sym} -300 -320 0 0 {name=p4 lab=avss}
T {narrow long sense device puts the dvdd trip between 0.72 and 0.92 V} 60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=5u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=dvdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=avss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avss}
T {series long PMOS, load under 0.5 uA at every corner} 860 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M2 l=30u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l5 lab=s1}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=avss}
C {lab_pin.sym} 820 -30 0 0 {name=l7 lab=avdd}
C {lab_pin.sym} 820 0 0 0 {name=l8 lab=avdd}
T {series long PMOS, load under 0.5 uA at every corner} 1660 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M3 l=30u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l9 lab=s2}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=avss}
C {lab_pin.sym} 1620 -30 0 0 {name=l11 lab=s1}
C {lab_pin.sym} 1620 0 0 0 {name=l12 lab=avdd}
T {series long PMOS, load under 0.5 uA at every corner} 2460 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=M4 l=30u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l13 lab=s3}
C {lab_pin.sym} 2380 0 0 0 {name=l14 lab=avss}
C {lab_pin.sym} 2420 -30 0 0 {name=l15 lab=s2}
C {lab_pin.sym} 2420 0 0 0 {name=l16 lab=avdd}
T {series long PMOS, load under 0.5 uA at every corner} 60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M5 l=30u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l17 lab=x}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=avss}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=s3}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=avdd}
T {first inverter kept weak to limit crowbar current} 860 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=M6 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l21 lab=holdb}
C {lab_pin.sym} 780 300 0 0 {name=l22 lab=x}
C {lab_pin.sym} 820 330 0 0 {name=l23 lab=avss}
C {lab_pin.sym} 820 300 0 0 {name=l24 lab=avss}
T {first inverter kept weak to limit crowbar current} 1660 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=M7 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l25 lab=holdb}
C {lab_pin.sym} 1580 300 0 0 {name=l26 lab=x}
C {lab_pin.sym} 1620 270 0 0 {name=l27 lab=avdd}
C {lab_pin.sym} 1620 300 0 0 {name=l28 lab=avdd}
T {hold driver for four lshift gates} 2460 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l29 lab=hold}
C {lab_pin.sym} 2380 300 0 0 {name=l30 lab=holdb}
C {lab_pin.sym} 2420 330 0 0 {name=l31 lab=avss}
C {lab_pin.sym} 2420 300 0 0 {name=l32 lab=avss}
T {hold driver for four lshift gates} 60 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M9 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l33 lab=hold}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=holdb}
C {lab_pin.sym} 20 570 0 0 {name=l35 lab=avdd}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=avdd}
T {55 fF lifts x with avdd, so hold is high from the start of a ramp} 860 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l37 lab=avdd}
C {lab_pin.sym} 800 630 0 0 {name=l38 lab=x}
