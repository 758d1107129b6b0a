* Sagvane testbench supplies and references

* Feed the supplies through their pin resistance
Vavdd avdd_src 0 dc {vdd} ac 0
Ravdd avdd_src avdd 1
Vdvdd dvdd_src 0 dc {dvdd} ac 0
Rdvdd dvdd_src dvdd 1

* Feed the bench bias current and common-mode reference
* The 10 uA is drawn from its own avdd-level source so that the supply
* current can count it.
Vibias ibias_src 0 dc {vdd}
Iibias ibias_src ibias dc 10u
Vvocm vocm_src 0 dc 1.65
Rvocm vocm_src vocm 50
