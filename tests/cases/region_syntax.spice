* region bench: the RC low-pass with the resistor's value left out
.temp 27
Vdd VDD 0 dc 1.8
Rdd VDD 0 1Meg
Vin IN 0 dc 0 ac 1
R1 IN OUT
C1 OUT 0 1n
