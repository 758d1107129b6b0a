v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias reference} -300 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 20 0 1 {name=p1 lab=ibias}
C {iopin.sym} 50 200 1 0 {name=p2 lab=nb}
C {iopin.sym} 300 -40 0 0 {name=p3 lab=pb}
C {iopin.sym} -300 -160 0 1 {name=p4 lab=avdd}
C {iopin.sym} -300 160 0 1 {name=p5 lab=avss}
N -300 -160 120 -160 {lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=MP0 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 -160 120 -130 {lab=avdd}
N 120 -130 120 -100 {lab=avdd}
T {pb diode, same 10u/1u as the ota
loads so pb sits at the cmc level} 150 -150 0 0 0.2 0.2 {}
N 80 -100 60 -100 {lab=pb}
N 60 -100 60 -40 {lab=pb}
N 60 -40 120 -40 {lab=pb}
N 120 -70 120 -40 {lab=pb}
N 120 -40 120 70 {lab=pb}
N 120 -40 300 -40 {lab=pb}
N -300 20 -120 20 {lab=ibias}
N -120 20 -120 40 {lab=ibias}
N -120 40 -120 70 {lab=ibias}
N -120 40 -60 40 {lab=ibias}
N -60 40 -60 100 {lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 100 0 1 {name=MN0 l=4u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N -120 100 -120 130 {lab=avss}
T {nb diode at 10 uA, the 20u/4u unit of every
NMOS source; 4 um long to keep the mirror
error near 3% at a 2.4 V drain} -290 200 0 0 0.2 0.2 {}
N -80 100 -60 100 {lab=ibias}
N -60 100 -40 100 {lab=ibias}
C {sg13g2_pr/rppd.sym} -10 100 3 0 {name=R0 w=2e-6 l=15.16e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
T {2 kOhm link to the nb pin,
carries no DC current} -70 -10 0 0 0.2 0.2 {}
N 20 100 50 100 {lab=nb}
N 50 100 80 100 {lab=nb}
N 50 100 50 200 {lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MN1 l=4u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 100 120 130 {lab=avss}
T {one unit, 10 uA into the pb diode} 150 110 0 0 0.2 0.2 {}
N -120 130 -120 160 {lab=avss}
N 120 130 120 160 {lab=avss}
N -300 160 120 160 {lab=avss}
