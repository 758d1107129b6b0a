* Sagvane leakage into the off-channel input pins

.include spice/sagvane.spice
.include benches/supplies.spice
.include benches/loads.spice
.include benches/inputs.spice
.option method=gear reltol=1e-5 abstol=1e-15 rshunt=1e12

Xdut in0p in0n in1p in1n in2p in2n in3p in3n outp outn vocm ibias
+ sel0 sel1 sel2 sel3 avdd dvdd 0 sagvane

* Turn channel 0 on at a full-scale input, the others off
Vs0p s0p 0 1.9
Vs0n s0n 0 1.4
Vs1p s1p 0 0.9
Vs1n s1n 0 0.9
Vs2p s2p 0 0.9
Vs2n s2n 0 0.9
Vs3p s3p 0 0.9
Vs3n s3n 0 0.9

Vsel0 ssel0 0 {dvdd}
Vsel1 ssel1 0 0
Vsel2 ssel2 0 0
Vsel3 ssel3 0 0

.control
set num_threads=1
let worst = 0

* Set the off pins all low, all high, then split
foreach state 1 2 3
  if $state = 1
    let high = 0.9
    let low = 0.9
  end
  if $state = 2
    let high = 2.4
    let low = 2.4
  end
  if $state = 3
    let high = 2.4
    let low = 0.9
  end
  alter vs1p = $&high
  alter vs1n = $&low
  alter vs2p = $&high
  alter vs2n = $&low
  alter vs3p = $&high
  alter vs3n = $&low
  op
  let en = v(xdut.xopen.en0)
  let enb = v(xdut.xopen.enb0)
  echo "state $state en0 $&en enb0 $&enb"
  foreach pin vs1p vs1n vs2p vs2n vs3p vs3n
    let leak = abs(i($pin))*1e9
    if leak > worst
      let worst = leak
    end
  end
end
echo "off_pin_na = $&worst"
.endc
.end
