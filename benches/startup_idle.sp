* Sagvane idle start-up from outputs at 0 V and first-stage outputs at avdd

.include spice/sagvane.spice
.include benches/loads.spice
.include benches/inputs.spice
.option method=gear reltol=1e-4 rshunt=1e12

Xdut in0p in0n in1p in1n in2p in2n in3p in3n outp outn vocm ibias
+ sel0 sel1 sel2 sel3 avdd dvdd 0 sagvane

* Hold the supplies up, and ramp the bench current only at 5 us
Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 1
Vdvdd dvdd_src 0 {dvdd}
Rdvdd dvdd_src dvdd 1
Vibias ibias_src 0 {vdd}
Iibias ibias_src ibias pwl(0 0 5u 0 6u 10u)
Vvocm vocm_src 0 1.65
Rvocm vocm_src vocm 50

* Keep every channel off, pins at the lowest common mode
Vs0p s0p 0 1.15
Vs0n s0n 0 1.15
Vs1p s1p 0 1.15
Vs1n s1n 0 1.15
Vs2p s2p 0 1.15
Vs2n s2n 0 1.15
Vs3p s3p 0 1.15
Vs3n s3n 0 1.15
Vsel0 ssel0 0 0
Vsel1 ssel1 0 0
Vsel2 ssel2 0 0
Vsel3 ssel3 0 0

* Leakage has left the outputs low and the first stage high, and the
* initial operating point is solved with these nodes held there
.ic v(outp)=0 v(outn)=0 v(xdut.xopen.xota.g2p)={vdd} v(xdut.xopen.xota.g2n)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vocm)
tran 5n 30u 0 5n
wrdata startup_idle.txt v(outp) v(outn) v(vocm)
.endc
.end
