v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Idle shunt enable, eight channels} -300 -520 0 0 0.4 0.4 {}
C {iopin.sym} -300 300 0 1 {name=p1 lab=en0}
C {iopin.sym} -300 330 0 1 {name=p2 lab=en1}
C {iopin.sym} -300 360 0 1 {name=p3 lab=en2}
C {iopin.sym} -300 390 0 1 {name=p4 lab=en3}
C {iopin.sym} -300 420 0 1 {name=p5 lab=en4}
C {iopin.sym} -300 450 0 1 {name=p6 lab=en5}
C {iopin.sym} -300 480 0 1 {name=p7 lab=en6}
C {iopin.sym} -300 510 0 1 {name=p8 lab=en7}
C {iopin.sym} 1240 0 0 0 {name=p9 lab=en}
C {iopin.sym} 1000 320 0 0 {name=p10 lab=enb}
C {iopin.sym} -300 -460 0 1 {name=p11 lab=avdd}
C {iopin.sym} -300 240 0 1 {name=p12 lab=avss}
N -300 -460 1120 -460 {lab=avdd}
N -300 240 1120 240 {lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MP0 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=en0}
N 20 -460 20 -430 {lab=avdd}
N 20 -430 20 -400 {lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -320 0 0 {name=MP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -320 0 0 {name=l2 lab=en1}
C {lab_pin.sym} 20 -320 0 1 {name=l3 lab=avdd}
N 20 -370 20 -350 {lab=na1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 0 {name=MP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -240 0 0 {name=l4 lab=en2}
C {lab_pin.sym} 20 -240 0 1 {name=l5 lab=avdd}
N 20 -290 20 -270 {lab=na2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=MP3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -160 0 0 {name=l6 lab=en3}
C {lab_pin.sym} 20 -160 0 1 {name=l7 lab=avdd}
N 20 -210 20 -190 {lab=na3}
N 20 -130 20 0 {lab=na}
N -40 0 20 0 {lab=na}
N 20 0 60 0 {lab=na}
N 60 0 160 0 {lab=na}
N 160 0 260 0 {lab=na}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 60 0 0 {name=MN0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 60 0 0 {name=l8 lab=en0}
N -40 0 -40 30 {lab=na}
N -40 60 -40 90 {lab=avss}
N -40 90 -40 240 {lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 60 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 60 0 0 {name=l9 lab=en1}
N 60 0 60 30 {lab=na}
N 60 60 60 90 {lab=avss}
N 60 90 60 240 {lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 60 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 60 0 0 {name=l10 lab=en2}
N 160 0 160 30 {lab=na}
N 160 60 160 90 {lab=avss}
N 160 90 160 240 {lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 60 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 60 0 0 {name=l11 lab=en3}
N 260 0 260 30 {lab=na}
N 260 60 260 90 {lab=avss}
N 260 90 260 240 {lab=avss}
C {lab_pin.sym} 200 0 3 0 {name=l12 lab=na}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -400 0 0 {name=MP4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -400 0 0 {name=l13 lab=en4}
N 440 -460 440 -430 {lab=avdd}
N 440 -430 440 -400 {lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -320 0 0 {name=MP5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -320 0 0 {name=l14 lab=en5}
C {lab_pin.sym} 440 -320 0 1 {name=l15 lab=avdd}
N 440 -370 440 -350 {lab=nb1}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -240 0 0 {name=MP6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -240 0 0 {name=l16 lab=en6}
C {lab_pin.sym} 440 -240 0 1 {name=l17 lab=avdd}
N 440 -290 440 -270 {lab=nb2}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -160 0 0 {name=MP7 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -160 0 0 {name=l18 lab=en7}
C {lab_pin.sym} 440 -160 0 1 {name=l19 lab=avdd}
N 440 -210 440 -190 {lab=nb3}
N 440 -130 440 0 {lab=nb}
N 380 0 440 0 {lab=nb}
N 440 0 480 0 {lab=nb}
N 480 0 580 0 {lab=nb}
N 580 0 680 0 {lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 60 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 60 0 0 {name=l20 lab=en4}
N 380 0 380 30 {lab=nb}
N 380 60 380 90 {lab=avss}
N 380 90 380 240 {lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 60 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 60 0 0 {name=l21 lab=en5}
N 480 0 480 30 {lab=nb}
N 480 60 480 90 {lab=avss}
N 480 90 480 240 {lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 60 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 60 0 0 {name=l22 lab=en6}
N 580 0 580 30 {lab=nb}
N 580 60 580 90 {lab=avss}
N 580 90 580 240 {lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 60 0 0 {name=MN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 60 0 0 {name=l23 lab=en7}
N 680 0 680 30 {lab=nb}
N 680 60 680 90 {lab=avss}
N 680 90 680 240 {lab=avss}
C {lab_pin.sym} 620 0 3 0 {name=l24 lab=nb}
T {series stack of four at 2u,
only the closing edge waits on it} 100 -300 0 0 0.2 0.2 {}
T {one pull-down for each enable} -80 110 0 0 0.2 0.2 {}
T {matches MP0 to MP3} 520 -300 0 0 0.2 0.2 {}
T {matches MN0 to MN3} 340 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -60 0 0 {name=MP8 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -60 0 0 {name=l25 lab=na}
N 860 -460 860 -90 {lab=avdd}
N 860 -90 860 -60 {lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -60 0 0 {name=MP9 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -60 0 0 {name=l26 lab=nb}
N 960 -460 960 -90 {lab=avdd}
N 960 -90 960 -60 {lab=avdd}
N 860 -30 860 0 {lab=enb}
N 960 -30 960 0 {lab=enb}
N 860 0 860 30 {lab=enb}
N 860 0 960 0 {lab=enb}
N 960 0 1000 0 {lab=enb}
N 1000 0 1060 0 {lab=enb}
N 1000 0 1000 320 {lab=enb}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 60 0 0 {name=MN8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 60 0 0 {name=l27 lab=na}
C {lab_pin.sym} 860 60 0 1 {name=l28 lab=avss}
N 860 90 860 110 {lab=sn}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 140 0 0 {name=MN9 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 140 0 0 {name=l29 lab=nb}
N 860 140 860 170 {lab=avss}
N 860 170 860 240 {lab=avss}
T {either PMOS alone lifts enb against
the idle PMOS gates, about 0.2 pF} 880 -220 0 0 0.2 0.2 {}
T {series pair, closing
edge not timed} 880 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -60 0 0 {name=MP10 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 60 0 0 {name=MN10 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1080 -60 1060 -60 {lab=enb}
N 1060 -60 1060 0 {lab=enb}
N 1060 0 1060 60 {lab=enb}
N 1060 60 1080 60 {lab=enb}
N 1120 -460 1120 -90 {lab=avdd}
N 1120 -90 1120 -60 {lab=avdd}
N 1120 -30 1120 0 {lab=en}
N 1120 0 1120 30 {lab=en}
N 1120 60 1120 90 {lab=avss}
N 1120 90 1120 240 {lab=avss}
N 1120 0 1240 0 {lab=en}
T {pulls en down fast against the
idle NMOS gates, about 0.1 pF} 1140 60 0 0 0.2 0.2 {}
