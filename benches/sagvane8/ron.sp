* Bootswitch on-resistance

.option method=gear reltol=1e-4 rshunt=1e12

* Feed the supplies through their pin resistance
Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 1
Vdvdd dvdd_src 0 {dvdd}
Rdvdd dvdd_src dvdd 1

* Feed the common-mode reference through 50 ohm
Vvocm vocm_src 0 1.65
Rvocm vocm_src vocm 50
Cw_vocm vocm 0 40f

* Step both pins from 0.9 V to 2.4 V in 0.3 V steps
* The gate drive still falls by about 1 mV/us when the first level starts,
* after eight refresh periods. Starting 80 us later moved every figure by
* less than 0.2%, and the rising order puts any drift on the worst level.
.param tsel=1u
.param start=21.48u
.param level=6.4u
.param itest=10u
.csparam start={start}
.csparam level={level}
.csparam itest={itest}
Vpin spin 0 pwl(0 0.9 {start+level} 0.9 {start+level+0.1u} 1.2
+ {start+2*level} 1.2 {start+2*level+0.1u} 1.5
+ {start+3*level} 1.5 {start+3*level+0.1u} 1.8
+ {start+4*level} 1.8 {start+4*level+0.1u} 2.1
+ {start+5*level} 2.1 {start+5*level+0.1u} 2.4)
Rsp spin pinp 50
Rsn spin pinn 50
Cw_pinp pinp 0 20f
Cw_pinn pinn 0 20f

Xesdp pinp cp avdd 0 esd
Xesdn pinn cn avdd 0 esd
Cw_cp cp 0 5f
Cw_cn cn 0 5f

Xdut cp cn mxp mxn vocm en ra rb vboost avdd 0 bootswitch

* Select the channel at 1 us
Vsel ssel 0 pwl(0 0 {tsel} 0 {tsel+1n} {dvdd})
Rsel ssel sel 1k
Xls sel 0 en enb dvdd avdd 0 lshift
Cw_en en 0 10f

* Drive the refresh phases at avdd level
* The refresh shifters are left out to halve the run time. Each phase is a
* 2 ns edge through 1 kohm into the 0.4 pF that a shifter drives in the mux.
Vrefa srefa 0 pulse(0 {vdd} 0.1u 2n 2n 1.258u 2.56u)
Vrefb srefb 0 pulse(0 {vdd} 1.38u 2n 2n 1.258u 2.56u)
Rrefa srefa ra 1k
Rrefb srefb rb 1k
Cra ra 0 0.4p
Crb rb 0 0.4p

Xboost avdd vboost 0 vboost
Cw_vboost vboost 0 80f

* Load each mux line with 40 kohm to mid-supply and its wiring
XRloadp mxp load 0 rppd w=0.5u l=77u b=0
XRloadn mxn load 0 rppd w=0.5u l=77u b=0
Vload load 0 1.65
Cw_mxp mxp 0 70f
Cw_mxn mxn 0 70f

* Reverse the test current halfway through each level
Itestp mxp 0 pulse({itest} {-itest} {start+3.2u} 10n 10n 3.19u {level})
Itestn mxn 0 pulse({itest} {-itest} {start+3.2u} 10n 10n 3.19u {level})

.control
set num_threads=1
save v(pinp) v(pinn) v(mxp) v(mxn) v(en) v(enb) v(vboost) v(xdut.gp) v(xdut.gn) v(cp) v(cn)
echo "running 59.9 us: channel on at 1 us, pins stepped from 21.5 us"
tran 10n 59.88u 0 50n

* Check the operating point with the channel off
let op_en = v(en)[0]
let op_enb = v(enb)[0]
let op_gate = v(xdut.gp)[0]
let op_vboost = v(vboost)[0]
echo "op_en_v = $&op_en"
echo "op_enb_v = $&op_enb"
echo "op_gate_v = $&op_gate"
echo "op_vboost_v = $&op_vboost"

* Average the drop from pin to mux line over one refresh period each way
let dropp = v(pinp) - v(mxp)
let dropn = v(pinn) - v(mxn)
let ron_max = 0
let ron_min = 1e9
let k = 0
foreach pin 0.9 1.2 1.5 1.8 2.1 2.4
  let from_plus = start + k*level + 0.64e-6
  let to_plus = from_plus + 2.56e-6
  let from_minus = to_plus + 0.64e-6
  let to_minus = from_minus + 2.56e-6
  unlet plusp minusp plusn minusn
  meas tran plusp avg dropp from=$&from_plus to=$&to_plus
  meas tran minusp avg dropp from=$&from_minus to=$&to_minus
  meas tran plusn avg dropn from=$&from_plus to=$&to_plus
  meas tran minusn avg dropn from=$&from_minus to=$&to_minus
  let ronp = (plusp - minusp)/(2*itest)
  let ronn = (plusn - minusn)/(2*itest)
  echo "pin $pin V: $&ronp ohm p side, $&ronn ohm n side"
  foreach side ronp ronn
    if $side > ron_max
      let ron_max = $side
    end
    if $side < ron_min
      let ron_min = $side
    end
  end
  let k = k + 1
end

let flatness = 100*(ron_max - ron_min)/(ron_max + ron_min)
echo "ron_max_ohm = $&ron_max"
echo "ron_min_ohm = $&ron_min"
echo "ron_flatness_pct = $&flatness"
.endc
.end
