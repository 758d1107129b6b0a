* Parent with two instances of the pair
.subckt top a b g1 g2 avdd avss
Xone a mid g1 avdd avss pair
Xtwo b mid g2 avdd avss pair
R1 mid avss 1k
.ends
