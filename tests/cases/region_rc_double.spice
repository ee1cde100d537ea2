* region bench: the RC low-pass with C doubled, upper edge 7.96 kHz
.temp 27
Vdd VDD 0 dc 1.8
Rdd VDD 0 1Meg
Vin IN 0 dc 0 ac 1
R1 IN OUT 10k
C1 OUT 0 2n
