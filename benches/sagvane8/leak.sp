* Sagvane8 leakage into the off-channel input pins

.include spice/sagvane8.spice
.include benches/supplies.spice
.include benches/loads.spice
.include benches/sagvane8/inputs.spice
.include benches/sagvane8/refresh.spice
.option method=gear reltol=1e-4 rshunt=1e12 klu

Xdut in0p in0n in1p in1n in2p in2n in3p in3n in4p in4n in5p in5n in6p in6n in7p in7n
+ outp outn vocm ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 refa refb avdd dvdd 0 sagvane8

* Step the pins through four states, 2.5 us each, from a mid-range start
* Each state is reached by a 0.5 us ramp. The current of a pin is averaged
* over the last 0.5 us of a state, once the ramp's charge has settled.
*   1  channel 0 at 1.9/1.4 V, off pins at 0.9 V
*   2  channel 0 at 1.9/1.4 V, off pins at 2.4 V
*   3  every channel off, every pin at 0.9 V
*   4  every channel off, every pin at 2.4 V
Vs0p s0p 0 pwl(0 1.65 0.5u 1.65 1u 1.9 5.5u 1.9 6u 0.9 8u 0.9 8.5u 2.4)
Vs0n s0n 0 pwl(0 1.65 0.5u 1.65 1u 1.4 5.5u 1.4 6u 0.9 8u 0.9 8.5u 2.4)
Vs1p s1p 0 pwl(0 1.65 0.5u 1.65 1u 0.9 3u 0.9 3.5u 2.4 5.5u 2.4 6u 0.9 8u 0.9 8.5u 2.4)
Vs1n s1n 0 pwl(0 1.65 0.5u 1.65 1u 0.9 3u 0.9 3.5u 2.4 5.5u 2.4 6u 0.9 8u 0.9 8.5u 2.4)
Vs2p s2p 0 pwl(0 1.65 0.5u 1.65 1u 0.9 3u 0.9 3.5u 2.4 5.5u 2.4 6u 0.9 8u 0.9 8.5u 2.4)
Vs2n s2n 0 pwl(0 1.65 0.5u 1.65 1u 0.9 3u 0.9 3.5u 2.4 5.5u 2.4 6u 0.9 8u 0.9 8.5u 2.4)
Vs3p s3p 0 pwl(0 1.65 0.5u 1.65 1u 0.9 3u 0.9 3.5u 2.4 5.5u 2.4 6u 0.9 8u 0.9 8.5u 2.4)
Vs3n s3n 0 pwl(0 1.65 0.5u 1.65 1u 0.9 3u 0.9 3.5u 2.4 5.5u 2.4 6u 0.9 8u 0.9 8.5u 2.4)
Vs4p s4p 0 pwl(0 1.65 0.5u 1.65 1u 0.9 3u 0.9 3.5u 2.4 5.5u 2.4 6u 0.9 8u 0.9 8.5u 2.4)
Vs4n s4n 0 pwl(0 1.65 0.5u 1.65 1u 0.9 3u 0.9 3.5u 2.4 5.5u 2.4 6u 0.9 8u 0.9 8.5u 2.4)
Vs5p s5p 0 pwl(0 1.65 0.5u 1.65 1u 0.9 3u 0.9 3.5u 2.4 5.5u 2.4 6u 0.9 8u 0.9 8.5u 2.4)
Vs5n s5n 0 pwl(0 1.65 0.5u 1.65 1u 0.9 3u 0.9 3.5u 2.4 5.5u 2.4 6u 0.9 8u 0.9 8.5u 2.4)
Vs6p s6p 0 pwl(0 1.65 0.5u 1.65 1u 0.9 3u 0.9 3.5u 2.4 5.5u 2.4 6u 0.9 8u 0.9 8.5u 2.4)
Vs6n s6n 0 pwl(0 1.65 0.5u 1.65 1u 0.9 3u 0.9 3.5u 2.4 5.5u 2.4 6u 0.9 8u 0.9 8.5u 2.4)
Vs7p s7p 0 pwl(0 1.65 0.5u 1.65 1u 0.9 3u 0.9 3.5u 2.4 5.5u 2.4 6u 0.9 8u 0.9 8.5u 2.4)
Vs7n s7n 0 pwl(0 1.65 0.5u 1.65 1u 0.9 3u 0.9 3.5u 2.4 5.5u 2.4 6u 0.9 8u 0.9 8.5u 2.4)

* Select channel 0 for the first two states
Vsel0 ssel0 0 pwl(0 0 20n 0 21n {dvdd} 5.5u {dvdd} 5.501u 0)
Vsel1 ssel1 0 0
Vsel2 ssel2 0 0
Vsel3 ssel3 0 0
Vsel4 ssel4 0 0
Vsel5 ssel5 0 0
Vsel6 ssel6 0 0
Vsel7 ssel7 0 0

.control
set num_threads=1
save i(vs0p) i(vs0n) i(vs1p) i(vs1n) i(vs2p) i(vs2n) i(vs3p) i(vs3n)
+ i(vs4p) i(vs4n) i(vs5p) i(vs5n) i(vs6p) i(vs6n) i(vs7p) i(vs7n)
tran 20n 10.5u

* Average each off pin's current over the last microsecond of each state
let worst = 0
foreach state 1 2 3 4
  let stop = 0.5e-6 + 2.5e-6*$state
  let start = stop - 0.5e-6
  if $state < 3
    set pins = ( vs1p vs1n vs2p vs2n vs3p vs3n vs4p vs4n vs5p vs5n vs6p vs6n vs7p vs7n )
  else
    set pins = ( vs0p vs0n vs1p vs1n vs2p vs2n vs3p vs3n vs4p vs4n vs5p vs5n vs6p vs6n vs7p vs7n )
  end
  foreach pin $pins
    meas tran leak_s{$state}_{$pin} avg i($pin) from=$&start to=$&stop
    let leak = abs(leak_s{$state}_{$pin})*1e9
    if leak > worst
      let worst = leak
    end
  end
end
echo "off_pin_na = $&worst"
.endc
.end
