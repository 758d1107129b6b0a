* Eight-channel idle shunt enable

.option method=gear reltol=1e-4 rshunt=1e12

* Feed the supplies through their pin resistance
Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 1

* Feed the common-mode reference through 50 ohm
Vvocm vocm_src 0 1.65
Rvocm vocm_src vocm 50

Xdut en0 en1 en2 en3 en4 en5 en6 en7 en enb avdd 0 idle8

* Load the outputs with the idle gate, its wiring and the mux lines
Xtgi vocm vocm mxp mxn en enb avdd 0 tgate
Cw_en en 0 10f
Cw_enb enb 0 10f
Rmxp mxp mx_src 10k
Rmxn mxn mx_src 10k
Vmx mx_src 0 1.15
Cw_mxp mxp 0 40f
Cw_mxn mxn 0 40f

* Raise one enable at a time for 0.5 us, every 1 us from 0.5 us
* The enables come from level shifter outputs, so each source is at avdd
* level with 2 ns edges behind 1 kohm.
Ve0 se0 0 pulse(0 {vdd} 0.5u 2n 2n 0.5u 100u)
Ve1 se1 0 pulse(0 {vdd} 1.5u 2n 2n 0.5u 100u)
Ve2 se2 0 pulse(0 {vdd} 2.5u 2n 2n 0.5u 100u)
Ve3 se3 0 pulse(0 {vdd} 3.5u 2n 2n 0.5u 100u)
Ve4 se4 0 pulse(0 {vdd} 4.5u 2n 2n 0.5u 100u)
Ve5 se5 0 pulse(0 {vdd} 5.5u 2n 2n 0.5u 100u)
Ve6 se6 0 pulse(0 {vdd} 6.5u 2n 2n 0.5u 100u)
Ve7 se7 0 pulse(0 {vdd} 7.5u 2n 2n 0.5u 100u)
Re0 se0 en0 1k
Re1 se1 en1 1k
Re2 se2 en2 1k
Re3 se3 en3 1k
Re4 se4 en4 1k
Re5 se5 en5 1k
Re6 se6 en6 1k
Re7 se7 en7 1k
Cw_e0 en0 0 10f
Cw_e1 en1 0 10f
Cw_e2 en2 0 10f
Cw_e3 en3 0 10f
Cw_e4 en4 0 10f
Cw_e5 en5 0 10f
Cw_e6 en6 0 10f
Cw_e7 en7 0 10f

.control
set num_threads=1
save v(avdd) v(en) v(enb) v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7)
tran 0.5n 8.5u

let vhalf = 0.5*v(avdd)[0]
let en_high = 0
let en_low = v(avdd)[0]
let enb_high = v(avdd)[0]
let enb_low = 0
let en_delay = 0
let enb_delay = 0
let close = 0

* Check the outputs in each window of one enable high
foreach k 0 1 2 3 4 5 6 7
  echo "checking en$k high"
  let from = 0.55e-6 + $k*1e-6
  let to = 1.0e-6 + $k*1e-6
  meas tran en_peak max v(en) from=$&from to=$&to
  meas tran enb_dip min v(enb) from=$&from to=$&to
  if en_peak > en_high
    let en_high = en_peak
  end
  if enb_dip < enb_high
    let enb_high = enb_dip
  end
  let edge = $k + 1
  unlet en_fall
  unlet enb_rise
  meas tran en_fall trig v(en$k) val=$&vhalf rise=1 targ v(en) val=$&vhalf fall=$&edge
  meas tran enb_rise trig v(en$k) val=$&vhalf rise=1 targ v(enb) val=$&vhalf rise=$&edge
  if en_fall > en_delay
    let en_delay = en_fall
  end
  if enb_rise > enb_delay
    let enb_delay = enb_rise
  end

  * Time the shunt closing again as the enable falls
  unlet en_rise
  unlet enb_fall
  meas tran en_rise trig v(en$k) val=$&vhalf fall=1 targ v(en) val=$&vhalf rise=$&edge
  meas tran enb_fall trig v(en$k) val=$&vhalf fall=1 targ v(enb) val=$&vhalf fall=$&edge
  if en_rise > close
    let close = en_rise
  end
  if enb_fall > close
    let close = enb_fall
  end
end

* Check the outputs in each window of every enable low
foreach k 0 1 2 3 4 5 6 7 8
  let from = 0.3e-6 + $k*1e-6
  let to = 0.5e-6 + $k*1e-6
  meas tran en_dip min v(en) from=$&from to=$&to
  meas tran enb_peak max v(enb) from=$&from to=$&to
  if en_dip < en_low
    let en_low = en_dip
  end
  if enb_peak > enb_low
    let enb_low = enb_peak
  end
end

let en_delay_ns = en_delay*1e9
let enb_delay_ns = enb_delay*1e9
let close_ns = close*1e9
let delay_ns = en_delay_ns
if enb_delay_ns > delay_ns
  let delay_ns = enb_delay_ns
end
echo "en_any_high_v = $&en_high"
echo "enb_any_high_v = $&enb_high"
echo "en_all_low_v = $&en_low"
echo "enb_all_low_v = $&enb_low"
echo "en_delay_ns = $&en_delay_ns"
echo "enb_delay_ns = $&enb_delay_ns"
echo "delay_ns = $&delay_ns"
echo "close_ns = $&close_ns"
.endc
.end
