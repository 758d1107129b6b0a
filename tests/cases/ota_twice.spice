** OTA netlist that names one device twice
.subckt ota vxp vxn outp outn cmc nb avdd avss
XM3 tail nb avss avss sg13_hv_nmos w=40u l=4u ng=8 m=1
XM3 tail nb avss avss sg13_hv_nmos w=20u l=4u ng=4 m=1
.ends
