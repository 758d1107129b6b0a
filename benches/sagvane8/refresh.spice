* Sagvane8 refresh phases from the core's clock

* Swap the phases every 64 clocks of 20 ns, with one clock of both low
* Each phase is high for 63 clocks of every 128, as the select logic gives
* them. refb starts high, as if the clock had run before the testbench, so
* that the stopped-refresh detector sees both phases by 0.1 us: from the
* operating point, where one of its timers is always full, it holds every
* channel off until the other phase has been high.
Vrefa srefa 0 pulse(0 {dvdd} 0.1u 1n 1n 1.259u 2.56u)
Vrefb srefb 0 pulse({dvdd} 0 0.079u 1n 1n 1.299u 2.56u)
