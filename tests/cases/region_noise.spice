* region bench: 1 Meg in series with the input into a gain of 10; 10 pF puts the edge at 15.92 kHz
.temp 27
Vdd VDD 0 dc 1.8
Rdd VDD 0 1Meg
Vin IN 0 dc 0 ac 1
R1 IN MID 1Meg
C1 MID 0 10p
E1 OUT 0 MID 0 10
