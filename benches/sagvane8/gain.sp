* Sagvane8 closed-loop gain from two input levels held in one transient

.include spice/sagvane8.spice
.include benches/supplies.spice
.include benches/loads.spice
.include benches/sagvane8/inputs.spice
.include benches/sagvane8/refresh.spice
.option method=gear reltol=1e-5 rshunt=1e12 klu
.param vicm=1.65

Xdut in0p in0n in1p in1n in2p in2n in3p in3n in4p in4n in5p in5n in6p in6n in7p in7n
+ outp outn vocm ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 refa refb avdd dvdd 0 sagvane8

* Hold the channel under test at +0.4 V, then at -0.4 V differential
* The switch is turned on at 20 ns, and the levels are averaged from 0.6 to
* 0.8 us and from 1.4 to 1.6 us. Each mismatch sample tests another channel,
* the seed's remainder by eight, and every other pin sits at vicm.
.param chan=0
Vs0p s0p 0 pwl(0 {vicm+0.2*(chan == 0)} 0.8u {vicm+0.2*(chan == 0)} 0.802u {vicm-0.2*(chan == 0)})
Vs0n s0n 0 pwl(0 {vicm-0.2*(chan == 0)} 0.8u {vicm-0.2*(chan == 0)} 0.802u {vicm+0.2*(chan == 0)})
Vs1p s1p 0 pwl(0 {vicm+0.2*(chan == 1)} 0.8u {vicm+0.2*(chan == 1)} 0.802u {vicm-0.2*(chan == 1)})
Vs1n s1n 0 pwl(0 {vicm-0.2*(chan == 1)} 0.8u {vicm-0.2*(chan == 1)} 0.802u {vicm+0.2*(chan == 1)})
Vs2p s2p 0 pwl(0 {vicm+0.2*(chan == 2)} 0.8u {vicm+0.2*(chan == 2)} 0.802u {vicm-0.2*(chan == 2)})
Vs2n s2n 0 pwl(0 {vicm-0.2*(chan == 2)} 0.8u {vicm-0.2*(chan == 2)} 0.802u {vicm+0.2*(chan == 2)})
Vs3p s3p 0 pwl(0 {vicm+0.2*(chan == 3)} 0.8u {vicm+0.2*(chan == 3)} 0.802u {vicm-0.2*(chan == 3)})
Vs3n s3n 0 pwl(0 {vicm-0.2*(chan == 3)} 0.8u {vicm-0.2*(chan == 3)} 0.802u {vicm+0.2*(chan == 3)})
Vs4p s4p 0 pwl(0 {vicm+0.2*(chan == 4)} 0.8u {vicm+0.2*(chan == 4)} 0.802u {vicm-0.2*(chan == 4)})
Vs4n s4n 0 pwl(0 {vicm-0.2*(chan == 4)} 0.8u {vicm-0.2*(chan == 4)} 0.802u {vicm+0.2*(chan == 4)})
Vs5p s5p 0 pwl(0 {vicm+0.2*(chan == 5)} 0.8u {vicm+0.2*(chan == 5)} 0.802u {vicm-0.2*(chan == 5)})
Vs5n s5n 0 pwl(0 {vicm-0.2*(chan == 5)} 0.8u {vicm-0.2*(chan == 5)} 0.802u {vicm+0.2*(chan == 5)})
Vs6p s6p 0 pwl(0 {vicm+0.2*(chan == 6)} 0.8u {vicm+0.2*(chan == 6)} 0.802u {vicm-0.2*(chan == 6)})
Vs6n s6n 0 pwl(0 {vicm-0.2*(chan == 6)} 0.8u {vicm-0.2*(chan == 6)} 0.802u {vicm+0.2*(chan == 6)})
Vs7p s7p 0 pwl(0 {vicm+0.2*(chan == 7)} 0.8u {vicm+0.2*(chan == 7)} 0.802u {vicm-0.2*(chan == 7)})
Vs7n s7n 0 pwl(0 {vicm-0.2*(chan == 7)} 0.8u {vicm-0.2*(chan == 7)} 0.802u {vicm+0.2*(chan == 7)})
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

* Pick the channel under test
let channel = $rndseed % 8
echo "channel = $&channel"
alterparam chan = $&channel
reset

save v(outp) v(outn) v(s0p) v(s0n) v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n)
+ v(s4p) v(s4n) v(s5p) v(s5n) v(s6p) v(s6n) v(s7p) v(s7n)
tran 10n 1.6u

* Compare the gain with -2
let vin = v(s0p) - v(s0n) + v(s1p) - v(s1n) + v(s2p) - v(s2n) + v(s3p) - v(s3n)
+ + v(s4p) - v(s4n) + v(s5p) - v(s5n) + v(s6p) - v(s6n) + v(s7p) - v(s7n)
let vout = v(outp) - v(outn)
meas tran in_high avg vin from=0.6u to=0.8u
meas tran in_low avg vin from=1.4u to=1.6u
meas tran out_high avg vout from=0.6u to=0.8u
meas tran out_low avg vout from=1.4u to=1.6u
let gain = (out_low - out_high)/(in_low - in_high)
let error = (gain/(-2) - 1)*100
echo "gain = $&gain"
echo "error_pct = $&error"

* Extend the line to zero input for the output offset
let offset = (out_high - gain*in_high)*1e3
echo "offset_mv = $&offset"
.endc
.end
