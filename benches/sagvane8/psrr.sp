* Sagvane8 differential rejection of a 100 kHz supply tone, in a transient

.include spice/sagvane8.spice
.include benches/loads.spice
.include benches/sagvane8/inputs.spice
.include benches/sagvane8/refresh.spice
.option method=gear reltol=1e-5 rshunt=1e12 klu

Xdut in0p in0n in1p in1n in2p in2n in3p in3n in4p in4n in5p in5n in6p in6n in7p in7n
+ outp outn vocm ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 refa refb avdd dvdd avss sagvane8

* Ring each supply with a 10 mV, 100 kHz tone for one period in turn
* The switch carries current only with a full-scale input, so the channel
* under test holds 0.5 V differential. avdd rings from 2 to 12 us, avss from
* 12 to 22 us and dvdd from 22 to 32 us. The sources, loads and vocm stay on
* the bench ground, as they would on a board whose ground is apart from the
* IP's.
Bavdd avdd_src 0 v={vdd} + 10m*sin(2*pi*100k*(time-2u))*(time > 2u)*(time < 12u)
Ravdd avdd_src avdd 1
Bavss avss 0 v=10m*sin(2*pi*100k*(time-12u))*(time > 12u)*(time < 22u)
Bdvdd dvdd_src 0 v={dvdd} + 10m*sin(2*pi*100k*(time-22u))*(time > 22u)*(time < 32u)
Rdvdd dvdd_src dvdd 1
Vibias ibias_src 0 dc {vdd}
Iibias ibias_src ibias dc 10u
Vvocm vocm_src 0 dc 1.65
Rvocm vocm_src vocm 50

* Put the channel under test at full scale and every other pin at 1.65 V
* Each mismatch sample tests another channel, the seed's remainder by eight.
.param chan=0
Vs0p s0p 0 {1.65 + 0.25*(chan == 0)}
Vs0n s0n 0 {1.65 - 0.25*(chan == 0)}
Vs1p s1p 0 {1.65 + 0.25*(chan == 1)}
Vs1n s1n 0 {1.65 - 0.25*(chan == 1)}
Vs2p s2p 0 {1.65 + 0.25*(chan == 2)}
Vs2n s2n 0 {1.65 - 0.25*(chan == 2)}
Vs3p s3p 0 {1.65 + 0.25*(chan == 3)}
Vs3n s3n 0 {1.65 - 0.25*(chan == 3)}
Vs4p s4p 0 {1.65 + 0.25*(chan == 4)}
Vs4n s4n 0 {1.65 - 0.25*(chan == 4)}
Vs5p s5p 0 {1.65 + 0.25*(chan == 5)}
Vs5n s5n 0 {1.65 - 0.25*(chan == 5)}
Vs6p s6p 0 {1.65 + 0.25*(chan == 6)}
Vs6n s6n 0 {1.65 - 0.25*(chan == 6)}
Vs7p s7p 0 {1.65 + 0.25*(chan == 7)}
Vs7n s7n 0 {1.65 - 0.25*(chan == 7)}
Vsel0 ssel0 0 pwl(0 0 20n 0 21n {dvdd*(chan == 0)})
Vsel1 ssel1 0 pwl(0 0 20n 0 21n {dvdd*(chan == 1)})
Vsel2 ssel2 0 pwl(0 0 20n 0 21n {dvdd*(chan == 2)})
Vsel3 ssel3 0 pwl(0 0 20n 0 21n {dvdd*(chan == 3)})
Vsel4 ssel4 0 pwl(0 0 20n 0 21n {dvdd*(chan == 4)})
Vsel5 ssel5 0 pwl(0 0 20n 0 21n {dvdd*(chan == 5)})
Vsel6 ssel6 0 pwl(0 0 20n 0 21n {dvdd*(chan == 6)})
Vsel7 ssel7 0 pwl(0 0 20n 0 21n {dvdd*(chan == 7)})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Pick the channel under test
let channel = $rndseed % 8
echo "channel = $&channel"
alterparam chan = $&channel
reset

save v(outp) v(outn) v(avdd) v(dvdd) v(avss)
tran 100n 32u
wrdata psrr.txt v(outp) v(outn) v(avdd) v(dvdd) v(avss)
.endc
.end
