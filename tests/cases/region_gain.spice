* region bench: the RC low-pass followed by a gain of 100, 40 dB
.temp 27
Vdd VDD 0 dc 1.8
Rdd VDD 0 1Meg
Vin IN 0 dc 0 ac 1
R1 IN MID 10k
C1 MID 0 1n
E1 OUT 0 MID 0 100
