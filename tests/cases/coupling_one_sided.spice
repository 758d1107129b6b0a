* Coupling test: the n side alone couples to the other pair
.subckt pair ap an bp bn avss
C0 ap avss 1f
C1 an avss 1f
C2 bp avss 1f
C3 bn avss 1f
C4 an bp 0.3f
.ends pair
