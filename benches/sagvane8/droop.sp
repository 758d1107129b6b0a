* Bootswitch gate droop between refreshes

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

* Hold both pins at the top of the range, where the leakage is largest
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

* Select the channel at 1 us
Vsel ssel 0 pwl(0 0 1u 0 1.001u {dvdd})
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

.control
set num_threads=1
save v(en) v(enb) v(vboost) v(xdut.gp) v(xdut.gn) v(cp) v(cn)
echo "running 30.9 us: channel on at 1 us, droop taken over the last four refresh periods"
tran 10n 30.9u 0 50n

* Check the operating point with the channel off
let op_en = v(en)[0]
let op_enb = v(enb)[0]
let op_gate = v(xdut.gp)[0]
let op_vboost = v(vboost)[0]
echo "op_en_v = $&op_en"
echo "op_enb_v = $&op_enb"
echo "op_gate_v = $&op_gate"
echo "op_vboost_v = $&op_vboost"

* Take each fall from 20 ns after a swap until the next swap
* A swap is the rising edge of either phase. The swap's own kick is over
* within 20 ns, and the 1 ns before the next edge keeps its kick out. Note
* that reltol=1e-4 allows about 0.5 mV on the 6 V gate, which limits the
* resolution of a small droop.
let drivep = v(xdut.gp) - v(cp)
let driven = v(xdut.gn) - v(cn)
let droop = 0
let swap = 20.58e-6
while swap < 30.8e-6
  let from = swap + 20e-9
  let to = swap + 1.279e-6
  foreach side drivep driven
    unlet after lowest
    meas tran after find $side at=$&from
    meas tran lowest min $side from=$&from to=$&to
    if after - lowest > droop
      let droop = after - lowest
    end
  end
  let swap = swap + 1.28e-6
end

* Take the gate drive over the last refresh period
meas tran averagep avg drivep from=28.26e-6 to=30.82e-6
meas tran averagen avg driven from=28.26e-6 to=30.82e-6
let drive = averagep
if averagen < drive
  let drive = averagen
end

let droop_mv = droop*1e3
echo "droop_mv = $&droop_mv"
echo "gate_drive_v = $&drive"
.endc
.end
