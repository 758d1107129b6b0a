v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dvdd presence monitor} -300 -480 0 0 0.4 0.4 {}
C {iopin.sym} -300 60 0 1 {name=p1 lab=dvdd}
C {iopin.sym} 720 0 0 0 {name=p2 lab=hold}
C {iopin.sym} -300 -400 0 1 {name=p3 lab=avdd}
C {iopin.sym} -300 120 0 1 {name=p4 lab=avss}
N -300 -400 620 -400 {lab=avdd}
N -300 120 620 120 {lab=avss}
N 20 -400 20 -370 {lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -340 0 0 {name=M2 l=30u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -340 0 0 {name=l1 lab=avss}
C {lab_pin.sym} 20 -340 0 1 {name=l2 lab=avdd}
N 20 -310 20 -290 {lab=s1}
C {lab_pin.sym} 20 -290 0 1 {name=l20 lab=s1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -260 0 0 {name=M3 l=30u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -260 0 0 {name=l3 lab=avss}
C {lab_pin.sym} 20 -260 0 1 {name=l4 lab=avdd}
N 20 -230 20 -210 {lab=s2}
C {lab_pin.sym} 20 -210 0 1 {name=l21 lab=s2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=M4 l=30u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -180 0 0 {name=l5 lab=avss}
C {lab_pin.sym} 20 -180 0 1 {name=l6 lab=avdd}
N 20 -150 20 -130 {lab=s3}
C {lab_pin.sym} 20 -130 0 1 {name=l22 lab=s3}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M5 l=30u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l7 lab=avss}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=avdd}
T {series long PMOS, load under
0.5 uA at every corner} 110 -300 0 0 0.2 0.2 {}
N 20 -70 20 0 {lab=x}
N 20 0 20 30 {lab=x}
N 20 0 360 0 {lab=x}
C {lab_pin.sym} 200 0 3 0 {name=l30 lab=x}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=M1 l=5u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -300 60 -20 60 {lab=dvdd}
N 20 60 20 90 {lab=avss}
N 20 90 20 120 {lab=avss}
T {narrow long sense device puts the
dvdd trip between 0.72 and 0.92 V} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -120 -200 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
N -120 -400 -120 -230 {lab=avdd}
N -120 -170 -120 0 {lab=x}
N -120 0 20 0 {lab=x}
T {55 fF lifts x with avdd, so hold
is high from the start of a ramp} -280 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -60 0 0 {name=M7 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 0 {name=M6 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 360 -60 360 0 {lab=x}
N 360 0 360 60 {lab=x}
N 360 -60 380 -60 {lab=x}
N 360 60 380 60 {lab=x}
N 420 -400 420 -90 {lab=avdd}
N 420 -90 420 -60 {lab=avdd}
N 420 60 420 90 {lab=avss}
N 420 90 420 120 {lab=avss}
N 420 -30 420 0 {lab=holdb}
N 420 0 420 30 {lab=holdb}
T {first inverter kept weak
to limit crowbar current} 440 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -60 0 0 {name=M9 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 60 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 520 -60 520 0 {lab=holdb}
N 520 0 520 60 {lab=holdb}
N 520 -60 540 -60 {lab=holdb}
N 520 60 540 60 {lab=holdb}
N 580 -400 580 -90 {lab=avdd}
N 580 -90 580 -60 {lab=avdd}
N 580 60 580 90 {lab=avss}
N 580 90 580 120 {lab=avss}
N 580 -30 580 0 {lab=hold}
N 580 0 580 30 {lab=hold}
T {hold driver for
four lshift gates} 600 150 0 0 0.2 0.2 {}
N 420 0 520 0 {lab=holdb}
C {lab_pin.sym} 470 0 3 0 {name=l31 lab=holdb}
N 580 0 720 0 {lab=hold}
