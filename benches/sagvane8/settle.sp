* Sagvane8 settling of a 2 V differential output step

.include spice/sagvane8.spice
.include benches/supplies.spice
.include benches/loads.spice
.include benches/sagvane8/inputs.spice
.include benches/sagvane8/refresh.spice
.option method=gear reltol=1e-4 rshunt=1e12 klu
.param vicm=1.65

Xdut in0p in0n in1p in1n in2p in2n in3p in3n in4p in4n in5p in5n in6p in6n in7p in7n
+ outp outn vocm ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 refa refb avdd dvdd 0 sagvane8

* Step channel 0 between the full-scale inputs with 2 ns edges
Vs0p s0p 0 pwl(0 {vicm+0.25} 0.8u {vicm+0.25} 0.802u {vicm-0.25} 1.8u {vicm-0.25} 1.802u {vicm+0.25})
Vs0n s0n 0 pwl(0 {vicm-0.25} 0.8u {vicm-0.25} 0.802u {vicm+0.25} 1.8u {vicm+0.25} 1.802u {vicm-0.25})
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

* Select channel 0 after the operating point, in which every channel is off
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
save v(outp) v(outn)
tran 4n 2.8u 0 4n
wrdata settle.txt v(outp) v(outn)
.endc
.end
