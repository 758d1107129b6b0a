* Sagvane off-channel isolation at 1 MHz

.include spice/sagvane.spice
.include benches/supplies.spice
.include benches/loads.spice
.include benches/inputs.spice
.option method=gear reltol=1e-5 rshunt=1e12

Xdut in0p in0n in1p in1n in2p in2n in3p in3n outp outn vocm ibias
+ sel0 sel1 sel2 sel3 avdd dvdd 0 sagvane

* Keep channel 0 on and quiet, and drive each off channel in turn with a 1 V tone
Vs0p s0p 0 1.65
Vs0n s0n 0 1.65
Vs1p s1p 0 dc 1.65 ac 0
Vs1n s1n 0 dc 1.65 ac 0
Vs2p s2p 0 dc 1.65 ac 0
Vs2n s2n 0 dc 1.65 ac 0
Vs3p s3p 0 dc 1.65 ac 0
Vs3n s3n 0 dc 1.65 ac 0

Vsel0 ssel0 0 {dvdd}
Vsel1 ssel1 0 0
Vsel2 ssel2 0 0
Vsel3 ssel3 0 0

.control
set num_threads=1
let worst = -1000

* Drive each off channel differentially and from each pin alone
* Each side couples through its own switch into its own mux line, so a
* differential tone reaches the output as a differential error. The figure is
* an estimate while the switch coupling is the channel's estimated wire load.
foreach channel 1 2 3
  foreach drive 1 2 3
    foreach source vs1p vs1n vs2p vs2n vs3p vs3n
      alter @{$source}[acmag] = 0
      alter @{$source}[acphase] = 0
    end
    if $drive = 1
      alter @vs{$channel}p[acmag] = 0.5
      alter @vs{$channel}n[acmag] = 0.5
      alter @vs{$channel}n[acphase] = 180
    end
    if $drive = 2
      alter @vs{$channel}p[acmag] = 1
    end
    if $drive = 3
      alter @vs{$channel}n[acmag] = 1
    end
    ac lin 1 1meg 1meg
    let coupling = real(db(abs(v(outp) - v(outn)) + 1e-20))
    echo "channel $channel drive $drive coupling $&coupling dB"
    if coupling > worst
      let worst = coupling
    end
  end
end
echo "off_channel_db = $&worst"
.endc
.end
