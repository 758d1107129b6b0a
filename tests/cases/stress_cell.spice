* Two-device cell for the stress tests
.subckt pair in out gate avdd avss
XMN1 out gate in avss sg13_hv_nmos w=1u l=0.45u ng=1
XMP1 out node in avdd sg13_hv_pmos w=1u l=0.45u ng=1
C1 node avss 1f
.ends
