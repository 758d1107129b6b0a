v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gain resistors} -300 -500 0 0 0.4 0.4 {}
T {Typed out by rnet.tcl from its table, edit it there} -300 -540 0 0 0.2 0.2 {}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=mxp}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=mxn}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=vxp}
C {iopin.sym} -300 -320 0 0 {name=p4 lab=vxn}
C {iopin.sym} -300 -300 0 0 {name=p5 lab=outp}
C {iopin.sym} -300 -280 0 0 {name=p6 lab=outn}
C {iopin.sym} -300 -260 0 0 {name=p7 lab=avss}
T {rin unit of four, 9.84 kOhm, length trimmed for a gain of -2 at tt; 2 um wide for ratio matching} 60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RIP1 w=2e-6 l=75.63e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=mxp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=ip1}
T {rin unit of four, 9.84 kOhm, length trimmed for a gain of -2 at tt; 2 um wide for ratio matching} 860 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RIP2 w=2e-6 l=75.63e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l3 lab=ip1}
C {lab_pin.sym} 800 30 0 0 {name=l4 lab=ip2}
T {rin unit of four, 9.84 kOhm, length trimmed for a gain of -2 at tt; 2 um wide for ratio matching} 1660 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RIP3 w=2e-6 l=75.63e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l5 lab=ip2}
C {lab_pin.sym} 1600 30 0 0 {name=l6 lab=ip3}
T {rin unit of four, 9.84 kOhm, length trimmed for a gain of -2 at tt; 2 um wide for ratio matching} 2460 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RIP4 w=2e-6 l=75.63e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l7 lab=ip3}
C {lab_pin.sym} 2400 30 0 0 {name=l8 lab=vxp}
T {rf unit, 10 kOhm, one of eight; same width and near the rin length} 60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RFP1 w=2e-6 l=76.88e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l9 lab=vxp}
C {lab_pin.sym} 0 330 0 0 {name=l10 lab=fp1}
T {rf unit, 10 kOhm, one of eight; same width and near the rin length} 860 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=RFP2 w=2e-6 l=76.88e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l11 lab=fp1}
C {lab_pin.sym} 800 330 0 0 {name=l12 lab=fp2}
T {rf unit, 10 kOhm, one of eight; same width and near the rin length} 1660 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=RFP3 w=2e-6 l=76.88e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l13 lab=fp2}
C {lab_pin.sym} 1600 330 0 0 {name=l14 lab=fp3}
T {rf unit, 10 kOhm, one of eight; same width and near the rin length} 2460 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 300 0 0 {name=RFP4 w=2e-6 l=76.88e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 270 0 0 {name=l15 lab=fp3}
C {lab_pin.sym} 2400 330 0 0 {name=l16 lab=fp4}
T {rf unit, 10 kOhm, one of eight; same width and near the rin length} 60 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RFP5 w=2e-6 l=76.88e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l17 lab=fp4}
C {lab_pin.sym} 0 630 0 0 {name=l18 lab=fp5}
T {rf unit, 10 kOhm, one of eight; same width and near the rin length} 860 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RFP6 w=2e-6 l=76.88e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l19 lab=fp5}
C {lab_pin.sym} 800 630 0 0 {name=l20 lab=fp6}
T {rf unit, 10 kOhm, one of eight; same width and near the rin length} 1660 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=RFP7 w=2e-6 l=76.88e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l21 lab=fp6}
C {lab_pin.sym} 1600 630 0 0 {name=l22 lab=fp7}
T {rf unit, 10 kOhm, one of eight; same width and near the rin length} 2460 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=RFP8 w=2e-6 l=76.88e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 570 0 0 {name=l23 lab=fp7}
C {lab_pin.sym} 2400 630 0 0 {name=l24 lab=outp}
T {rin unit of four, 9.84 kOhm, length trimmed for a gain of -2 at tt; 2 um wide for ratio matching} 60 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RIN1 w=2e-6 l=75.63e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l25 lab=mxn}
C {lab_pin.sym} 0 930 0 0 {name=l26 lab=in1}
T {rin unit of four, 9.84 kOhm, length trimmed for a gain of -2 at tt; 2 um wide for ratio matching} 860 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=RIN2 w=2e-6 l=75.63e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 0 {name=l27 lab=in1}
C {lab_pin.sym} 800 930 0 0 {name=l28 lab=in2}
T {rin unit of four, 9.84 kOhm, length trimmed for a gain of -2 at tt; 2 um wide for ratio matching} 1660 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=RIN3 w=2e-6 l=75.63e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 870 0 0 {name=l29 lab=in2}
C {lab_pin.sym} 1600 930 0 0 {name=l30 lab=in3}
T {rin unit of four, 9.84 kOhm, length trimmed for a gain of -2 at tt; 2 um wide for ratio matching} 2460 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 900 0 0 {name=RIN4 w=2e-6 l=75.63e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 870 0 0 {name=l31 lab=in3}
C {lab_pin.sym} 2400 930 0 0 {name=l32 lab=vxn}
T {rf unit, 10 kOhm, one of eight; same width and near the rin length} 60 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RFN1 w=2e-6 l=76.88e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l33 lab=vxn}
C {lab_pin.sym} 0 1230 0 0 {name=l34 lab=fn1}
T {rf unit, 10 kOhm, one of eight; same width and near the rin length} 860 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=RFN2 w=2e-6 l=76.88e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l35 lab=fn1}
C {lab_pin.sym} 800 1230 0 0 {name=l36 lab=fn2}
T {rf unit, 10 kOhm, one of eight; same width and near the rin length} 1660 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=RFN3 w=2e-6 l=76.88e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l37 lab=fn2}
C {lab_pin.sym} 1600 1230 0 0 {name=l38 lab=fn3}
T {rf unit, 10 kOhm, one of eight; same width and near the rin length} 2460 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1200 0 0 {name=RFN4 w=2e-6 l=76.88e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1170 0 0 {name=l39 lab=fn3}
C {lab_pin.sym} 2400 1230 0 0 {name=l40 lab=fn4}
T {rf unit, 10 kOhm, one of eight; same width and near the rin length} 60 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=RFN5 w=2e-6 l=76.88e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l41 lab=fn4}
C {lab_pin.sym} 0 1530 0 0 {name=l42 lab=fn5}
T {rf unit, 10 kOhm, one of eight; same width and near the rin length} 860 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1500 0 0 {name=RFN6 w=2e-6 l=76.88e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1470 0 0 {name=l43 lab=fn5}
C {lab_pin.sym} 800 1530 0 0 {name=l44 lab=fn6}
T {rf unit, 10 kOhm, one of eight; same width and near the rin length} 1660 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1500 0 0 {name=RFN7 w=2e-6 l=76.88e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1470 0 0 {name=l45 lab=fn6}
C {lab_pin.sym} 1600 1530 0 0 {name=l46 lab=fn7}
T {rf unit, 10 kOhm, one of eight; same width and near the rin length} 2460 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1500 0 0 {name=RFN8 w=2e-6 l=76.88e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1470 0 0 {name=l47 lab=fn7}
C {lab_pin.sym} 2400 1530 0 0 {name=l48 lab=outn}
T {rin array end dummy} 60 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RDI1 w=2e-6 l=75.63e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l49 lab=avss}
C {lab_pin.sym} 0 1830 0 0 {name=l50 lab=avss}
T {rin array end dummy} 860 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1800 0 0 {name=RDI2 w=2e-6 l=75.63e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1770 0 0 {name=l51 lab=avss}
C {lab_pin.sym} 800 1830 0 0 {name=l52 lab=avss}
T {rf array end dummy} 1660 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1800 0 0 {name=RDF1 w=2e-6 l=76.88e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1770 0 0 {name=l53 lab=avss}
C {lab_pin.sym} 1600 1830 0 0 {name=l54 lab=avss}
T {rf array end dummy} 2460 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1800 0 0 {name=RDF2 w=2e-6 l=76.88e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1770 0 0 {name=l55 lab=avss}
C {lab_pin.sym} 2400 1830 0 0 {name=l56 lab=avss}
