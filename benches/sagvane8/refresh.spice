* Sagvane8 refresh phases from the core's clock

* Swap the phases every 64 clocks of 20 ns, with one clock of both low
* Each phase is high for 63 clocks of every 128, and refb rises 64 clocks
* after refa, as the select logic gives them.
Vrefa srefa 0 pulse(0 {dvdd} 0.1u 1n 1n 1.259u 2.56u)
Vrefb srefb 0 pulse(0 {dvdd} 1.38u 1n 1n 1.259u 2.56u)
