* Sagvane8 off-channel isolation at 1 MHz, in a transient

.include spice/sagvane8.spice
.include benches/supplies.spice
.include benches/loads.spice
.include benches/sagvane8/inputs.spice
.include benches/sagvane8/refresh.spice
.option method=gear reltol=1e-5 rshunt=1e12 klu

Xdut in0p in0n in1p in1n in2p in2n in3p in3n in4p in4n in5p in5n in6p in6n in7p in7n
+ outp outn vocm ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 refa refb avdd dvdd 0 sagvane8

* Keep channel 0 on and quiet, and drive off channel 1 with a 1 MHz tone
* The tone is differential from 0.3 to 1.3 us, on in1p alone from 1.5 to
* 2.5 us and on in1n alone from 2.7 to 3.7 us, each window between two
* refresh swaps. The figure is an estimate while the switch coupling is the
* channel's estimated wire load.
Vs0p s0p 0 1.65
Vs0n s0n 0 1.65
Bs1p s1p 0 v=1.65 + 0.5*sin(2*pi*1meg*time)*((time > 0.2u)*(time < 1.4u) + (time > 1.4u)*(time < 2.6u))
Bs1n s1n 0 v=1.65 - 0.5*sin(2*pi*1meg*time)*(time > 0.2u)*(time < 1.4u) + 0.5*sin(2*pi*1meg*time)*(time > 2.6u)*(time < 3.8u)
Vs2p s2p 0 1.65
Vs2n s2n 0 1.65
Vs3p s3p 0 1.65
Vs3n s3n 0 1.65
Vs4p s4p 0 1.65
Vs4n s4n 0 1.65
Vs5p s5p 0 1.65
Vs5n s5n 0 1.65
Vs6p s6p 0 1.65
Vs6n s6n 0 1.65
Vs7p s7p 0 1.65
Vs7n s7n 0 1.65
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
save v(outp) v(outn) v(s1p) v(s1n)
tran 10n 3.8u
let drive = v(s1p) - v(s1n)
wrdata isolation.txt v(outp) v(outn) drive v(s1p) v(s1n)
.endc
.end
