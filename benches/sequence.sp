* Sagvane power-up sequences with two channels' pins far apart

.include spice/sagvane.spice
.include benches/loads.spice
.include benches/inputs.spice
.option method=gear reltol=1e-3 rshunt=1e12

* Orders 1 and 2: avdd up and every latch started on, dvdd absent for
* 20 us, then a 1 us or a 200 us dvdd ramp
* Order 3: avdd ramps from 0 with dvdd absent, then a 1 us dvdd ramp
* Order 4: dvdd up first, then avdd
.param aup=1 tavdd=5u tdvdd=20u trdvdd=1u tsel=30u

Xdut in0p in0n in1p in1n in2p in2n in3p in3n outp outn vocm ibias
+ sel0 sel1 sel2 sel3 avdd dvdd 0 sagvane

Vavdd avdd_src 0 pwl(0 {vdd*aup} {tavdd} {vdd*aup} {tavdd+5u} {vdd})
Ravdd avdd_src avdd 1
Vdvdd dvdd_src 0 pwl(0 0 {tdvdd} 0 {tdvdd+trdvdd} {dvdd})
Rdvdd dvdd_src dvdd 1
Vibias ibias_src 0 {vdd}
Iibias ibias_src ibias 10u
Vvocm vocm_src 0 1.65
Rvocm vocm_src vocm 50

* Hold channel 0 pins at 0.9 V and channel 1 pins at 2.4 V
Vs0p s0p 0 0.9
Vs0n s0n 0 0.9
Vs1p s1p 0 2.4
Vs1n s1n 0 2.4
Vs2p s2p 0 1.65
Vs2n s2n 0 1.65
Vs3p s3p 0 1.65
Vs3n s3n 0 1.65

* Hold the select logic in reset, then request channel 0
* Each select pin is driven by a two-inverter buffer on dvdd.
Vreq0 req0 0 pwl(0 0 {tsel} 0 {tsel+1n} {dvdd})
Vreq1 req1 0 0
Vreq2 req2 0 0
Vreq3 req3 0 0
XN0a rb0 req0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP0a rb0 req0 dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XN0b ssel0 rb0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP0b ssel0 rb0 dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XN1a rb1 req1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP1a rb1 req1 dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XN1b ssel1 rb1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP1b ssel1 rb1 dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XN2a rb2 req2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP2a rb2 req2 dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XN2b ssel2 rb2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP2b ssel2 rb2 dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XN3a rb3 req3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP3a rb3 req3 dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XN3b ssel3 rb3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP3b ssel3 rb3 dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* Start every latch on, wherever avdd is already up
.ic v(xdut.xopen.xls0.x)={vdd*aup} v(xdut.xopen.xls0.xb)=0
.ic v(xdut.xopen.xls1.x)={vdd*aup} v(xdut.xopen.xls1.xb)=0
.ic v(xdut.xopen.xls2.x)={vdd*aup} v(xdut.xopen.xls2.xb)=0
.ic v(xdut.xopen.xls3.x)={vdd*aup} v(xdut.xopen.xls3.xb)=0

.control
set num_threads=1
set most = 0
set peak = 0
set selected = 1

foreach order 1 2 3 4
  if $order = 1
    alterparam aup=1
    alterparam tdvdd=20u
    alterparam trdvdd=1u
    alterparam tsel=30u
    set stop = 40u
  end
  if $order = 2
    alterparam aup=1
    alterparam tdvdd=20u
    alterparam trdvdd=200u
    alterparam tsel=225u
    set stop = 240u
  end
  if $order = 3
    alterparam aup=0
    alterparam tavdd=0
    alterparam tdvdd=20u
    alterparam trdvdd=1u
    alterparam tsel=30u
    set stop = 40u
  end
  if $order = 4
    alterparam aup=0
    alterparam tavdd=5u
    alterparam tdvdd=0
    alterparam trdvdd=1u
    alterparam tsel=15u
    set stop = 25u
  end
  reset
  tran 10n $stop 0 50n

  * A gate conducts once avdd is above 1 V and either of its gates is driven
  * The first 100 ns are left out, since the latches start on by .ic there.
  let half = 0.5*v(avdd)
  let up = (v(avdd) gt 1)*(time gt 100n)
  let on0 = ((v(xdut.xopen.en0) gt half) + (v(xdut.xopen.enb0) lt half) gt 0)*up
  let on1 = ((v(xdut.xopen.en1) gt half) + (v(xdut.xopen.enb1) lt half) gt 0)*up
  let on2 = ((v(xdut.xopen.en2) gt half) + (v(xdut.xopen.enb2) lt half) gt 0)*up
  let on3 = ((v(xdut.xopen.en3) gt half) + (v(xdut.xopen.enb3) lt half) gt 0)*up
  let count = on0 + on1 + on2 + on3
  * Pin current counts once avdd is up and the latches started on have
  * cleared, since a pin above a low avdd forward-biases its clamp
  * whatever the switches do
  let full = (v(avdd) gt 0.9*vecmax(v(avdd)))*(time gt 100n)
  let pin = abs(i(vs1p))*1e6*full
  let count_max = vecmax(count)
  let pin_max = vecmax(pin)
  let last = length(on0) - 1
  let on0_end = on0[last]
  echo "order $order channels on at most $&count_max, channel 1 pin peak $&pin_max uA, channel 0 on at end $&on0_end"
  if count_max > $most
    set most = "$&count_max"
  end
  if pin_max > $peak
    set peak = "$&pin_max"
  end
  if on0_end < $selected
    set selected = "$&on0_end"
  end
end
echo "max_channels_on = $most"
echo "peak_pin_ua = $peak"
echo "selected_at_end = $selected"
.endc
.end
