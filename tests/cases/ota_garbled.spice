** OTA netlist with a garbled device line
.subckt ota vxp vxn outp outn cmc nb avdd avss
XM3 tail nb avss avss sg13_hv_nmos w=40u l=4u ng=8 m=1
XM8 outn nb avss avss sg13_hv_nmos w=160u l==4u ng=32 m=1
.ends
