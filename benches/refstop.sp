* Stopped refresh detector

.option method=gear reltol=1e-4 rshunt=1e12

* Feed the supplies through their pin resistance
Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 1

Xdut ra rb holdin hold avdd 0 refstop

* Load hold with eight level shifters' hold gates and their wiring
Chold hold 0 0.1p

* Drive the phases at avdd level, as two refresh shifters do
* Each phase is high for 1.26 us of every 2.56 us, rb half a period after
* ra. run gates the clock, and stuck_a and stuck_b hold a phase high while
* it is stopped. Every switch falls inside a high phase or, for the restart
* after both low, between two phases, so no edge is cut short.
.param period=2.56u
.param stop_a={4*period+0.63u}
.param start_a={51*period+0.63u}
.param stop_b={55*period+1.91u}
.param start_b={102*period+1.91u}
.param stop_gap={107*period+0.63u}
.param start_gap={154*period-0.01u}
.csparam stop_a={stop_a}
.csparam start_a={start_a}
.csparam stop_b={stop_b}
.csparam start_b={start_b}
.csparam stop_gap={stop_gap}
.csparam start_gap={start_gap}
Vpa pa 0 pulse(0 1 0 2n 2n 1.258u {period})
Vpb pb 0 pulse(0 1 1.28u 2n 2n 1.258u {period})
Vrun run 0 pwl(0 1 {stop_a} 1 {stop_a+2n} 0 {start_a} 0 {start_a+2n} 1
+ {stop_b} 1 {stop_b+2n} 0 {start_b} 0 {start_b+2n} 1
+ {stop_gap} 1 {stop_gap+2n} 0 {start_gap} 0 {start_gap+2n} 1)
Vstuck_a stuck_a 0 pwl(0 0 {stop_a} 0 {stop_a+2n} 1 {start_a} 1 {start_a+2n} 0)
Vstuck_b stuck_b 0 pwl(0 0 {stop_b} 0 {stop_b+2n} 1 {start_b} 1 {start_b+2n} 0)
Bra sra 0 v={vdd}*(v(pa)*v(run)+v(stuck_a))
Brb srb 0 v={vdd}*(v(pb)*v(run)+v(stuck_b))
Rra sra ra 1k
Rrb srb rb 1k
Cra ra 0 0.4p
Crb rb 0 0.4p

* Raise holdin for 1 us once the clock runs again at the end
Vholdin sholdin 0 pwl(0 0 397u 0 397.002u {vdd} 398u {vdd} 398.002u 0)
Rholdin sholdin holdin 1k

.control
set num_threads=1
save v(avdd) v(ra) v(rb) v(hold) v(holdin) v(xdut.ta) v(xdut.tb) i(vavdd)
echo "running 399 us: ra stuck high, rb stuck high, both low"
tran 5n 399u

let half = 0.5*v(avdd)[0]

* Time each stop from the last phase edge before it
let from = stop_a - 1e-6
meas tran edge_a when v(ra)=$&half rise=1 td=$&from
meas tran hold_a when v(hold)=$&half rise=1 td=$&stop_a
let from = stop_b - 1e-6
meas tran edge_b when v(rb)=$&half rise=1 td=$&from
meas tran hold_b when v(hold)=$&half rise=1 td=$&stop_b
meas tran edge_gap when v(ra)=$&half fall=1 td=$&stop_gap
meas tran hold_gap when v(hold)=$&half rise=1 td=$&stop_gap
let stop_ra_us = (hold_a - edge_a)*1e6
let stop_rb_us = (hold_b - edge_b)*1e6
let stop_gap_us = (hold_gap - edge_gap)*1e6
let stop_us = stop_ra_us
if stop_rb_us > stop_us
  let stop_us = stop_rb_us
end
if stop_gap_us > stop_us
  let stop_us = stop_gap_us
end
let stop_min_us = stop_ra_us
if stop_rb_us < stop_min_us
  let stop_min_us = stop_rb_us
end
if stop_gap_us < stop_min_us
  let stop_min_us = stop_gap_us
end

* Time the recovery from the first phase edge after each restart
meas tran first_a when v(ra)=$&half fall=1 td=$&start_a
meas tran clear_a when v(hold)=$&half fall=1 td=$&start_a
meas tran first_b when v(rb)=$&half fall=1 td=$&start_b
meas tran clear_b when v(hold)=$&half fall=1 td=$&start_b
meas tran first_gap when v(ra)=$&half rise=1 td=$&start_gap
meas tran clear_gap when v(hold)=$&half fall=1 td=$&start_gap
let recovery = clear_a - first_a
if clear_b - first_b > recovery
  let recovery = clear_b - first_b
end
if clear_gap - first_gap > recovery
  let recovery = clear_gap - first_gap
end
let recovery_us = recovery*1e6

* Check hold and the timers while the clock runs
let from = start_a + 3e-6
let from_b = start_b + 3e-6
meas tran run1 max v(hold) from=3u to=$&stop_a
meas tran run2 max v(hold) from=$&from to=$&stop_b
meas tran run3 max v(hold) from=$&from_b to=$&stop_gap
let hold_run = run1
if run2 > hold_run
  let hold_run = run2
end
if run3 > hold_run
  let hold_run = run3
end
meas tran peak_a max v(xdut.ta) from=3u to=$&stop_a
meas tran peak_b max v(xdut.tb) from=3u to=$&stop_a
let timer_peak = peak_a
if peak_b > timer_peak
  let timer_peak = peak_b
end

* Take the supply current over two running periods and late in a stop
meas tran i_run avg i(vavdd) from=5.12u to=10.24u
meas tran i_stop avg i(vavdd) from=100u to=130u
let run_ua = -i_run*1e6
let stop_ua = -i_stop*1e6

* Check that holdin alone raises hold
meas tran holdin_hold min v(hold) from=397.1u to=398u

echo "stop_ra_us = $&stop_ra_us"
echo "stop_rb_us = $&stop_rb_us"
echo "stop_gap_us = $&stop_gap_us"
echo "stop_us = $&stop_us"
echo "stop_min_us = $&stop_min_us"
echo "recovery_us = $&recovery_us"
echo "hold_run_max_v = $&hold_run"
echo "timer_peak_v = $&timer_peak"
echo "run_ua = $&run_ua"
echo "stop_ua = $&stop_ua"
echo "holdin_hold_v = $&holdin_hold"
.endc
.end
