* Coupling test: port tracks in one order on both sides
.subckt rnet mxp mxn vxp vxn outp outn avss
C0 vxn outp 4.31f
C1 vxp outn 0.15f
C2 vxp mxn 1.40f
C3 vxn mxp 0.04f
C4 mxp avss 1.7f
C5 mxn avss 1.7f
C6 vxp avss 3.2f
C7 vxn avss 3.2f
C8 outp avss 1.5f
C9 outn avss 1.5f
C10 ip1 avss 1f
C11 in1 avss 1f
C12 ip2 avss 1f
C13 in2 avss 1f
C14 ip3 avss 1f
C15 in3 avss 1f
C16 fp1 avss 1f
C17 fn1 avss 1f
C18 fp2 avss 1f
C19 fn2 avss 1f
C20 fp3 avss 1f
C21 fn3 avss 1f
C22 fp4 avss 1f
C23 fn4 avss 1f
C24 fp5 avss 1f
C25 fn5 avss 1f
C26 fp6 avss 1f
C27 fn6 avss 1f
C28 fp7 avss 1f
C29 fn7 avss 1f
.ends rnet
