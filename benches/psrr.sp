* Sagvane differential rejection of a 100 kHz supply tone

.include spice/sagvane.spice
.include benches/supplies.spice
.include benches/loads.spice
.include benches/inputs.spice
* Newton's method from zero diverges in this deck and ngspice falls back to
* gmin stepping; skipping the first try and halving gmin at each step took
* 315 iterations against 976 with the defaults for one operating point, and
* 30 s of CPU against 45 s for the whole deck, to the same figures (tt)
.option method=gear reltol=1e-5 rshunt=1e12 noopiter gminfactor=2

Xdut in0p in0n in1p in1n in2p in2n in3p in3n outp outn vocm ibias
+ sel0 sel1 sel2 sel3 avdd dvdd avss sagvane

* Tie the IP's avss to the bench ground through a source that can ring it
* The sources, loads and vocm stay on the bench ground, as they would on a
* board whose ground is apart from the IP's.
Vavss avss 0 dc 0 ac 0

Vs0p s0p 0 1.65
Vs0n s0n 0 1.65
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
let worst_avdd = 1000
let worst_dvdd = 1000
let worst_avss = 1000
let zero_avdd = 1000
let zero_dvdd = 1000
let zero_avss = 1000

* Sweep the input common mode and zero or full-scale input of both signs
* A full-scale input carries current through the mux, so a supply tone that
* moves its on-resistance shows only there.
foreach cm 1.15 1.65 2.15
  foreach half 0 0.25 -0.25
    let vp = $cm + $half
    let vn = $cm - $half
    alter vs0p = $&vp
    alter vs0n = $&vn
    alter vs1p = $cm
    alter vs1n = $cm
    alter vs2p = $cm
    alter vs2n = $cm
    alter vs3p = $cm
    alter vs3n = $cm

    * Apply the tone on avdd
    alter @vavdd[acmag] = 1
    alter @vdvdd[acmag] = 0
    alter @vavss[acmag] = 0
    ac lin 1 100k 100k
    let rej = real(db(abs(v(avdd))) - db(abs(v(outp) - v(outn)) + 1e-20))
    if rej < worst_avdd
      let worst_avdd = rej
    end
    if $half = 0
      if rej < zero_avdd
        let zero_avdd = rej
      end
    end

    * Apply the tone on dvdd
    alter @vavdd[acmag] = 0
    alter @vdvdd[acmag] = 1
    alter @vavss[acmag] = 0
    ac lin 1 100k 100k
    let rej = real(db(abs(v(dvdd))) - db(abs(v(outp) - v(outn)) + 1e-20))
    if rej < worst_dvdd
      let worst_dvdd = rej
    end
    if $half = 0
      if rej < zero_dvdd
        let zero_dvdd = rej
      end
    end

    * Apply the tone on avss
    alter @vavdd[acmag] = 0
    alter @vdvdd[acmag] = 0
    alter @vavss[acmag] = 1
    ac lin 1 100k 100k
    let rej = real(db(abs(v(avss))) - db(abs(v(outp) - v(outn)) + 1e-20))
    if rej < worst_avss
      let worst_avss = rej
    end
    if $half = 0
      if rej < zero_avss
        let zero_avss = rej
      end
    end
  end
end

let worst = worst_avdd
if worst_dvdd < worst
  let worst = worst_dvdd
end
if worst_avss < worst
  let worst = worst_avss
end
echo "avdd_db = $&worst_avdd"
echo "dvdd_db = $&worst_dvdd"
echo "avss_db = $&worst_avss"
echo "avdd_zero_input_db = $&zero_avdd"
echo "dvdd_zero_input_db = $&zero_dvdd"
echo "avss_zero_input_db = $&zero_avss"
echo "rejection_db = $&worst"
.endc
.end
