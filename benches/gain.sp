* Sagvane closed-loop gain from two static input levels

.include spice/sagvane.spice
.include benches/supplies.spice
.include benches/loads.spice
.include benches/inputs.spice
* ngspice's default gmin stepping stays: halving gmin at each step was
* faster, but on mismatch sample 25 at ss_cold and vicm 2.15 V it failed,
* and the operating point then came from ngspice's transient fallback
.option method=gear reltol=1e-5 rshunt=1e12
.param vicm=1.65

Xdut in0p in0n in1p in1n in2p in2n in3p in3n outp outn vocm ibias
+ sel0 sel1 sel2 sel3 avdd dvdd 0 sagvane

* Channel 0 at plus and minus 0.4 V, swept so that the second point starts
* from the first one's solution
Vcm0 cm0 0 {vicm}
Vdiff diff 0 0.4
E0p s0p cm0 diff 0 0.5
E0n s0n cm0 diff 0 -0.5
Vs1p s1p 0 {vicm}
Vs1n s1n 0 {vicm}
Vs2p s2p 0 {vicm}
Vs2n s2n 0 {vicm}
Vs3p s3p 0 {vicm}
Vs3n s3n 0 {vicm}

* Hold the selects static, since a registered select has no value in an operating point
Vsel0 ssel0 0 {dvdd}
Vsel1 ssel1 0 0
Vsel2 ssel2 0 0
Vsel3 ssel3 0 0

.control
set num_threads=1
dc vdiff 0.4 -0.4 -0.8

* Print the selected channel's enables at the first point
let en = v(xdut.xopen.en0)[0]
let enb = v(xdut.xopen.enb0)[0]
echo "en0_v = $&en"
echo "enb0_v = $&enb"

* Compare the gain with -2
let vin = v(s0p) - v(s0n)
let vout = v(outp) - v(outn)
let gain = (vout[1] - vout[0])/(vin[1] - vin[0])
let error = (gain/(-2) - 1)*100
echo "gain = $&gain"
echo "error_pct = $&error"

* Extend the line to zero input for the output offset
let offset = (vout[0] - gain*vin[0])*1e3
echo "offset_mv = $&offset"
.endc
.end
