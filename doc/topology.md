# Topology study of the biopot_amp OTA

The OTA of biopot_amp is sized twice, as a telescopic cascode with an nfet_01v8 input pair and as a folded cascode with a pfet_01v8_lvt input pair, with the same pseudo-resistors, reset switches and MIM counts around each. `sisamp sweep` evaluates every candidate of both at the four corners of the specification and picks the winner. This page gives the result on the default specification, as the comparison of feasible regions in the platform-based design paper (Embedding Mixed-Signal Design in Systems-on-Chip, Section IV D, Fig. 15) draws it, and then on four other specifications.

The figures of the default specification come from one run of `make sweep` (`sisamp sweep specs/biopot_amp.spec --pending signoff/pending`) on the tables that `make tables` builds, and the plots from `make figures` after it, on the working tree of the issue 16 change. The run prints the same figures and writes them to `build/sweep/report.md`.

## Candidate lists

Each topology's candidates are the full product of its lists, which the sizer works out from the specification and the tables of tt (the reference sisamp, size, Search). No list holds a current. Each candidate takes the least tail current that meets the f_H and noise rows at their worst corners, and the current row then judges it. On the default specification the lists are these.

| choice | telescopic | folded |
| --- | --- | --- |
| pair gm/ID (1/V) | 16, 19, 22, 24 | 17, 20 |
| pair L (um) | 4, 6, 8 | 0.5, 0.7 |
| folding sink gm/ID (1/V), L (um) | | 16, 19, 23; 10 |
| cascode current (bias units) | | 16, 24 |
| loads gm/ID (1/V), L (um) | 13, 16; 3, 4 | 10; 4 |
| nfet cascodes gm/ID, L | 22; 1 | 23; 1 |
| pfet cascodes gm/ID, L | 14, 17; 2 | 19; 2 |
| Cf units | 2, 3 | 2, 3 |
| VREF (V) | 0.85, 0.9, 0.95 | 0.75, 0.85, 0.95 |
| replica copies | 8 | 8 |
| candidates | 576 | 144 |

The run evaluated the 720 candidates in 170 s with 8 workers, and the whole command, with the region check, took 264 s (`/usr/bin/time`) on an otherwise idle machine.

Every finger is drawn at a width that the tables hold, 10 um in the signal path. The pair's count is a multiple of four, so its width steps by 40 um and its gm/ID follows from the rounded count. On the default specification 294 telescopic and 108 folded candidates ask for a tail over twice the current budget and are evaluated there once, left short on their rows.

## Feasible regions

![Noise against supply current](figures/feasible_regions.png)

![f_H at the binding corner against supply current](figures/f_high_current.png)

Each point is a candidate at its worst corner. Full colour marks a candidate that meets every binding row, a lighter shade one that misses only the current or only the noise row, and the palest one that misses both and nothing else. Candidates that miss any other binding row are not drawn. The dashed lines are the specification's 6 uVrms, 5 uA and 7 kHz, without the sizer's margins. As the tail is solved from the rows, the candidates gather on the noise row's 5.4 uVrms and on the f_H row's 7.14 kHz rather than spreading over them.

| topology | candidates | meet every binding row | miss only current | miss only noise | miss current and noise |
| --- | --- | --- | --- | --- | --- |
| telescopic | 576 | 11 | 199 | 0 | 238 |
| folded | 144 | 0 | 29 | 0 | 108 |

The telescopic region touches the box where the noise row binds. Its eleven feasible candidates all have pair gm/ID 24 and L 4 um, and lie between 4.666 and 4.899 uA and between 5.259 and 5.399 uVrms. Of the other 565 telescopic candidates, 556 miss the current row, 310 of them the noise row as well, because a longer pair or a lower pair gm/ID asks for more tail current to meet the f_H and noise rows, and 128 miss the headroom row.

The folded region lies 2.5 uA or more above the box. No folded candidate draws less than 7.510 uA (candidate 133, which misses only the current among the binding rows), because the folding sinks carry the pair's current and the cascode current.

## Best candidate of each topology

| figure | corner | telescopic, candidate 480 | folded, candidate 133 |
| --- | --- | --- | --- |
| status | | meets every binding and own row | misses the current row and the baseline and current spread rows |
| tail current (uA) | | 4.519 | 4.183 |
| noise (uVrms) | tt / ss_cold / ff_hot / ss_1v62 | 5.234 / 4.841 / 5.399 / 5.249 | 5.206 / 4.987 / 5.297 / 5.266 |
| supply current (uA) | tt / ss_cold / ff_hot / ss_1v62 | 4.643 / 4.592 / 4.666 / 4.628 | 7.338 / 7.104 / 7.510 / 6.969 |
| f_H (kHz) | tt / ss_cold / ff_hot / ss_1v62 | 7.375 / 8.096 / 7.147 / 7.357 | 7.487 / 7.724 / 7.461 / 7.158 |
| gain (dB) | tt / ss_cold / ff_hot / ss_1v62 | 39.43 / 39.44 / 39.40 / 39.44 | 39.44 / 39.46 / 39.40 / 39.46 |
| phase margin (deg) | every corner | 89.79 to 89.8 | 88.66 to 88.76 |
| swing up at 1.62 V (V) | tt / ss_cold / ff_hot / ss_1v62 | 0.429 / 0.448 / 0.424 / 0.428 | 0.583 / 0.602 / 0.580 / 0.578 |
| swing down (V) | tt / ss_cold / ff_hot / ss_1v62 | 0.322 / 0.373 / 0.304 / 0.326 | 0.557 / 0.568 / 0.559 / 0.550 |
| offset gain | ff_hot | 4.08 | 8.31 |
| baseline forecast (mV) | ff_hot, against 20 | 5.93 | 27.96 |
| current spread (uA) | worst corner, against 5 | 4.775 | 8.087 |
| rectified current (fA) | ff_hot, against a tenth of 2 UT/R | 161.8 against 1.431 | 161.8 against 0.602 |
| pair | | nfet_01v8, 20 x 10 um, L 4 | pfet_01v8_lvt, 28 x 10 um, L 0.7 |
| tail | | 96 nfet_01v8 copies of 10/10 | 96 pfet_01v8_lvt copies of 10/4 |
| folding sinks | | | 8 copies of 7 x 10 um, L 10, 3.285 uA each at tt |
| VREF, Cf units | | 0.95 V, 3 | 0.75 V, 2 |

The telescopic OTA's best candidate is the committed sizing, and the biasing report gives every device at every corner. The ranking puts candidates that meet every binding and own row first and then orders them by supply current, so the best candidate is also the least-current feasible one. The least-noise feasible candidate, 448, differs from it in its loads at gm/ID 13, its pfet cascodes at gm/ID 14 and VREF at 0.85 V, and draws 4.697 uA for 5.259 uVrms.

## Region check by simulation

The sweep emitted each best candidate, and the telescopic OTA's least-noise and least-current candidates, as netlists and ran `.op`, `.ac` and `.noise` on each in ngspice with 10 pF on OUT. The winner runs at every corner, and every other point at tt and at its binding corner. The folded cascode has no feasible candidate and so no edge to check.

| topology | point | corner | gain (dB) | f_H (kHz) | noise (uVrms) | current (uA) |
| --- | --- | --- | --- | --- | --- | --- |
| telescopic | best and least current, 480 | tt | 39.43 / 39.41 | 7.375 / 7.717 | 5.234 / 5.112 | 4.643 / 4.643 |
| telescopic | best and least current, 480 | ss_cold | 39.44 / 39.46 | 8.096 / 8.441 | 4.841 / 4.733 | 4.592 / 4.593 |
| telescopic | best and least current, 480 | ff_hot | 39.40 / 39.39 | 7.147 / 7.486 | 5.399 / 5.265 | 4.666 / 4.666 |
| telescopic | best and least current, 480 | ss_1v62 | 39.44 / 39.42 | 7.357 / 7.693 | 5.249 / 5.130 | 4.628 / 4.627 |
| telescopic | least noise, 448 | tt | 39.41 / 39.37 | 7.415 / 7.713 | 5.103 / 4.984 | 4.671 / 4.671 |
| telescopic | least noise, 448 | ff_hot | 39.39 / 39.35 | 7.179 / 7.466 | 5.259 / 5.132 | 4.697 / 4.696 |
| folded | best, 133 | tt | 39.44 / 39.42 | 7.487 / 7.325 | 5.206 / 5.176 | 7.338 / 7.339 |
| folded | best, 133 | ss_1v62 | 39.46 / 39.44 | 7.158 / 7.018 | 5.266 / 5.206 | 6.969 / 6.968 |

Each cell is predicted / simulated. No point that the sizer called feasible misses a row in simulation. For the telescopic OTA, simulation puts f_H 4.0 to 4.7 % above the prediction, the noise 2.2 to 2.5 % below it, the current within 0.02 % and the gain within 0.04 dB. For the folded cascode, f_H is 1.9 to 2.2 % below the prediction and the noise 0.6 to 1.1 % below it. The noise is integrated over the band of the specification, 10 Hz to 7 kHz. The figures carry no extracted parasitics, and the 0.3 pF wiring allowances at the inputs and at OUT stand in for them.

## Choice

The telescopic OTA wins. It is the only topology with candidates that meet every binding row, at 4.666 uA against the 5 uA of the supply_current row, 6.7 % under it at ff_hot. The folded cascode needs its sinks to carry the pair's current and the cascode current, and its bias branches feed a pfet tail, a sink diode and an nfet cascode diode, so it draws 7.510 uA or more for about the same gm1. It has lower noise and more swing each way, at least 0.550 V down where the telescopic OTA has 0.304 V, and at least 0.578 V up at 1.62 V where the telescopic OTA has 0.424 V. The 0.28 V swing row holds for both. Its larger offset gain, 8.31 at ff_hot, puts its baseline forecast over the 20 mV of the baseline row.

Neither topology meets the rectified row. The pseudo-resistor across Cf is the same in both, and at ff_hot it passes 161.8 fA under half the ECG swing against a tenth of 2 UT/R, 1.431 fA for the telescopic OTA and 0.602 fA for the folded cascode. Its middle node swings with the signal, and the diffusion of that node in the well of the input-side device, which sits at VREF, rectifies the swing. The plan fixes both devices of the pseudo-resistor and no choice of the sweep moves them, so the row ranks no candidate and stands in the pending list.

The folded cascode wins where the swing matters more than the current, as the swing case of the next section shows.

## Other specifications

The sweep was run on four specifications of `tests/cases/` besides the default, one after the other with 8 workers and no other sweep or test running, each as `/usr/bin/time -f "elapsed %e s" tclsh bin/sisamp sweep tests/cases/spec_NAME.spec --out build/topology-NAME` on the working tree of the issue 16 change. No command names a configuration, so each run read `signoff/biopot_amp.toml`. The lists follow each specification, so the candidate counts differ from the default's.

| case | specification | candidates, telescopic and folded | outcome | evaluated (s) | whole run (s) |
| --- | --- | --- | --- | --- | --- |
| eeg | 1 Hz to 200 Hz, 40 dB, 20 pF, 3 uVrms, 2 uA | 576 and 144 | sized, telescopic candidate 569 | 377 | 495 |
| spike | 300 Hz to 7 kHz, 46 dB, 2 pF, 5 uVrms, 7 uA, f_L of 200 Hz within 25 % | 288 and 72 | sized, telescopic candidate 288, and the region check misses the gain row at ff_hot | 368 | 518 |
| unmeetable | 10 Hz to 7 kHz, 40 dB, 10 pF, 1 uVrms, 1 uA | 576 and 144 | refused, nearest telescopic candidate 474 | 123 | 209 |
| swing_one_volt | the default with 0.5 V each way and 9 uA | 576 and 144 | sized, folded candidate 133 | 190 | 298 |

`tests/specs.test` and sweep-10 run each case in CI on a few candidates around the winner or the nearest candidate of its full sweep.

### EEG channel

132 of the 576 telescopic candidates and none of the folded ones meet every binding row. The winner, candidate 569, has a pair at gm/ID 24 with 12 fingers of 10 um at L 20 um, loads at gm/ID 16 and L 20 um, 3 Cf units and VREF at 0.90 V. The noise row binds. Its tail of 0.593 uA gives 2.656 uVrms at ff_hot against the 2.7 uVrms that the row leaves after the sizer's 10 % margin, and the supply current is 0.629 uA against 2 uA. f_H is 0.418 kHz at ff_hot, about twice the band's edge, because a pair that meets the noise row over 200 Hz carries more gm than the band needs. The folded cascode's best, candidate 100, draws 5.784 uA.

| corner | gain (dB) | f_H (kHz) | noise (uVrms) | current (uA) |
| --- | --- | --- | --- | --- |
| tt | 39.44 / 39.36 | 0.437 / 0.452 | 2.544 / 2.494 | 0.626 / 0.626 |
| ss_cold | 39.45 / 39.40 | 0.483 / 0.498 | 2.331 / 2.286 | 0.618 / 0.618 |
| ff_hot | 39.41 / 39.32 | 0.418 / 0.432 | 2.656 / 2.607 | 0.629 / 0.629 |
| ss_1v62 | 39.45 / 39.37 | 0.436 / 0.451 | 2.553 / 2.502 | 0.623 / 0.623 |

Each cell is predicted / simulated by the region check, with 20 pF on OUT, and no row is missed in simulation. The sizing misses the rectified row at tt, ff_hot and ss_1v62, as the default's does.

### Spike channel

74 of the 288 telescopic candidates and none of the 72 folded ones meet every binding row. At 46 dB each Cf unit takes 200 Cin units, and both topologies allow at most 400 Cin units. Only the count of 2 Cf units fits, and the lists are half as long. The winner, candidate 288, has a pair at gm/ID 24 with 32 fingers of 10 um at L 8 um, loads at gm/ID 16 and L 6 um, 391 Cin units and VREF at 0.95 V. The noise row binds at 4.480 uVrms at ff_hot, and the supply current is 3.369 uA against 7 uA. The replica bias holds the pseudo-resistors between 1.48 and 2.39 Gohm, which puts f_L between 185 Hz (ff_hot) and 230 Hz (ss_1v62), inside the 150 Hz to 250 Hz that the specification allows. The sizer's THD row, at three times f_L and the swing amplitude, lies between 0.72 and 0.81 % against 1 %. The folded cascode's best, candidate 69, draws 8.761 uA.

The region check finds a miss. At ff_hot the simulated gain is 44.95 dB against the 45 dB lower limit, where the sizer predicted 45.41 dB, and at tt it is 45.07 dB against 45.47 dB. A second run at tt located the cause. In a copy of the region check's deck and netlist, the four pseudo-resistor devices MPA to MPD were replaced by 1.931 Gohm resistors, the resistance that the sizer predicts at tt, and the simulated gain rose to 45.44 dB. The 0.37 dB therefore lies in the devices beyond their resistance. The sizer models each pseudo-resistor as a resistance only, and leaves out the capacitance of its devices, which the plan draws at W 2 um and L 14 um against a Cf of 0.41 pF. In the default sizing, at 3 Tohm, the same devices leave the gain within 0.04 dB of the prediction. The case stays a listed miss (specs-3 in `tests/misses`) and the pending row sisamp:model:pseudo_capacitance. The simulated f_H lies 8 to 24 % above the prediction and the noise 1.4 to 1.8 % below it, both on the side of their rows.

### A specification that no design meets

The unmeetable case asks for 1 uVrms over 10 Hz to 7 kHz at 1 uA. The sweep refuses it, prints the nearest candidate with its shortfalls and names two bounds, each of which rules out every OTA by itself.

| bound | figure the rows ask for | what the circuit reaches |
| --- | --- | --- |
| nef | an NEF of 0.381 at 50 C from the noise and current rows | 1.467 for a lone weak-inversion pair with the whole current |
| current | gm1 of 47.16 uS from the f_H row, a tail of at least 3.414 uA at gm/ID 27.6 | a budget of 0.980 uA after the sizer's 2 % margin |

The nearest candidate, 474, is held at twice the budget and reaches 5.951 uVrms and 2.873 kHz at ff_hot with 2.075 uA, short of the noise, f_H and current rows at every corner. `tests/bounds.test` holds both hand figures.

### Swing of 0.5 V each way

With 0.5 V each way (1 Vpp) and a 9 uA budget, 178 telescopic and 10 folded candidates meet every binding row, and none of either meets every own row as well. The telescopic OTA's best, candidate 287 at 8.301 uA, misses the swing rows, with 0.368 V down at ff_hot. Every folded candidate that meets the binding rows misses the baseline row, and the best of them, candidate 133, misses no other own row. It misses the rectified row as well, as the default sizing does. The sweep picks it, at 7.510 uA and 5.297 uVrms. It is the folded cascode's best on the default specification too, and it swings at least 0.550 V each way. Its baseline forecast is 27.96 mV at ff_hot against 20 mV, from an offset gain of 8.31. The region check meets every row, with f_H 1.5 to 5.5 % under the prediction and still over the 7 kHz of the f_high row.
