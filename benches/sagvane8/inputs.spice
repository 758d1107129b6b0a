* Sagvane8 input pins through 50 ohm sources

Rs0p s0p in0p 50
Rs0n s0n in0n 50
Rs1p s1p in1p 50
Rs1n s1n in1n 50
Rs2p s2p in2p 50
Rs2n s2n in2n 50
Rs3p s3p in3p 50
Rs3n s3n in3n 50
Rs4p s4p in4p 50
Rs4n s4n in4n 50
Rs5p s5p in5p 50
Rs5n s5n in5n 50
Rs6p s6p in6p 50
Rs6n s6n in6n 50
Rs7p s7p in7p 50
Rs7n s7n in7n 50

* Drive the select and refresh pins through 1 kohm from dvdd-level sources
Rsel0 ssel0 sel0 1k
Rsel1 ssel1 sel1 1k
Rsel2 ssel2 sel2 1k
Rsel3 ssel3 sel3 1k
Rsel4 ssel4 sel4 1k
Rsel5 ssel5 sel5 1k
Rsel6 ssel6 sel6 1k
Rsel7 ssel7 sel7 1k
Rrefa srefa refa 1k
Rrefb srefb refb 1k
