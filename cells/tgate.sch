v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differential transmission gate} -300 -300 0 0 0.4 0.4 {}
C {iopin.sym} -300 -100 0 1 {name=p1 lab=inp}
C {iopin.sym} -300 160 0 1 {name=p2 lab=inn}
C {iopin.sym} 300 -100 0 0 {name=p3 lab=outp}
C {iopin.sym} 300 160 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 320 0 1 {name=p5 lab=en}
C {iopin.sym} -300 340 0 1 {name=p6 lab=enb}
C {iopin.sym} -300 360 0 1 {name=p7 lab=avdd}
C {iopin.sym} -300 380 0 1 {name=p8 lab=avss}
N -300 -100 -120 -100 {lab=inp}
N -120 -140 -120 -100 {lab=inp}
N -120 -100 -120 -60 {lab=inp}
N 120 -100 300 -100 {lab=outp}
N 120 -140 120 -100 {lab=outp}
N 120 -100 120 -60 {lab=outp}
N -120 -140 -30 -140 {lab=inp}
N 30 -140 120 -140 {lab=outp}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 3 1 {name=MPp l=0.4u w=108u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N 0 -200 0 -180 {lab=enb}
C {lab_pin.sym} 0 -200 3 0 {name=l1 lab=enb}
C {lab_pin.sym} 0 -140 1 0 {name=l2 lab=avdd}
T {3x the NMOS width flattens
Ron from 0.9 to 2.4 V} 140 -200 0 0 0.2 0.2 {}
N -120 -60 -30 -60 {lab=inp}
N 30 -60 120 -60 {lab=outp}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 3 0 {name=MNp l=0.45u w=36u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 0 -20 0 0 {lab=en}
C {lab_pin.sym} 0 0 1 0 {name=l3 lab=en}
C {lab_pin.sym} 0 -60 3 0 {name=l4 lab=avss}
T {36u keeps Ron under 105 ohm and
the avdd tone term under 50 ohm/V} 140 -40 0 0 0.2 0.2 {}
N -300 160 -120 160 {lab=inn}
N -120 120 -120 160 {lab=inn}
N -120 160 -120 200 {lab=inn}
N 120 160 300 160 {lab=outn}
N 120 120 120 160 {lab=outn}
N 120 160 120 200 {lab=outn}
N -120 120 -30 120 {lab=inn}
N 30 120 120 120 {lab=outn}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 3 1 {name=MPn l=0.4u w=108u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N 0 60 0 80 {lab=enb}
C {lab_pin.sym} 0 60 3 0 {name=l5 lab=enb}
C {lab_pin.sym} 0 120 1 0 {name=l6 lab=avdd}
T {matched to MPp} 140 60 0 0 0.2 0.2 {}
N -120 200 -30 200 {lab=inn}
N 30 200 120 200 {lab=outn}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 3 0 {name=MNn l=0.45u w=36u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 0 240 0 260 {lab=en}
C {lab_pin.sym} 0 260 1 0 {name=l7 lab=en}
C {lab_pin.sym} 0 200 3 0 {name=l8 lab=avss}
T {matched to MNp} 140 220 0 0 0.2 0.2 {}
