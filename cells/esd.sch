v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Secondary input ESD} -300 -500 0 0 0.4 0.4 {}
T {Typed out by schematics.tcl from its table, edit it there} -300 -540 0 0 0.2 0.2 {}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=pad}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=core}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=avdd}
C {iopin.sym} -300 -320 0 0 {name=p4 lab=avss}
T {500 ohm at typ including heads, 2u wide to track rin} 60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2u l=3.6u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=pad}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=core}
T {40u secondary clamp to avss, 0.6u for snapback margin, under 0.9 nA at ff_hot} 860 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M1 l=0.6u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l3 lab=core}
C {lab_pin.sym} 780 0 0 0 {name=l4 lab=avss}
C {lab_pin.sym} 820 30 0 0 {name=l5 lab=avss}
C {lab_pin.sym} 820 0 0 0 {name=l6 lab=avss}
T {clamp to avdd, 1u cuts its ff_hot leakage to 1.3 nA} 1660 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M2 l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l7 lab=core}
C {lab_pin.sym} 1580 0 0 0 {name=l8 lab=avdd}
C {lab_pin.sym} 1620 -30 0 0 {name=l9 lab=avdd}
C {lab_pin.sym} 1620 0 0 0 {name=l10 lab=avdd}
