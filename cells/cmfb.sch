v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode feedback} -820 -560 0 0 0.5 0.5 {}
T {Pair A senses outp, pair B senses outn, each against vocm.
Both sense drains join at cmc, both reference drains go to avdd.} -820 -500 0 0 0.25 0.25 {}
T {pair A, 84u/2u in 12 fingers each
low gate drive keeps the tail 100 mV from triode
with outp at 1.15 V; 2 um long so the reference
drain at avdd adds little offset} -900 -130 0 0 0.2 0.2 {}
T {pair B, matched to pair A} 660 -130 0 0 0.2 0.2 {}
T {RA, RB: 136 squares of rppd, 35 kOhm
both pairs give about gm1/3, so f_cm
stays near f_dm} -200 30 0 0 0.2 0.2 {}
T {device tails, 60u/4u in 5 um fingers like the
20u/4u bias unit, 30 uA each; a 0.5 V
step steers under 45% of a tail} -900 240 0 0 0.2 0.2 {}
T {matched to MTA1, MTA2} 660 240 0 0 0.2 0.2 {}
T {MD: cmc diode, 10u/1u like each ota
load, carries the 10 uA load current} -460 -380 0 0 0.2 0.2 {}
T {MF: fixed source of the 50 uA excess
4.85 units, not 5, because the pb
mirror runs 3% high} 160 -380 0 0 0.2 0.2 {}
C {iopin.sym} -800 -420 0 0 {name=p1 lab=outp}
C {iopin.sym} -800 -390 0 0 {name=p2 lab=outn}
C {iopin.sym} -800 -360 0 0 {name=p3 lab=vocm}
C {iopin.sym} -800 -330 0 0 {name=p4 lab=cmc}
C {iopin.sym} -800 -300 0 0 {name=p5 lab=nb}
C {iopin.sym} -800 -270 0 0 {name=p6 lab=pb}
C {iopin.sym} -800 -240 0 0 {name=p7 lab=avdd}
C {iopin.sym} -800 -210 0 0 {name=p8 lab=avss}
N -140 -420 140 -420 {lab=avdd}
N -80 -420 -80 -350 {lab=avdd}
N 80 -420 80 -350 {lab=avdd}
N -80 -290 -80 -200 {lab=cmc}
N -120 -320 -120 -260 {lab=cmc}
N -120 -260 -80 -260 {lab=cmc}
N 80 -290 80 -200 {lab=cmc}
N -580 -200 580 -200 {lab=cmc}
N -580 -200 -580 -30 {lab=cmc}
N 580 -200 580 -30 {lab=cmc}
N -380 -90 -380 -30 {lab=avdd}
N 380 -90 380 -30 {lab=avdd}
N -340 0 0 0 {lab=vocm}
N 0 0 340 0 {lab=vocm}
N -580 30 -580 170 {lab=sa1}
N -580 80 -510 80 {lab=sa1}
N -380 30 -380 170 {lab=sa2}
N -450 80 -380 80 {lab=sa2}
N 580 30 580 170 {lab=sb1}
N 510 80 580 80 {lab=sb1}
N 380 30 380 170 {lab=sb2}
N 380 80 450 80 {lab=sb2}
N -340 200 0 200 {lab=nb}
N 0 200 340 200 {lab=nb}
N -580 230 -580 300 {lab=avss}
N -380 230 -380 300 {lab=avss}
N 380 230 380 300 {lab=avss}
N 580 230 580 300 {lab=avss}
N -580 300 580 300 {lab=avss}
C {lab_pin.sym} -140 -420 0 0 {name=l1 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -320 0 0 {name=MD l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -320 0 1 {name=l2 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -320 0 1 {name=MF l=1u w=48.5u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -320 0 0 {name=l3 lab=avdd}
C {lab_pin.sym} 120 -320 0 1 {name=l4 lab=pb}
C {lab_pin.sym} 0 -200 0 0 {name=l5 lab=cmc}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 0 0 0 {name=MA1 l=2u w=84u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 0 0 1 {name=MA2 l=2u w=84u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -620 0 0 0 {name=l6 lab=outp}
C {lab_pin.sym} -580 0 0 1 {name=l7 lab=avss}
C {lab_pin.sym} -380 0 0 0 {name=l8 lab=avss}
C {lab_pin.sym} -380 -90 0 0 {name=l9 lab=avdd}
C {sg13g2_pr/rppd.sym} -480 80 3 0 {name=RA w=1e-6 l=136e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -510 80 0 1 {name=l10 lab=sa1}
C {lab_pin.sym} -450 80 0 0 {name=l11 lab=sa2}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 200 0 0 {name=MTA1 l=4u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 200 0 1 {name=MTA2 l=4u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -620 200 0 0 {name=l12 lab=nb}
C {lab_pin.sym} -580 200 0 1 {name=l13 lab=avss}
C {lab_pin.sym} -380 200 0 0 {name=l14 lab=avss}
C {lab_pin.sym} 0 0 0 0 {name=l15 lab=vocm}
C {lab_pin.sym} 0 200 0 0 {name=l16 lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=MB2 l=2u w=84u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 1 {name=MB1 l=2u w=84u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 0 0 1 {name=l17 lab=outn}
C {lab_pin.sym} 380 0 0 1 {name=l18 lab=avss}
C {lab_pin.sym} 580 0 0 0 {name=l19 lab=avss}
C {lab_pin.sym} 380 -90 0 0 {name=l20 lab=avdd}
C {sg13g2_pr/rppd.sym} 480 80 1 0 {name=RB w=1e-6 l=136e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 510 80 0 1 {name=l21 lab=sb1}
C {lab_pin.sym} 450 80 0 0 {name=l22 lab=sb2}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 200 0 0 {name=MTB2 l=4u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 1 {name=MTB1 l=4u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 200 0 1 {name=l23 lab=nb}
C {lab_pin.sym} 380 200 0 1 {name=l24 lab=avss}
C {lab_pin.sym} 580 200 0 0 {name=l25 lab=avss}
C {lab_pin.sym} 0 300 0 0 {name=l26 lab=avss}
