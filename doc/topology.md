# Topology study of the biopot_amp OTA

The OTA of biopot_amp is sized twice, as a telescopic cascode with an nfet_01v8 input pair and as a folded cascode with a pfet_01v8_lvt input pair, with the same pseudo-resistors, reset switches and MIM counts around each. `sisamp sweep` evaluates every candidate of both at the four corners of the specification and picks the winner. This page gives the result on the default specification, as the comparison of feasible regions in the platform-based design paper (Embedding Mixed-Signal Design in Systems-on-Chip, Section IV D, Fig. 15) draws it.

Every figure on this page comes from one run of `make sweep` (`sisamp sweep specs/biopot_amp.spec --pending signoff/pending`) on the tables that `make tables` builds, and the plots from `make figures` after it, on commit 0958168. The run prints the same figures and writes them to `build/sweep/report.md`.

## Candidate lists

Each topology's candidates are the full product of its lists. Choices with one value are held fixed.

| choice | telescopic | folded |
| --- | --- | --- |
| pair gm/ID (1/V) | 22, 23, 24 | 18, 19, 20 |
| pair L (um) | 2, 4, 6 | 1, 2 |
| tail current (uA) | 4.0 to 4.8 in 0.1 | 4.4 to 6.0 in 0.2 |
| folding sink gm/ID (1/V), L (um) | | 16, 20, 24; 10 |
| cascode current (bias units of 46 to 63 nA) | | 16, 24 |
| loads gm/ID (1/V), L (um) | 14, 16, 18; 4 | 10; 4 |
| nfet cascodes gm/ID, L | 23; 1 | 24; 1 |
| pfet cascodes gm/ID, L | 15; 2 | 20; 2 |
| Cf units | 2, 3 | 2, 3 |
| VREF (V) | 0.85, 0.9, 0.95 | 0.75, 0.85, 0.95 |
| replica copies | 8 | 8 |
| candidates | 1458 | 1944 |

The lists are kept short so that the product of both topologies stays near 3400 candidates. In the run above the sweep evaluated them in 121 s with 8 workers, and the whole command took 2 min 51 s. `sisamp size` searches the same lists in stages and reaches the same telescopic candidate.

The folded sink gm/ID list holds weak-inversion values only. With the sinks at gm/ID 12 the noise is 8.89 to 8.99 uVrms at every corner (`sisamp size --topology folded --choice {pair_gm_over_id 20 pair_length_um 1 sink_gm_over_id 12 cascode_units 16 tail_ua 4.6 cf_units 3 vref_v 0.75}`), and at gm/ID 8 the sizer builds no candidate. A long nfet_01v8 in strong inversion has gm^2/(WL) near 2 mu Cox I / L^2 whatever its width, so its flicker noise does not fall with area. In weak inversion gm is near I/(n UT), and a wide sink lowers the flicker noise with its area. The noise of that run was not split by device.

## Feasible regions

![Noise against supply current](figures/feasible_regions.png)

![f_H at the binding corner against supply current](figures/f_high_current.png)

Each point is a candidate at its worst corner. Full colour marks a candidate that meets every binding row, a lighter shade one that misses only the current or only the noise row, and the palest one that misses both and nothing else. Candidates that miss any other binding row are not drawn. The dashed lines are the specification's 6 uVrms, 5 uA and 7 kHz, without the sizer's margins.

| topology | candidates | meet every binding row | miss only current | miss only noise | miss current and noise |
| --- | --- | --- | --- | --- | --- |
| telescopic | 1458 | 10 | 7 | 94 | 73 |
| folded | 1944 | 0 | 418 | 0 | 998 |

The telescopic region touches the box at the corner where current and f_H bind together. Its ten feasible candidates all have pair gm/ID 24, pair L 4 um and 3 Cf units, bind at ff_hot, and lie between 4.731 and 4.875 uA and between 5.291 and 5.395 uVrms. Of the other telescopic candidates, 648 miss the headroom row, among them every one with loads at gm/ID 18. A further 270, those with loads at gm/ID 14 and a tail of 4.4 uA or less, cannot be built, because no cascode bias diode of up to 16 copies of 0.5 um reaches 0.721 V at the bias unit's current.

The folded region lies 2.8 uA or more above the box. Its noise is lower, down to 3.99 uVrms, because the pfet_01v8_lvt pair has a sixth of the nfet's flicker constant, but no folded candidate draws less than 7.838 uA, and none that misses no binding row but the current less than 7.935 uA.

## Best candidate of each topology

| figure | corner | telescopic, candidate 1228 | folded, candidate 1515 |
| --- | --- | --- | --- |
| status | | meets every binding and own row | misses the current row and the baseline and current spread rows |
| noise (uVrms) | tt / ss_cold / ff_hot / ss_1v62 | 5.202 / 4.800 / 5.367 / 5.217 | 4.686 / 4.507 / 4.706 / 4.754 |
| supply current (uA) | tt / ss_cold / ff_hot / ss_1v62 | 4.697 / 4.678 / 4.731 / 4.678 | 7.935 / 7.435 / 7.920 / 7.405 |
| f_H (kHz) | tt / ss_cold / ff_hot / ss_1v62 | 7.362 / 8.150 / 7.146 / 7.341 | 7.524 / 7.528 / 7.480 / 7.154 |
| gain (dB) | tt / ss_cold / ff_hot / ss_1v62 | 39.45 / 39.47 / 39.42 / 39.47 | 39.41 / 39.44 / 39.41 / 39.45 |
| phase margin (deg) | every corner | 89.8 | 86.45 to 86.85 |
| swing up at 1.8 V (V) | tt / ss_cold / ff_hot | 0.691 / 0.713 / 0.683 | 0.560 / 0.579 / 0.552 |
| swing up at 1.62 V (V) | tt / ss_cold / ff_hot / ss_1v62 | 0.511 / 0.533 / 0.503 / 0.511 | 0.380 / 0.399 / 0.372 / 0.376 |
| swing down (V) | tt / ss_cold / ff_hot / ss_1v62 | 0.333 / 0.379 / 0.316 / 0.335 | 0.757 / 0.766 / 0.757 / 0.748 |
| switch R_on (Cin + Cf + Cp) (ms) | ss_cold | 0.00133 | 0.00063 |
| offset gain | ff_hot | 4.01 | 7.91 |
| baseline forecast (mV) | ff_hot, against 20 | 5.81 | 20.55 |
| current spread (uA) | worst corner, against 5 | 4.841 | 8.562 |
| rectified current (fA) | ff_hot, against a tenth of 2 UT/R | 161.8 against 1.465 | 161.8 against 0.637 |
| pair | | nfet_01v8, 24 x 8.585 um, L 4 | pfet_01v8_lvt, 48 x 8.865 um, L 1 |
| tail | | 4.6 uA, 96 nfet_01v8 copies of 10/10 | 4.4 uA, 96 pfet_01v8_lvt copies of 10/4 |
| folding sinks | | | 8 copies of 32 x 8.065 um, L 10, 3.56 uA each at tt |
| cascode branches | | the pair's current | 1.025 uA each at tt |
| VREF, Cf units | | 0.85 V, 3 | 0.95 V, 2 |

The telescopic OTA's best candidate is the committed sizing, and the biasing report gives every device at every corner. The ranking puts candidates that meet every binding and own row first and then orders them by supply current, so the best candidate is also the least-current feasible one. The least-noise feasible candidate, 1236, differs from it only in a 4.7 uA tail and VREF at 0.95 V, and draws 4.875 uA for 5.291 uVrms.

## Region check by simulation

The sweep emitted each best candidate, and the telescopic OTA's least-noise and least-current candidates, as netlists and ran `.op`, `.ac` and `.noise` on each in ngspice with 10 pF on OUT. The winner runs at every corner, and every other point at tt and at its binding corner. The folded cascode has no feasible candidate and so no edge to check.

| topology | point | corner | gain (dB) | f_H (kHz) | noise (uVrms) | current (uA) |
| --- | --- | --- | --- | --- | --- | --- |
| telescopic | best and least current, 1228 | tt | 39.45 / 39.42 | 7.362 / 7.699 | 5.202 / 5.069 | 4.697 / 4.687 |
| telescopic | best and least current, 1228 | ss_cold | 39.47 / 39.46 | 8.150 / 8.434 | 4.800 / 4.693 | 4.678 / 4.631 |
| telescopic | best and least current, 1228 | ff_hot | 39.42 / 39.39 | 7.146 / 7.468 | 5.367 / 5.222 | 4.731 / 4.712 |
| telescopic | best and least current, 1228 | ss_1v62 | 39.47 / 39.43 | 7.341 / 7.580 | 5.217 / 5.097 | 4.678 / 4.671 |
| telescopic | least noise, 1236 | tt | 39.43 / 39.39 | 7.674 / 8.006 | 5.127 / 4.994 | 4.845 / 4.828 |
| telescopic | least noise, 1236 | ff_hot | 39.40 / 39.36 | 7.442 / 7.786 | 5.291 / 5.143 | 4.875 / 4.852 |
| folded | best, 1515 | tt | 39.41 / 39.40 | 7.524 / 7.476 | 4.686 / 4.514 | 7.935 / 7.769 |
| folded | best, 1515 | ss_1v62 | 39.45 / 39.54 | 7.154 / 7.020 | 4.754 / 4.607 | 7.405 / 7.381 |

Each cell is predicted / simulated. No point that the sizer called feasible misses a row in simulation. For the telescopic OTA, simulation puts f_H 3.3 to 4.6 % above the prediction, the noise 2.2 to 2.8 % below it, the current within 1.0 % and the gain within 0.04 dB. For the folded cascode, f_H is 0.6 to 1.9 % below the prediction, the noise 3.1 to 3.7 % below and the current up to 2.1 % below. The noise is integrated over the band of the specification, 10 Hz to 7 kHz. The figures carry no extracted parasitics, and the 0.3 pF wiring allowances at the inputs and at OUT stand in for them.

## Choice

The telescopic OTA wins. It is the only topology with candidates that meet every binding row, at 4.731 uA against the 5 uA of the supply_current row, 5.4 % under it at ff_hot. The folded cascode needs its sinks to carry the pair's current and the cascode current, and its bias branches feed a pfet tail, a sink diode and an nfet cascode diode, so it draws 7.838 uA or more for about the same gm1. It has lower noise and more downswing, at least 0.748 V where the telescopic OTA has 0.316 V, but with VREF at 0.95 V it has less upswing at 1.62 V, 0.372 V against 0.503 V. The 0.28 V swing row holds for both. Its larger offset gain, 7.91 at ff_hot, also puts its baseline forecast over the 20 mV of the baseline row.

Neither topology meets the rectified row. The pseudo-resistor across Cf is the same in both, and at ff_hot it passes 161.8 fA under half the ECG swing against a tenth of 2 UT/R, 1.465 fA for the telescopic OTA and 0.637 fA for the folded cascode. Its middle node swings with the signal, and the diffusion of that node in the well of the input-side device, which sits at VREF, rectifies the swing. The plan fixes both devices of the pseudo-resistor and no choice of the sweep moves them, so the row ranks no candidate and stands in the pending list.

The folded cascode wins where the swing matters more than the current. With 0.5 V each way (1 Vpp) and a 9 uA budget (`tests/cases/spec_swing_one_volt.spec`), the telescopic OTA's best candidate misses the swing rows and 34 folded candidates meet every binding and own row, so the sweep picks the folded cascode, candidate 1519 at 8.282 uA and 4.613 uVrms (`sisamp sweep tests/cases/spec_swing_one_volt.spec --config signoff/biopot_amp.toml --out build/topology-swing`). `tests/sweep.test` runs that case on a few candidates of each.
