v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fully differential two-stage OTA} -300 -500 0 0 0.4 0.4 {}
T {Typed out by schematics.tcl from its table, edit it there} -300 -540 0 0 0.2 0.2 {}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=vxp}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=vxn}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=outp}
C {iopin.sym} -300 -320 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 -300 0 0 {name=p5 lab=cmc}
C {iopin.sym} -300 -280 0 0 {name=p6 lab=nb}
C {iopin.sym} -300 -260 0 0 {name=p7 lab=avdd}
C {iopin.sym} -300 -240 0 0 {name=p8 lab=avss}
T {input, 12u/1u at 10 uA for gm1 about 128 uA/V, drives the outn side} 60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=g2n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vxp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avss}
T {input, matched to M1, drives the outp side} 860 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M2 l=1u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l5 lab=g2p}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=vxn}
C {lab_pin.sym} 820 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l8 lab=avss}
T {tail, two units, 20 uA} 1660 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M3 l=4u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 1620 30 0 0 {name=l11 lab=avss}
C {lab_pin.sym} 1620 0 0 0 {name=l12 lab=avss}
T {load, 10u/1u at 10 uA, 1:1 with the cmc diode} 2460 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=M4 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l13 lab=g2n}
C {lab_pin.sym} 2380 0 0 0 {name=l14 lab=cmc}
C {lab_pin.sym} 2420 -30 0 0 {name=l15 lab=avdd}
C {lab_pin.sym} 2420 0 0 0 {name=l16 lab=avdd}
T {load, matched to M4} 60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M5 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l17 lab=g2p}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=cmc}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=avdd}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=avdd}
T {second stage, 120u/1u at 60 uA for gm2 about 0.6 mA/V} 860 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=M6 l=1u w=120u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 780 300 0 0 {name=l22 lab=g2n}
C {lab_pin.sym} 820 270 0 0 {name=l23 lab=avdd}
C {lab_pin.sym} 820 300 0 0 {name=l24 lab=avdd}
T {second stage, matched to M6} 1660 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=M7 l=1u w=120u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 1580 300 0 0 {name=l26 lab=g2p}
C {lab_pin.sym} 1620 270 0 0 {name=l27 lab=avdd}
C {lab_pin.sym} 1620 300 0 0 {name=l28 lab=avdd}
T {output sink, six units, 60 uA} 2460 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=M8 l=4u w=120u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 2380 300 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 2420 330 0 0 {name=l31 lab=avss}
C {lab_pin.sym} 2420 300 0 0 {name=l32 lab=avss}
T {output sink, matched to M8} 60 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M9 l=4u w=120u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=outp}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=avss}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=avss}
T {nulling resistor 4 kOhm, above 1/gm2 (2.2 kOhm at ff_hot) at every corner} 860 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R1 w=1e-6 l=15.21e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l37 lab=g2n}
C {lab_pin.sym} 800 630 0 0 {name=l38 lab=zn}
T {nulling resistor, matched to R1} 1660 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=R2 w=1e-6 l=15.21e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l39 lab=g2p}
C {lab_pin.sym} 1600 630 0 0 {name=l40 lab=zp}
T {Miller capacitor 1.25 pF, gm1/(3 2 pi Cc) near 5 MHz} 2460 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 600 0 0 {name=C1 model=cap_cmim w=28.87e-6 l=28.87e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=l41 lab=zn}
C {lab_pin.sym} 2400 630 0 0 {name=l42 lab=outn}
T {Miller capacitor, matched to C1} 60 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C2 model=cap_cmim w=28.87e-6 l=28.87e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l43 lab=zp}
C {lab_pin.sym} 0 930 0 0 {name=l44 lab=outp}
