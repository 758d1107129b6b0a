* Coupling test: a value that is no capacitance
.subckt rnet mxp mxn vxp vxn outp outn avss
C0 mxp avss 1.6e-15
C1 mxn avss 1.6x
C2 vxp avss 1f
C3 vxn avss 1f
.ends rnet
