* Sagvane8 supply current

.include spice/sagvane8.spice
.include benches/supplies.spice
.include benches/loads.spice
.include benches/sagvane8/inputs.spice
.include benches/sagvane8/refresh.spice
.option method=gear reltol=1e-4 rshunt=1e12 klu

Xdut in0p in0n in1p in1n in2p in2n in3p in3n in4p in4n in5p in5n in6p in6n in7p in7n
+ outp outn vocm ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 refa refb avdd dvdd 0 sagvane8

Vs0p s0p 0 1.65
Vs0n s0n 0 1.65
Vs1p s1p 0 1.65
Vs1n s1n 0 1.65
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

* Keep every channel off for 4 us, then turn channel 0 on
Vsel0 ssel0 0 pwl(0 0 4u 0 4.001u {dvdd})
Vsel1 ssel1 0 0
Vsel2 ssel2 0 0
Vsel3 ssel3 0 0
Vsel4 ssel4 0 0
Vsel5 ssel5 0 0
Vsel6 ssel6 0 0
Vsel7 ssel7 0 0

.control
set num_threads=1
save i(vavdd) i(vdvdd) i(vibias) v(outp) v(outn)
tran 20n 9.2u

* Average the supply currents over whole refresh periods, idle then on
let itotal = -(i(vavdd) + i(vdvdd) + i(vibias))
meas tran idle_a avg itotal from=1.38u to=3.94u
meas tran on_a avg itotal from=6.5u to=9.06u
meas tran dvdd_a avg i(vdvdd) from=1.38u to=3.94u
let idle_ma = idle_a*1e3
let on_ma = on_a*1e3
let dvdd_ua = -dvdd_a*1e6
echo "idd_idle_ma = $&idle_ma"
echo "idd_on_ma = $&on_ma"
echo "dvdd_idle_ua = $&dvdd_ua"
echo "idd_ma = $&idle_ma"
.endc
.end
