* Sagvane eight-channel differential input

* Channel
* The driver's output lines meet its feedback and common-mode sense lines
* here. The stability testbench uses sagvane8_open to break the loop there.
.subckt sagvane8 in0p in0n in1p in1n in2p in2n in3p in3n in4p in4n in5p in5n
+ in6p in6n in7p in7n outp outn vocm ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ refa refb avdd dvdd avss
Xopen in0p in0n in1p in1n in2p in2n in3p in3n in4p in4n in5p in5n in6p in6n in7p in7n
+ outp outn outp outn vocm ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ refa refb avdd dvdd avss sagvane8_open
.ends sagvane8

* Channel with the output lines split from the sense lines
.subckt sagvane8_open in0p in0n in1p in1n in2p in2n in3p in3n in4p in4n in5p in5n
+ in6p in6n in7p in7n outp outn senp senn vocm ibias sel0 sel1 sel2 sel3 sel4 sel5
+ sel6 sel7 refa refb avdd dvdd avss

* Protect every input pin
Xesd0p in0p c0p avdd avss esd
Xesd0n in0n c0n avdd avss esd
Xesd1p in1p c1p avdd avss esd
Xesd1n in1n c1n avdd avss esd
Xesd2p in2p c2p avdd avss esd
Xesd2n in2n c2n avdd avss esd
Xesd3p in3p c3p avdd avss esd
Xesd3n in3n c3n avdd avss esd
Xesd4p in4p c4p avdd avss esd
Xesd4n in4n c4n avdd avss esd
Xesd5p in5p c5p avdd avss esd
Xesd5n in5n c5n avdd avss esd
Xesd6p in6p c6p avdd avss esd
Xesd6n in6n c6n avdd avss esd
Xesd7p in7p c7p avdd avss esd
Xesd7n in7n c7n avdd avss esd

* Watch dvdd and the refresh clock
* The refresh shifters take the monitor's hold alone. Fed the detector's
* hold, a stopped clock would hold the phases low and latch the stop.
Xmon dvdd present avdd avss monitor
Xrfa refa present ra rab dvdd avdd avss rshift
Xrfb refb present rb rbb dvdd avdd avss rshift
Xstop ra rb present hold avdd avss refstop

* Shift the selects to avdd
Xls0 sel0 hold en0 enb0 dvdd avdd avss lshift
Xls1 sel1 hold en1 enb1 dvdd avdd avss lshift
Xls2 sel2 hold en2 enb2 dvdd avdd avss lshift
Xls3 sel3 hold en3 enb3 dvdd avdd avss lshift
Xls4 sel4 hold en4 enb4 dvdd avdd avss lshift
Xls5 sel5 hold en5 enb5 dvdd avdd avss lshift
Xls6 sel6 hold en6 enb6 dvdd avdd avss lshift
Xls7 sel7 hold en7 enb7 dvdd avdd avss lshift

* Filter the boost rail
Xboost avdd vboost avss vboost

* Select a channel or the idle shunt
Xbs0 c0p c0n mxp mxn vocm en0 ra rb vboost avdd avss bootswitch
Xbs1 c1p c1n mxp mxn vocm en1 ra rb vboost avdd avss bootswitch
Xbs2 c2p c2n mxp mxn vocm en2 ra rb vboost avdd avss bootswitch
Xbs3 c3p c3n mxp mxn vocm en3 ra rb vboost avdd avss bootswitch
Xbs4 c4p c4n mxp mxn vocm en4 ra rb vboost avdd avss bootswitch
Xbs5 c5p c5n mxp mxn vocm en5 ra rb vboost avdd avss bootswitch
Xbs6 c6p c6n mxp mxn vocm en6 ra rb vboost avdd avss bootswitch
Xbs7 c7p c7n mxp mxn vocm en7 ra rb vboost avdd avss bootswitch
Xidle en0 en1 en2 en3 en4 en5 en6 en7 eni enbi avdd avss idle8
Xtgi vocm vocm mxp mxn eni enbi avdd avss tgate

* Drive the ADC
Xrnet mxp mxn vxp vxn senp senn avss rnet
Xota vxp vxn outp outn cmc nb avdd avss ota
Xcmfb senp senn vocm cmc nb pb avdd avss cmfb
Xbias ibias nb pb avdd avss bias

* Load every net between the blocks with its estimated wiring
* Only the OTA, CMFB and rnet are drawn. Each net here carries a guess of its
* routing capacitance to avss: 5 fF for a short local net, 20 fF for the pin
* and output lines, 10 fF for a select line. The mux bus runs past nine
* switches instead of five, so it gets 70 fF against the four-channel 40 fF.
* The refresh phases, hold and vboost run past all eight switches, 80 fF each.
Cw_in0p in0p avss 20f
Cw_in0n in0n avss 20f
Cw_in1p in1p avss 20f
Cw_in1n in1n avss 20f
Cw_in2p in2p avss 20f
Cw_in2n in2n avss 20f
Cw_in3p in3p avss 20f
Cw_in3n in3n avss 20f
Cw_in4p in4p avss 20f
Cw_in4n in4n avss 20f
Cw_in5p in5p avss 20f
Cw_in5n in5n avss 20f
Cw_in6p in6p avss 20f
Cw_in6n in6n avss 20f
Cw_in7p in7p avss 20f
Cw_in7n in7n avss 20f
Cw_c0p c0p avss 5f
Cw_c0n c0n avss 5f
Cw_c1p c1p avss 5f
Cw_c1n c1n avss 5f
Cw_c2p c2p avss 5f
Cw_c2n c2n avss 5f
Cw_c3p c3p avss 5f
Cw_c3n c3n avss 5f
Cw_c4p c4p avss 5f
Cw_c4n c4n avss 5f
Cw_c5p c5p avss 5f
Cw_c5n c5n avss 5f
Cw_c6p c6p avss 5f
Cw_c6n c6n avss 5f
Cw_c7p c7p avss 5f
Cw_c7n c7n avss 5f
Cw_present present avss 20f
Cw_hold hold avss 80f
Cw_ra ra avss 80f
Cw_rb rb avss 80f
Cw_vboost vboost avss 80f
Cw_en0 en0 avss 10f
Cw_en1 en1 avss 10f
Cw_en2 en2 avss 10f
Cw_en3 en3 avss 10f
Cw_en4 en4 avss 10f
Cw_en5 en5 avss 10f
Cw_en6 en6 avss 10f
Cw_en7 en7 avss 10f
Cw_eni eni avss 10f
Cw_enbi enbi avss 10f
Cw_mxp mxp avss 70f
Cw_mxn mxn avss 70f
Cw_vxp vxp avss 5f
Cw_vxn vxn avss 5f
Cw_outp outp avss 20f
Cw_outn outn avss 20f
Cw_senp senp avss 10f
Cw_senn senn avss 10f
Cw_cmc cmc avss 5f
Cw_nb nb avss 20f
Cw_pb pb avss 10f
Cw_vocm vocm avss 40f

* Couple each off channel's pin node to its mux line
* The kit's off MOS has almost no drain-to-source capacitance. Until the
* switch is drawn, each side of a channel carries 1.0 fF from its pin node to
* the mux line: metal1 sidewall coupling of 28.7 aF/um at 1 um spacing along
* the facing drain and source strips of a 24 um, 4-finger series NMOS is
* 0.7 fF, and the pin-side and mux-side wiring passing within 2 um for about
* 20 um adds 0.3 fF. The coupling from the pin node into the shunted middle
* node and from there onwards is left out, which overstates the coupling.
Cx_0p c0p mxp 1.0f
Cx_0n c0n mxn 1.0f
Cx_1p c1p mxp 1.0f
Cx_1n c1n mxn 1.0f
Cx_2p c2p mxp 1.0f
Cx_2n c2n mxn 1.0f
Cx_3p c3p mxp 1.0f
Cx_3n c3n mxn 1.0f
Cx_4p c4p mxp 1.0f
Cx_4n c4n mxn 1.0f
Cx_5p c5p mxp 1.0f
Cx_5n c5n mxn 1.0f
Cx_6p c6p mxp 1.0f
Cx_6n c6n mxn 1.0f
Cx_7p c7p mxp 1.0f
Cx_7n c7n mxn 1.0f
Cx_ip vocm mxp 7.2f
Cx_in vocm mxn 7.2f
.ends sagvane8_open
