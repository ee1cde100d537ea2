# Topology study of the biopot_amp OTA

The OTA of biopot_amp is sized twice, as a telescopic cascode with an nfet_01v8 input pair and as a folded cascode with a pfet_01v8_lvt input pair, with the same pseudo-resistors, reset switches and MIM counts around each. `sisamp sweep` evaluates every candidate of both at the four corners of the specification and picks the winner. This page gives the result on the default specification, as the comparison of feasible regions in the platform-based design paper (Embedding Mixed-Signal Design in Systems-on-Chip, Section IV D, Fig. 15) draws it.

Every figure on this page comes from one run of `make sweep` (`sisamp sweep specs/biopot_amp.spec --pending signoff/pending`) on the tables that `make tables` builds, and the plots from `make figures` after it. The run prints the same figures and writes them to `build/sweep/report.md`.

## Candidate lists

Each topology's candidates are the full product of its lists. Choices with one value are held fixed.

| choice | telescopic | folded |
| --- | --- | --- |
| pair gm/ID (1/V) | 22, 23, 24 | 18, 19, 20 |
| pair L (um) | 2, 4, 6 | 1, 2 |
| tail current (uA) | 4.0 to 4.8 in 0.1 | 4.4 to 6.0 in 0.2 |
| folding sink gm/ID (1/V), L (um) | | 16, 20, 24; 10 |
| cascode current (bias units of 46 to 63 nA) | | 16, 24 |
| loads gm/ID (1/V), L (um) | 8, 11, 14; 4 | 10; 4 |
| nfet cascodes gm/ID, L | 23; 1 | 24; 1 |
| pfet cascodes gm/ID, L | 15; 2 | 20; 2 |
| Cf units | 2, 3 | 2, 3 |
| VREF (V) | 0.85, 0.9, 0.95 | 0.75, 0.85, 0.95 |
| replica copies | 8 | 8 |
| candidates | 1458 | 1944 |

The telescopic lists are narrower than those of the staged search in `sisamp size` before the sweep existed (load L 2, cascode L 1 and 2, Cf 1, VREF from 0.65, replica copies 6 to 14). The values dropped are ones that the staged search over the wider lists did not choose, and the narrowing keeps the product of both topologies near 3400 candidates, which the sweep evaluates in 59 s with 8 workers on this machine. The folded sink gm/ID list holds weak-inversion values only. With sinks at gm/ID 8 and 12 the noise is 8.9 to 9.2 uVrms at every corner, most of it the sinks' flicker noise (`sisamp size --topology folded --choice {pair_gm_over_id 20 pair_length_um 1 sink_gm_over_id 8 cascode_units 16 tail_ua 4.6 cf_units 3 vref_v 0.75}`, and the same with 12), because a long nfet_01v8 in strong inversion has gm^2/(WL) near 2 mu Cox I / L^2 whatever its width. In weak inversion gm is near I/(n UT), and a wide sink lowers the flicker noise with its area.

## Feasible regions

![Noise against supply current](figures/feasible_regions.png)

![f_H at the binding corner against supply current](figures/f_high_current.png)

Each point is a candidate at its worst corner. Full colour marks a candidate that meets every binding row, a lighter shade one that misses only the current or only the noise row, and the palest one that misses both and nothing else. Candidates that miss any other binding row are not drawn. The dashed lines are the specification's 6 uVrms, 5 uA and 7 kHz, without the sizer's margins.

| topology | candidates | meet every binding row | miss only current | miss only noise | miss current and noise |
| --- | --- | --- | --- | --- | --- |
| telescopic | 1458 | 6 | 15 | 105 | 57 |
| folded | 1944 | 0 | 373 | 0 | 875 |

The telescopic region touches the box at the corner where current and f_H bind together. Its six feasible candidates lie between 4.853 and 4.890 uA and between 5.17 and 5.24 uVrms. The folded region lies 3.6 uA or more above the box. Its noise is lower, down to 4.0 uVrms, because the pfet_01v8_lvt pair has a sixth of the nfet's flicker constant, but no folded candidate draws less than 8.37 uA, and none that misses no binding row but current and noise less than 8.62 uA.

## Best candidate of each topology

| figure | corner | telescopic, candidate 1182 | folded, candidate 1513 |
| --- | --- | --- | --- |
| status | | meets every binding row; own row leakage short | misses current and f_H |
| noise (uVrms) | tt / ss_cold / ff_hot / ss_1v62 | 5.088 / 4.741 / 5.223 / 5.149 | 4.640 / 4.513 / 4.721 / 4.742 |
| supply current (uA) | tt / ss_cold / ff_hot / ss_1v62 | 4.885 / 4.811 / 4.890 / 4.809 | 8.350 / 8.002 / 8.514 / 7.940 |
| f_H (kHz) | tt / ss_cold / ff_hot / ss_1v62 | 7.515 / 8.209 / 7.256 / 7.394 | 7.349 / 7.361 / 7.307 / 7.010 |
| gain (dB) | tt / ss_cold / ff_hot / ss_1v62 | 39.52 / 39.46 / 39.55 / 39.41 | 39.63 / 39.61 / 39.62 / 39.62 |
| phase margin (deg) | every corner | 89.9 | 86.9 to 87.1 |
| swing up (V) | tt / ss_cold / ff_hot / ss_1v62 | 0.538 / 0.581 / 0.512 / 0.378 | 0.806 / 0.833 / 0.793 / 0.634 |
| swing down (V) | tt / ss_cold / ff_hot / ss_1v62 | 0.398 / 0.455 / 0.368 / 0.413 | 0.439 / 0.473 / 0.426 / 0.445 |
| switch R_on (Cin + Cf + Cp) (ms) | ss_cold | 0.00101 | 0.00139 |
| leakage into an input (fA) | ff_hot, against its limit | 3.95 against 1.04 | 3.95 against 1.62 |
| pair | | nfet_01v8, 24 x 9.96 um, L 4 | pfet_01v8_lvt, 48 x 8.865 um, L 1 |
| tail | | 4.7 uA, 96 nfet_01v8 copies of 10/2 | 4.4 uA, 96 pfet_01v8_lvt copies of 10/4 |
| folding sinks | | | 8 copies of 32 x 7.99 um, L 10, 3.59 uA each at tt |
| cascode branches | | the pair's current | 1.008 uA each at tt |
| VREF, Cf units | | 0.95 V, 3 | 0.75 V, 2 |

The telescopic OTA's best candidate is the committed sizing, and the biasing report gives every device at every corner. It is not the least-current feasible candidate (1289, 4.853 uA), because the ranking puts the candidate nearest to the own rows first, and 1182 misses the leakage row by less.

## Region check by simulation

The sweep emitted each best candidate, and the telescopic OTA's least-noise and least-current candidates, as netlists and ran `.op`, `.ac` and `.noise` on each in ngspice at tt and at its binding corner, with 10 pF on OUT. The folded cascode has no feasible candidate and so no edge to check.

| topology | point | corner | gain (dB) | f_H (kHz) | noise (uVrms) | current (uA) |
| --- | --- | --- | --- | --- | --- | --- |
| telescopic | best, 1182 | ff_hot | 39.55 / 39.42 | 7.256 / 7.787 | 5.223 / 4.956 | 4.890 / 4.916 |
| telescopic | best, 1182 | tt | 39.52 / 39.51 | 7.515 / 7.975 | 5.088 / 4.828 | 4.885 / 4.867 |
| telescopic | least noise, 1290 | ff_hot | 39.71 / 39.64 | 7.256 / 7.596 | 5.170 / 5.010 | 4.890 / 4.916 |
| telescopic | least noise, 1290 | tt | 39.69 / 39.69 | 7.515 / 7.862 | 5.015 / 4.851 | 4.885 / 4.867 |
| telescopic | least current, 1289 | ff_hot | 39.71 / 39.64 | 7.173 / 7.546 | 5.187 / 5.026 | 4.853 / 4.879 |
| telescopic | least current, 1289 | tt | 39.70 / 39.69 | 7.423 / 7.730 | 5.031 / 4.873 | 4.845 / 4.828 |
| folded | best, 1513 | ss_1v62 | 39.62 / 39.55 | 7.010 / 7.290 | 4.742 / 4.601 | 7.940 / 7.854 |
| folded | best, 1513 | tt | 39.63 / 39.51 | 7.349 / 7.580 | 4.640 / 4.529 | 8.350 / 8.269 |

Each cell is predicted / simulated. No point that the sizer called feasible misses a row in simulation. Simulation puts f_H 3 to 7 % above the prediction, the noise 2 to 5 % below it, and the current within 1.1 %. The integrated noise ends at 6918 Hz, the last point of the decade sweep under 7 kHz. The figures carry no extracted parasitics; the 0.3 pF wiring allowances at the inputs and at OUT stand in for them.

## Choice

The telescopic OTA wins. It is the only topology with candidates that meet every binding row, at 4.89 uA against the 5 uA budget with 2.2 % to spare at ff_hot. The folded cascode needs its sinks to carry the pair's current and the cascode current, and its bias branches feed a pfet tail, a sink diode and an nfet cascode diode, so it draws 8.37 uA or more for about the same gm1. It has lower noise and more swing, at least 0.43 V down and 0.61 V up at 1.62 V where the telescopic OTA has 0.37 V and 0.33 V, but the 0.28 V swing row holds for both.

Neither topology meets every own row. The leakage into an OTA input at ff_hot is 3.95 fA for both, because the pseudo-resistor and switch diffusions on the input are the same, against a tenth of 2 UT/R, 1.04 fA for the telescopic OTA and 1.62 fA for the folded cascode. The row stands in the pending list.

The folded cascode wins where the swing matters more than the current. With 0.5 V each way (1 Vpp) and a 9 uA budget (`tests/cases/spec_swing_one_volt.spec`), the telescopic OTA misses the swing row and the folded cascode meets every row but the leakage, so the sweep picks the folded cascode; `tests/sweep.test` runs that case on a few candidates of each.
