* Coupling test: every coupling of the pair under the floor
.subckt pair ap an avss
C0 ap avss 0.05f
C1 an avss 0.08f
C2 ap an 0.02f
.ends pair
