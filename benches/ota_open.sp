* Sagvane OTA open-loop gain, loaded as in the channel

.option method=gear reltol=1e-5
.param vxcm=1.65

Xdut vxp vxn outp outn cmc nb avdd 0 ota

* Supply and bias diode
Vavdd avdd 0 dc {vdd} ac 0
Ibias avdd nb dc 10u
XMbias nb nb 0 0 sg13_hv_nmos w=20u l=4u ng=4 m=1

* Drive the inputs differentially through the source resistance
Vinp sinp 0 dc {vxcm} ac 0.5
Vinn sinn 0 dc {vxcm} ac 0.5 180
Rinp sinp vxp 50
Rinn sinn vxn 50

* Load each output with the ADC and with rf and rin in series to the source
.subckt feedback_load out src
XRF1 out f1 0 rppd w=2e-6 l=76.88e-6 m=1 b=0
XRF2 f1 f2 0 rppd w=2e-6 l=76.88e-6 m=1 b=0
XRF3 f2 f3 0 rppd w=2e-6 l=76.88e-6 m=1 b=0
XRF4 f3 f4 0 rppd w=2e-6 l=76.88e-6 m=1 b=0
XRF5 f4 f5 0 rppd w=2e-6 l=76.88e-6 m=1 b=0
XRF6 f5 f6 0 rppd w=2e-6 l=76.88e-6 m=1 b=0
XRF7 f6 f7 0 rppd w=2e-6 l=76.88e-6 m=1 b=0
XRF8 f7 vx 0 rppd w=2e-6 l=76.88e-6 m=1 b=0
XRI1 vx i1 0 rppd w=2e-6 l=75.63e-6 m=1 b=0
XRI2 i1 i2 0 rppd w=2e-6 l=75.63e-6 m=1 b=0
XRI3 i2 i3 0 rppd w=2e-6 l=75.63e-6 m=1 b=0
XRI4 i3 src 0 rppd w=2e-6 l=75.63e-6 m=1 b=0
.ends feedback_load
Vsource source 0 dc 1.65
Xloadp outp source feedback_load
Xloadn outn source feedback_load
XCloadp outp 0 cap_cmim w=51.6u l=51.6u m=1
XCloadn outn 0 cap_cmim w=51.6u l=51.6u m=1

* Hold the output common mode with a bench servo
* The servo stands in for the CMFB block only to set the operating point.
* The differential drive leaves it quiet, so it does not touch the figures.
Bservo cmc 0 v = max(0, min({vdd}, 2.2 + 50*(1.65 - (v(outp) + v(outn))/2)))

.control
set num_threads=1

* Check the operating point
op
let outcm = (v(outp) + v(outn))/2
let gatecm = v(cmc)
echo "out_cm_v = $&outcm"
echo "cmc_v = $&gatecm"

* Sweep the differential gain
ac dec 40 1 1g
let gain = db(v(outp) - v(outn))
let phase = cph(v(outp) - v(outn))*180/pi
meas ac dc_gain find gain at=10
meas ac dc_phase find phase at=10
meas ac unity when gain=0 fall=1
meas ac unity_phase find phase at=unity
let unity_mhz = unity/1e6
let margin = 180 + unity_phase - dc_phase
echo "gain_db = $&dc_gain"
echo "unity_mhz = $&unity_mhz"
echo "open_pm_deg = $&margin"
.endc
.end
