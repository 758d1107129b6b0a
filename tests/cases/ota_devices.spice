** OTA netlist for the model's device reader
.subckt ota vxp vxn outp outn cmc nb avdd avss
XM3 tail nb avss avss sg13_hv_nmos w=40u l=4u ng=8 m=1
XM8 outn nb avss avss sg13_hv_nmos w=160u l=4u
+ ng=32 m=1
XR1 g2n zn avss rppd w=1e-6 l=15.21e-6 m=1 b=0
XC1 zn outn cap_cmim w=28.87e-6 l=28.87e-6 m=1
XM9 outp nb avss avss sg13_hv_nmos w=160u l=4u ng=32 m=1
.ends
