v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Select level shifter} -300 -500 0 0 0.4 0.4 {}
T {Typed out by schematics.tcl from its table, edit it there} -300 -540 0 0 0.2 0.2 {}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=sel}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=hold}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=en}
C {iopin.sym} -300 -320 0 0 {name=p4 lab=enb}
C {iopin.sym} -300 -300 0 0 {name=p5 lab=dvdd}
C {iopin.sym} -300 -280 0 0 {name=p6 lab=avdd}
C {iopin.sym} -300 -260 0 0 {name=p7 lab=avss}
T {dvdd inverter, only drives one gate} 60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=selb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=avss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avss}
T {dvdd inverter, only drives one gate} 860 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l5 lab=selb}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=sel}
C {lab_pin.sym} 820 -30 0 0 {name=l7 lab=dvdd}
C {lab_pin.sym} 820 0 0 0 {name=l8 lab=dvdd}
T {pull-down at dvdd 1.08 V, 1.5x the 1.55u flip width at ss -40 C, avdd 3.6 V} 1660 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M1 l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l9 lab=xb}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=sel}
C {lab_pin.sym} 1620 30 0 0 {name=l11 lab=avss}
C {lab_pin.sym} 1620 0 0 0 {name=l12 lab=avss}
T {matches M1} 2460 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=M2 l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l13 lab=x}
C {lab_pin.sym} 2380 0 0 0 {name=l14 lab=selb}
C {lab_pin.sym} 2420 30 0 0 {name=l15 lab=avss}
C {lab_pin.sym} 2420 0 0 0 {name=l16 lab=avss}
T {weak long load so the 1.08 V pull-down can flip it} 60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l17 lab=xb}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=x}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=avdd}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=avdd}
T {matches M3} 860 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=M4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l21 lab=x}
C {lab_pin.sym} 780 300 0 0 {name=l22 lab=xb}
C {lab_pin.sym} 820 270 0 0 {name=l23 lab=avdd}
C {lab_pin.sym} 820 300 0 0 {name=l24 lab=avdd}
T {hold reset, full avdd drive beats M4 by far} 1660 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l25 lab=x}
C {lab_pin.sym} 1580 300 0 0 {name=l26 lab=hold}
C {lab_pin.sym} 1620 330 0 0 {name=l27 lab=avss}
C {lab_pin.sym} 1620 300 0 0 {name=l28 lab=avss}
T {en buffer, drives the tgate NMOS gates} 2460 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l29 lab=en}
C {lab_pin.sym} 2380 300 0 0 {name=l30 lab=xb}
C {lab_pin.sym} 2420 330 0 0 {name=l31 lab=avss}
C {lab_pin.sym} 2420 300 0 0 {name=l32 lab=avss}
T {en buffer on the filtered rail so avdd ripple stays off the NMOS gates} 60 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M7 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l33 lab=en}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=xb}
C {lab_pin.sym} 20 570 0 0 {name=l35 lab=avddf}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=avddf}
T {enb buffer, drives the tgate PMOS gates} 860 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l37 lab=enb}
C {lab_pin.sym} 780 600 0 0 {name=l38 lab=x}
C {lab_pin.sym} 820 630 0 0 {name=l39 lab=avss}
C {lab_pin.sym} 820 600 0 0 {name=l40 lab=avss}
T {enb buffer, drives the tgate PMOS gates} 1660 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=M9 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l41 lab=enb}
C {lab_pin.sym} 1580 600 0 0 {name=l42 lab=x}
C {lab_pin.sym} 1620 570 0 0 {name=l43 lab=avdd}
C {lab_pin.sym} 1620 600 0 0 {name=l44 lab=avdd}
T {about 800 kohm, with C1 to C4 puts the en rail pole near 20 kHz} 2460 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=R1 w=0.5u l=1540u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 570 0 0 {name=l45 lab=avdd}
C {lab_pin.sym} 2400 630 0 0 {name=l46 lab=avddf}
T {2.5 pF each, an en edge droops the rail by 30 to 65 mV} 60 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C1 model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l47 lab=avddf}
C {lab_pin.sym} 0 930 0 0 {name=l48 lab=avss}
T {2.5 pF each, an en edge droops the rail by 30 to 65 mV} 860 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=C2 model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l49 lab=avddf}
C {lab_pin.sym} 800 930 0 0 {name=l50 lab=avss}
T {2.5 pF each, an en edge droops the rail by 30 to 65 mV} 1660 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=C3 model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l51 lab=avddf}
C {lab_pin.sym} 1600 930 0 0 {name=l52 lab=avss}
T {2.5 pF each, an en edge droops the rail by 30 to 65 mV} 2460 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 900 0 0 {name=C4 model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 870 0 0 {name=l53 lab=avddf}
C {lab_pin.sym} 2400 930 0 0 {name=l54 lab=avss}
T {55 fF, five times the node, lifts xb with avdd so the latch powers up off} 60 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C5 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l55 lab=avdd}
C {lab_pin.sym} 0 1230 0 0 {name=l56 lab=xb}
