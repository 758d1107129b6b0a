* Cell whose MOS has three terminals
.subckt pair in out gate avdd avss
XMN1 out gate in sg13_hv_nmos w=1u l=0.45u ng=1
.ends
