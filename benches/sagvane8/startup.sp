* Sagvane8 start-up after a supply ramp, avdd before dvdd

.include spice/sagvane8.spice
.include benches/loads.spice
.include benches/sagvane8/inputs.spice
.option method=gear reltol=1e-4 rshunt=1e12 klu
.param vicm=1.65

Xdut in0p in0n in1p in1n in2p in2n in3p in3n in4p in4n in5p in5n in6p in6n in7p in7n
+ outp outn vocm ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 refa refb avdd dvdd 0 sagvane8

* Ramp avdd and the bench current over 5 us, and dvdd 2 us later
Vavdd avdd_src 0 pwl(0 0 5u {vdd})
Ravdd avdd_src avdd 1
Vdvdd dvdd_src 0 pwl(0 0 2u 0 7u {dvdd})
Rdvdd dvdd_src dvdd 1
Vibias ibias_src 0 pwl(0 0 5u {vdd})
Iibias ibias_src ibias pwl(0 0 5u 10u)
Vvocm vocm_src 0 pwl(0 0 5u 1.65)
Rvocm vocm_src vocm 50

* Hold channel 0 at a steady input, selected as dvdd rises
Vs0p s0p 0 pwl(0 0 5u {vicm+0.15})
Vs0n s0n 0 pwl(0 0 5u {vicm-0.15})
Vs1p s1p 0 pwl(0 0 5u {vicm})
Vs1n s1n 0 pwl(0 0 5u {vicm})
Vs2p s2p 0 pwl(0 0 5u {vicm})
Vs2n s2n 0 pwl(0 0 5u {vicm})
Vs3p s3p 0 pwl(0 0 5u {vicm})
Vs3n s3n 0 pwl(0 0 5u {vicm})
Vs4p s4p 0 pwl(0 0 5u {vicm})
Vs4n s4n 0 pwl(0 0 5u {vicm})
Vs5p s5p 0 pwl(0 0 5u {vicm})
Vs5n s5n 0 pwl(0 0 5u {vicm})
Vs6p s6p 0 pwl(0 0 5u {vicm})
Vs6n s6n 0 pwl(0 0 5u {vicm})
Vs7p s7p 0 pwl(0 0 5u {vicm})
Vs7n s7n 0 pwl(0 0 5u {vicm})
Vsel0 ssel0 0 pwl(0 0 2u 0 7u {dvdd})
Vsel1 ssel1 0 0
Vsel2 ssel2 0 0
Vsel3 ssel3 0 0
Vsel4 ssel4 0 0
Vsel5 ssel5 0 0
Vsel6 ssel6 0 0
Vsel7 ssel7 0 0

* Start the refresh phases once dvdd is up, as the logic leaves reset
Vrefa srefa 0 pulse(0 {dvdd} 7.1u 1n 1n 1.259u 2.56u)
Vrefb srefb 0 pulse(0 {dvdd} 8.38u 1n 1n 1.259u 2.56u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vocm)
tran 20n 22u 0 20n uic
wrdata startup.txt v(outp) v(outn) v(vocm)
.endc
.end
