v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Select level shifter} -300 -500 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=sel}
C {iopin.sym} -300 280 0 1 {name=p2 lab=hold}
C {iopin.sym} 880 0 0 0 {name=p3 lab=en}
C {iopin.sym} 1100 0 0 0 {name=p4 lab=enb}
C {iopin.sym} -300 -120 0 1 {name=p5 lab=dvdd}
C {iopin.sym} -300 -400 0 1 {name=p6 lab=avdd}
C {iopin.sym} -300 200 0 1 {name=p7 lab=avss}
N -300 -400 1200 -400 {lab=avdd}
N -300 200 1440 200 {lab=avss}
N -300 -120 20 -120 {lab=dvdd}
N -300 0 -40 0 {lab=sel}
N -40 -60 -40 0 {lab=sel}
N -40 0 -40 60 {lab=sel}
N -40 -60 -20 -60 {lab=sel}
N -40 60 -20 60 {lab=sel}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -120 20 -90 {lab=dvdd}
N 20 -90 20 -60 {lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 60 20 90 {lab=avss}
N 20 90 20 200 {lab=avss}
T {dvdd inverter, only
drives one gate} -120 120 0 0 0.2 0.2 {}
N 20 -30 20 0 {lab=selb}
N 20 0 20 30 {lab=selb}
N 20 0 100 0 {lab=selb}
C {lab_pin.sym} 100 0 2 0 {name=l1 lab=selb}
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
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=sel}
N 260 100 260 130 {lab=avss}
N 260 130 260 200 {lab=avss}
T {pull-down at dvdd 1.08 V, 1.5x the
1.55u flip width at ss -40 C, avdd 3.6 V} 100 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 100 0 1 {name=M2 l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 100 0 1 {name=l5 lab=selb}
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
N 520 -60 740 -60 {lab=xb}
N 740 -100 740 -60 {lab=xb}
N 740 -60 740 60 {lab=xb}
N 740 -100 760 -100 {lab=xb}
N 740 60 760 60 {lab=xb}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -100 0 0 {name=M7 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 -250 800 -220 {lab=avddf}
N 800 -160 800 -130 {lab=enp}
N 800 -130 800 -100 {lab=enp}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -190 0 0 {name=M10 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -190 0 0 {name=l11 lab=hold}
C {lab_pin.sym} 800 -190 0 1 {name=l12 lab=avddf}
T {hold cuts en's pull-up, so hold
opens a channel even with sel high} 600 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 60 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 880 0 880 30 {lab=en}
C {lab_pin.sym} 840 60 0 0 {name=l13 lab=hold}
C {lab_pin.sym} 880 90 0 1 {name=l14 lab=avss}
C {lab_pin.sym} 880 60 0 1 {name=l15 lab=avss}
T {en buffer on the filtered rail so
avdd ripple stays off the NMOS gates} 820 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 60 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 60 800 90 {lab=avss}
N 800 90 800 200 {lab=avss}
T {en buffer, drives the
tgate NMOS gates} 700 120 0 0 0.2 0.2 {}
N 800 -70 800 0 {lab=en}
N 800 0 800 30 {lab=en}
N 800 0 880 0 {lab=en}
N 960 -100 960 0 {lab=x}
N 960 0 960 60 {lab=x}
N 960 -100 980 -100 {lab=x}
N 960 60 980 60 {lab=x}
C {lab_pin.sym} 960 0 0 0 {name=l8 lab=x}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=M9 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 -400 1020 -130 {lab=avdd}
N 1020 -130 1020 -100 {lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 60 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 60 1020 90 {lab=avss}
N 1020 90 1020 200 {lab=avss}
T {enb buffer, drives
the tgate PMOS gates} 1040 40 0 0 0.2 0.2 {}
N 1020 -70 1020 0 {lab=enb}
N 1020 0 1020 30 {lab=enb}
N 1020 0 1100 0 {lab=enb}
C {sg13g2_pr/rppd.sym} 1200 -330 0 0 {name=R1 w=0.5u l=1540u model=rppd body=avss spiceprefix=X b=0 m=1}
N 1200 -400 1200 -360 {lab=avdd}
N 1200 -300 1200 -250 {lab=avddf}
N 800 -250 1200 -250 {lab=avddf}
N 1200 -250 1440 -250 {lab=avddf}
C {lab_pin.sym} 1100 -250 3 0 {name=l9 lab=avddf}
T {about 800 kohm, with C1 to C4 puts
the en rail pole near 20 kHz} 1220 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 -190 0 0 {name=C1 model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
N 1260 -250 1260 -220 {lab=avddf}
N 1260 -160 1260 200 {lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1320 -190 0 0 {name=C2 model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
N 1320 -250 1320 -220 {lab=avddf}
N 1320 -160 1320 200 {lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1380 -190 0 0 {name=C3 model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
N 1380 -250 1380 -220 {lab=avddf}
N 1380 -160 1380 200 {lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1440 -190 0 0 {name=C4 model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
N 1440 -250 1440 -220 {lab=avddf}
N 1440 -160 1440 200 {lab=avss}
T {2.5 pF each, an en edge droops
the rail by 30 to 65 mV} 1250 -100 0 0 0.2 0.2 {}
