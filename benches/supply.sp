* Sagvane supply current

.include spice/sagvane.spice
.include benches/supplies.spice
.include benches/loads.spice
.include benches/inputs.spice
.option method=gear reltol=1e-4 rshunt=1e12

Xdut in0p in0n in1p in1n in2p in2n in3p in3n outp outn vocm ibias
+ sel0 sel1 sel2 sel3 avdd dvdd 0 sagvane

Vs0p s0p 0 1.65
Vs0n s0n 0 1.65
Vs1p s1p 0 1.65
Vs1n s1n 0 1.65
Vs2p s2p 0 1.65
Vs2n s2n 0 1.65
Vs3p s3p 0 1.65
Vs3n s3n 0 1.65

* Keep every channel off for 20 us, then turn channel 0 on
Vsel0 ssel0 0 pwl(0 0 20u 0 20.001u {dvdd})
Vsel1 ssel1 0 0
Vsel2 ssel2 0 0
Vsel3 ssel3 0 0

.control
set num_threads=1
save i(vavdd) i(vdvdd) i(vibias)
tran 10n 40u

* Average the supply currents once settled, idle then with a channel on
let itotal = -(i(vavdd) + i(vdvdd) + i(vibias))
meas tran idle_a avg itotal from=15u to=20u
meas tran on_a avg itotal from=35u to=40u
meas tran dvdd_a avg i(vdvdd) from=15u to=20u
let idle_ma = idle_a*1e3
let on_ma = on_a*1e3
let dvdd_ua = -dvdd_a*1e6
echo "idd_idle_ma = $&idle_ma"
echo "idd_on_ma = $&on_ma"
echo "dvdd_idle_ua = $&dvdd_ua"
echo "idd_ma = $&idle_ma"
.endc
.end
