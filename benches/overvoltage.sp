* Sagvane selected channel with an off pin beyond the supplies

.include spice/sagvane.spice
.include benches/supplies.spice
.include benches/loads.spice
.include benches/inputs.spice
.option method=gear reltol=1e-4 rshunt=1e12

Xdut in0p in0n in1p in1n in2p in2n in3p in3n outp outn vocm ibias
+ sel0 sel1 sel2 sel3 avdd dvdd 0 sagvane

* Hold channel 0 at full scale and pull in1p 0.3 V past each rail
* A sensor wire shorted to a higher rail is outside the pin range, so the
* figures describe the fault and are not held to the pin specification.
Vs0p s0p 0 1.9
Vs0n s0n 0 1.4
Vs1p s1p 0 pwl(0 1.65 5u 1.65 5.5u {vdd+0.3} 10u {vdd+0.3} 10.5u -0.3)
Vs1n s1n 0 1.65
Vs2p s2p 0 1.65
Vs2n s2n 0 1.65
Vs3p s3p 0 1.65
Vs3n s3n 0 1.65

Vsel0 ssel0 0 {dvdd}
Vsel1 ssel1 0 0
Vsel2 ssel2 0 0
Vsel3 ssel3 0 0

.control
set num_threads=1
save v(outp) v(outn) i(vs1p)
tran 10n 15u

* Compare the output under each fault with the clean output
let out = v(outp) - v(outn)
meas tran clean avg out from=4u to=5u
meas tran high avg out from=9u to=10u
meas tran low avg out from=14u to=15u
meas tran pin_high avg i(vs1p) from=9u to=10u
meas tran pin_low avg i(vs1p) from=14u to=15u
let above = abs(high - clean)/2*100
let below = abs(low - clean)/2*100
let pin_above = abs(pin_high)*1e6
let pin_below = abs(pin_low)*1e6
echo "above_error_pct = $&above"
echo "below_error_pct = $&below"
echo "above_pin_ua = $&pin_above"
echo "below_pin_ua = $&pin_below"
.endc
.end
