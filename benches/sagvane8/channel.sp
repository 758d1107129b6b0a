* Sagvane8 channel walk through the eight inputs

.include spice/sagvane8.spice
.include benches/supplies.spice
.include benches/loads.spice
.include benches/sagvane8/inputs.spice
.include benches/sagvane8/refresh.spice
.option method=gear reltol=3e-4 rshunt=1e12 klu

Xdut in0p in0n in1p in1n in2p in2n in3p in3n in4p in4n in5p in5n in6p in6n in7p in7n
+ outp outn vocm ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 refa refb avdd dvdd 0 sagvane8

* Hold each channel at its own common mode and differential level
* The pins span 0.9 to 2.4 V over the walk, so that every switch is turned
* on and off at a pin level of its own, the extremes included.
Vs0p s0p 0 2.400
Vs0n s0n 0 1.900
Vs1p s1p 0 0.900
Vs1n s1n 0 1.400
Vs2p s2p 0 1.725
Vs2n s2n 0 1.575
Vs3p s3p 0 1.900
Vs3n s3n 0 2.400
Vs4p s4p 0 1.400
Vs4n s4n 0 0.900
Vs5p s5p 0 1.500
Vs5n s5n 0 1.800
Vs6p s6p 0 2.025
Vs6n s6n 0 1.775
Vs7p s7p 0 1.350
Vs7n s7n 0 1.450

* Drive the select logic's pins at dvdd level
* The first rising clock edge is at 10 ns. Reset is released and every
* channel change is requested half a period away from a rising edge.
* Channels 0 to 7 are asked for in turn, 0.9 us each from 0.2 us. A window
* is four times the channel's settling time, and the figures are averages
* over its last 0.25 us.
Vclock clock 0 pulse(0 {dvdd} 9.5n 1n 1n 9n 20n)
Vreset reset_n 0 pwl(0 0 100n 0 101n {dvdd})
Venable enable 0 pwl(0 0 60n 0 61n {dvdd})
Vchannel0 channel0 0 pwl(0 0 1.1u 0 1.101u {dvdd} 2.0u {dvdd} 2.001u 0 2.9u 0
+ 2.901u {dvdd} 3.8u {dvdd} 3.801u 0 4.7u 0 4.701u {dvdd} 5.6u {dvdd} 5.601u 0
+ 6.5u 0 6.501u {dvdd})
Vchannel1 channel1 0 pwl(0 0 2.0u 0 2.001u {dvdd} 3.8u {dvdd} 3.801u 0 5.6u 0
+ 5.601u {dvdd})
Vchannel2 channel2 0 pwl(0 0 3.8u 0 3.801u {dvdd})

* Run the select logic in Icarus and drive the select pins
* The refresh pins take the logic's timing from pulse sources. Driven from
* the Icarus shim, each refresh edge made ngspice reject a time step after
* the shim had moved on, which the shim reports as a time reversal.
Ainputs [clock reset_n enable channel2 channel1 channel0]
+ [clock_d reset_n_d enable_d channel2_d channel1_d channel0_d] core_inputs
.model core_inputs adc_bridge in_low={dvdd/2} in_high={dvdd/2}
Aselect [clock_d reset_n_d enable_d channel2_d channel1_d channel0_d]
+ [sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d refa_d refb_d] select_logic
.model select_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/select8.vvp"]
Aoutputs [sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d]
+ [ssel7 ssel6 ssel5 ssel4 ssel3 ssel2 ssel1 ssel0] core_outputs
* The bridge's edges take 3 ns, since a 1 ns select edge stopped the ff_hot
* run with a time step too small in a level shifter's latch.
.model core_outputs dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ t_rise=3n t_fall=3n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Save the outputs, the sources, the idle gate and every switch's nodes
save v(outp) v(outn) v(avdd) v(vocm) i(vvocm)
save v(s0p) v(s0n) v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n)
save v(s4p) v(s4n) v(s5p) v(s5n) v(s6p) v(s6n) v(s7p) v(s7n)
save v(xdut.xopen.eni) v(xdut.xopen.ra) v(xdut.xopen.rb) v(xdut.xopen.vboost)
save v(xdut.xopen.mxp) v(xdut.xopen.mxn)
set nodes = ( gp mp tp bp kp yp xap xbp gn mn tn bn kn yn xan xbn )
set shared = ( s1 d1 s3 d2 s5 d25 d3 kick kickb kickb_stack bot bot_stack win win_stack
+ on2 on2b on2b_stack off2 off2_stack off2b dis dis_stack sh sh_stack es esb ens
+ penb penb_stack pen sn sn_stack rn rn_stack p1 p1_stack p2 p2_stack )
set wave = ( v(avdd) v(xdut.xopen.ra) v(xdut.xopen.rb) v(xdut.xopen.vboost) v(vocm) v(xdut.xopen.mxp) v(xdut.xopen.mxn) )
foreach channel 0 1 2 3 4 5 6 7
  save v(xdut.xopen.c{$channel}p) v(xdut.xopen.c{$channel}n) v(xdut.xopen.en{$channel})
  set wave = ( $wave v(xdut.xopen.c{$channel}p) v(xdut.xopen.c{$channel}n) v(xdut.xopen.en{$channel}) )
  foreach node $nodes $shared
    save v(xdut.xopen.xbs{$channel}.{$node})
    set wave = ( $wave v(xdut.xopen.xbs{$channel}.{$node}) )
  end
end

* Run tran alone, because ngspice 45 hung in the Icarus shim when an op
* came before it. The clock reaches the logic through an analog source, so
* that every clock edge is a time point. Fed from a digital oscillator
* instead, the shim met steps that ngspice rejected after it had moved on,
* and stopped with a time reversal at ss_cold and ff_hot. A reltol of 3e-4
* took 14% less CPU than 1e-4 over the three corners, to the same figures
* within 1e-5 percent.
tran 20n 7.4u
wrdata walk.txt $wave

* Average the output at the end of each window
let out = v(outp) - v(outn)
let worst = 0
let idle = 0
foreach channel 0 1 2 3 4 5 6 7
  let stop = 1.1e-6 + 0.9e-6*$channel
  let start = stop - 0.25e-6
  let in = v(s{$channel}p) - v(s{$channel}n)
  meas tran out_$channel avg out from=$&start to=$&stop
  meas tran src_$channel avg in from=$&start to=$&stop
  meas tran idle_$channel avg v(xdut.xopen.eni) from=$&start to=$&stop
  let error = abs(out_$channel + 2*src_$channel)/2*100
  echo "route_error_ch{$channel}_pct = $&error"
  if error > worst
    let worst = error
  end
  let this_idle = idle_$channel
  if this_idle > idle
    let idle = this_idle
  end
end
echo "route_error_pct = $&worst"
echo "idle_gate_on_v = $&idle"

* Time each change from the old channel's last gate off to the new one's first on
* A series device counts as on while its gate is 0.5 V above its pin node.
let gap = 1e9
foreach old 0 1 2 3 4 5 6
  let next = $old + 1
  set new = "$&next"
  let at = 1.1e-6 + 0.9e-6*$old
  let vgs_old_p = v(xdut.xopen.xbs{$old}.gp) - v(xdut.xopen.c{$old}p)
  let vgs_old_n = v(xdut.xopen.xbs{$old}.gn) - v(xdut.xopen.c{$old}n)
  let vgs_new_p = v(xdut.xopen.xbs{$new}.gp) - v(xdut.xopen.c{$new}p)
  let vgs_new_n = v(xdut.xopen.xbs{$new}.gn) - v(xdut.xopen.c{$new}n)
  meas tran off_p_$new when vgs_old_p=0.5 fall=1 td=$&at
  meas tran off_n_$new when vgs_old_n=0.5 fall=1 td=$&at
  meas tran on_p_$new when vgs_new_p=0.5 rise=1 td=$&at
  meas tran on_n_$new when vgs_new_n=0.5 rise=1 td=$&at
  let this = (min(on_p_$new, on_n_$new) - max(off_p_$new, off_n_$new))*1e9
  echo "break_change{$new}_ns = $&this"
  if this < gap
    let gap = this
  end
end
echo "break_ns = $&gap"

* Peak current into vocm over the walk
let ivocm = abs(i(vvocm))*1e3
meas tran vocm_peak max ivocm
echo "vocm_peak_ma = $&vocm_peak"
.endc
.end
