v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Secondary input ESD} -240 -240 0 0 0.4 0.4 {}
C {iopin.sym} -260 0 0 1 {name=p1 lab=pad}
C {iopin.sym} 260 0 0 0 {name=p2 lab=core}
C {iopin.sym} -260 -180 0 1 {name=p3 lab=avdd}
C {iopin.sym} -260 180 0 1 {name=p4 lab=avss}
N -260 0 -150 0 {lab=pad}
C {sg13g2_pr/rppd.sym} -120 0 3 0 {name=R1 w=2u l=3.6u model=rppd body=avss spiceprefix=X b=0 m=1}
T {500 ohm at typ including heads,
2u wide to track rin} -190 30 0 0 0.2 0.2 {}
N -90 0 260 0 {lab=core}
N 100 -50 100 0 {lab=core}
N 100 0 100 50 {lab=core}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -80 0 0 {name=M2 l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -80 0 1 {name=l1 lab=avdd}
N 100 -110 100 -180 {lab=avdd}
N 40 -80 60 -80 {lab=avdd}
N 40 -180 40 -80 {lab=avdd}
N -260 -180 100 -180 {lab=avdd}
T {clamp to avdd, 1u cuts its
ff_hot leakage to 1.3 nA} 130 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 80 0 0 {name=M1 l=0.6u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 80 0 1 {name=l2 lab=avss}
N 100 110 100 180 {lab=avss}
N 40 80 60 80 {lab=avss}
N 40 80 40 180 {lab=avss}
N -260 180 100 180 {lab=avss}
T {40u secondary clamp to avss, 0.6u for
snapback margin, under 0.9 nA at ff_hot} 130 60 0 0 0.2 0.2 {}
