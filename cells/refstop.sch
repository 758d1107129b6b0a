v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Stopped refresh detector} -300 -520 0 0 0.4 0.4 {}
C {iopin.sym} -300 360 0 1 {name=p1 lab=ra}
C {iopin.sym} -300 390 0 1 {name=p2 lab=rb}
C {iopin.sym} -300 420 0 1 {name=p3 lab=holdin}
C {iopin.sym} 1600 0 0 0 {name=p4 lab=hold}
C {iopin.sym} -300 -460 0 1 {name=p5 lab=avdd}
C {iopin.sym} -300 300 0 1 {name=p6 lab=avss}
N -300 -460 1480 -460 {lab=avdd}
N -300 300 1480 300 {lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MA1 l=30u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=avss}
N 20 -460 20 -430 {lab=avdd}
N 20 -430 20 -400 {lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -320 0 0 {name=MA2 l=30u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -320 0 0 {name=l2 lab=avss}
C {lab_pin.sym} 20 -320 0 1 {name=l3 lab=avdd}
N 20 -370 20 -350 {lab=ta1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 0 {name=MA3 l=30u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -240 0 0 {name=l4 lab=avss}
C {lab_pin.sym} 20 -240 0 1 {name=l5 lab=avdd}
N 20 -290 20 -270 {lab=ta2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=MA4 l=30u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -160 0 0 {name=l6 lab=avss}
C {lab_pin.sym} 20 -160 0 1 {name=l7 lab=avdd}
N 20 -210 20 -190 {lab=ta3}
N 20 -130 20 -90 {lab=tas}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MA8 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l8 lab=ra}
C {lab_pin.sym} 20 -60 0 1 {name=l9 lab=avdd}
N 20 -30 20 0 {lab=ta}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MA5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l10 lab=ra}
N 20 0 20 30 {lab=ta}
N 20 60 20 90 {lab=avss}
N 20 90 20 300 {lab=avss}
C {sg13g2_pr/cap_cmim.sym} 120 60 0 0 {name=C1 model=cap_cmim w=51u l=51u m=1 spiceprefix=X}
N 20 0 120 0 {lab=ta}
N 120 0 220 0 {lab=ta}
N 120 0 120 30 {lab=ta}
N 120 90 120 300 {lab=avss}
C {lab_pin.sym} 70 0 3 0 {name=l11 lab=ta}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -60 0 0 {name=MA7 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 60 0 0 {name=MA6 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 240 -60 220 -60 {lab=ta}
N 220 -60 220 0 {lab=ta}
N 220 0 220 60 {lab=ta}
N 220 60 240 60 {lab=ta}
N 280 -460 280 -90 {lab=avdd}
N 280 -90 280 -60 {lab=avdd}
N 280 -30 280 0 {lab=sa}
N 280 0 280 30 {lab=sa}
N 280 60 280 90 {lab=avss}
N 280 90 280 300 {lab=avss}
N 280 0 320 0 {lab=sa}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=sa}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -400 0 0 {name=MB1 l=30u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -400 0 0 {name=l13 lab=avss}
N 520 -460 520 -430 {lab=avdd}
N 520 -430 520 -400 {lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -320 0 0 {name=MB2 l=30u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -320 0 0 {name=l14 lab=avss}
C {lab_pin.sym} 520 -320 0 1 {name=l15 lab=avdd}
N 520 -370 520 -350 {lab=tb1}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -240 0 0 {name=MB3 l=30u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -240 0 0 {name=l16 lab=avss}
C {lab_pin.sym} 520 -240 0 1 {name=l17 lab=avdd}
N 520 -290 520 -270 {lab=tb2}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -160 0 0 {name=MB4 l=30u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -160 0 0 {name=l18 lab=avss}
C {lab_pin.sym} 520 -160 0 1 {name=l19 lab=avdd}
N 520 -210 520 -190 {lab=tb3}
N 520 -130 520 -90 {lab=tbs}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -60 0 0 {name=MB8 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -60 0 0 {name=l20 lab=rb}
C {lab_pin.sym} 520 -60 0 1 {name=l21 lab=avdd}
N 520 -30 520 0 {lab=tb}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 60 0 0 {name=MB5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 60 0 0 {name=l22 lab=rb}
N 520 0 520 30 {lab=tb}
N 520 60 520 90 {lab=avss}
N 520 90 520 300 {lab=avss}
C {sg13g2_pr/cap_cmim.sym} 620 60 0 0 {name=C2 model=cap_cmim w=51u l=51u m=1 spiceprefix=X}
N 520 0 620 0 {lab=tb}
N 620 0 720 0 {lab=tb}
N 620 0 620 30 {lab=tb}
N 620 90 620 300 {lab=avss}
C {lab_pin.sym} 570 0 3 0 {name=l23 lab=tb}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -60 0 0 {name=MB7 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 60 0 0 {name=MB6 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 740 -60 720 -60 {lab=tb}
N 720 -60 720 0 {lab=tb}
N 720 0 720 60 {lab=tb}
N 720 60 740 60 {lab=tb}
N 780 -460 780 -90 {lab=avdd}
N 780 -90 780 -60 {lab=avdd}
N 780 -30 780 0 {lab=sb}
N 780 0 780 30 {lab=sb}
N 780 60 780 90 {lab=avss}
N 780 90 780 300 {lab=avss}
N 780 0 820 0 {lab=sb}
C {lab_pin.sym} 820 0 0 1 {name=l24 lab=sb}
T {four long PMOS in series source
0.24 to 0.25 uA at every corner.
Their gates stay on avss, because
switching 30u gates stopped
ngspice on a timestep too small.} 100 -400 0 0 0.2 0.2 {}
T {passes the charge
while ra is low} 100 -90 0 0 0.2 0.2 {}
T {empties the timer
while ra is high} -80 110 0 0 0.2 0.2 {}
T {3.9 pF, stop
after about 20 us} 150 110 0 0 0.2 0.2 {}
T {weak, to limit crowbar
as the timer crosses} 300 -180 0 0 0.2 0.2 {}
T {matches MA1 to MA4} 600 -300 0 0 0.2 0.2 {}
T {matches MA8} 600 -90 0 0 0.2 0.2 {}
T {matches MA5} 420 110 0 0 0.2 0.2 {}
T {matches C1} 650 110 0 0 0.2 0.2 {}
T {matches MA6
and MA7} 800 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -60 0 0 {name=M2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 60 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1040 -60 1020 -60 {lab=holdin}
N 1020 -60 1020 0 {lab=holdin}
N 1020 0 1020 60 {lab=holdin}
N 1020 60 1040 60 {lab=holdin}
C {lab_pin.sym} 1020 0 0 0 {name=l25 lab=holdin}
N 1080 -460 1080 -90 {lab=avdd}
N 1080 -90 1080 -60 {lab=avdd}
N 1080 -30 1080 0 {lab=hib}
N 1080 0 1080 30 {lab=hib}
N 1080 60 1080 90 {lab=avss}
N 1080 90 1080 300 {lab=avss}
N 1080 0 1120 0 {lab=hib}
C {lab_pin.sym} 1120 0 0 1 {name=l26 lab=hib}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -60 0 0 {name=M6 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -60 0 0 {name=l27 lab=hib}
N 1280 -460 1280 -90 {lab=avdd}
N 1280 -90 1280 -60 {lab=avdd}
N 1280 -30 1280 0 {lab=hold}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -60 0 0 {name=M7 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -60 0 0 {name=l28 lab=sa}
N 1380 -460 1380 -90 {lab=avdd}
N 1380 -90 1380 -60 {lab=avdd}
N 1380 -30 1380 0 {lab=hold}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 -60 0 0 {name=M8 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -60 0 0 {name=l29 lab=sb}
N 1480 -460 1480 -90 {lab=avdd}
N 1480 -90 1480 -60 {lab=avdd}
N 1480 -30 1480 0 {lab=hold}
N 1280 0 1380 0 {lab=hold}
N 1380 0 1480 0 {lab=hold}
N 1480 0 1600 0 {lab=hold}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 60 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 60 0 0 {name=l30 lab=hib}
C {lab_pin.sym} 1280 60 0 1 {name=l31 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 140 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 140 0 0 {name=l32 lab=sa}
C {lab_pin.sym} 1280 140 0 1 {name=l33 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 220 0 0 {name=M5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 220 0 0 {name=l34 lab=sb}
N 1280 0 1280 30 {lab=hold}
N 1280 90 1280 110 {lab=h1}
N 1280 170 1280 190 {lab=h2}
N 1280 220 1280 250 {lab=avss}
N 1280 250 1280 300 {lab=avss}
T {hold for 8 level
shifters and wiring} 1300 -220 0 0 0.2 0.2 {}
T {series, recovery
edge not timed} 1320 100 0 0 0.2 0.2 {}
