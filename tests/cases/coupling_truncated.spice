* Coupling test: a netlist cut off inside its subcircuit
.subckt pair ap an bp bn vocm avss
C0 ap avss 1.6e-15
C1 an avss 1.6f
C2 ap bp 1f
