* Sagvane core headroom at full-scale output

.include spice/sagvane.spice
.include benches/supplies.spice
.include benches/loads.spice
.include benches/inputs.spice
.option method=gear reltol=1e-4 rshunt=1e12

Xdut in0p in0n in1p in1n in2p in2n in3p in3n outp outn vocm ibias
+ sel0 sel1 sel2 sel3 avdd dvdd 0 sagvane

* Walk channel 0 through four full-scale states from a quiet start
* Each state is reached by a 1 us ramp and held 3 us: outp low then high at
* vicm 1.15 V, then the same at vicm 2.15 V.
Vs0p s0p 0 pwl(0 1.65 1u 1.65 2u 1.4 5u 1.4 6u 0.9 9u 0.9 10u 2.4 13u 2.4 14u 1.9 17u 1.9)
Vs0n s0n 0 pwl(0 1.65 1u 1.65 2u 0.9 5u 0.9 6u 1.4 9u 1.4 10u 1.9 13u 1.9 14u 2.4 17u 2.4)
Vs1p s1p 0 1.65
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

* List every MOS of ota, cmfb and bias by its model instance
set n = nsg13_hv_nmos
set p = nsg13_hv_pmos
set devices = ( xota.xm1.$n xota.xm2.$n xota.xm3.$n xota.xm4.$p xota.xm5.$p xota.xm6.$p xota.xm7.$p xota.xm8.$n xota.xm9.$n )
set devices = ( $devices xcmfb.xma1.$n xcmfb.xma2.$n xcmfb.xmb1.$n xcmfb.xmb2.$n xcmfb.xmta1.$n xcmfb.xmta2.$n xcmfb.xmtb1.$n xcmfb.xmtb2.$n xcmfb.xmd.$p xcmfb.xmf.$p )
set devices = ( $devices xbias.xmn0.$n xbias.xmn1.$n xbias.xmp0.$p )

* Save drain voltage, its sign flag and saturation voltage of each device
* PSP reports vds after its own type and source-drain flip, so sdint
* gives back the sign and a reversed device shows a negative margin.
save v(outp) v(outn) v(avdd) v(xdut.xopen.en0)
foreach dev $devices
  save @n.xdut.xopen.{$dev}[vds] @n.xdut.xopen.{$dev}[vdss] @n.xdut.xopen.{$dev}[sdint]
end
tran 10n 17.1u

* Refuse the run if the select rail never settled
* A failed operating point falls back to a transient one, which leaves the
* filtered en rail low.
let en_drop = vecmax(v(avdd) - v(xdut.xopen.en0))
if en_drop > 0.05
  echo "en0 rail sags $&en_drop V below avdd, no figure"
  quit 1
end

* Average over the last 100 ns of each state
* The outputs come first, then every device's margin in the four states.
set ends = ( 5u 9u 13u 17u )
set row = ""
foreach t $ends
  let window = (time ge $t - 100n) * (time le $t)
  let high = mean(v(outp)*window)/mean(window)
  let low = mean(v(outn)*window)/mean(window)
  set row = "$row $&high/$&low"
end
echo "outp/outn V $row"

let least = 1e3
foreach dev $devices
  let margin = (@n.xdut.xopen.{$dev}[sdint]*@n.xdut.xopen.{$dev}[vds] - @n.xdut.xopen.{$dev}[vdss])*1e3
  set row = ""
  foreach t $ends
    let window = (time ge $t - 100n) * (time le $t)
    let value = mean(margin*window)/mean(window)
    set row = "$row $&value"
    if value < least
      let least = value
      set worst = "$dev at $t"
    end
  end
  echo "$dev margin mV $row"
end
echo "smallest margin on $worst"
echo "min_mv = $&least"
.endc
.end
