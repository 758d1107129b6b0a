* Sagvane four-channel differential input

* Channel
* The driver's output lines meet its feedback and common-mode sense lines
* here. The stability testbench uses sagvane_open to break the loop there.
.subckt sagvane in0p in0n in1p in1n in2p in2n in3p in3n outp outn vocm ibias
+ sel0 sel1 sel2 sel3 avdd dvdd avss
Xopen in0p in0n in1p in1n in2p in2n in3p in3n outp outn outp outn vocm ibias
+ sel0 sel1 sel2 sel3 avdd dvdd avss sagvane_open
.ends sagvane

* Channel with the output lines split from the sense lines
.subckt sagvane_open in0p in0n in1p in1n in2p in2n in3p in3n outp outn senp senn
+ vocm ibias sel0 sel1 sel2 sel3 avdd dvdd avss

* Protect every input pin
Xesd0p in0p c0p avdd avss esd
Xesd0n in0n c0n avdd avss esd
Xesd1p in1p c1p avdd avss esd
Xesd1n in1n c1n avdd avss esd
Xesd2p in2p c2p avdd avss esd
Xesd2n in2n c2n avdd avss esd
Xesd3p in3p c3p avdd avss esd
Xesd3n in3n c3n avdd avss esd

* Shift the selects to avdd and watch dvdd
Xmon dvdd hold avdd avss monitor
Xls0 sel0 hold en0 enb0 dvdd avdd avss lshift
Xls1 sel1 hold en1 enb1 dvdd avdd avss lshift
Xls2 sel2 hold en2 enb2 dvdd avdd avss lshift
Xls3 sel3 hold en3 enb3 dvdd avdd avss lshift

* Select a channel or the idle shunt
* The idle gate ties mxp and mxn to vocm while every channel is off, so the
* driver keeps its feedback factor and a defined common mode.
Xtg0 c0p c0n mxp mxn en0 enb0 avdd avss tgate
Xtg1 c1p c1n mxp mxn en1 enb1 avdd avss tgate
Xtg2 c2p c2n mxp mxn en2 enb2 avdd avss tgate
Xtg3 c3p c3n mxp mxn en3 enb3 avdd avss tgate
Xidle en0 en1 en2 en3 eni enbi avdd avss idle
Xtgi vocm vocm mxp mxn eni enbi avdd avss tgate

* Drive the ADC
Xrnet mxp mxn vxp vxn senp senn avss rnet
Xota vxp vxn outp outn cmc nb avdd avss ota
Xcmfb senp senn vocm cmc nb pb avdd avss cmfb
Xbias ibias nb pb avdd avss bias

* Load every net between the blocks with its estimated wiring
* The OTA, CMFB and rnet are drawn, so their own wiring comes from their
* extracted netlists. The routing between blocks is not drawn yet, so each
* net here carries a guess of its routing capacitance to avss: 5 fF for a
* short local net, 40 fF for the mux bus that runs past all five gates,
* 20 fF for the pin and output lines.
Cw_in0p in0p avss 20f
Cw_in0n in0n avss 20f
Cw_in1p in1p avss 20f
Cw_in1n in1n avss 20f
Cw_in2p in2p avss 20f
Cw_in2n in2n avss 20f
Cw_in3p in3p avss 20f
Cw_in3n in3n avss 20f
Cw_c0p c0p avss 5f
Cw_c0n c0n avss 5f
Cw_c1p c1p avss 5f
Cw_c1n c1n avss 5f
Cw_c2p c2p avss 5f
Cw_c2n c2n avss 5f
Cw_c3p c3p avss 5f
Cw_c3n c3n avss 5f
Cw_hold hold avss 20f
Cw_en0 en0 avss 10f
Cw_enb0 enb0 avss 10f
Cw_en1 en1 avss 10f
Cw_enb1 enb1 avss 10f
Cw_en2 en2 avss 10f
Cw_enb2 enb2 avss 10f
Cw_en3 en3 avss 10f
Cw_enb3 enb3 avss 10f
Cw_eni eni avss 10f
Cw_enbi enbi avss 10f
Cw_mxp mxp avss 40f
Cw_mxn mxn avss 40f
Cw_vxp vxp avss 5f
Cw_vxn vxn avss 5f
Cw_outp outp avss 20f
Cw_outn outn avss 20f
Cw_senp senp avss 10f
Cw_senn senn avss 10f
Cw_cmc cmc avss 5f
Cw_nb nb avss 20f
Cw_pb pb avss 10f
Cw_vocm vocm avss 20f
* Couple each side of every switch across its open gate
* The kit's off MOS has almost no drain-to-source capacitance, so the mux
* would isolate perfectly without these. Until the mux is drawn, each side
* carries 7.2 fF: metal1 sidewall coupling of 28.7 aF/um at 1 um spacing
* (the kit's Magic extraction rule) along the facing drain and source strips
* of the 36 um, 4-finger NMOS (1.7 fF) and the 108 um, 12-finger PMOS (5.5 fF).
Cx_0p c0p mxp 7.2f
Cx_0n c0n mxn 7.2f
Cx_1p c1p mxp 7.2f
Cx_1n c1n mxn 7.2f
Cx_2p c2p mxp 7.2f
Cx_2n c2n mxn 7.2f
Cx_3p c3p mxp 7.2f
Cx_3n c3n mxn 7.2f
Cx_ip vocm mxp 7.2f
Cx_in vocm mxn 7.2f
.ends sagvane_open
