* Channel opening after the refresh clock stops

.option method=gear reltol=1e-5 rshunt=1e12

* Feed the supplies through their pin resistance
Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 1
Vdvdd dvdd_src 0 {dvdd}
Rdvdd dvdd_src dvdd 1

* Feed the common-mode reference through 50 ohm
Vvocm vocm_src 0 1.65
Rvocm vocm_src vocm 50
Cw_vocm vocm 0 40f

* Hold both pins at the top of the range, where the gate has furthest to fall
Vpin spin 0 2.4
Rsp spin pinp 50
Rsn spin pinn 50
Cw_pinp pinp 0 20f
Cw_pinn pinn 0 20f

Xesdp pinp cp avdd 0 esd
Xesdn pinn cn avdd 0 esd
Cw_cp cp 0 5f
Cw_cn cn 0 5f

Xdut cp cn mxp mxn vocm en ra rb vboost avdd 0 bootswitch

* Watch dvdd and the refresh clock
Xmon dvdd present avdd 0 monitor
Xrfa refa present ra rab dvdd avdd 0 rshift
Xrfb refb present rb rbb dvdd avdd 0 rshift
Xstop ra rb present hold avdd 0 refstop
Cw_present present 0 20f

* Load hold and the phases with the rest of the mux
Cw_hold hold 0 0.1p
Cra ra 0 0.4p
Crb rb 0 0.4p

* Select the channel at 1 us
Vsel ssel 0 pwl(0 0 1u 0 1.001u {dvdd})
Rsel ssel sel 1k
Xls sel hold en enb dvdd avdd 0 lshift
Cw_en en 0 10f

* Close the idle shunt only while every enable is low
Xidle en 0 0 0 0 0 0 0 eni enbi avdd 0 idle8
Xtgi vocm vocm mxp mxn eni enbi avdd 0 tgate
Cw_eni eni 0 10f
Cw_enbi enbi 0 10f

Xboost avdd vboost 0 vboost
Cw_vboost vboost 0 80f

* Load each mux line with 40 kohm to mid-supply and its wiring
XRloadp mxp load 0 rppd w=0.5u l=77u b=0
XRloadn mxn load 0 rppd w=0.5u l=77u b=0
Vload load 0 1.65
Cw_mxp mxp 0 70f
Cw_mxn mxn 0 70f

* Run the refresh for two periods, then stop it
* Each phase source gives a counted pulse train. A second source in series
* rises exactly as the last pulse falls, so that phase stays high without
* a glitch. The control section sets the counts and the stuck phase.
.param pulses_a=3
.param pulses_b=2
.param stuck_a=1
.param stuck_b=0
.param end_a={0.1u+2n+1.258u+(pulses_a-1)*2.56u}
.param end_b={1.38u+2n+1.258u+(pulses_b-1)*2.56u}
Vrefa clocka 0 pulse(0 {dvdd} 0.1u 2n 2n 1.258u 2.56u {pulses_a})
Vstucka srefa clocka pwl(0 0 {end_a} 0 {end_a+2n} {stuck_a*dvdd})
Vrefb clockb 0 pulse(0 {dvdd} 1.38u 2n 2n 1.258u 2.56u {pulses_b})
Vstuckb srefb clockb pwl(0 0 {end_b} 0 {end_b+2n} {stuck_b*dvdd})
Rrefa srefa refa 1k
Rrefb srefb refb 1k

.control
set num_threads=1

* Set the pulse counts and the stuck phase of each state
let pulses_a = vector(3)*0 + 3
let pulses_b = vector(3)*0 + 2
let stuck_a = vector(3)*0
let stuck_b = vector(3)*0
let stuck_a[0] = 1
let pulses_b[1] = 3
let stuck_b[1] = 1
let open = vector(3)*0
let opened = 0

save v(avdd) v(ra) v(rb) v(hold) v(en) v(eni) v(xdut.gp) v(xdut.gn)
let k = 0
foreach stop ra rb gap
  let value = pulses_a[k]
  alterparam pulses_a = $&value
  let value = pulses_b[k]
  alterparam pulses_b = $&value
  let value = stuck_a[k]
  alterparam stuck_a = $&value
  let value = stuck_b[k]
  alterparam stuck_b = $&value
  reset

  * Cap the step at 50 ns, which sets the run time while the clock is stopped
  * The run ends at least 110 us after the last edge, past the 100 us limit.
  echo "running 117 us with the refresh stopped in state $stop"
  tran 10n 117u 0 50n

  * Check the operating point with the channel off
  if k eq 0
    let op_en = v(en)[0]
    let op_idle = v(eni)[0]
    let op_hold = v(hold)[0]
    let op_gate = v(xdut.gp)[0]
    echo "op_en_v = $&op_en"
    echo "op_idle_en_v = $&op_idle"
    echo "op_hold_v = $&op_hold"
    echo "op_gate_v = $&op_gate"
  end

  * Find the last phase edge
  let half = 0.5*v(avdd)[0]
  unlet last_ra last_rb
  meas tran last_ra when v(ra)=$&half cross=last
  meas tran last_rb when v(rb)=$&half cross=last
  let edge = last_ra
  if last_rb > edge
    let edge = last_rb
  end

  * Check the end state before timing anything
  * A state that never opens leaves its figure unprinted, so its row fails.
  unlet hold_end gate_p_end gate_n_end idle_end
  meas tran hold_end find v(hold) at=116.9u
  meas tran gate_p_end find v(xdut.gp) at=116.9u
  meas tran gate_n_end find v(xdut.gn) at=116.9u
  meas tran idle_end find v(eni) at=116.9u
  if hold_end > half
    unlet held
    meas tran held when v(hold)=$&half rise=1 td=$&edge
    let held_us = (held - edge)*1e6
    echo "state $stop: hold rose $&held_us us after the last edge"
  else
    echo "state $stop: hold never rose"
  end
  let shut = 0
  if gate_p_end < 0.5
    if gate_n_end < 0.5
      if idle_end > half
        let shut = 1
      end
    end
  end

  * Time both gates and the idle shunt from the last edge
  if shut
    unlet gate_p gate_n idle
    meas tran gate_p when v(xdut.gp)=0.5 fall=1 td=$&edge
    meas tran gate_n when v(xdut.gn)=0.5 fall=1 td=$&edge
    meas tran idle when v(eni)=$&half rise=1 td=$&edge
    let done = idle
    if gate_p > done
      let done = gate_p
    end
    if gate_n > done
      let done = gate_n
    end
    let open[k] = (done - edge)*1e6
    let opened = opened + 1
    let result = open[k]
    echo "state $stop: open $&result us after the last edge"
    echo "open_{$stop}_us = $&result"
  else
    echo "state $stop: not open at 116.9 us, gates at $&gate_p_end V and $&gate_n_end V, idle en at $&idle_end V"
  end
  let k = k + 1
end

* Take the worst state once all three have opened
if opened eq 3
  let worst = vecmax(open)
  echo "open_us = $&worst"
end
.endc
.end
