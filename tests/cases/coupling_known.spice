* Coupling test: a pair block with known couplings
.subckt pair ap an bp bn vocm avss
X0 bp ap avss avss sg13_hv_nmos w=1u l=1u
X1 bn an avss avss sg13_hv_nmos w=1u l=1u
X2 ap net_1_5_2 avss rppd l=10u w=1u
Rfloat0 net_1_5_2 0 1e15
C0 ap avss 1.6e-15
C1 ap__label1xt0 avss 0.4f
C2 an avss 1.8f
C3 ap bp 1f
C4 an bn 0.00095p
C5 ap bn 0.3f
C6 an bp 0.3f
C7 ap an 0.5f
C8 bp avss 0.5f
C9 bn avss 0.5f
C10 bp vocm 0.6f
C11 bn vocm 0.51f
C12 ap vocm 0.05f
C13 ap net_1_5_2 0.3f
C14 an a_n300_400# 0.3f
C15 bp bp__2 1f
.ends pair
