* region bench: a gain of 100 with no pole, so the gain never falls 3 dB in the sweep
.temp 27
Vdd VDD 0 dc 1.8
Rdd VDD 0 1Meg
Vin IN 0 dc 0 ac 1
R1 IN MID 10k
E1 OUT 0 MID 0 100
