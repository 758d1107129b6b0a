* Refresh phase level shifters

.option method=gear reltol=1e-4 rshunt=1e12

* Feed the supplies through their pin resistance
Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 1
Vdvdd dvdd_src 0 {dvdd}
Rdvdd dvdd_src dvdd 1

Xsha refa hold ra nra dvdd avdd 0 rshift
Xshb refb hold rb nrb dvdd avdd 0 rshift

* Load every output with the refresh switches' gates
Cra ra 0 0.4p
Cnra nra 0 0.4p
Crb rb 0 0.4p
Cnrb nrb 0 0.4p

* Drive the phases from dvdd-level sources through 1 kohm
* Each phase is high for 1.26 us of every 2.56 us, refb half a period
* after refa, so the two are apart by 20 ns less the edges.
Vrefa srefa 0 pulse(0 {dvdd} 0.02u 2n 2n 1.258u 2.56u)
Vrefb srefb 0 pulse(0 {dvdd} 1.30u 2n 2n 1.258u 2.56u)
Rrefa srefa refa 1k
Rrefb srefb refb 1k

* Raise hold for 0.6 us while refa is high in its third period
Vhold shold 0 pwl(0 0 5.5u 0 5.502u {vdd} 6.1u {vdd} 6.102u 0)
Rhold shold hold 1k

.control
set num_threads=1
save v(avdd) v(dvdd) v(refa) v(refb) v(ra) v(nra) v(rb) v(nrb) v(hold)
tran 0.2n 6.6u

let avdd0 = v(avdd)[0]
let dhalf = 0.5*v(dvdd)[0]
let ahalf = 0.5*avdd0
let a10 = 0.1*avdd0
let a90 = 0.9*avdd0

* Take the levels late in each phase of the second period
meas tran ra_min min v(ra) from=2.7u to=3.8u
meas tran ra_max max v(ra) from=3.9u to=5.1u
meas tran rb_min min v(rb) from=4.0u to=5.1u
meas tran rb_max max v(rb) from=2.7u to=3.8u
let high_drop = abs(avdd0 - ra_min)
if abs(avdd0 - rb_min) > high_drop
  let high_drop = abs(avdd0 - rb_min)
end
let low = ra_max
if rb_max > low
  let low = rb_max
end

* Time the edges of the second period
meas tran ra_rise trig v(ra) val=$&a10 rise=2 targ v(ra) val=$&a90 rise=2
meas tran ra_fall trig v(ra) val=$&a90 fall=2 targ v(ra) val=$&a10 fall=2
meas tran rb_rise trig v(rb) val=$&a10 rise=2 targ v(rb) val=$&a90 rise=2
meas tran rb_fall trig v(rb) val=$&a90 fall=2 targ v(rb) val=$&a10 fall=2
meas tran ra_on trig v(refa) val=$&dhalf rise=2 targ v(ra) val=$&ahalf rise=2
meas tran ra_off trig v(refa) val=$&dhalf fall=2 targ v(ra) val=$&ahalf fall=2
meas tran rb_on trig v(refb) val=$&dhalf rise=2 targ v(rb) val=$&ahalf rise=2
meas tran rb_off trig v(refb) val=$&dhalf fall=2 targ v(rb) val=$&ahalf fall=2
let rise = ra_rise
if rb_rise > rise
  let rise = rb_rise
end
let fall = ra_fall
if rb_fall > fall
  let fall = rb_fall
end
let delay = ra_on
if ra_off > delay
  let delay = ra_off
end
if rb_on > delay
  let delay = rb_on
end
if rb_off > delay
  let delay = rb_off
end

* Take the gaps between the phases at avdd level
meas tran gap_ab trig v(ra) val=$&ahalf fall=2 targ v(rb) val=$&ahalf rise=2
meas tran gap_ba trig v(rb) val=$&ahalf fall=1 targ v(ra) val=$&ahalf rise=2
let gap = gap_ab
if gap_ba < gap
  let gap = gap_ba
end

* Check that hold turns ra off while refa is high
meas tran hold_ra max v(ra) from=5.6u to=6.1u
meas tran hold_nra min v(nra) from=5.6u to=6.1u
let hold_nra_drop = abs(avdd0 - hold_nra)

let rise_ns = rise*1e9
let fall_ns = fall*1e9
let delay_ns = delay*1e9
let gap_ns = gap*1e9
echo "high_drop_v = $&high_drop"
echo "low_v = $&low"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
echo "gap_ns = $&gap_ns"
echo "hold_r_v = $&hold_ra"
echo "hold_rb_drop_v = $&hold_nra_drop"
.endc
.end
