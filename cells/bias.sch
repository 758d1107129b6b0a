v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias reference} -300 -500 0 0 0.4 0.4 {}
T {Typed out by schematics.tcl from its table, edit it there} -300 -540 0 0 0.2 0.2 {}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=ibias}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=nb}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=pb}
C {iopin.sym} -300 -320 0 0 {name=p4 lab=avdd}
C {iopin.sym} -300 -300 0 0 {name=p5 lab=avss}
T {nb diode at 10 uA, the 20u/4u unit of every NMOS source; 4 um long to keep the mirror error near 3% at a 2.4 V drain} 60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=4u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=avss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avss}
T {2 kOhm link from the diode to the nb pin, carries no DC current} 860 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R0 w=2e-6 l=15.16e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=nb}
T {one unit, 10 uA into the pb diode} 1660 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MN1 l=4u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l7 lab=pb}
C {lab_pin.sym} 1580 0 0 0 {name=l8 lab=nb}
C {lab_pin.sym} 1620 30 0 0 {name=l9 lab=avss}
C {lab_pin.sym} 1620 0 0 0 {name=l10 lab=avss}
T {pb diode, same 10u/1u as the ota loads so pb sits at the cmc level} 2460 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MP0 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l11 lab=pb}
C {lab_pin.sym} 2380 0 0 0 {name=l12 lab=pb}
C {lab_pin.sym} 2420 -30 0 0 {name=l13 lab=avdd}
C {lab_pin.sym} 2420 0 0 0 {name=l14 lab=avdd}
