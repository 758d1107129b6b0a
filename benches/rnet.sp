* Sagvane gain resistors in an ideal inverting amplifier

.option method=gear reltol=1e-6 rshunt=1e12
.param vicm=1.65 vocm=1.65

Xdut mxp mxn vxp vxn outp outn 0 rnet

* Input at plus and minus 0.4 V about vicm
Vcm cm 0 {vicm}
Vdiff diff 0 0.4
Ep mxp cm diff 0 0.5
En mxn cm diff 0 -0.5

* Ideal fully differential amplifier with a gain of 1e6
* Its own error is 3e-4 % of the gain, far below the figure.
Boutp outp 0 v = {vocm} - 5e5*(v(vxp) - v(vxn))
Boutn outn 0 v = {vocm} + 5e5*(v(vxp) - v(vxn))

.control
set num_threads=1
dc vdiff 0.4 -0.4 -0.8

* Compare the gain with its nominal value
* -2.03293 is 8 rf units over 4 rin units at tt without mismatch, the same at
* every corner, because both are rppd of one width.
let vin = v(mxp) - v(mxn)
let vout = v(outp) - v(outn)
let gain = (vout[1] - vout[0])/(vin[1] - vin[0])
let error = (gain/(-2.03293) - 1)*100
echo "gain = $&gain"
echo "gain_error_pct = $&error"
.endc
.end
