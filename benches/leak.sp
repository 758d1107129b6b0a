* Sagvane leakage into the off-channel input pins

.include spice/sagvane.spice
.include benches/supplies.spice
.include benches/loads.spice
.include benches/inputs.spice
.option method=gear reltol=1e-5 rshunt=1e12

Xdut in0p in0n in1p in1n in2p in2n in3p in3n outp outn vocm ibias
+ sel0 sel1 sel2 sel3 avdd dvdd 0 sagvane

* Step the pins through seven states, 5 us each, from a mid-range start
* Each state is reached by a 0.5 us ramp from an operating point at 1.65 V,
* because an operating point near the top of the pin range can fail and fall
* back to a transient one that leaves the filtered en rail unsettled.
*   1  channel 0 at 1.9/1.4 V, off pins at 0.9 V
*   2  channel 0 at 2.4/1.9 V, off pins at 0.9 V
*   3  channel 0 at 0.9/1.4 V, off pins at 2.4 V
*   4  channel 0 at 1.9/1.4 V, off pins at 2.4 V
*   5  channel 0 at 1.9/1.4 V, off pins split 2.4 (p) and 0.9 V (n)
*   6  every channel off, every pin at 0.9 V
*   7  every channel off, every pin at 2.4 V
Vs0p s0p 0 pwl(0 1.65 1u 1.65 1.5u 1.9 6u 1.9 6.5u 2.4 11u 2.4 11.5u 0.9 16u 0.9 16.5u 1.9 26u 1.9 26.5u 0.9 31u 0.9 31.5u 2.4)
Vs0n s0n 0 pwl(0 1.65 1u 1.65 1.5u 1.4 6u 1.4 6.5u 1.9 11u 1.9 11.5u 1.4 26u 1.4 26.5u 0.9 31u 0.9 31.5u 2.4)
Vs1p s1p 0 pwl(0 1.65 1u 1.65 1.5u 0.9 11u 0.9 11.5u 2.4 26u 2.4 26.5u 0.9 31u 0.9 31.5u 2.4)
Vs1n s1n 0 pwl(0 1.65 1u 1.65 1.5u 0.9 11u 0.9 11.5u 2.4 21u 2.4 21.5u 0.9 31u 0.9 31.5u 2.4)
Vs2p s2p 0 pwl(0 1.65 1u 1.65 1.5u 0.9 11u 0.9 11.5u 2.4 26u 2.4 26.5u 0.9 31u 0.9 31.5u 2.4)
Vs2n s2n 0 pwl(0 1.65 1u 1.65 1.5u 0.9 11u 0.9 11.5u 2.4 21u 2.4 21.5u 0.9 31u 0.9 31.5u 2.4)
Vs3p s3p 0 pwl(0 1.65 1u 1.65 1.5u 0.9 11u 0.9 11.5u 2.4 26u 2.4 26.5u 0.9 31u 0.9 31.5u 2.4)
Vs3n s3n 0 pwl(0 1.65 1u 1.65 1.5u 0.9 11u 0.9 11.5u 2.4 21u 2.4 21.5u 0.9 31u 0.9 31.5u 2.4)

* Select channel 0 until the idle states
Vsel0 ssel0 0 pwl(0 {dvdd} 26u {dvdd} 26.01u 0)
Vsel1 ssel1 0 0
Vsel2 ssel2 0 0
Vsel3 ssel3 0 0

.control
set num_threads=1
save i(vs0p) i(vs0n) i(vs1p) i(vs1n) i(vs2p) i(vs2n) i(vs3p) i(vs3n) v(xdut.xopen.en0) v(xdut.xopen.enb0)
tran 10n 36u

* Average each off pin's current over the last microsecond of each state
let worst = 0
let number = 0
foreach stop 6e-6 11e-6 16e-6 21e-6 26e-6 31e-6 36e-6
  let number = number + 1
  let start = $stop - 1e-6
  set state = "$&number"
  if number < 6
    set pins = ( vs1p vs1n vs2p vs2n vs3p vs3n )
  else
    set pins = ( vs0p vs0n vs1p vs1n vs2p vs2n vs3p vs3n )
  end
  meas tran en_state$state avg v(xdut.xopen.en0) from=$&start to=$stop
  foreach pin $pins
    meas tran leak_s{$state}_{$pin} avg i($pin) from=$&start to=$stop
    let leak = abs(leak_s{$state}_{$pin})*1e9
    if leak > worst
      let worst = leak
    end
  end
end
echo "off_pin_na = $&worst"
.endc
.end
