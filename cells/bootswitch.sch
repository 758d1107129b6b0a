v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped input switch} -400 -340 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=inp}
C {iopin.sym} -400 40 0 1 {name=p2 lab=inn}
C {iopin.sym} -400 80 0 1 {name=p3 lab=outp}
C {iopin.sym} -400 120 0 1 {name=p4 lab=outn}
C {iopin.sym} -400 160 0 1 {name=p5 lab=vocm}
C {iopin.sym} -400 200 0 1 {name=p6 lab=en}
C {iopin.sym} -400 240 0 1 {name=p7 lab=ra}
C {iopin.sym} -400 280 0 1 {name=p8 lab=rb}
C {iopin.sym} -400 320 0 1 {name=p9 lab=vboost}
C {iopin.sym} -400 360 0 1 {name=p10 lab=avdd}
C {iopin.sym} -400 400 0 1 {name=p11 lab=avss}
T {p side} 0 -220 0 0 0.3 0.3 {}
T {series switch and bottom plate} 0 -140 0 0 0.25 0.25 {}
T {bootstrap capacitor and gate drive} 480 -140 0 0 0.25 0.25 {}
T {discharge, pump and parking} 960 -140 0 0 0.25 0.25 {}
T {pump switches} 1440 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1p l=0.45u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -30 20 -50 {lab=inp}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=avss}
N 20 30 20 90 {lab=mp}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=mp}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MN2p l=0.45u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=avss}
N 20 150 20 170 {lab=outp}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=outp}
N -20 0 -40 0 {lab=gp}
N -40 0 -40 120 {lab=gp}
N -40 120 -20 120 {lab=gp}
C {lab_pin.sym} -40 60 0 0 {name=l6 lab=gp}
T {two in series give about 130 ohm at
a 3 V gate drive, under a quarter of
the path's 800 ohm with the esd resistor} 110 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=MNsp l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 250 20 230 {lab=mp}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=mp}
C {lab_pin.sym} -20 280 0 0 {name=l8 lab=sh}
C {lab_pin.sym} 20 280 0 1 {name=l9 lab=avss}
N 20 310 20 330 {lab=vocm}
C {lab_pin.sym} 20 330 0 1 {name=l10 lab=vocm}
T {shunt, ties the middle node to vocm
while the channel is off} 110 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 20 420 0 0 {name=Cmidp model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
N 20 390 20 370 {lab=mp}
C {lab_pin.sym} 20 370 0 1 {name=l11 lab=mp}
N 20 450 20 470 {lab=avss}
C {lab_pin.sym} 20 470 0 1 {name=l12 lab=avss}
T {0.2 pF, keeps the middle node from
riding up with the gate at the kick} 110 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 580 0 0 {name=MNbp l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 550 20 530 {lab=bp}
C {lab_pin.sym} 20 530 0 1 {name=l13 lab=bp}
C {lab_pin.sym} -20 580 0 0 {name=l14 lab=on2}
C {lab_pin.sym} 20 580 0 1 {name=l15 lab=avss}
N 20 610 20 690 {lab=inp}
C {lab_pin.sym} 20 650 0 1 {name=l16 lab=inp}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=MPbp l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l17 lab=on2b}
C {lab_pin.sym} 20 720 0 1 {name=l18 lab=avdd}
N 20 750 20 850 {lab=bp}
C {lab_pin.sym} 20 800 0 1 {name=l19 lab=bp}
T {plain transmission gate, enough for
a bottom plate over 0.9 to 2.4 V} 110 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=MN12p l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 880 0 0 {name=l20 lab=bot}
N 20 880 20 910 {lab=avss}
N 20 910 20 930 {lab=avss}
C {lab_pin.sym} 20 930 0 1 {name=l21 lab=avss}
T {first discharge step, slow enough
that the gate follows the top plate} 110 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1020 0 0 {name=MNhp l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 990 20 970 {lab=bp}
C {lab_pin.sym} 20 970 0 1 {name=l22 lab=bp}
C {lab_pin.sym} -20 1020 0 0 {name=l23 lab=win}
N 20 1020 20 1050 {lab=avss}
N 20 1050 20 1070 {lab=avss}
C {lab_pin.sym} 20 1070 0 1 {name=l24 lab=avss}
T {holds the bottom plate at avss while
the kick draws charge from the capacitor} 110 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=Cmp model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
N 500 -30 500 -50 {lab=tp}
C {lab_pin.sym} 500 -50 0 1 {name=l25 lab=tp}
N 500 30 500 50 {lab=bp}
C {lab_pin.sym} 500 50 0 1 {name=l26 lab=bp}
T {5.4 pF bootstrap capacitor, over ten
times the gate load, so the kick lands
within 10% of vboost} 590 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 160 0 0 {name=MP3p l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 500 130 500 160 {lab=tp}
N 500 130 500 110 {lab=tp}
C {lab_pin.sym} 500 110 0 1 {name=l27 lab=tp}
C {lab_pin.sym} 460 160 0 0 {name=l28 lab=gp}
N 500 190 500 210 {lab=vboost}
C {lab_pin.sym} 500 210 0 1 {name=l29 lab=vboost}
T {well on tp, recharges Cm from vboost
while off} 590 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 300 0 0 {name=MP8p l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 500 270 500 300 {lab=tp}
N 500 270 500 250 {lab=tp}
C {lab_pin.sym} 500 250 0 1 {name=l30 lab=tp}
C {lab_pin.sym} 460 300 0 0 {name=l31 lab=kp}
N 500 330 500 350 {lab=gp}
C {lab_pin.sym} 500 350 0 1 {name=l32 lab=gp}
T {well on tp, charges the gate from Cm
in about 2 ns} 590 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 440 0 0 {name=MP6p l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 500 410 500 440 {lab=tp}
N 500 410 500 390 {lab=tp}
C {lab_pin.sym} 500 390 0 1 {name=l33 lab=tp}
N 500 470 500 530 {lab=kp}
C {lab_pin.sym} 500 500 0 1 {name=l34 lab=kp}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 560 0 0 {name=MN7p l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 560 0 1 {name=l35 lab=avss}
N 500 590 500 610 {lab=bp}
C {lab_pin.sym} 500 610 0 1 {name=l36 lab=bp}
N 460 440 440 440 {lab=gp}
N 440 440 440 560 {lab=gp}
N 440 560 460 560 {lab=gp}
C {lab_pin.sym} 440 500 0 0 {name=l37 lab=gp}
T {weak inverter in the floating domain
keeps MP8p on while the gate is high,
MN5p overrides it} 590 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 700 0 0 {name=MN5p l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 500 670 500 650 {lab=kp}
C {lab_pin.sym} 500 650 0 1 {name=l38 lab=kp}
C {lab_pin.sym} 460 700 0 0 {name=l39 lab=kick}
C {lab_pin.sym} 500 700 0 1 {name=l40 lab=avss}
N 500 730 500 750 {lab=bp}
C {lab_pin.sym} 500 750 0 1 {name=l41 lab=bp}
T {the kick} 590 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 840 0 0 {name=MPup l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 500 810 500 840 {lab=avdd}
N 500 810 500 790 {lab=avdd}
C {lab_pin.sym} 500 790 0 1 {name=l42 lab=avdd}
C {lab_pin.sym} 460 840 0 0 {name=l43 lab=off2b}
N 500 870 500 890 {lab=kp}
C {lab_pin.sym} 500 890 0 1 {name=l44 lab=kp}
T {opens MP8p at the second step, so Cm
keeps its charge, small to limit the
gate bump it couples} 590 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 980 0 0 {name=Cn8p model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
N 500 950 500 930 {lab=kp}
C {lab_pin.sym} 500 930 0 1 {name=l45 lab=kp}
N 500 1010 500 1030 {lab=tp}
C {lab_pin.sym} 500 1030 0 1 {name=l46 lab=tp}
T {damps the bump on kp when MPup
releases} 590 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MNcp l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 980 -30 980 -50 {lab=gp}
C {lab_pin.sym} 980 -50 0 1 {name=l47 lab=gp}
C {lab_pin.sym} 940 0 0 0 {name=l48 lab=avdd}
C {lab_pin.sym} 980 0 0 1 {name=l49 lab=avss}
N 980 30 980 90 {lab=yp}
C {lab_pin.sym} 980 60 0 1 {name=l50 lab=yp}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 120 0 0 {name=MNdp l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 120 0 0 {name=l51 lab=dis}
N 980 120 980 150 {lab=avss}
N 980 150 980 170 {lab=avss}
C {lab_pin.sym} 980 170 0 1 {name=l52 lab=avss}
T {cascode, keeps the discharge device
under avdd} 1070 -10 0 0 0.2 0.2 {}
T {second discharge step} 1070 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 280 0 0 {name=Cp1p model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 980 250 980 230 {lab=xap}
C {lab_pin.sym} 980 230 0 1 {name=l53 lab=xap}
N 980 310 980 330 {lab=p1}
C {lab_pin.sym} 980 330 0 1 {name=l54 lab=p1}
C {sg13g2_pr/cap_cmim.sym} 980 420 0 0 {name=Cp2p model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 980 390 980 370 {lab=xbp}
C {lab_pin.sym} 980 370 0 1 {name=l55 lab=xbp}
N 980 450 980 470 {lab=p2}
C {lab_pin.sym} 980 470 0 1 {name=l56 lab=p2}
T {150 fF refresh pump, a small fraction
of Cm per swap} 1070 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 580 0 0 {name=MNxpp l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 980 550 980 530 {lab=xbp}
C {lab_pin.sym} 980 530 0 1 {name=l57 lab=xbp}
C {lab_pin.sym} 940 580 0 0 {name=l58 lab=kp}
C {lab_pin.sym} 980 580 0 1 {name=l59 lab=avss}
N 980 610 980 630 {lab=inp}
C {lab_pin.sym} 980 630 0 1 {name=l60 lab=inp}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 720 0 0 {name=MPxpp l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 980 690 980 670 {lab=xap}
C {lab_pin.sym} 980 670 0 1 {name=l61 lab=xap}
C {lab_pin.sym} 940 720 0 0 {name=l62 lab=gp}
C {lab_pin.sym} 980 720 0 1 {name=l63 lab=tp}
N 980 750 980 770 {lab=vboost}
C {lab_pin.sym} 980 770 0 1 {name=l64 lab=vboost}
T {park the pump with xap high and xbp
at the pin while off, so it starts in
the right state} 1070 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MPx1p l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1460 -30 1460 0 {lab=tp}
N 1460 -30 1460 -50 {lab=tp}
C {lab_pin.sym} 1460 -50 0 1 {name=l65 lab=tp}
N 1460 30 1460 90 {lab=xap}
C {lab_pin.sym} 1460 60 0 1 {name=l66 lab=xap}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 120 0 0 {name=MNx1p l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 120 0 1 {name=l67 lab=avss}
N 1460 150 1460 170 {lab=inp}
C {lab_pin.sym} 1460 170 0 1 {name=l68 lab=inp}
N 1420 0 1400 0 {lab=xbp}
N 1400 0 1400 120 {lab=xbp}
N 1400 120 1420 120 {lab=xbp}
C {lab_pin.sym} 1400 60 0 0 {name=l69 lab=xbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 280 0 0 {name=MPx2p l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1460 250 1460 280 {lab=tp}
N 1460 250 1460 230 {lab=tp}
C {lab_pin.sym} 1460 230 0 1 {name=l70 lab=tp}
N 1460 310 1460 370 {lab=xbp}
C {lab_pin.sym} 1460 340 0 1 {name=l71 lab=xbp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 400 0 0 {name=MNx2p l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 400 0 1 {name=l72 lab=avss}
N 1460 430 1460 450 {lab=inp}
C {lab_pin.sym} 1460 450 0 1 {name=l73 lab=inp}
N 1420 280 1400 280 {lab=xap}
N 1400 280 1400 400 {lab=xap}
N 1400 400 1420 400 {lab=xap}
C {lab_pin.sym} 1400 340 0 0 {name=l74 lab=xap}
T {weak cross-coupled pump switches,
which limit the charge lost at each
swap} 1550 190 0 0 0.2 0.2 {}
T {n side} 3800 -220 0 1 0.3 0.3 {}
T {series switch and bottom plate} 3800 -140 0 1 0.25 0.25 {}
T {bootstrap capacitor and gate drive} 3320 -140 0 1 0.25 0.25 {}
T {discharge, pump and parking} 2840 -140 0 1 0.25 0.25 {}
T {pump switches} 2360 -140 0 1 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 0 0 1 {name=MN1n l=0.45u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3780 -30 3780 -50 {lab=inn}
C {lab_pin.sym} 3780 -50 0 0 {name=l101 lab=inn}
C {lab_pin.sym} 3780 0 0 0 {name=l102 lab=avss}
N 3780 30 3780 90 {lab=mn}
C {lab_pin.sym} 3780 60 0 0 {name=l103 lab=mn}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 120 0 1 {name=MN2n l=0.45u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3780 120 0 0 {name=l104 lab=avss}
N 3780 150 3780 170 {lab=outn}
C {lab_pin.sym} 3780 170 0 0 {name=l105 lab=outn}
N 3820 0 3840 0 {lab=gn}
N 3840 0 3840 120 {lab=gn}
N 3840 120 3820 120 {lab=gn}
C {lab_pin.sym} 3840 60 0 1 {name=l106 lab=gn}
T {matches MN1p and MN2p} 3690 30 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 280 0 1 {name=MNsn l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3780 250 3780 230 {lab=mn}
C {lab_pin.sym} 3780 230 0 0 {name=l107 lab=mn}
C {lab_pin.sym} 3820 280 0 1 {name=l108 lab=sh}
C {lab_pin.sym} 3780 280 0 0 {name=l109 lab=avss}
N 3780 310 3780 330 {lab=vocm}
C {lab_pin.sym} 3780 330 0 0 {name=l110 lab=vocm}
T {matches MNsp} 3690 270 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3780 420 0 1 {name=Cmidn model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
N 3780 390 3780 370 {lab=mn}
C {lab_pin.sym} 3780 370 0 0 {name=l111 lab=mn}
N 3780 450 3780 470 {lab=avss}
C {lab_pin.sym} 3780 470 0 0 {name=l112 lab=avss}
T {matches Cmidp} 3690 410 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 580 0 1 {name=MNbn l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3780 550 3780 530 {lab=bn}
C {lab_pin.sym} 3780 530 0 0 {name=l113 lab=bn}
C {lab_pin.sym} 3820 580 0 1 {name=l114 lab=on2}
C {lab_pin.sym} 3780 580 0 0 {name=l115 lab=avss}
N 3780 610 3780 690 {lab=inn}
C {lab_pin.sym} 3780 650 0 0 {name=l116 lab=inn}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 720 0 1 {name=MPbn l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 720 0 1 {name=l117 lab=on2b}
C {lab_pin.sym} 3780 720 0 0 {name=l118 lab=avdd}
N 3780 750 3780 850 {lab=bn}
C {lab_pin.sym} 3780 800 0 0 {name=l119 lab=bn}
T {matches MNbp and MPbp} 3690 640 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 880 0 1 {name=MN12n l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 880 0 1 {name=l120 lab=bot}
N 3780 880 3780 910 {lab=avss}
N 3780 910 3780 930 {lab=avss}
C {lab_pin.sym} 3780 930 0 0 {name=l121 lab=avss}
T {matches MN12p} 3690 870 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 1020 0 1 {name=MNhn l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3780 990 3780 970 {lab=bn}
C {lab_pin.sym} 3780 970 0 0 {name=l122 lab=bn}
C {lab_pin.sym} 3820 1020 0 1 {name=l123 lab=win}
N 3780 1020 3780 1050 {lab=avss}
N 3780 1050 3780 1070 {lab=avss}
C {lab_pin.sym} 3780 1070 0 0 {name=l124 lab=avss}
T {matches MNhp} 3690 1010 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 0 0 1 {name=Cmn model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
N 3300 -30 3300 -50 {lab=tn}
C {lab_pin.sym} 3300 -50 0 0 {name=l125 lab=tn}
N 3300 30 3300 50 {lab=bn}
C {lab_pin.sym} 3300 50 0 0 {name=l126 lab=bn}
T {matches Cmp} 3210 -10 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 160 0 1 {name=MP3n l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3300 130 3300 160 {lab=tn}
N 3300 130 3300 110 {lab=tn}
C {lab_pin.sym} 3300 110 0 0 {name=l127 lab=tn}
C {lab_pin.sym} 3340 160 0 1 {name=l128 lab=gn}
N 3300 190 3300 210 {lab=vboost}
C {lab_pin.sym} 3300 210 0 0 {name=l129 lab=vboost}
T {matches MP3p} 3210 150 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 300 0 1 {name=MP8n l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3300 270 3300 300 {lab=tn}
N 3300 270 3300 250 {lab=tn}
C {lab_pin.sym} 3300 250 0 0 {name=l130 lab=tn}
C {lab_pin.sym} 3340 300 0 1 {name=l131 lab=kn}
N 3300 330 3300 350 {lab=gn}
C {lab_pin.sym} 3300 350 0 0 {name=l132 lab=gn}
T {matches MP8p} 3210 290 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 440 0 1 {name=MP6n l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3300 410 3300 440 {lab=tn}
N 3300 410 3300 390 {lab=tn}
C {lab_pin.sym} 3300 390 0 0 {name=l133 lab=tn}
N 3300 470 3300 530 {lab=kn}
C {lab_pin.sym} 3300 500 0 0 {name=l134 lab=kn}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 560 0 1 {name=MN7n l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 560 0 0 {name=l135 lab=avss}
N 3300 590 3300 610 {lab=bn}
C {lab_pin.sym} 3300 610 0 0 {name=l136 lab=bn}
N 3340 440 3360 440 {lab=gn}
N 3360 440 3360 560 {lab=gn}
N 3360 560 3340 560 {lab=gn}
C {lab_pin.sym} 3360 500 0 1 {name=l137 lab=gn}
T {matches MP6p and MN7p} 3210 490 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 700 0 1 {name=MN5n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3300 670 3300 650 {lab=kn}
C {lab_pin.sym} 3300 650 0 0 {name=l138 lab=kn}
C {lab_pin.sym} 3340 700 0 1 {name=l139 lab=kick}
C {lab_pin.sym} 3300 700 0 0 {name=l140 lab=avss}
N 3300 730 3300 750 {lab=bn}
C {lab_pin.sym} 3300 750 0 0 {name=l141 lab=bn}
T {matches MN5p} 3210 690 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 840 0 1 {name=MPun l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3300 810 3300 840 {lab=avdd}
N 3300 810 3300 790 {lab=avdd}
C {lab_pin.sym} 3300 790 0 0 {name=l142 lab=avdd}
C {lab_pin.sym} 3340 840 0 1 {name=l143 lab=off2b}
N 3300 870 3300 890 {lab=kn}
C {lab_pin.sym} 3300 890 0 0 {name=l144 lab=kn}
T {matches MPup} 3210 830 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 980 0 1 {name=Cn8n model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
N 3300 950 3300 930 {lab=kn}
C {lab_pin.sym} 3300 930 0 0 {name=l145 lab=kn}
N 3300 1010 3300 1030 {lab=tn}
C {lab_pin.sym} 3300 1030 0 0 {name=l146 lab=tn}
T {matches Cn8p} 3210 970 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 0 0 1 {name=MNcn l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2820 -30 2820 -50 {lab=gn}
C {lab_pin.sym} 2820 -50 0 0 {name=l147 lab=gn}
C {lab_pin.sym} 2860 0 0 1 {name=l148 lab=avdd}
C {lab_pin.sym} 2820 0 0 0 {name=l149 lab=avss}
N 2820 30 2820 90 {lab=yn}
C {lab_pin.sym} 2820 60 0 0 {name=l150 lab=yn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 120 0 1 {name=MNdn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 120 0 1 {name=l151 lab=dis}
N 2820 120 2820 150 {lab=avss}
N 2820 150 2820 170 {lab=avss}
C {lab_pin.sym} 2820 170 0 0 {name=l152 lab=avss}
T {matches MNcp} 2730 -10 0 1 0.2 0.2 {}
T {matches MNdp} 2730 110 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2820 280 0 1 {name=Cp1n model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 2820 250 2820 230 {lab=xan}
C {lab_pin.sym} 2820 230 0 0 {name=l153 lab=xan}
N 2820 310 2820 330 {lab=p1}
C {lab_pin.sym} 2820 330 0 0 {name=l154 lab=p1}
C {sg13g2_pr/cap_cmim.sym} 2820 420 0 1 {name=Cp2n model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 2820 390 2820 370 {lab=xbn}
C {lab_pin.sym} 2820 370 0 0 {name=l155 lab=xbn}
N 2820 450 2820 470 {lab=p2}
C {lab_pin.sym} 2820 470 0 0 {name=l156 lab=p2}
T {matches Cp1p and Cp2p} 2730 340 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 580 0 1 {name=MNxpn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2820 550 2820 530 {lab=xbn}
C {lab_pin.sym} 2820 530 0 0 {name=l157 lab=xbn}
C {lab_pin.sym} 2860 580 0 1 {name=l158 lab=kn}
C {lab_pin.sym} 2820 580 0 0 {name=l159 lab=avss}
N 2820 610 2820 630 {lab=inn}
C {lab_pin.sym} 2820 630 0 0 {name=l160 lab=inn}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 720 0 1 {name=MPxpn l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2820 690 2820 670 {lab=xan}
C {lab_pin.sym} 2820 670 0 0 {name=l161 lab=xan}
C {lab_pin.sym} 2860 720 0 1 {name=l162 lab=gn}
C {lab_pin.sym} 2820 720 0 0 {name=l163 lab=tn}
N 2820 750 2820 770 {lab=vboost}
C {lab_pin.sym} 2820 770 0 0 {name=l164 lab=vboost}
T {matches MNxpp and MPxpp} 2730 640 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 0 0 1 {name=MPx1n l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2340 -30 2340 0 {lab=tn}
N 2340 -30 2340 -50 {lab=tn}
C {lab_pin.sym} 2340 -50 0 0 {name=l165 lab=tn}
N 2340 30 2340 90 {lab=xan}
C {lab_pin.sym} 2340 60 0 0 {name=l166 lab=xan}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 120 0 1 {name=MNx1n l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 120 0 0 {name=l167 lab=avss}
N 2340 150 2340 170 {lab=inn}
C {lab_pin.sym} 2340 170 0 0 {name=l168 lab=inn}
N 2380 0 2400 0 {lab=xbn}
N 2400 0 2400 120 {lab=xbn}
N 2400 120 2380 120 {lab=xbn}
C {lab_pin.sym} 2400 60 0 1 {name=l169 lab=xbn}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 280 0 1 {name=MPx2n l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2340 250 2340 280 {lab=tn}
N 2340 250 2340 230 {lab=tn}
C {lab_pin.sym} 2340 230 0 0 {name=l170 lab=tn}
N 2340 310 2340 370 {lab=xbn}
C {lab_pin.sym} 2340 340 0 0 {name=l171 lab=xbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 400 0 1 {name=MNx2n l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 400 0 0 {name=l172 lab=avss}
N 2340 430 2340 450 {lab=inn}
C {lab_pin.sym} 2340 450 0 0 {name=l173 lab=inn}
N 2380 280 2400 280 {lab=xan}
N 2400 280 2400 400 {lab=xan}
N 2400 400 2380 400 {lab=xan}
C {lab_pin.sym} 2400 340 0 1 {name=l174 lab=xan}
T {matches MPx1p to MNx2p} 2250 190 0 1 0.2 0.2 {}
T {delay chain} 100 1240 0 0 0.3 0.3 {}
T {pump start} 1840 1240 0 0 0.3 0.3 {}
T {pump latch} 3080 1240 0 0 0.3 0.3 {}
N 0 1320 3760 1320 {lab=avdd}
C {lab_pin.sym} 0 1320 0 0 {name=l201 lab=avdd}
N 3960 1320 4660 1320 {lab=vboost}
C {lab_pin.sym} 3960 1320 0 0 {name=l202 lab=vboost}
N 0 1800 4660 1800 {lab=avss}
C {lab_pin.sym} 0 1800 0 0 {name=l203 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1500 0 0 {name=MPs1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1620 0 0 {name=MNs1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 1320 120 1470 {lab=avdd}
N 120 1470 120 1500 {lab=avdd}
N 120 1530 120 1560 {lab=s1}
N 120 1560 120 1590 {lab=s1}
N 120 1620 120 1650 {lab=avss}
N 120 1650 120 1800 {lab=avss}
N 80 1500 60 1500 {lab=en}
N 60 1500 60 1560 {lab=en}
N 60 1560 60 1620 {lab=en}
N 60 1620 80 1620 {lab=en}
C {lab_pin.sym} 60 1560 0 0 {name=l204 lab=en}
N 120 1560 200 1560 {lab=s1}
C {lab_pin.sym} 160 1560 0 1 {name=l205 lab=s1}
C {sg13g2_pr/cap_cmim.sym} 200 1620 0 0 {name=Cs1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
N 200 1560 200 1590 {lab=s1}
N 200 1650 200 1800 {lab=avss}
N 200 1560 340 1560 {lab=s1}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 1500 0 0 {name=MPs2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 1620 0 0 {name=MNs2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 400 1320 400 1470 {lab=avdd}
N 400 1470 400 1500 {lab=avdd}
N 400 1530 400 1560 {lab=d1}
N 400 1560 400 1590 {lab=d1}
N 400 1620 400 1650 {lab=avss}
N 400 1650 400 1800 {lab=avss}
N 360 1500 340 1500 {lab=s1}
N 340 1500 340 1560 {lab=s1}
N 340 1560 340 1620 {lab=s1}
N 340 1620 360 1620 {lab=s1}
N 400 1560 480 1560 {lab=d1}
C {lab_pin.sym} 440 1560 0 1 {name=l206 lab=d1}
C {sg13g2_pr/cap_cmim.sym} 480 1620 0 0 {name=Cs2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
N 480 1560 480 1590 {lab=d1}
N 480 1650 480 1800 {lab=avss}
N 480 1560 620 1560 {lab=d1}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 1500 0 0 {name=MPs3 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 1620 0 0 {name=MNs3 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 680 1320 680 1470 {lab=avdd}
N 680 1470 680 1500 {lab=avdd}
N 680 1530 680 1560 {lab=s3}
N 680 1560 680 1590 {lab=s3}
N 680 1620 680 1650 {lab=avss}
N 680 1650 680 1800 {lab=avss}
N 640 1500 620 1500 {lab=d1}
N 620 1500 620 1560 {lab=d1}
N 620 1560 620 1620 {lab=d1}
N 620 1620 640 1620 {lab=d1}
N 680 1560 760 1560 {lab=s3}
C {lab_pin.sym} 720 1560 0 1 {name=l207 lab=s3}
C {sg13g2_pr/cap_cmim.sym} 760 1620 0 0 {name=Cs3 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
N 760 1560 760 1590 {lab=s3}
N 760 1650 760 1800 {lab=avss}
N 760 1560 900 1560 {lab=s3}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1500 0 0 {name=MPs4 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1620 0 0 {name=MNs4 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 960 1320 960 1470 {lab=avdd}
N 960 1470 960 1500 {lab=avdd}
N 960 1530 960 1560 {lab=d2}
N 960 1560 960 1590 {lab=d2}
N 960 1620 960 1650 {lab=avss}
N 960 1650 960 1800 {lab=avss}
N 920 1500 900 1500 {lab=s3}
N 900 1500 900 1560 {lab=s3}
N 900 1560 900 1620 {lab=s3}
N 900 1620 920 1620 {lab=s3}
N 960 1560 1040 1560 {lab=d2}
C {lab_pin.sym} 1000 1560 0 1 {name=l208 lab=d2}
C {sg13g2_pr/cap_cmim.sym} 1040 1620 0 0 {name=Cs4 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
N 1040 1560 1040 1590 {lab=d2}
N 1040 1650 1040 1800 {lab=avss}
N 1040 1560 1180 1560 {lab=d2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 1500 0 0 {name=MPs5 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 1620 0 0 {name=MNs5 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1240 1320 1240 1470 {lab=avdd}
N 1240 1470 1240 1500 {lab=avdd}
N 1240 1530 1240 1560 {lab=s5}
N 1240 1560 1240 1590 {lab=s5}
N 1240 1620 1240 1650 {lab=avss}
N 1240 1650 1240 1800 {lab=avss}
N 1200 1500 1180 1500 {lab=d2}
N 1180 1500 1180 1560 {lab=d2}
N 1180 1560 1180 1620 {lab=d2}
N 1180 1620 1200 1620 {lab=d2}
N 1240 1560 1320 1560 {lab=s5}
C {lab_pin.sym} 1280 1560 0 1 {name=l209 lab=s5}
C {sg13g2_pr/cap_cmim.sym} 1320 1620 0 0 {name=Cs5 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
N 1320 1560 1320 1590 {lab=s5}
N 1320 1650 1320 1800 {lab=avss}
N 1320 1560 1460 1560 {lab=s5}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1500 0 0 {name=MPs6 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1620 0 0 {name=MNs6 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1520 1320 1520 1470 {lab=avdd}
N 1520 1470 1520 1500 {lab=avdd}
N 1520 1530 1520 1560 {lab=d3}
N 1520 1560 1520 1590 {lab=d3}
N 1520 1620 1520 1650 {lab=avss}
N 1520 1650 1520 1800 {lab=avss}
N 1480 1500 1460 1500 {lab=s5}
N 1460 1500 1460 1560 {lab=s5}
N 1460 1560 1460 1620 {lab=s5}
N 1460 1620 1480 1620 {lab=s5}
N 1520 1560 1600 1560 {lab=d3}
C {lab_pin.sym} 1560 1560 0 1 {name=l210 lab=d3}
C {sg13g2_pr/cap_cmim.sym} 1600 1620 0 0 {name=Cs6 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
N 1600 1560 1600 1590 {lab=d3}
N 1600 1650 1600 1800 {lab=avss}
T {delay inverters, 0.3/2 with 24 fF each,
about 3 ns a stage at tt} 100 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1840 1500 0 0 {name=Rs w=0.5u l=200u model=rppd body=avss spiceprefix=X b=0 m=1}
N 1840 1470 1840 1440 {lab=en}
C {lab_pin.sym} 1840 1440 0 1 {name=l211 lab=en}
N 1840 1530 1840 1560 {lab=es}
N 1840 1560 1940 1560 {lab=es}
C {sg13g2_pr/cap_cmim.sym} 1940 1620 0 0 {name=Cs model=cap_cmim w=44u l=44u m=1 spiceprefix=X}
N 1940 1560 1940 1590 {lab=es}
N 1940 1650 1940 1800 {lab=avss}
N 1940 1560 2060 1560 {lab=es}
C {lab_pin.sym} 2000 1560 0 1 {name=l212 lab=es}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1500 0 0 {name=MPe1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1620 0 0 {name=MNe1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2120 1320 2120 1470 {lab=avdd}
N 2120 1470 2120 1500 {lab=avdd}
N 2120 1530 2120 1560 {lab=esb}
N 2120 1560 2120 1590 {lab=esb}
N 2120 1620 2120 1650 {lab=avss}
N 2120 1650 2120 1800 {lab=avss}
N 2080 1500 2060 1500 {lab=es}
N 2060 1500 2060 1560 {lab=es}
N 2060 1560 2060 1620 {lab=es}
N 2060 1620 2080 1620 {lab=es}
N 2120 1560 2260 1560 {lab=esb}
C {lab_pin.sym} 2190 1560 0 1 {name=l213 lab=esb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1500 0 0 {name=MPe2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1620 0 0 {name=MNe2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 1320 2320 1470 {lab=avdd}
N 2320 1470 2320 1500 {lab=avdd}
N 2320 1530 2320 1560 {lab=ens}
N 2320 1560 2320 1590 {lab=ens}
N 2320 1620 2320 1650 {lab=avss}
N 2320 1650 2320 1800 {lab=avss}
N 2280 1500 2260 1500 {lab=esb}
N 2260 1500 2260 1560 {lab=esb}
N 2260 1560 2260 1620 {lab=esb}
N 2260 1620 2280 1620 {lab=esb}
N 2320 1560 2380 1560 {lab=ens}
C {lab_pin.sym} 2380 1560 0 1 {name=l214 lab=ens}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1500 0 0 {name=MPg11_a l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 1500 0 0 {name=MPg11_b l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 1620 0 0 {name=MNg11_a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 1720 0 0 {name=MNg11_b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2540 1320 2540 1470 {lab=avdd}
N 2540 1470 2540 1500 {lab=avdd}
N 2740 1320 2740 1470 {lab=avdd}
N 2740 1470 2740 1500 {lab=avdd}
N 2540 1530 2540 1560 {lab=penb}
N 2540 1560 2540 1590 {lab=penb}
N 2540 1560 2740 1560 {lab=penb}
N 2740 1560 2740 1530 {lab=penb}
N 2540 1650 2540 1690 {lab=penb_stack}
C {lab_pin.sym} 2540 1670 0 1 {name=l215 lab=penb_stack}
C {lab_pin.sym} 2540 1620 0 1 {name=l216 lab=avss}
N 2540 1720 2540 1750 {lab=avss}
N 2540 1750 2540 1800 {lab=avss}
N 2500 1500 2480 1500 {lab=en}
N 2480 1500 2480 1560 {lab=en}
N 2480 1560 2480 1620 {lab=en}
N 2480 1620 2500 1620 {lab=en}
C {lab_pin.sym} 2480 1560 0 0 {name=l217 lab=en}
C {lab_pin.sym} 2700 1500 0 0 {name=l218 lab=ens}
C {lab_pin.sym} 2500 1720 0 0 {name=l219 lab=ens}
N 2740 1560 2840 1560 {lab=penb}
C {lab_pin.sym} 2760 1560 0 1 {name=l220 lab=penb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 1500 0 0 {name=MPg12 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 1620 0 0 {name=MNg12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2900 1320 2900 1470 {lab=avdd}
N 2900 1470 2900 1500 {lab=avdd}
N 2900 1530 2900 1560 {lab=pen}
N 2900 1560 2900 1590 {lab=pen}
N 2900 1620 2900 1650 {lab=avss}
N 2900 1650 2900 1800 {lab=avss}
N 2860 1500 2840 1500 {lab=penb}
N 2840 1500 2840 1560 {lab=penb}
N 2840 1560 2840 1620 {lab=penb}
N 2840 1620 2860 1620 {lab=penb}
N 2900 1560 2960 1560 {lab=pen}
C {lab_pin.sym} 2960 1560 0 1 {name=l221 lab=pen}
T {rppd 200u long and 2.9 pF hold the pump
until its nodes follow the lifted top plate} 1840 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 1400 0 0 {name=MPg7_a l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 1500 0 0 {name=MPg7_b l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 1620 0 0 {name=MNg7_a l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 1620 0 0 {name=MNg7_b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3100 1320 3100 1370 {lab=avdd}
N 3100 1370 3100 1400 {lab=avdd}
N 3100 1430 3100 1470 {lab=sn_stack}
C {lab_pin.sym} 3100 1450 0 1 {name=l222 lab=sn_stack}
C {lab_pin.sym} 3100 1500 0 1 {name=l223 lab=avdd}
N 3100 1530 3100 1560 {lab=sn}
N 3100 1560 3100 1590 {lab=sn}
N 3100 1560 3300 1560 {lab=sn}
N 3300 1560 3300 1590 {lab=sn}
N 3100 1620 3100 1650 {lab=avss}
N 3100 1650 3100 1800 {lab=avss}
N 3300 1620 3300 1650 {lab=avss}
N 3300 1650 3300 1800 {lab=avss}
C {lab_pin.sym} 3060 1400 0 0 {name=l224 lab=ra}
C {lab_pin.sym} 3060 1620 0 0 {name=l225 lab=ra}
C {lab_pin.sym} 3060 1500 0 0 {name=l226 lab=penb}
C {lab_pin.sym} 3260 1620 0 0 {name=l227 lab=penb}
N 3300 1560 3360 1560 {lab=sn}
C {lab_pin.sym} 3360 1560 0 1 {name=l228 lab=sn}
C {sg13g2_pr/sg13_hv_pmos.sym} 3520 1500 0 0 {name=MPg8_a l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3720 1500 0 0 {name=MPg8_b l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 1620 0 0 {name=MNg8_a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 1720 0 0 {name=MNg8_b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3540 1320 3540 1470 {lab=avdd}
N 3540 1470 3540 1500 {lab=avdd}
N 3740 1320 3740 1470 {lab=avdd}
N 3740 1470 3740 1500 {lab=avdd}
N 3540 1530 3540 1560 {lab=rn}
N 3540 1560 3540 1590 {lab=rn}
N 3540 1560 3740 1560 {lab=rn}
N 3740 1560 3740 1530 {lab=rn}
N 3540 1650 3540 1690 {lab=rn_stack}
C {lab_pin.sym} 3540 1670 0 1 {name=l229 lab=rn_stack}
C {lab_pin.sym} 3540 1620 0 1 {name=l230 lab=avss}
N 3540 1720 3540 1750 {lab=avss}
N 3540 1750 3540 1800 {lab=avss}
N 3500 1500 3480 1500 {lab=rb}
N 3480 1500 3480 1560 {lab=rb}
N 3480 1560 3480 1620 {lab=rb}
N 3480 1620 3500 1620 {lab=rb}
C {lab_pin.sym} 3480 1560 0 0 {name=l231 lab=rb}
C {lab_pin.sym} 3700 1500 0 0 {name=l232 lab=pen}
C {lab_pin.sym} 3500 1720 0 0 {name=l233 lab=pen}
N 3740 1560 3800 1560 {lab=rn}
C {lab_pin.sym} 3800 1560 0 1 {name=l234 lab=rn}
C {sg13g2_pr/sg13_hv_pmos.sym} 3980 1500 0 0 {name=MPg9_a l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4180 1500 0 0 {name=MPg9_b l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3980 1620 0 0 {name=MNg9_a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3980 1720 0 0 {name=MNg9_b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4000 1320 4000 1470 {lab=vboost}
N 4000 1470 4000 1500 {lab=vboost}
N 4200 1320 4200 1470 {lab=vboost}
N 4200 1470 4200 1500 {lab=vboost}
N 4000 1530 4000 1560 {lab=p1}
N 4000 1560 4000 1590 {lab=p1}
N 4000 1560 4200 1560 {lab=p1}
N 4200 1560 4200 1530 {lab=p1}
N 4000 1650 4000 1690 {lab=p1_stack}
C {lab_pin.sym} 4000 1670 0 1 {name=l235 lab=p1_stack}
C {lab_pin.sym} 4000 1620 0 1 {name=l236 lab=avss}
N 4000 1720 4000 1750 {lab=avss}
N 4000 1750 4000 1800 {lab=avss}
N 3960 1500 3940 1500 {lab=sn}
N 3940 1500 3940 1560 {lab=sn}
N 3940 1560 3940 1620 {lab=sn}
N 3940 1620 3960 1620 {lab=sn}
C {lab_pin.sym} 3940 1560 0 0 {name=l237 lab=sn}
C {lab_pin.sym} 4160 1500 0 0 {name=l238 lab=p2}
C {lab_pin.sym} 3960 1720 0 0 {name=l239 lab=p2}
N 4200 1560 4260 1560 {lab=p1}
C {lab_pin.sym} 4260 1560 0 1 {name=l240 lab=p1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4420 1500 0 0 {name=MPg10_a l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 1500 0 0 {name=MPg10_b l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 1620 0 0 {name=MNg10_a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 1720 0 0 {name=MNg10_b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4440 1320 4440 1470 {lab=vboost}
N 4440 1470 4440 1500 {lab=vboost}
N 4640 1320 4640 1470 {lab=vboost}
N 4640 1470 4640 1500 {lab=vboost}
N 4440 1530 4440 1560 {lab=p2}
N 4440 1560 4440 1590 {lab=p2}
N 4440 1560 4640 1560 {lab=p2}
N 4640 1560 4640 1530 {lab=p2}
N 4440 1650 4440 1690 {lab=p2_stack}
C {lab_pin.sym} 4440 1670 0 1 {name=l241 lab=p2_stack}
C {lab_pin.sym} 4440 1620 0 1 {name=l242 lab=avss}
N 4440 1720 4440 1750 {lab=avss}
N 4440 1750 4440 1800 {lab=avss}
N 4400 1500 4380 1500 {lab=rn}
N 4380 1500 4380 1560 {lab=rn}
N 4380 1560 4380 1620 {lab=rn}
N 4380 1620 4400 1620 {lab=rn}
C {lab_pin.sym} 4380 1560 0 0 {name=l243 lab=rn}
C {lab_pin.sym} 4600 1500 0 0 {name=l244 lab=p1}
C {lab_pin.sym} 4400 1720 0 0 {name=l245 lab=p1}
N 4640 1560 4700 1560 {lab=p2}
C {lab_pin.sym} 4700 1560 0 1 {name=l246 lab=p2}
T {on vboost, so the pump swing is the
filtered rail} 3980 1830 0 0 0.2 0.2 {}
T {phase decode} 100 1940 0 0 0.3 0.3 {}
N 0 2020 3560 2020 {lab=avdd}
C {lab_pin.sym} 0 2020 0 0 {name=l247 lab=avdd}
N 0 2500 3560 2500 {lab=avss}
C {lab_pin.sym} 0 2500 0 0 {name=l248 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2200 0 0 {name=MPg1_a l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2200 0 0 {name=MPg1_b l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2320 0 0 {name=MNg1_a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2420 0 0 {name=MNg1_b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 2020 120 2170 {lab=avdd}
N 120 2170 120 2200 {lab=avdd}
N 320 2020 320 2170 {lab=avdd}
N 320 2170 320 2200 {lab=avdd}
N 120 2230 120 2260 {lab=kickb}
N 120 2260 120 2290 {lab=kickb}
N 120 2260 320 2260 {lab=kickb}
N 320 2260 320 2230 {lab=kickb}
N 120 2350 120 2390 {lab=kickb_stack}
C {lab_pin.sym} 120 2370 0 1 {name=l249 lab=kickb_stack}
C {lab_pin.sym} 120 2320 0 1 {name=l250 lab=avss}
N 120 2420 120 2450 {lab=avss}
N 120 2450 120 2500 {lab=avss}
N 80 2200 60 2200 {lab=en}
N 60 2200 60 2260 {lab=en}
N 60 2260 60 2320 {lab=en}
N 60 2320 80 2320 {lab=en}
C {lab_pin.sym} 60 2260 0 0 {name=l251 lab=en}
C {lab_pin.sym} 280 2200 0 0 {name=l252 lab=d2}
C {lab_pin.sym} 80 2420 0 0 {name=l253 lab=d2}
N 320 2260 420 2260 {lab=kickb}
C {lab_pin.sym} 340 2260 0 1 {name=l254 lab=kickb}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 2200 0 0 {name=MPg2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 2320 0 0 {name=MNg2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 2020 480 2170 {lab=avdd}
N 480 2170 480 2200 {lab=avdd}
N 480 2230 480 2260 {lab=kick}
N 480 2260 480 2290 {lab=kick}
N 480 2320 480 2350 {lab=avss}
N 480 2350 480 2500 {lab=avss}
N 440 2200 420 2200 {lab=kickb}
N 420 2200 420 2260 {lab=kickb}
N 420 2260 420 2320 {lab=kickb}
N 420 2320 440 2320 {lab=kickb}
N 480 2260 540 2260 {lab=kick}
C {lab_pin.sym} 540 2260 0 1 {name=l255 lab=kick}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 2200 0 0 {name=MPg3_a l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 2200 0 0 {name=MPg3_b l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 2320 0 0 {name=MNg3_a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 2420 0 0 {name=MNg3_b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 700 2020 700 2170 {lab=avdd}
N 700 2170 700 2200 {lab=avdd}
N 900 2020 900 2170 {lab=avdd}
N 900 2170 900 2200 {lab=avdd}
N 700 2230 700 2260 {lab=bot}
N 700 2260 700 2290 {lab=bot}
N 700 2260 900 2260 {lab=bot}
N 900 2260 900 2230 {lab=bot}
N 700 2350 700 2390 {lab=bot_stack}
C {lab_pin.sym} 700 2370 0 1 {name=l256 lab=bot_stack}
C {lab_pin.sym} 700 2320 0 1 {name=l257 lab=avss}
N 700 2420 700 2450 {lab=avss}
N 700 2450 700 2500 {lab=avss}
N 660 2200 640 2200 {lab=d1}
N 640 2200 640 2260 {lab=d1}
N 640 2260 640 2320 {lab=d1}
N 640 2320 660 2320 {lab=d1}
C {lab_pin.sym} 640 2260 0 0 {name=l258 lab=d1}
C {lab_pin.sym} 860 2200 0 0 {name=l259 lab=d3}
C {lab_pin.sym} 660 2420 0 0 {name=l260 lab=d3}
N 900 2260 960 2260 {lab=bot}
C {lab_pin.sym} 960 2260 0 1 {name=l261 lab=bot}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 2100 0 0 {name=MPg3w_a l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 2200 0 0 {name=MPg3w_b l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2320 0 0 {name=MNg3w_a l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2320 0 0 {name=MNg3w_b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1120 2020 1120 2070 {lab=avdd}
N 1120 2070 1120 2100 {lab=avdd}
N 1120 2130 1120 2170 {lab=win_stack}
C {lab_pin.sym} 1120 2150 0 1 {name=l262 lab=win_stack}
C {lab_pin.sym} 1120 2200 0 1 {name=l263 lab=avdd}
N 1120 2230 1120 2260 {lab=win}
N 1120 2260 1120 2290 {lab=win}
N 1120 2260 1320 2260 {lab=win}
N 1320 2260 1320 2290 {lab=win}
N 1120 2320 1120 2350 {lab=avss}
N 1120 2350 1120 2500 {lab=avss}
N 1320 2320 1320 2350 {lab=avss}
N 1320 2350 1320 2500 {lab=avss}
C {lab_pin.sym} 1080 2100 0 0 {name=l264 lab=s3}
C {lab_pin.sym} 1080 2320 0 0 {name=l265 lab=s3}
C {lab_pin.sym} 1080 2200 0 0 {name=l266 lab=d3}
C {lab_pin.sym} 1280 2320 0 0 {name=l267 lab=d3}
N 1320 2260 1380 2260 {lab=win}
C {lab_pin.sym} 1380 2260 0 1 {name=l268 lab=win}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 2200 0 0 {name=MPg4_a l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 2200 0 0 {name=MPg4_b l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 2320 0 0 {name=MNg4_a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 2420 0 0 {name=MNg4_b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1540 2020 1540 2170 {lab=avdd}
N 1540 2170 1540 2200 {lab=avdd}
N 1740 2020 1740 2170 {lab=avdd}
N 1740 2170 1740 2200 {lab=avdd}
N 1540 2230 1540 2260 {lab=on2b}
N 1540 2260 1540 2290 {lab=on2b}
N 1540 2260 1740 2260 {lab=on2b}
N 1740 2260 1740 2230 {lab=on2b}
N 1540 2350 1540 2390 {lab=on2b_stack}
C {lab_pin.sym} 1540 2370 0 1 {name=l269 lab=on2b_stack}
C {lab_pin.sym} 1540 2320 0 1 {name=l270 lab=avss}
N 1540 2420 1540 2450 {lab=avss}
N 1540 2450 1540 2500 {lab=avss}
N 1500 2200 1480 2200 {lab=en}
N 1480 2200 1480 2260 {lab=en}
N 1480 2260 1480 2320 {lab=en}
N 1480 2320 1500 2320 {lab=en}
C {lab_pin.sym} 1480 2260 0 0 {name=l271 lab=en}
C {lab_pin.sym} 1700 2200 0 0 {name=l272 lab=d3}
C {lab_pin.sym} 1500 2420 0 0 {name=l273 lab=d3}
N 1740 2260 1840 2260 {lab=on2b}
C {lab_pin.sym} 1760 2260 0 1 {name=l274 lab=on2b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 2200 0 0 {name=MPg5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 2320 0 0 {name=MNg5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1900 2020 1900 2170 {lab=avdd}
N 1900 2170 1900 2200 {lab=avdd}
N 1900 2230 1900 2260 {lab=on2}
N 1900 2260 1900 2290 {lab=on2}
N 1900 2320 1900 2350 {lab=avss}
N 1900 2350 1900 2500 {lab=avss}
N 1860 2200 1840 2200 {lab=on2b}
N 1840 2200 1840 2260 {lab=on2b}
N 1840 2260 1840 2320 {lab=on2b}
N 1840 2320 1860 2320 {lab=on2b}
N 1900 2260 1960 2260 {lab=on2}
C {lab_pin.sym} 1960 2260 0 1 {name=l275 lab=on2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2100 0 0 {name=MPg6_a l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2200 0 0 {name=MPg6_b l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2320 0 0 {name=MNg6_a l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 2320 0 0 {name=MNg6_b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2120 2020 2120 2070 {lab=avdd}
N 2120 2070 2120 2100 {lab=avdd}
N 2120 2130 2120 2170 {lab=off2_stack}
C {lab_pin.sym} 2120 2150 0 1 {name=l276 lab=off2_stack}
C {lab_pin.sym} 2120 2200 0 1 {name=l277 lab=avdd}
N 2120 2230 2120 2260 {lab=off2}
N 2120 2260 2120 2290 {lab=off2}
N 2120 2260 2320 2260 {lab=off2}
N 2320 2260 2320 2290 {lab=off2}
N 2120 2320 2120 2350 {lab=avss}
N 2120 2350 2120 2500 {lab=avss}
N 2320 2320 2320 2350 {lab=avss}
N 2320 2350 2320 2500 {lab=avss}
C {lab_pin.sym} 2080 2100 0 0 {name=l278 lab=en}
C {lab_pin.sym} 2080 2320 0 0 {name=l279 lab=en}
C {lab_pin.sym} 2080 2200 0 0 {name=l280 lab=d2}
C {lab_pin.sym} 2280 2320 0 0 {name=l281 lab=d2}
N 2320 2260 2420 2260 {lab=off2}
C {lab_pin.sym} 2340 2260 0 1 {name=l282 lab=off2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 2200 0 0 {name=MPg6b l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 2320 0 0 {name=MNg6b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2480 2020 2480 2170 {lab=avdd}
N 2480 2170 2480 2200 {lab=avdd}
N 2480 2230 2480 2260 {lab=off2b}
N 2480 2260 2480 2290 {lab=off2b}
N 2480 2320 2480 2350 {lab=avss}
N 2480 2350 2480 2500 {lab=avss}
N 2440 2200 2420 2200 {lab=off2}
N 2420 2200 2420 2260 {lab=off2}
N 2420 2260 2420 2320 {lab=off2}
N 2420 2320 2440 2320 {lab=off2}
N 2480 2260 2540 2260 {lab=off2b}
C {lab_pin.sym} 2540 2260 0 1 {name=l283 lab=off2b}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 2200 0 0 {name=MPs5b l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 2320 0 0 {name=MNs5b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2700 2020 2700 2170 {lab=avdd}
N 2700 2170 2700 2200 {lab=avdd}
N 2700 2230 2700 2260 {lab=d25}
N 2700 2260 2700 2290 {lab=d25}
N 2700 2320 2700 2350 {lab=avss}
N 2700 2350 2700 2500 {lab=avss}
N 2660 2200 2640 2200 {lab=s5}
N 2640 2200 2640 2260 {lab=s5}
N 2640 2260 2640 2320 {lab=s5}
N 2640 2320 2660 2320 {lab=s5}
C {lab_pin.sym} 2640 2260 0 0 {name=l284 lab=s5}
N 2700 2260 2760 2260 {lab=d25}
C {lab_pin.sym} 2760 2260 0 1 {name=l285 lab=d25}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 2100 0 0 {name=MPg6d_a l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 2200 0 0 {name=MPg6d_b l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 2320 0 0 {name=MNg6d_a l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 2320 0 0 {name=MNg6d_b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2920 2020 2920 2070 {lab=avdd}
N 2920 2070 2920 2100 {lab=avdd}
N 2920 2130 2920 2170 {lab=dis_stack}
C {lab_pin.sym} 2920 2150 0 1 {name=l286 lab=dis_stack}
C {lab_pin.sym} 2920 2200 0 1 {name=l287 lab=avdd}
N 2920 2230 2920 2260 {lab=dis}
N 2920 2260 2920 2290 {lab=dis}
N 2920 2260 3120 2260 {lab=dis}
N 3120 2260 3120 2290 {lab=dis}
N 2920 2320 2920 2350 {lab=avss}
N 2920 2350 2920 2500 {lab=avss}
N 3120 2320 3120 2350 {lab=avss}
N 3120 2350 3120 2500 {lab=avss}
C {lab_pin.sym} 2880 2100 0 0 {name=l288 lab=en}
C {lab_pin.sym} 2880 2320 0 0 {name=l289 lab=en}
C {lab_pin.sym} 2880 2200 0 0 {name=l290 lab=d25}
C {lab_pin.sym} 3080 2320 0 0 {name=l291 lab=d25}
N 3120 2260 3180 2260 {lab=dis}
C {lab_pin.sym} 3180 2260 0 1 {name=l292 lab=dis}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 2100 0 0 {name=MPg6s_a l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 2200 0 0 {name=MPg6s_b l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 2320 0 0 {name=MNg6s_a l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 2320 0 0 {name=MNg6s_b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3340 2020 3340 2070 {lab=avdd}
N 3340 2070 3340 2100 {lab=avdd}
N 3340 2130 3340 2170 {lab=sh_stack}
C {lab_pin.sym} 3340 2150 0 1 {name=l293 lab=sh_stack}
C {lab_pin.sym} 3340 2200 0 1 {name=l294 lab=avdd}
N 3340 2230 3340 2260 {lab=sh}
N 3340 2260 3340 2290 {lab=sh}
N 3340 2260 3540 2260 {lab=sh}
N 3540 2260 3540 2290 {lab=sh}
N 3340 2320 3340 2350 {lab=avss}
N 3340 2350 3340 2500 {lab=avss}
N 3540 2320 3540 2350 {lab=avss}
N 3540 2350 3540 2500 {lab=avss}
C {lab_pin.sym} 3300 2100 0 0 {name=l295 lab=d1}
C {lab_pin.sym} 3300 2320 0 0 {name=l296 lab=d1}
C {lab_pin.sym} 3300 2200 0 0 {name=l297 lab=d25}
C {lab_pin.sym} 3500 2320 0 0 {name=l298 lab=d25}
N 3540 2260 3600 2260 {lab=sh}
C {lab_pin.sym} 3600 2260 0 1 {name=l299 lab=sh}
T {small static gates, the delay chain sets
the phase timing} 100 2530 0 0 0.2 0.2 {}
T {10 fF on each gate stack node, so an input edge
cannot pull it past a rail and the time step stays sane} 0 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 80 2720 0 0 {name=Cst1 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 80 2690 3 0 {name=lst1a lab=bot_stack}
C {lab_pin.sym} 80 2750 1 0 {name=lst1b lab=avss}
C {sg13g2_pr/cap_cmim.sym} 220 2720 0 0 {name=Cst2 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 220 2690 3 0 {name=lst2a lab=dis_stack}
C {lab_pin.sym} 220 2750 1 0 {name=lst2b lab=avss}
C {sg13g2_pr/cap_cmim.sym} 360 2720 0 0 {name=Cst3 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 360 2690 3 0 {name=lst3a lab=kickb_stack}
C {lab_pin.sym} 360 2750 1 0 {name=lst3b lab=avss}
C {sg13g2_pr/cap_cmim.sym} 500 2720 0 0 {name=Cst4 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 500 2690 3 0 {name=lst4a lab=off2_stack}
C {lab_pin.sym} 500 2750 1 0 {name=lst4b lab=avss}
C {sg13g2_pr/cap_cmim.sym} 640 2720 0 0 {name=Cst5 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 640 2690 3 0 {name=lst5a lab=on2b_stack}
C {lab_pin.sym} 640 2750 1 0 {name=lst5b lab=avss}
C {sg13g2_pr/cap_cmim.sym} 780 2720 0 0 {name=Cst6 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 780 2690 3 0 {name=lst6a lab=p1_stack}
C {lab_pin.sym} 780 2750 1 0 {name=lst6b lab=avss}
C {sg13g2_pr/cap_cmim.sym} 920 2720 0 0 {name=Cst7 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 920 2690 3 0 {name=lst7a lab=p2_stack}
C {lab_pin.sym} 920 2750 1 0 {name=lst7b lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1060 2720 0 0 {name=Cst8 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1060 2690 3 0 {name=lst8a lab=penb_stack}
C {lab_pin.sym} 1060 2750 1 0 {name=lst8b lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1200 2720 0 0 {name=Cst9 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2690 3 0 {name=lst9a lab=rn_stack}
C {lab_pin.sym} 1200 2750 1 0 {name=lst9b lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1340 2720 0 0 {name=Cst10 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1340 2690 3 0 {name=lst10a lab=sh_stack}
C {lab_pin.sym} 1340 2750 1 0 {name=lst10b lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1480 2720 0 0 {name=Cst11 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1480 2690 3 0 {name=lst11a lab=sn_stack}
C {lab_pin.sym} 1480 2750 1 0 {name=lst11b lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1620 2720 0 0 {name=Cst12 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1620 2690 3 0 {name=lst12a lab=win_stack}
C {lab_pin.sym} 1620 2750 1 0 {name=lst12b lab=avss}
