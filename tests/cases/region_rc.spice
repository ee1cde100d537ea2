* region bench: RC low-pass of 10 k and 1 nF, upper edge 15.92 kHz
.temp 27
Vdd VDD 0 dc 1.8
Rdd VDD 0 1Meg
Vin IN 0 dc 0 ac 1
R1 IN OUT 10k
C1 OUT 0 1n
