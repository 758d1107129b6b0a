* Sagvane output noise estimate

.include spice/sagvane.spice
.include benches/supplies.spice
.include benches/loads.spice
.include benches/inputs.spice
.option method=gear reltol=1e-5 rshunt=1e12
.param vicm=1.65

Xdut in0p in0n in1p in1n in2p in2n in3p in3n outp outn vocm ibias
+ sel0 sel1 sel2 sel3 avdd dvdd 0 sagvane

Vs0p s0p 0 dc {vicm} ac 1
Vs0n s0n 0 {vicm}
Vs1p s1p 0 {vicm}
Vs1n s1n 0 {vicm}
Vs2p s2p 0 {vicm}
Vs2n s2n 0 {vicm}
Vs3p s3p 0 {vicm}
Vs3n s3n 0 {vicm}

Vsel0 ssel0 0 {dvdd}
Vsel1 ssel1 0 0
Vsel2 ssel2 0 0
Vsel3 ssel3 0 0

.control
set num_threads=1

* Integrate the differential output noise from 10 Hz to 1 GHz
* ngspice has no noise in transient, so this small-signal figure is the
* estimate for the sampled output.
noise v(outp,outn) vs0p dec 20 10 1g
setplot noise2
let total_uv = onoise_total*1e6
echo "output_noise_uv_rms = $&total_uv"
.endc
.end
