* Sagvane channel walk through the four inputs

.include spice/sagvane.spice
.include benches/supplies.spice
.include benches/loads.spice
.include benches/inputs.spice
.option method=gear reltol=1e-4 rshunt=1e12
.param vicm=1.65

Xdut in0p in0n in1p in1n in2p in2n in3p in3n outp outn vocm ibias
+ sel0 sel1 sel2 sel3 avdd dvdd 0 sagvane

* Hold each channel at its own differential level
Vs0p s0p 0 {vicm+0.2}
Vs0n s0n 0 {vicm-0.2}
Vs1p s1p 0 {vicm-0.15}
Vs1n s1n 0 {vicm+0.15}
Vs2p s2p 0 {vicm+0.075}
Vs2n s2n 0 {vicm-0.075}
Vs3p s3p 0 {vicm-0.225}
Vs3n s3n 0 {vicm+0.225}

* Select one channel at a time, 4 us each, every switch open 0.2 us between
* At 16.6 us sel3 falls and sel0 rises on one edge, with no gap, to show how
* long the two channels overlap when a driver gives no gap.
Vsel0 ssel0 0 pwl(0 {dvdd} 4u {dvdd} 4.001u 0 16.6u 0 16.601u {dvdd})
Vsel1 ssel1 0 pwl(0 0 4.2u 0 4.201u {dvdd} 8.2u {dvdd} 8.201u 0)
Vsel2 ssel2 0 pwl(0 0 8.4u 0 8.401u {dvdd} 12.4u {dvdd} 12.401u 0)
Vsel3 ssel3 0 pwl(0 0 12.6u 0 12.601u {dvdd} 16.6u {dvdd} 16.601u 0)

.control
set num_threads=1
save v(outp) v(outn) v(s0p) v(s0n) v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(avdd)
+ v(xdut.xopen.en0) v(xdut.xopen.enb0) v(xdut.xopen.en3) v(xdut.xopen.enb3)
tran 5n 17u

* Average the output at the end of each window
let out = v(outp) - v(outn)
let in0 = v(s0p) - v(s0n)
let in1 = v(s1p) - v(s1n)
let in2 = v(s2p) - v(s2n)
let in3 = v(s3p) - v(s3n)
meas tran out0 avg out from=3.6u to=4u
meas tran out1 avg out from=7.8u to=8.2u
meas tran out2 avg out from=12u to=12.4u
meas tran out3 avg out from=16.2u to=16.6u
meas tran src0 avg in0 from=3.6u to=4u
meas tran src1 avg in1 from=7.8u to=8.2u
meas tran src2 avg in2 from=12u to=12.4u
meas tran src3 avg in3 from=16.2u to=16.6u

* Compare with -2 times the source, as a share of 2 V full scale
let err0 = abs(out0 + 2*src0)/2*100
let err1 = abs(out1 + 2*src1)/2*100
let err2 = abs(out2 + 2*src2)/2*100
let err3 = abs(out3 + 2*src3)/2*100
let worst = err0
if err1 > worst
  let worst = err1
end
if err2 > worst
  let worst = err2
end
if err3 > worst
  let worst = err3
end
echo "route_error_ch0_pct = $&err0"
echo "route_error_ch1_pct = $&err1"
echo "route_error_ch2_pct = $&err2"
echo "route_error_ch3_pct = $&err3"
echo "route_error_pct = $&worst"

* Time the overlap of channels 3 and 0 on the shared edge at avdd/2
* A positive figure is an overlap of the two channels' gates.
meas tran rail find v(avdd) at=16.5u
let half = rail/2
meas tran nmos_off when v(xdut.xopen.en3)=$&half fall=1 td=16.5u
meas tran nmos_on when v(xdut.xopen.en0)=$&half rise=1 td=16.5u
meas tran pmos_off when v(xdut.xopen.enb3)=$&half rise=1 td=16.5u
meas tran pmos_on when v(xdut.xopen.enb0)=$&half fall=1 td=16.5u
let nmos_overlap = (nmos_off - nmos_on)*1e9
let pmos_overlap = (pmos_off - pmos_on)*1e9
let overlap = nmos_overlap
if pmos_overlap > overlap
  let overlap = pmos_overlap
end
let turn_off = (nmos_off - 16.6e-6)*1e9
if (pmos_off - 16.6e-6)*1e9 > turn_off
  let turn_off = (pmos_off - 16.6e-6)*1e9
end
echo "same_edge_overlap_ns = $&overlap"
echo "turn_off_ns = $&turn_off"
.endc
.end
