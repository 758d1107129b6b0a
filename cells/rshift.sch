v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Refresh phase level shifter} -300 -500 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=ref}
C {iopin.sym} -300 280 0 1 {name=p2 lab=hold}
C {iopin.sym} 1640 -100 0 0 {name=p3 lab=r}
C {iopin.sym} 1640 0 0 0 {name=p4 lab=rb}
C {iopin.sym} -300 -120 0 1 {name=p5 lab=dvdd}
C {iopin.sym} -300 -400 0 1 {name=p6 lab=avdd}
C {iopin.sym} -300 200 0 1 {name=p7 lab=avss}
N -300 -400 1480 -400 {lab=avdd}
N -300 200 1480 200 {lab=avss}
N -300 -120 20 -120 {lab=dvdd}
N -300 0 -40 0 {lab=ref}
N -40 -60 -40 0 {lab=ref}
N -40 0 -40 60 {lab=ref}
N -40 -60 -20 -60 {lab=ref}
N -40 60 -20 60 {lab=ref}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -120 20 -90 {lab=dvdd}
N 20 -90 20 -60 {lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 60 20 90 {lab=avss}
N 20 90 20 200 {lab=avss}
T {dvdd inverter, only
drives one gate} -120 120 0 0 0.2 0.2 {}
N 20 -30 20 0 {lab=refn}
N 20 0 20 30 {lab=refn}
N 20 0 100 0 {lab=refn}
C {lab_pin.sym} 100 0 2 0 {name=l1 lab=refn}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -200 0 0 {name=M3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 260 -400 260 -230 {lab=avdd}
N 260 -230 260 -200 {lab=avdd}
T {weak long load so the
1.08 V pull-down can flip it} 80 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -200 0 1 {name=M4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 460 -400 460 -230 {lab=avdd}
N 460 -230 460 -200 {lab=avdd}
T {matches M3} 500 -260 0 0 0.2 0.2 {}
N 260 -170 260 -140 {lab=xb}
N 260 -140 260 -60 {lab=xb}
N 260 -60 260 70 {lab=xb}
N 460 -170 460 -100 {lab=x}
N 460 -100 460 20 {lab=x}
N 460 20 460 70 {lab=x}
N 460 -100 200 -100 {lab=x}
N 200 -100 200 -200 {lab=x}
N 200 -200 220 -200 {lab=x}
N 260 -60 520 -60 {lab=xb}
N 520 -60 520 -200 {lab=xb}
N 520 -200 500 -200 {lab=xb}
C {lab_pin.sym} 260 -20 0 0 {name=l2 lab=xb}
C {lab_pin.sym} 460 40 0 1 {name=l3 lab=x}
C {sg13g2_pr/cap_cmim.sym} 340 -300 0 0 {name=C5 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
N 340 -400 340 -330 {lab=avdd}
N 340 -270 340 -140 {lab=xb}
N 340 -140 260 -140 {lab=xb}
T {55 fF, five times the node, lifts xb
with avdd so the latch powers up off} 360 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 100 0 0 {name=M1 l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=ref}
N 260 100 260 130 {lab=avss}
N 260 130 260 200 {lab=avss}
T {pull-down at dvdd 1.08 V, 1.5x the
1.55u flip width at ss -40 C, avdd 3.6 V} 100 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 100 0 1 {name=M2 l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 100 0 1 {name=l5 lab=refn}
N 460 100 460 130 {lab=avss}
N 460 130 460 200 {lab=avss}
T {matches M1} 420 160 0 0 0.2 0.2 {}
N 460 20 660 20 {lab=x}
N 660 20 660 70 {lab=x}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 100 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 100 0 0 {name=l6 lab=hold}
N 660 100 660 130 {lab=avss}
N 660 130 660 200 {lab=avss}
T {hold reset, full avdd
drive beats M4 by far} 580 220 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 280 0 1 {name=l7 lab=hold}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -60 0 0 {name=M7 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 60 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 840 -60 820 -60 {lab=x}
N 820 -60 820 0 {lab=x}
N 820 0 820 60 {lab=x}
N 820 60 840 60 {lab=x}
C {lab_pin.sym} 820 0 0 0 {name=l21 lab=x}
N 880 -400 880 -90 {lab=avdd}
N 880 -90 880 -60 {lab=avdd}
N 880 -30 880 0 {lab=xi}
N 880 0 880 30 {lab=xi}
N 880 60 880 90 {lab=avss}
N 880 90 880 200 {lab=avss}
N 880 0 920 0 {lab=xi}
C {lab_pin.sym} 920 0 0 1 {name=l22 lab=xi}
T {x alone feeds both outputs,
so hold sets r and rb at once} 800 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -60 0 0 {name=M9 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 60 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1040 -60 1020 -60 {lab=xi}
N 1020 -60 1020 0 {lab=xi}
N 1020 0 1020 60 {lab=xi}
N 1020 60 1040 60 {lab=xi}
C {lab_pin.sym} 1020 0 0 0 {name=l23 lab=xi}
N 1080 -400 1080 -90 {lab=avdd}
N 1080 -90 1080 -60 {lab=avdd}
N 1080 -30 1080 0 {lab=r}
N 1080 0 1080 30 {lab=r}
N 1080 60 1080 90 {lab=avss}
N 1080 90 1080 200 {lab=avss}
N 1080 0 1120 0 {lab=r}
C {lab_pin.sym} 1120 0 0 1 {name=l24 lab=r}
T {r driver, as the select
buffers, 0.4 pF in 2 ns} 1000 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -60 0 0 {name=M11 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 60 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1240 -60 1220 -60 {lab=xi}
N 1220 -60 1220 0 {lab=xi}
N 1220 0 1220 60 {lab=xi}
N 1220 60 1240 60 {lab=xi}
C {lab_pin.sym} 1220 0 0 0 {name=l25 lab=xi}
N 1280 -400 1280 -90 {lab=avdd}
N 1280 -90 1280 -60 {lab=avdd}
N 1280 -30 1280 0 {lab=y}
N 1280 0 1280 30 {lab=y}
N 1280 60 1280 90 {lab=avss}
N 1280 90 1280 200 {lab=avss}
N 1280 0 1320 0 {lab=y}
C {lab_pin.sym} 1320 0 0 1 {name=l26 lab=y}
T {matches M6 and M7} 1200 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 -60 0 0 {name=M13 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 60 0 0 {name=M12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1440 -60 1420 -60 {lab=y}
N 1420 -60 1420 0 {lab=y}
N 1420 0 1420 60 {lab=y}
N 1420 60 1440 60 {lab=y}
C {lab_pin.sym} 1420 0 0 0 {name=l27 lab=y}
N 1480 -400 1480 -90 {lab=avdd}
N 1480 -90 1480 -60 {lab=avdd}
N 1480 -30 1480 0 {lab=rb}
N 1480 0 1480 30 {lab=rb}
N 1480 60 1480 90 {lab=avss}
N 1480 90 1480 200 {lab=avss}
N 1480 0 1640 0 {lab=rb}
T {rb driver,
matches r's} 1400 -200 0 0 0.2 0.2 {}
