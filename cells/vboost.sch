v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Boost rail filter} 0 -520 0 0 0.4 0.4 {}
C {iopin.sym} 0 -400 0 1 {name=p1 lab=avdd}
C {iopin.sym} 1040 -250 0 0 {name=p2 lab=vboost}
C {iopin.sym} 0 -60 0 1 {name=p3 lab=avss}
N 0 -400 200 -400 {lab=avdd}
N 0 -60 920 -60 {lab=avss}
C {sg13g2_pr/rppd.sym} 200 -330 0 0 {name=R1 w=0.5u l=438u model=rppd body=avss spiceprefix=X b=0 m=1}
N 200 -400 200 -360 {lab=avdd}
N 200 -300 200 -250 {lab=vboost}
N 200 -250 260 -250 {lab=vboost}
T {about 225 kohm, 0.24 V
at 1 uA at ss -40 C} -20 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 -190 0 0 {name=C1 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
N 260 -250 260 -220 {lab=vboost}
N 260 -160 260 -60 {lab=avss}
C {sg13g2_pr/cap_cmim.sym} 320 -190 0 0 {name=C2 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
N 320 -250 320 -220 {lab=vboost}
N 320 -160 320 -60 {lab=avss}
N 260 -250 320 -250 {lab=vboost}
C {sg13g2_pr/cap_cmim.sym} 380 -190 0 0 {name=C3 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
N 380 -250 380 -220 {lab=vboost}
N 380 -160 380 -60 {lab=avss}
N 320 -250 380 -250 {lab=vboost}
C {sg13g2_pr/cap_cmim.sym} 440 -190 0 0 {name=C4 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
N 440 -250 440 -220 {lab=vboost}
N 440 -160 440 -60 {lab=avss}
N 380 -250 440 -250 {lab=vboost}
C {sg13g2_pr/cap_cmim.sym} 500 -190 0 0 {name=C5 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
N 500 -250 500 -220 {lab=vboost}
N 500 -160 500 -60 {lab=avss}
N 440 -250 500 -250 {lab=vboost}
C {sg13g2_pr/cap_cmim.sym} 560 -190 0 0 {name=C6 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
N 560 -250 560 -220 {lab=vboost}
N 560 -160 560 -60 {lab=avss}
N 500 -250 560 -250 {lab=vboost}
C {sg13g2_pr/cap_cmim.sym} 620 -190 0 0 {name=C7 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
N 620 -250 620 -220 {lab=vboost}
N 620 -160 620 -60 {lab=avss}
N 560 -250 620 -250 {lab=vboost}
C {sg13g2_pr/cap_cmim.sym} 680 -190 0 0 {name=C8 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
N 680 -250 680 -220 {lab=vboost}
N 680 -160 680 -60 {lab=avss}
N 620 -250 680 -250 {lab=vboost}
C {sg13g2_pr/cap_cmim.sym} 740 -190 0 0 {name=C9 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
N 740 -250 740 -220 {lab=vboost}
N 740 -160 740 -60 {lab=avss}
N 680 -250 740 -250 {lab=vboost}
C {sg13g2_pr/cap_cmim.sym} 800 -190 0 0 {name=C10 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
N 800 -250 800 -220 {lab=vboost}
N 800 -160 800 -60 {lab=avss}
N 740 -250 800 -250 {lab=vboost}
C {sg13g2_pr/cap_cmim.sym} 860 -190 0 0 {name=C11 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
N 860 -250 860 -220 {lab=vboost}
N 860 -160 860 -60 {lab=avss}
N 800 -250 860 -250 {lab=vboost}
C {sg13g2_pr/cap_cmim.sym} 920 -190 0 0 {name=C12 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
N 920 -250 920 -220 {lab=vboost}
N 920 -160 920 -60 {lab=avss}
N 860 -250 920 -250 {lab=vboost}
N 920 -250 1040 -250 {lab=vboost}
T {8 pF each, 96 pF in all, puts the
pole at 7.4 kHz, 9.0 kHz at ff 125 C} 260 -40 0 0 0.2 0.2 {}
