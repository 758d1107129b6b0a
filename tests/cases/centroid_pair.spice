* Netlist beside centroid_pair.ext

.subckt other a b
X1 a b sub sg13_hv_nmos w=9u l=9u
.ends

.subckt pair inp inn da db
X1 da inp s sub sg13_hv_nmos w=2u l=1u
X2 s inp da sub sg13_hv_nmos
+ w=4e-6 l=1u
X3 db inn s sub sg13_hv_nmos w=2u l=1000n
X4 s s s sub sg13_hv_nmos w=2u l=1u
.ends

.subckt pair_short inp inn da db
X1 da inp s sub sg13_hv_nmos w=2u l=1u
X2 s inp da sub sg13_hv_nmos w=2u l=1u
X3 db inn s sub sg13_hv_nmos w=2u l=1u
X4 s s s sub sg13_hv_nmos w=2u l=1u
.ends
