* region bench: 10 k and 10 nF put a pole at 1.59 kHz before a gain of 10,
* and 1 Meg in series with the output adds a noise that, referred to the
* input, rises as 1 + (f / 1.59 kHz)^2 up to the band's upper edge
.temp 27
Vdd VDD 0 dc 1.8
Rdd VDD 0 1Meg
Vin IN 0 dc 0 ac 1
R1 IN MID 10k
C1 MID 0 10n
E1 AMP 0 MID 0 10
R2 AMP OUT 1Meg
