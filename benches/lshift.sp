* Sagvane select level shifter flip time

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

* Turn channel 0 on at 2 us and off at 4 us with 1 ns edges
Vsel0 ssel0 0 pwl(0 0 2u 0 2.001u {dvdd} 4u {dvdd} 4.001u 0)
Vsel1 ssel1 0 0
Vsel2 ssel2 0 0
Vsel3 ssel3 0 0

.control
set num_threads=1
save v(sel0) v(avdd) v(dvdd) v(xdut.xopen.en0) v(xdut.xopen.enb0)
* A 1 ns step moved the flip time by 0.08 ns from a 0.2 ns step at ss_cold
* and 3.0 V, 6.28 against 6.36 ns, at a quarter of the CPU time
tran 1n 4.5u

* Take the thresholds at half of each supply
let dhalf = 0.5*v(dvdd)[0]
let ahalf = 0.5*v(avdd)[0]
meas tran on_s trig v(sel0) val=$&dhalf rise=1 targ v(xdut.xopen.en0) val=$&ahalf rise=1
meas tran off_s trig v(sel0) val=$&dhalf fall=1 targ v(xdut.xopen.en0) val=$&ahalf fall=1
meas tran onb_s trig v(sel0) val=$&dhalf rise=1 targ v(xdut.xopen.enb0) val=$&ahalf fall=1
meas tran offb_s trig v(sel0) val=$&dhalf fall=1 targ v(xdut.xopen.enb0) val=$&ahalf rise=1
let on_ns = on_s*1e9
let off_ns = off_s*1e9
let onb_ns = onb_s*1e9
let offb_ns = offb_s*1e9
let worst = on_ns
if off_ns > worst
  let worst = off_ns
end
if onb_ns > worst
  let worst = onb_ns
end
if offb_ns > worst
  let worst = offb_ns
end
echo "flip_on_ns = $&on_ns"
echo "flip_off_ns = $&off_ns"
echo "flip_on_enb_ns = $&onb_ns"
echo "flip_off_enb_ns = $&offb_ns"
echo "flip_ns = $&worst"
.endc
.end
