* Sagvane THD of a 2 Vpp differential 10 kHz output

.include spice/sagvane.spice
.include benches/supplies.spice
.include benches/loads.spice
.include benches/inputs.spice
.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7 rshunt=1e12
.param vicm=1.65

Xdut in0p in0n in1p in1n in2p in2n in3p in3n outp outn vocm ibias
+ sel0 sel1 sel2 sel3 avdd dvdd 0 sagvane

* Drive channel 0 with antiphase 0.25 V sines
Vs0p s0p 0 sin({vicm} 0.25 10k)
Vs0n s0n 0 sin({vicm} -0.25 10k)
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
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)

* Settle for half a period, then record one whole period
* One period gave the THD of the last two periods of a 250 us run within
* 0.02 dB at tt on the schematic, in 60% of the simulated time.
tran 20n 150u 0 20n
wrdata thd.txt v(outp) v(outn)
.endc
.end
