* region bench: a common-source stage whose MOSFET model no file defines
.temp 27
Vdd VDD 0 dc 1.8
Rd VDD OUT 10k
Vin IN 0 dc 0.6 ac 1
M1 OUT IN 0 0 nokit_nmos W=1u L=1u
C1 OUT 0 1n
