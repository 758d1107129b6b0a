v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fully differential two-stage OTA} -520 -560 0 0 0.4 0.4 {}
T {PMOS loads, 10u/1u at 10 uA, 1:1 with the cmc diode} -110 -380 0 0 0.2 0.2 {}
T {input pair, 12u/1u at 10 uA each
for gm1 about 128 uA/V, four 3 um fingers} -80 -115 0 0 0.2 0.2 {}
T {MD1: the input pair's dummies, four two-finger
cells at the row ends, every terminal on avss} 80 -240 0 0 0.2 0.2 {}
T {tail, 40u/4u, two units of the bias diode, 20 uA} 80 10 0 0 0.2 0.2 {}
T {second stage, 120u/1u at 80 uA for gm2 about 0.7 mA/V} -700 -380 0 0 0.2 0.2 {}
T {sinks, 160u/4u, eight units, 80 uA, for the slew into 4 pF
and rf common-mode current of up to 11 uA} -700 60 0 0 0.2 0.2 {}
T {R1, 1u x 15.21u rppd, 4 kOhm,
above 1/gm2 at every corner
(2.2 kOhm at ff_hot)} -370 -295 0 0 0.2 0.2 {}
T {C1, 28.87u square cap_cmim,
1.25 pF, gm1/(3 2 pi Cc) near 5 MHz} -430 -115 0 0 0.2 0.2 {}
T {second stage and sinks, matched to M6 and M8} 470 -380 0 0 0.2 0.2 {}
T {R2 and C2, matched
to R1 and C1} 250 -295 0 0 0.2 0.2 {}
N -440 -400 -160 -400 {lab=avdd}
N -160 -400 0 -400 {lab=avdd}
N 0 -400 160 -400 {lab=avdd}
N 160 -400 440 -400 {lab=avdd}
N -440 -400 -440 -350 {lab=avdd}
N -160 -400 -160 -350 {lab=avdd}
N 160 -400 160 -350 {lab=avdd}
N 440 -400 440 -350 {lab=avdd}
N -120 -320 0 -320 {lab=cmc}
N 0 -320 120 -320 {lab=cmc}
N 0 -320 0 -290 {lab=cmc}
N -160 -290 -160 -240 {lab=g2n}
N -160 -240 -160 -200 {lab=g2n}
N -160 -200 -160 -170 {lab=g2n}
N -160 -240 -380 -240 {lab=g2n}
N -380 -240 -380 -320 {lab=g2n}
N -380 -320 -400 -320 {lab=g2n}
N -160 -200 -190 -200 {lab=g2n}
N -250 -200 -280 -200 {lab=zn}
N -340 -200 -440 -200 {lab=outn}
N -440 -290 -440 -200 {lab=outn}
N -440 -200 -440 -100 {lab=outn}
N -440 -100 -440 -10 {lab=outn}
N -440 -100 -520 -100 {lab=outn}
N 160 -290 160 -240 {lab=g2p}
N 160 -240 160 -200 {lab=g2p}
N 160 -200 160 -170 {lab=g2p}
N 160 -240 380 -240 {lab=g2p}
N 380 -240 380 -320 {lab=g2p}
N 380 -320 400 -320 {lab=g2p}
N 160 -200 190 -200 {lab=g2p}
N 250 -200 280 -200 {lab=zp}
N 340 -200 440 -200 {lab=outp}
N 440 -290 440 -200 {lab=outp}
N 440 -200 440 -100 {lab=outp}
N 440 -100 440 -10 {lab=outp}
N 440 -100 520 -100 {lab=outp}
N -200 -140 -260 -140 {lab=vxp}
N 200 -140 260 -140 {lab=vxn}
N -160 -110 -160 -60 {lab=tail}
N -160 -60 0 -60 {lab=tail}
N 0 -60 160 -60 {lab=tail}
N 160 -60 160 -110 {lab=tail}
N 0 -60 0 -10 {lab=tail}
N -40 20 -80 20 {lab=nb}
N -440 50 -440 140 {lab=avss}
N 0 50 0 140 {lab=avss}
N 440 50 440 140 {lab=avss}
N -440 140 0 140 {lab=avss}
N 0 140 440 140 {lab=avss}
C {iopin.sym} -260 -140 0 1 {name=p1 lab=vxp}
C {iopin.sym} 260 -140 0 0 {name=p2 lab=vxn}
C {iopin.sym} 520 -100 0 0 {name=p3 lab=outp}
C {iopin.sym} -520 -100 0 1 {name=p4 lab=outn}
C {iopin.sym} 0 -290 1 0 {name=p5 lab=cmc}
C {iopin.sym} -80 20 0 1 {name=p6 lab=nb}
C {iopin.sym} 0 -400 3 0 {name=p7 lab=avdd}
C {iopin.sym} 0 140 1 0 {name=p8 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 -320 0 1 {name=M4 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -320 0 0 {name=l1 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -320 0 0 {name=M5 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -320 0 1 {name=l2 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 -140 0 0 {name=M1 l=1u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -160 -140 0 1 {name=l3 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -140 0 1 {name=M2 l=1u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -140 0 0 {name=l4 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 20 0 0 {name=M3 l=4u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 20 0 1 {name=l5 lab=avss}
C {lab_pin.sym} 0 -60 0 1 {name=l6 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -320 0 1 {name=M6 l=1u w=120u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -440 -320 0 0 {name=l7 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -320 0 0 {name=M7 l=1u w=120u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -320 0 1 {name=l8 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 20 0 1 {name=M8 l=4u w=160u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -440 20 0 0 {name=l9 lab=avss}
C {lab_pin.sym} -400 20 0 1 {name=l10 lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 20 0 0 {name=M9 l=4u w=160u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 20 0 1 {name=l11 lab=avss}
C {lab_pin.sym} 400 20 0 0 {name=l12 lab=nb}
C {sg13g2_pr/rppd.sym} -220 -200 1 0 {name=R1 w=1e-6 l=15.21e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 -240 0 1 {name=l13 lab=g2n}
C {lab_pin.sym} -250 -200 0 0 {name=l14 lab=zn}
C {sg13g2_pr/cap_cmim.sym} -310 -200 1 0 {name=C1 model=cap_cmim w=28.87e-6 l=28.87e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 220 -200 3 0 {name=R2 w=1e-6 l=15.21e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -240 0 0 {name=l15 lab=g2p}
C {lab_pin.sym} 250 -200 0 1 {name=l16 lab=zp}
C {sg13g2_pr/cap_cmim.sym} 310 -200 3 0 {name=C2 model=cap_cmim w=28.87e-6 l=28.87e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -200 0 0 {name=MD1 l=1u w=24u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -200 0 0 {name=l17 lab=avss}
C {lab_pin.sym} 80 -230 0 1 {name=l18 lab=avss}
C {lab_pin.sym} 80 -200 0 1 {name=l19 lab=avss}
C {lab_pin.sym} 80 -170 0 1 {name=l20 lab=avss}
