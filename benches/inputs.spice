* Sagvane input pins through 50 ohm sources
Rs0p s0p in0p 50
Rs0n s0n in0n 50
Rs1p s1p in1p 50
Rs1n s1n in1n 50
Rs2p s2p in2p 50
Rs2n s2n in2n 50
Rs3p s3p in3p 50
Rs3n s3n in3n 50

* Drive the select pins through 1 kohm from dvdd-level sources
Rsel0 ssel0 sel0 1k
Rsel1 ssel1 sel1 1k
Rsel2 ssel2 sel2 1k
Rsel3 ssel3 sel3 1k

