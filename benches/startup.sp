* Sagvane start-up after a supply ramp, avdd before dvdd

.include spice/sagvane.spice
.include benches/loads.spice
.include benches/inputs.spice
.option method=gear reltol=1e-4 rshunt=1e12
.param vicm=1.65

Xdut in0p in0n in1p in1n in2p in2n in3p in3n outp outn vocm ibias
+ sel0 sel1 sel2 sel3 avdd dvdd 0 sagvane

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
Vsel0 ssel0 0 pwl(0 0 2u 0 7u {dvdd})
Vsel1 ssel1 0 0
Vsel2 ssel2 0 0
Vsel3 ssel3 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vocm)
tran 5n 40u 0 5n uic
wrdata startup.txt v(outp) v(outn) v(vocm)
.endc
.end
