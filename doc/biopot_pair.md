# biopot_pair

biopot_pair is the NMOS input pair of the telescopic OTA of biopot_amp. M1 takes the inverting input INN and M2 the non-inverting input INP; their sources meet at TAIL, which the tail device of the OTA sinks.

## Ports

| port | layer | function |
| --- | --- | --- |
| INN | metal 3 | gate of M1, the inverting OTA input |
| INP | metal 3 | gate of M2, the non-inverting OTA input |
| DN | metal 3 | drain of M1, to the NMOS cascode of its side |
| DP | metal 3 | drain of M2, to the NMOS cascode of its side |
| TAIL | metal 3 | common source, to the tail device |
| VSS | metal 1 | guard ring, tap strips, dummies and substrate |

## Sizes

The sizes are read from the input pair M1 and M2 of `design/biopot_amp/sizing.tcl`, which `sisamp sweep` writes (see the reference biopot_amp). Each device is 24 fingers of 8.585 um by 4 um of nfet_01v8, 206 um by 4 um in all, in two rows, for a gate area of 824 um^2 and 2.2 uA a side at tt. The sizer predicts gm1 of 52.2 uS at tt from the tables. A single ngspice operating point of the committed block at tt and 37 C (`tests/pair_gm.test`), in which IBIAS sets the current through the tail mirror and the inputs settle at VREF through the pseudo-resistors, gives 1.00 times that figure for M1 and for M2. The test holds gm within 10 % and the current of each side within 5 % of the sizer's figures.

## Layout

The array has two active rows between a row of dummies above and a row below. The top active row holds M1 then M2 from the left, the bottom row M2 then M1, so that each device fills two diagonal quadrants. Each row ends in a dummy finger at both sides. Every dummy has its gate, source and drain tied to VSS through li.

Source and drain stripes reach three metal 2 tracks that cross each row, TAIL on the row centre with DN 0.7 um above it and DP 0.7 um below it. The rows are mirrored, so DN runs on the gate side of the top row and DP on that of the bottom row, and each drain takes the place nearer the gate contacts in one row. Metal 3 straps at the left side join the rows, in the order DN, TAIL, DP from the left, so that each drain strap has the TAIL strap beside it. The gate contacts of each row face away from the middle of the array, into a channel of their own with an INN and an INP track in metal 2. INN takes the track nearer the fingers in one row and INP in the other, so that both inputs see the same stubs. Straps in metal 3 at the right side join the gate tracks.

A closed ring of P+ tap, licon, li, mcon and metal 1 surrounds the array and its straps. Tap strips of P+ diffusion and li cross the array in every gap between rows and join the ring at both ends, because Magic's full rules hold every n-diffusion within 15 um of a substrate tap (LU.2).

The generator is `pair::draw` in `layout/pair.tcl`. It takes the finger width, L, the fingers a device and the row count, and refuses a finger width off the 5 nm grid or under 0.42 um, an L under 0.35 um, a finger width under 1.6 um (no room for the three tracks), an odd row count, and fingers that do not divide into the rows. The devices come from the kit's Magic generator for sky130_fd_pr__nfet_01v8; the ring and the tap strips come from `layout/guard.tcl`.

![biopot_pair layout](figures/biopot_pair.png)

The picture is drawn by `make picture` (KLayout in batch with the kit's layer properties).

## Results

The figures below come from `make test` on this revision, whose `signoff run signoff/biopot_amp.toml` and `make check-guard` print them.

| check | result |
| --- | --- |
| drc (KLayout deck and Magic's full rules) | no violation |
| lvs | 2 devices and 6 ports match, in the configured port order |
| pex | 259.0 fF of wiring capacitance |
| area | 5392.0 um^2 |
| guard ring (`make check-guard`) | tap diffusion, tap contacts, li, mcon and metal 1 closed |

The coupling between nets that the two sides should share equally is extracted from the GDS of `make layout` by `tools/coupling.sh build/gds/biopot_pair.gds biopot_pair INN:INP DN:DP`, which flattens the cell in Magic, extracts it without resistance and with every capacitance kept, and sets each pair of nets beside its mirror. Its figures equal those of the pex netlist that the sign-off writes.

| nets | coupling (fF) | mirrored nets | coupling (fF) | difference (fF) |
| --- | --- | --- | --- | --- |
| DN, INN | 21.21 | DP, INP | 21.24 | -0.03 |
| DN, INP | 5.34 | DP, INN | 5.37 | -0.03 |
| DN, TAIL | 22.85 | DP, TAIL | 22.67 | 0.17 |
| DN, VSS | 2.49 | DP, VSS | 2.31 | 0.19 |
| INN, TAIL | 18.85 | INP, TAIL | 18.84 | 0.01 |
| INN, VSS | 38.89 | INP, VSS | 38.93 | -0.04 |

## Guard check

`make check-guard` reads the GDS into Magic, flattens the cell, and takes the bounding box of its nmos devices as the guarded group. For each layer of the ring it tests whether the material outside that box holds a closed loop around it, by flooding the space from outside with eight neighbours, so that pieces that meet only at a corner count as open. Contact cuts are grown by half of the 1 um largest gap allowed between neighbours before the test. A missing GDS, a GDS without the cell, a layout with no devices to guard and an unreadable flattened layout fail the check.
