* Sagvane8 differential and common-mode loop gain by Tian's method, in a transient

.include spice/sagvane8.spice
.include benches/supplies.spice
.include benches/loads.spice
.include benches/sagvane8/inputs.spice
.include benches/sagvane8/refresh.spice
.option method=gear reltol=1e-5 rshunt=1e12 klu
.param vicm=1.65

* Break the loop between the driver outputs and their sense lines
* The boosted switch has no operating point, so the loop gain is taken in a
* transient with channel 0 on. Small tones at whole megahertz, differential
* at 2, 4, 6 and 9 MHz and common-mode at 3, 5, 7 and 10 MHz, are injected
* together, first as voltages in series with the sense lines, then as
* currents into the outputs. One microsecond between refresh swaps holds
* whole periods of every tone.
Xdut in0p in0n in1p in1n in2p in2n in3p in3n in4p in4n in5p in5n in6p in6n in7p in7n
+ outp outn senp senn vocm ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 refa refb
+ avdd dvdd 0 sagvane8_open
.param vtone=2m
Vprobep senp p1 sin(0 {vtone} 2meg)
Vp2 p1 p2 sin(0 {vtone} 4meg)
Vp3 p2 p3 sin(0 {vtone} 6meg)
Vp4 p3 p4 sin(0 {vtone} 9meg)
Vp5 p4 p5 sin(0 {vtone} 3meg)
Vp6 p5 p6 sin(0 {vtone} 5meg)
Vp7 p6 p7 sin(0 {vtone} 7meg)
Vp8 p7 outp sin(0 {vtone} 10meg)
Vproben senn n1 sin(0 {-vtone} 2meg)
Vn2 n1 n2 sin(0 {-vtone} 4meg)
Vn3 n2 n3 sin(0 {-vtone} 6meg)
Vn4 n3 n4 sin(0 {-vtone} 9meg)
Vn5 n4 n5 sin(0 {vtone} 3meg)
Vn6 n5 n6 sin(0 {vtone} 5meg)
Vn7 n6 n7 sin(0 {vtone} 7meg)
Vn8 n7 outn sin(0 {vtone} 10meg)
Ip1 0 outp sin(0 0 2meg)
Ip2 0 outp sin(0 0 4meg)
Ip3 0 outp sin(0 0 6meg)
Ip4 0 outp sin(0 0 9meg)
Ip5 0 outp sin(0 0 3meg)
Ip6 0 outp sin(0 0 5meg)
Ip7 0 outp sin(0 0 7meg)
Ip8 0 outp sin(0 0 10meg)
In1 0 outn sin(0 0 2meg)
In2 0 outn sin(0 0 4meg)
In3 0 outn sin(0 0 6meg)
In4 0 outn sin(0 0 9meg)
In5 0 outn sin(0 0 3meg)
In6 0 outn sin(0 0 5meg)
In7 0 outn sin(0 0 7meg)
In8 0 outn sin(0 0 10meg)

Vs0p s0p 0 {vicm}
Vs0n s0n 0 {vicm}
Vs1p s1p 0 {vicm}
Vs1n s1n 0 {vicm}
Vs2p s2p 0 {vicm}
Vs2n s2n 0 {vicm}
Vs3p s3p 0 {vicm}
Vs3n s3n 0 {vicm}
Vs4p s4p 0 {vicm}
Vs4n s4n 0 {vicm}
Vs5p s5p 0 {vicm}
Vs5n s5n 0 {vicm}
Vs6p s6p 0 {vicm}
Vs6n s6n 0 {vicm}
Vs7p s7p 0 {vicm}
Vs7n s7n 0 {vicm}
Vsel0 ssel0 0 pwl(0 0 20n 0 21n {dvdd})
Vsel1 ssel1 0 0
Vsel2 ssel2 0 0
Vsel3 ssel3 0 0
Vsel4 ssel4 0 0
Vsel5 ssel5 0 0
Vsel6 ssel6 0 0
Vsel7 ssel7 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Inject the voltages
save v(outp) v(outn) v(senp) v(senn)
tran 5n 1.35u 0 5n
wrdata tianv.txt v(outp) v(outn) v(senp) v(senn)

* Inject the currents instead
alter @vprobep[sin] = [ 0 0 2meg ]
alter @vp2[sin] = [ 0 0 4meg ]
alter @vp3[sin] = [ 0 0 6meg ]
alter @vp4[sin] = [ 0 0 9meg ]
alter @vp5[sin] = [ 0 0 3meg ]
alter @vp6[sin] = [ 0 0 5meg ]
alter @vp7[sin] = [ 0 0 7meg ]
alter @vp8[sin] = [ 0 0 10meg ]
alter @vproben[sin] = [ 0 0 2meg ]
alter @vn2[sin] = [ 0 0 4meg ]
alter @vn3[sin] = [ 0 0 6meg ]
alter @vn4[sin] = [ 0 0 9meg ]
alter @vn5[sin] = [ 0 0 3meg ]
alter @vn6[sin] = [ 0 0 5meg ]
alter @vn7[sin] = [ 0 0 7meg ]
alter @vn8[sin] = [ 0 0 10meg ]
alter @ip1[sin] = [ 0 2u 2meg ]
alter @ip2[sin] = [ 0 2u 4meg ]
alter @ip3[sin] = [ 0 2u 6meg ]
alter @ip4[sin] = [ 0 2u 9meg ]
alter @ip5[sin] = [ 0 2u 3meg ]
alter @ip6[sin] = [ 0 2u 5meg ]
alter @ip7[sin] = [ 0 2u 7meg ]
alter @ip8[sin] = [ 0 2u 10meg ]
alter @in1[sin] = [ 0 -2u 2meg ]
alter @in2[sin] = [ 0 -2u 4meg ]
alter @in3[sin] = [ 0 -2u 6meg ]
alter @in4[sin] = [ 0 -2u 9meg ]
alter @in5[sin] = [ 0 2u 3meg ]
alter @in6[sin] = [ 0 2u 5meg ]
alter @in7[sin] = [ 0 2u 7meg ]
alter @in8[sin] = [ 0 2u 10meg ]
save i(vprobep) i(vproben)
tran 5n 1.35u 0 5n
wrdata tiani.txt i(vprobep) i(vproben)
.endc
.end
