* Sagvane channel walk through the four inputs

.include spice/sagvane.spice
.include benches/supplies.spice
.include benches/loads.spice
.include benches/inputs.spice
.option method=gear reltol=1e-4 rshunt=1e12
.param vicm=1.65

Xdut in0p in0n in1p in1n in2p in2n in3p in3n outp outn vocm ibias
+ sel0 sel1 sel2 sel3 avdd dvdd 0 sagvane

* Hold each channel at its own differential level
Vs0p s0p 0 {vicm+0.2}
Vs0n s0n 0 {vicm-0.2}
Vs1p s1p 0 {vicm-0.15}
Vs1n s1n 0 {vicm+0.15}
Vs2p s2p 0 {vicm+0.075}
Vs2n s2n 0 {vicm-0.075}
Vs3p s3p 0 {vicm-0.225}
Vs3n s3n 0 {vicm+0.225}

* Drive the select logic's pins at dvdd level
* The first rising clock edge is at 10 ns. Reset is released and every
* channel change is requested half a period away from a rising edge.
* Channels 0 to 3 are asked for in turn, 2.1 us each, then channel 0 again.
* A window is twice the 1 us settling limit and over eight times the
* channel's settling time (at most 225 ns), and the figures are averages
* over its last 0.4 us.
Vclock clock 0 pulse(0 {dvdd} 9.5n 1n 1n 9n 20n)
Vreset reset_n 0 pwl(0 0 100n 0 101n {dvdd})
Venable enable 0 pwl(0 0 60n 0 61n {dvdd})
Vchannel1 channel1 0 pwl(0 0 4.1u 0 4.101u {dvdd} 8.3u {dvdd} 8.301u 0)
Vchannel0 channel0 0 pwl(0 0 2u 0 2.001u {dvdd} 4.1u {dvdd} 4.101u 0
+ 6.2u 0 6.201u {dvdd} 8.3u {dvdd} 8.301u 0)

* Run the select logic in Icarus and drive the select resistors
* d_cosim takes the top module's inputs, then its outputs, in the order of
* the port list, and each vector port from its leftmost bit down, so
* channel[1:0] is channel1 channel0 and sel[3:0] is sel3 down to sel0. The
* refresh phases refa and refb end on digital nodes that nothing reads.
Ainputs [clock reset_n enable channel1 channel0]
+ [clock_d reset_n_d enable_d channel1_d channel0_d] core_inputs
.model core_inputs adc_bridge in_low={dvdd/2} in_high={dvdd/2}
Aselect [clock_d reset_n_d enable_d channel1_d channel0_d]
+ [sel3_d sel2_d sel1_d sel0_d refa_d refb_d] select_logic
.model select_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/select.vvp"]
Aoutputs [sel0_d sel1_d sel2_d sel3_d] [ssel0 ssel1 ssel2 ssel3] core_outputs
.model core_outputs dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ t_rise=1n t_fall=1n

.control
set num_threads=1
save v(outp) v(outn) v(s0p) v(s0n) v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n)
+ v(avdd) v(dvdd) v(sel0) v(sel1) v(sel2) v(sel3)
+ v(xdut.xopen.en0) v(xdut.xopen.enb0) v(xdut.xopen.en1) v(xdut.xopen.enb1)
+ v(xdut.xopen.en2) v(xdut.xopen.enb2) v(xdut.xopen.en3) v(xdut.xopen.enb3)

* Run tran alone, because ngspice 45 hung in the Icarus shim when an op
* came before it.
tran 5n 8.7u

* Average the output at the end of each window
let out = v(outp) - v(outn)
let in0 = v(s0p) - v(s0n)
let in1 = v(s1p) - v(s1n)
let in2 = v(s2p) - v(s2n)
let in3 = v(s3p) - v(s3n)
meas tran out0 avg out from=1.6u to=2u
meas tran out1 avg out from=3.7u to=4.1u
meas tran out2 avg out from=5.8u to=6.2u
meas tran out3 avg out from=7.9u to=8.3u
meas tran src0 avg in0 from=1.6u to=2u
meas tran src1 avg in1 from=3.7u to=4.1u
meas tran src2 avg in2 from=5.8u to=6.2u
meas tran src3 avg in3 from=7.9u to=8.3u

* Compare with -2 times the source, as a share of 2 V full scale
let err0 = abs(out0 + 2*src0)/2*100
let err1 = abs(out1 + 2*src1)/2*100
let err2 = abs(out2 + 2*src2)/2*100
let err3 = abs(out3 + 2*src3)/2*100
let worst = err0
if err1 > worst
  let worst = err1
end
if err2 > worst
  let worst = err2
end
if err3 > worst
  let worst = err3
end
echo "route_error_ch0_pct = $&err0"
echo "route_error_ch1_pct = $&err1"
echo "route_error_ch2_pct = $&err2"
echo "route_error_ch3_pct = $&err3"
echo "route_error_pct = $&worst"

* Time each channel change at avdd/2 on the gates and dvdd/2 on the selects
meas tran rail find v(avdd) at=1.9u
meas tran logic_rail find v(dvdd) at=1.9u
let half = rail/2
let select_half = logic_rail/2

* Change 1, channel 0 to 1
meas tran select_off1 when v(sel0)=$&select_half fall=1 td=2u
meas tran nmos_off1 when v(xdut.xopen.en0)=$&half fall=1 td=2u
meas tran pmos_off1 when v(xdut.xopen.enb0)=$&half rise=1 td=2u
meas tran nmos_on1 when v(xdut.xopen.en1)=$&half rise=1 td=2u
meas tran pmos_on1 when v(xdut.xopen.enb1)=$&half fall=1 td=2u

* Change 2, channel 1 to 2
meas tran select_off2 when v(sel1)=$&select_half fall=1 td=4.1u
meas tran nmos_off2 when v(xdut.xopen.en1)=$&half fall=1 td=4.1u
meas tran pmos_off2 when v(xdut.xopen.enb1)=$&half rise=1 td=4.1u
meas tran nmos_on2 when v(xdut.xopen.en2)=$&half rise=1 td=4.1u
meas tran pmos_on2 when v(xdut.xopen.enb2)=$&half fall=1 td=4.1u

* Change 3, channel 2 to 3
meas tran select_off3 when v(sel2)=$&select_half fall=1 td=6.2u
meas tran nmos_off3 when v(xdut.xopen.en2)=$&half fall=1 td=6.2u
meas tran pmos_off3 when v(xdut.xopen.enb2)=$&half rise=1 td=6.2u
meas tran nmos_on3 when v(xdut.xopen.en3)=$&half rise=1 td=6.2u
meas tran pmos_on3 when v(xdut.xopen.enb3)=$&half fall=1 td=6.2u

* Change 4, channel 3 to 0
meas tran select_off4 when v(sel3)=$&select_half fall=1 td=8.3u
meas tran nmos_off4 when v(xdut.xopen.en3)=$&half fall=1 td=8.3u
meas tran pmos_off4 when v(xdut.xopen.enb3)=$&half rise=1 td=8.3u
meas tran nmos_on4 when v(xdut.xopen.en0)=$&half rise=1 td=8.3u
meas tran pmos_on4 when v(xdut.xopen.enb0)=$&half fall=1 td=8.3u

* Gap from the old channel's last gate off to the new one's first gate on
let off1 = max(nmos_off1, pmos_off1)
let off2 = max(nmos_off2, pmos_off2)
let off3 = max(nmos_off3, pmos_off3)
let off4 = max(nmos_off4, pmos_off4)
let gap1 = (min(nmos_on1, pmos_on1) - off1)*1e9
let gap2 = (min(nmos_on2, pmos_on2) - off2)*1e9
let gap3 = (min(nmos_on3, pmos_on3) - off3)*1e9
let gap4 = (min(nmos_on4, pmos_on4) - off4)*1e9
let gap = min(min(gap1, gap2), min(gap3, gap4))

* Turn-off from the old select pin to its last gate
let turn_off1 = (off1 - select_off1)*1e9
let turn_off2 = (off2 - select_off2)*1e9
let turn_off3 = (off3 - select_off3)*1e9
let turn_off4 = (off4 - select_off4)*1e9
let turn_off = max(max(turn_off1, turn_off2), max(turn_off3, turn_off4))

echo "break_ch0_ch1_ns = $&gap1"
echo "break_ch1_ch2_ns = $&gap2"
echo "break_ch2_ch3_ns = $&gap3"
echo "break_ch3_ch0_ns = $&gap4"
echo "break_ns = $&gap"
echo "turn_off_ns = $&turn_off"
.endc
.end
