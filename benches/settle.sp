* Sagvane settling of a 2 V differential output step

.include spice/sagvane.spice
.include benches/supplies.spice
.include benches/loads.spice
.include benches/inputs.spice
.option method=gear reltol=1e-4 rshunt=1e12
.param vicm=1.65

Xdut in0p in0n in1p in1n in2p in2n in3p in3n outp outn vocm ibias
+ sel0 sel1 sel2 sel3 avdd dvdd 0 sagvane

* Step channel 0 between the full-scale inputs with 2 ns edges
Vs0p s0p 0 pwl(0 {vicm+0.25} 1u {vicm+0.25} 1.002u {vicm-0.25} 3u {vicm-0.25} 3.002u {vicm+0.25})
Vs0n s0n 0 pwl(0 {vicm-0.25} 1u {vicm-0.25} 1.002u {vicm+0.25} 3u {vicm+0.25} 3.002u {vicm-0.25})
Vs1p s1p 0 {vicm}
Vs1n s1n 0 {vicm}
Vs2p s2p 0 {vicm}
Vs2n s2n 0 {vicm}
Vs3p s3p 0 {vicm}
Vs3n s3n 0 {vicm}

* Hold the selects static
Vsel0 ssel0 0 {dvdd}
Vsel1 ssel1 0 0
Vsel2 ssel2 0 0
Vsel3 ssel3 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 1n 5u 0 1n
wrdata settle.txt v(outp) v(outn)
.endc
.end
