v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Idle shunt enable} -300 -480 0 0 0.4 0.4 {}
C {iopin.sym} -300 200 0 1 {name=p1 lab=en0}
C {iopin.sym} -300 230 0 1 {name=p2 lab=en1}
C {iopin.sym} -300 260 0 1 {name=p3 lab=en2}
C {iopin.sym} -300 290 0 1 {name=p4 lab=en3}
C {iopin.sym} 720 0 0 0 {name=p5 lab=en}
C {iopin.sym} 500 200 1 0 {name=p6 lab=enb}
C {iopin.sym} -300 -400 0 1 {name=p7 lab=avdd}
C {iopin.sym} -300 120 0 1 {name=p8 lab=avss}
N -300 -400 620 -400 {lab=avdd}
N -300 120 620 120 {lab=avss}
N 20 -400 20 -370 {lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -340 0 0 {name=MP0 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -340 0 0 {name=l1 lab=en0}
C {lab_pin.sym} 20 -340 0 1 {name=l2 lab=avdd}
N 20 -310 20 -290 {lab=s1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -260 0 0 {name=MP1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -260 0 0 {name=l3 lab=en1}
C {lab_pin.sym} 20 -260 0 1 {name=l4 lab=avdd}
N 20 -230 20 -210 {lab=s2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=MP2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -180 0 0 {name=l5 lab=en2}
C {lab_pin.sym} 20 -180 0 1 {name=l6 lab=avdd}
N 20 -150 20 -130 {lab=s3}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP3 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l7 lab=en3}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=avdd}
T {series stack of four, 4u so en
rises as fast as it falls} 60 -300 0 0 0.2 0.2 {}
N 20 -70 20 0 {lab=nor}
N -40 0 20 0 {lab=nor}
N 20 0 60 0 {lab=nor}
N 60 0 160 0 {lab=nor}
N 160 0 260 0 {lab=nor}
N 260 0 360 0 {lab=nor}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 60 0 0 {name=MN0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -40 0 -40 30 {lab=nor}
N -40 60 -40 90 {lab=avss}
N -40 90 -40 120 {lab=avss}
C {lab_pin.sym} -80 60 0 0 {name=l9 lab=en0}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 60 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 0 60 30 {lab=nor}
N 60 60 60 90 {lab=avss}
N 60 90 60 120 {lab=avss}
C {lab_pin.sym} 20 60 0 0 {name=l10 lab=en1}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 60 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 160 0 160 30 {lab=nor}
N 160 60 160 90 {lab=avss}
N 160 90 160 120 {lab=avss}
C {lab_pin.sym} 120 60 0 0 {name=l11 lab=en2}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 60 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 260 0 260 30 {lab=nor}
N 260 60 260 90 {lab=avss}
N 260 90 260 120 {lab=avss}
C {lab_pin.sym} 220 60 0 0 {name=l12 lab=en3}
T {NOR pull-downs, one a channel enable} -80 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -60 0 0 {name=MP4 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 0 {name=MN4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 360 -60 360 0 {lab=nor}
N 360 0 360 60 {lab=nor}
N 360 -60 380 -60 {lab=nor}
N 360 60 380 60 {lab=nor}
N 420 -400 420 -90 {lab=avdd}
N 420 -90 420 -60 {lab=avdd}
N 420 60 420 90 {lab=avss}
N 420 90 420 120 {lab=avss}
N 420 -30 420 0 {lab=enb}
N 420 0 420 30 {lab=enb}
T {enb driver for
the shunt PMOS gates} 440 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -60 0 0 {name=MP5 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 60 0 0 {name=MN5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 520 -60 520 0 {lab=enb}
N 520 0 520 60 {lab=enb}
N 520 -60 540 -60 {lab=enb}
N 520 60 540 60 {lab=enb}
N 580 -400 580 -90 {lab=avdd}
N 580 -90 580 -60 {lab=avdd}
N 580 60 580 90 {lab=avss}
N 580 90 580 120 {lab=avss}
N 580 -30 580 0 {lab=en}
N 580 0 580 30 {lab=en}
T {en driver for
the shunt NMOS gates} 600 150 0 0 0.2 0.2 {}
N 420 0 500 0 {lab=enb}
N 500 0 520 0 {lab=enb}
N 500 0 500 200 {lab=enb}
N 580 0 720 0 {lab=en}
C {lab_pin.sym} 20 -290 0 1 {name=l20 lab=s1}
C {lab_pin.sym} 20 -210 0 1 {name=l21 lab=s2}
C {lab_pin.sym} 20 -130 0 1 {name=l22 lab=s3}
C {lab_pin.sym} 300 0 3 0 {name=l23 lab=nor}
