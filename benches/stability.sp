* Sagvane differential and common-mode loop gain by Tian's method

.include spice/sagvane.spice
.include benches/supplies.spice
.include benches/loads.spice
.include benches/inputs.spice
.option method=gear reltol=1e-5 rshunt=1e12
.param vicm=1.65

* The loop is broken between the driver outputs and their sense lines
Xdut in0p in0n in1p in1n in2p in2n in3p in3n outp outn senp senn vocm ibias
+ sel0 sel1 sel2 sel3 avdd dvdd 0 sagvane_open
Vprobep senp outp dc 0 ac 0
Vproben senn outn dc 0 ac 0
Iprobep 0 outp dc 0 ac 0
Iproben 0 outn dc 0 ac 0

Vs0p s0p 0 {vicm}
Vs0n s0n 0 {vicm}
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

* Run both loops with channel 0 on, then with every channel off
foreach modeindex 1 2
  if $modeindex = 1
    set mode = on
  else
    set mode = idle
    alter vsel0 = 0
  end
  foreach loopindex 1 2
    if $loopindex = 1
      set loop = dm
      set sign = -1
    else
      set loop = cm
      set sign = 1
    end

    * Inject a voltage
    alter @vprobep[acmag] = 1
    alter @vproben[acmag] = 1
    alter @vproben[acphase] = 0
    if $sign < 0
      alter @vproben[acphase] = 180
    end
    alter @iprobep[acmag] = 0
    alter @iproben[acmag] = 0
    ac dec 20 1k 1g
    let tv = -(v(outp) + $sign*v(outn))/(v(senp) + $sign*v(senn))
    set vplot = $curplot

    * Inject a current
    alter @vprobep[acmag] = 0
    alter @vproben[acmag] = 0
    alter @iprobep[acmag] = 1
    alter @iproben[acmag] = 1
    alter @iproben[acphase] = 0
    if $sign < 0
      alter @iproben[acphase] = 180
    end
    ac dec 20 1k 1g
    let iamp = 2 + i(vprobep) + $sign*i(vproben)
    let inet = -(i(vprobep) + $sign*i(vproben))
    let ti = iamp/inet

    * Combine both injections into the loop gain
    let tv = {$vplot}.tv
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = cph(loop)*180/pi
    set tag = {$mode}_{$loop}
    wrdata loop_{$tag}.txt loop_db loop_deg

    * Give each measure its own name, since a failed one keeps an old value
    meas ac unity_{$tag} when loop_db=0 fall=1
    meas ac phase_{$tag} find loop_deg at=unity_{$tag}
    meas ac low_{$tag} find loop_db at=10k
    meas ac mid_{$tag} find loop_db at=30k
    let margin = 180 + phase_{$tag}
    let unity_mhz = unity_{$tag}/1e6
    let low = low_{$tag}
    let mid = mid_{$tag}
    if $modeindex = 1
      echo "{$loop}_pm_deg = $&margin"
      echo "f_{$loop}_mhz = $&unity_mhz"
      echo "{$loop}_loop_10k_db = $&low"
      echo "{$loop}_loop_30k_db = $&mid"
      set f_{$loop} = "$&unity_mhz"
    else
      echo "idle_{$loop}_pm_deg = $&margin"
      echo "idle_f_{$loop}_mhz = $&unity_mhz"
    end
  end
end

* Compare the common-mode and differential unity-gain frequencies
let ratio = $f_cm/$f_dm
echo "fcm_fdm = $&ratio"
.endc
.end
