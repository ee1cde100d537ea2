# biopot_amp

biopot_amp is a capacitively coupled amplifier for ECG and neural field potentials, with a gain of 40 dB set by Cin/Cf, a band of 10 Hz to 7 kHz and a budget of 5 uA from a 1.8 V supply. Its specification is `signoff/biopot_amp.limits.toml`, a copy of the locked file. The OTA is a telescopic cascode with an NMOS input pair, pfet_01v8_lvt loads and cascodes, and nfet_01v8 tail and sinks. The telescopic OTA won the sweep of both topologies against a folded cascode (see the reference Topology study of the biopot_amp OTA). The sizes come from `sisamp sweep` (`lib/sisamp/sweep.tcl` with `lib/sisamp/telescopic.tcl`), which writes `design/biopot_amp/sizing.tcl` and the biasing report `design/biopot_amp/biasing.md`. `sisamp emit --schematic` draws the schematics and symbols of every cell from the sizing through xschem, and xschem netlists each cell into `design/biopot_amp/CELL.spice`.

## Pins

| pin | direction | function |
| --- | --- | --- |
| VDD, VSS | supply | 1.62 V to 1.98 V; ground and substrate |
| INP, INN | input | electrode inputs, through Cin |
| OUT | output | output, DC level VREF, load 10 pF |
| VREF | input | reference, 0.85 V in the sizing |
| IBIAS | input | bias current sunk from a source at VDD, 47.9 nA in the sizing |
| RST | input | reset, active high |

## Cells

| cell | content | state |
| --- | --- | --- |
| biopot_pair | the input pair M1 and M2 | laid out, and clean in drc, lvs and pex in the sign-off (see the reference biopot_pair) |
| biopot_ota | the telescopic OTA and its bias | schematic and symbol, no layout |
| biopot_mim | CINN, CINP, CFN and CFP | schematic and symbol, no layout |
| biopot_pres | the pseudo-resistors, their replica bias and the reset switches | schematic and symbol, no layout |
| biopot_amp | XOTA, XMIM and XPRES | schematic and the hand-over symbol `biopot_amp.sym`, no layout |

The feedback network is a cell apart from the OTA, so that the loop bench can break the loop at OUT between them. `doc/figures/biopot_amp_schematic.svg` is xschem's own export of the top schematic. Every part not built stands in `signoff/pending`.

## OTA

The input pair M1 and M2 sits on the tail M0. The nfet cascodes M3 and M4 and the pfet_01v8_lvt cascodes M5 and M6 stack the drains, and the loads M7 and M8 form a low-voltage cascode mirror whose diode side is the node MIR. OUT is the drain of M3 and M5, on the side of M1, whose gate is the inverting input.

| device | role | model | finger width x fingers x copies | L |
| --- | --- | --- | --- | --- |
| M1, M2 | input pair | nfet_01v8 | 8.585 um x 24 | 4 um |
| M3, M4 | nfet cascode | nfet_01v8 | 5.525 um x 4 | 1 um |
| M5, M6 | pfet cascode | pfet_01v8_lvt | 6.82 um x 4 | 2 um |
| M7, M8 | mirror load | pfet_01v8_lvt | 9.33 um x 12 | 4 um |
| M0 | tail | nfet_01v8 | 10 um x 1 x 96 | 10 um |
| MB1 | bias diode on IBIAS | nfet_01v8 | 10 um x 1 | 10 um |
| MB2 | sink of the pfet cascode bias | nfet_01v8 | 10 um x 1 x 2 | 10 um |
| MB3 | pfet cascode gate diode | pfet_01v8_lvt | 0.5 um x 1 | 8 um |
| MB4 | feed of the nfet cascode gate diode | pfet_01v8_lvt | 0.5 um x 1 x 2 | 8 um |
| MB5 | nfet cascode gate diode, source on the tail | nfet_01v8 | 0.5 um x 1 | 8 um |

The bias unit is one instance of 10 um by 10 um. MB1 is one unit, M0 is 96 and MB2 is 2, so the tail carries 96 times IBIAS. Every mirror ratio is a count of identical instances, because ngspice selects a model bin by an instance's total width, so that one device of many fingers does not carry the current of as many separate fingers. The cascode gate diodes MB3 and MB5 are copies of a unit of 0.5 um, which the sizer reads from the device table at that width. Of every L of that table and every count up to 16 copies, it takes the diode whose VGS is the least at or above its target. MB4 is two copies of the MB3 unit.

The nfet cascode gate VCN comes from the diode MB5, whose source is the tail node. The pair's VDS is then the difference between the VGS of MB5 and of M3, 0.147 V at tt, whatever VREF is. MB5's current flows into the tail and is counted against the pair. The pfet cascode gate VCP comes from the diode MB3, whose VSG stands a load VSD of about 0.16 V above the VSG of M5.

### Headroom

Every device of the signal path, M0 to M8, keeps VDS at or above the larger of VDSsat + 50 mV and 4 UT at every corner. The sizer sets the pair's VDS and the loads' VSD to that rule at tt with 30 mV to spare, and holds the rule at every corner as the binding headroom row. `make check-op` holds it again on the simulated operating point (see Prediction check below).

## Feedback network

| device | role | model | size |
| --- | --- | --- | --- |
| CINN, CINP | input capacitors | cap_mim_m3_1 | 289 units of 10 um by 10 um |
| CFN, CFP | feedback capacitors | cap_mim_m3_1 | 3 units of 10 um by 10 um |
| MPA, MPB | pseudo-resistor from the inverting OTA input to OUT | pfet_01v8 | W 2 um, L 14 um each |
| MPC, MPD | pseudo-resistor from the non-inverting OTA input to VREF | pfet_01v8 | W 2 um, L 14 um each |
| MRA | replica referred to VREF, source and well on VREF | pfet_01v8 | 8 copies of W 2 um, L 2 um |
| MRB | replica referred to OUT, source and well on OUT | pfet_01v8 | 8 copies of W 2 um, L 2 um |
| MQ1 to MQ6 | bias chain from IBIAS to the two replica sinks | nfet_01v8, pfet_01v8 | see the sizing |
| MSA, MSB, MSC | T-switch across CFN, with its middle node held at VREF while open | pfet_01v8_lvt, nfet_01v8 | W 1 um, L 0.35 um |
| MSD | switch from the non-inverting OTA input to VREF | pfet_01v8_lvt | W 1 um, L 0.35 um |
| MI1, MI2 | inverter making RSTB from RST | pfet_01v8, nfet_01v8 | minimum |

The OTA inputs are the nets XN and XP. Each unit capacitor has its top plate on the OTA input. The pseudo-resistor devices at the OTA inputs (MPA, MPC) and the input-side switches (MSA, MSD) sit in n-wells tied to VREF, so that every junction on an OTA input is at VREF. MPA, MPC and MPD take their gate from MRA, and MPB from MRB, so each gate stands the replica's VSG below its outer terminal.

The replica current comes from IBIAS in two steps. MQ1 (W 0.5 um, L 10 um) draws 2.0 nA at tt from the diode MQ2, whose mirror MQ3 (W 2 um, L 20 um) sends 1.7 pA to the diode MQ4 of two copies. The sinks MQ5 and MQ6 each take half of that from a replica. MQ1 and MQ4 to MQ6 are read from the device tables at 0.5 um. MQ3 is read from the pseudo-resistor table, because a narrow device carries several times the current per um that the 10 um tables give. The replica copies are short (L 2 um) so that each carries several times the channel current of a pseudo-resistor device for the same drain junction. At 50 C that junction would otherwise take a fair part of the replica current.

## Predicted figures

The sizer's figures for the committed sizing, candidate 1228 of the sweep `tclsh bin/sisamp sweep specs/biopot_amp.spec --pending signoff/pending`, whose report is `design/biopot_amp/biasing.md`. The Cin count of the feedback network is the least count whose predicted gain holds the gain row's 39.3 dB plus 0.1 dB at every corner. ff_hot comes nearest to that, at 39.42 dB. Every binding row holds with the specification's margins, and every own row holds. The rectified-current row is short (see Input junctions below).

| figure | tt | ss_cold | ff_hot | ss_1v62 |
| --- | --- | --- | --- | --- |
| gain (dB) | 39.45 | 39.47 | 39.42 | 39.47 |
| f_H (kHz) | 7.362 | 8.150 | 7.146 | 7.341 |
| noise (uVrms, 10 Hz to 7 kHz) | 5.202 | 4.800 | 5.367 | 5.217 |
| supply current (uA) | 4.697 | 4.678 | 4.731 | 4.678 |
| supply current plus three sigma of its mismatch (uA) | 4.810 | 4.804 | 4.841 | 4.791 |
| phase margin (degrees) | 89.8 | 89.8 | 89.8 | 89.81 |
| f_L (Hz) | 0.083 | 0.093 | 0.078 | 0.081 |
| pseudo-resistor pair (ohm) | 3.10e12 | 2.43e12 | 3.80e12 | 3.19e12 |
| swing above VREF (V) | 0.691 | 0.713 | 0.683 | 0.511 |
| swing below VREF (V) | 0.333 | 0.379 | 0.315 | 0.335 |
| least VDS margin over the headroom rule (mV) | 40.1 | 41.3 | 19.3 | 46.4 |
| R_on (Cin + Cf + Cp) of the INP-side switch (ms) | 0.0009 | 0.0013 | 0.0007 | 0.0011 |
| offset gain 1 + R Gj | 1.58 | 1.00 | 4.01 | 1.60 |
| baseline forecast (mV) | 2.31 | 1.45 | 5.81 | 2.37 |
| rectified current (fA) | 42.74 | 0.51 | 161.8 | 42.74 |
| a tenth of 2 UT/R (fA) | 1.723 | 1.937 | 1.465 | 1.677 |

The least VDS margin at ff_hot is that of M6. The supply current's spread comes from the mismatch between the reference MB1 and its copies. It stands beside the project's supply_current_mismatch row, which the ac bench measures over 30 mismatch samples (see Figures on the schematic below).

### Input junctions

The junctions on an OTA input have VREF on their far side, so they carry no current while the input sits at VREF. Across the input_dc bound of 5 mV they act as a conductance Gj, and an offset at the OTA input then reaches OUT multiplied by the offset gain 1 + R Gj. The baseline forecast is three sigma of the OTA's input offset, from the mismatch of the input pair and the loads, times that gain. It is held under 20 mV at every corner as an own row.

The rectified-current row is short at tt, ff_hot and ss_1v62. The middle node NMN of the series pseudo-resistor MPA and MPB sits halfway between the OTA input and OUT, so it swings with half the output signal. On the half-cycle above VREF it forward-biases the drain diffusion of MPA in its well at VREF, so the mean current into the input does not cancel. With the ECG swing of 0.28 V at OUT, that current exceeds a tenth of 2 UT/R at every corner but ss_cold. The plan fixes MPA and MPB, so no choice of the sweep moves the row. It adds to neither shortfall of the ranking, and its three short rows stand in `signoff/pending`.

For the planted faults the sizer forecasts that halving the pair's finger width raises the noise to 6.520 uV at ff_hot, past the specification's 6 uV, and that doubling the Cf count lowers the gain to 33.53 dB, past its 39 dB. Both are caught on the schematic (see Figures on the schematic).

## Benches

Each bench is an xschem testbench in `benches/`, drawn by `sisamp emit --benches` and netlisted into a plain ngspice deck beside it. Every deck feeds the block from `{vdd}`, takes VREF (0.85 V), IBIAS (47.9 nA, drawn from VDD) and RST (low) from ideal sources, loads OUT with 10 pF and sets gmin to 1e-18. The sign-off supplies the models, the corner, the seed and the cells.

| bench | analysis | figures |
| --- | --- | --- |
| ac | `.op`, then `.ac` of the differential gain from 1e-5 Hz to 1 MHz | gain_db at the peak, f_low_hz and f_high_khz at the half-power points, idd_ua, input_dc_mv |
| noise | `.noise` referred to INP, on a linear grid from 10 Hz to 7 kHz | vn_uv, nef |
| cmrr | `.ac` at 50 Hz, differential and then common-mode | cmrr_db |
| psrr | `.ac` at 700 kHz, differential and then from VDD | psrr_db |
| loop | Tian's probe between OTA and feedback network, two `.ac` runs from 1 Hz to 1 GHz | loop_gain_db at 264.6 Hz, ugf_hz, pm_deg |
| mc | the ac and noise runs in one deck | their figures, and pass, 1 when gain, both band edges and noise meet their rows |

The loop bench places biopot_ota, biopot_mim and biopot_pres apart, with the probe between the OTA output and OUT, and 264.6 Hz is the geometric centre of the band. The limits of the mc bench's pass, the band and the two test frequencies come from the specification file. Each measure is held on small circuits whose answers are known by hand (`tests/benches.test`).

## Figures on the schematic

The sign-off run of `.ci/run` on a clean clone of commit 8266070 judged every small-signal row on the schematic. Every binding row and every project row that a bench measures is met at every corner that it names. Each row still fails in the sign-off, because biopot_amp has no layout yet, and stands in `signoff/pending`.

`make check-schematic` holds the sizer's figures against those of the schematic. The difference is the prediction over the schematic's figure, less one. No row lies more than 15 % off, so none stands in `signoff/pending` as a `sisamp:predict` miss.

| row | corner | unit | predicted | schematic | difference |
| --- | --- | --- | --- | --- | --- |
| gain | tt | dB | 39.45 | 39.42 | +0.08 % |
| gain | ss_cold | dB | 39.47 | 39.46 | +0.05 % |
| gain | ff_hot | dB | 39.42 | 39.39 | +0.09 % |
| noise | tt | uV | 5.202 | 5.069 | +2.62 % |
| noise | ss_cold | uV | 4.800 | 4.694 | +2.26 % |
| noise | ff_hot | uV | 5.367 | 5.222 | +2.79 % |
| supply_current | tt | uA | 4.697 | 4.687 | +0.21 % |
| supply_current | ss_cold | uA | 4.678 | 4.631 | +1.02 % |
| supply_current | ff_hot | uA | 4.731 | 4.712 | +0.39 % |
| f_high | tt | kHz | 7.362 | 7.717 | -4.61 % |
| f_high | ss_cold | kHz | 8.150 | 8.450 | -3.55 % |
| f_high | ff_hot | kHz | 7.146 | 7.486 | -4.55 % |
| f_low | tt | Hz | 0.08301 | 0.08138 | +2.01 % |
| f_low | ss_cold | Hz | 0.09327 | 0.08929 | +4.45 % |
| f_low | ff_hot | Hz | 0.07752 | 0.07686 | +0.86 % |
| phase_margin | tt | deg | 89.80 | 91.13 | -1.45 % |
| phase_margin | ss_cold | deg | 89.80 | 90.99 | -1.30 % |
| phase_margin | ff_hot | deg | 89.80 | 91.35 | -1.70 % |

The rows that the sizer does not predict came out as follows in the same run.

| row | samples | limit | least | greatest | status |
| --- | --- | --- | --- | --- | --- |
| cmrr (dB) | 30 at tt | at least 60 | 76.50 | 100.6 | met |
| yield | 40 at ss_1v62 | at least 0.95 | 1 | 1 | met, 40 of 40 pass |
| supply_current_mismatch (uA) | 30 at tt | at most 5 | 4.630 | 4.717 | met |
| input_dc (mV) | tt, ss_cold, ff_hot, ss_1v62 | at most 5 | 0.045 | 0.177 | met |
| psrr (dB), stretch | tt, ss_cold, ff_hot | at least 40 | 51.96 | 52.70 | met |
| f_low_ecg (Hz), stretch | tt, ss_cold, ff_hot | at most 0.5 | 0.0769 | 0.0893 | met |
| nef, stretch | tt, ss_cold, ff_hot | at most 3 | 4.853 | 5.115 | missed |

The NEF stretch row is missed, as the first design review expected (R12), though further off than its estimate of about 3.3. It stands in `signoff/pending` as sisamp:stretch:nef.

In the same run the faults pair_w_halved and cf_doubled were caught on the schematic. Halving the pair's finger width raised the noise to 6.362 uV at ff_hot, and doubling both Cf lowered the gain to 33.51 dB.

## Prediction check

`make check-op` runs `sisamp check-op`, which simulates `.op` and `.noise` of the netlist at every corner with 10 pF on OUT, integrates the noise from exactly 10 Hz to 7 kHz, and compares the results with the predictions. Its run on the committed sizing compared 268 rows, of which 3 miss the 15 % band. They are the gds of MB4 at tt, ff_hot and ss_1v62, at +15.30, +18.80 and +18.66 %. MB4 feeds the diode MB5, whose predicted gm is 460 to 620 times its gds, so the error does not move the cascode bias. The three rows stand in `signoff/pending`. Every other gm and gds, both pseudo-resistor pairs and the noise agree within 15 %. VDS is predicted within about 5 mV of ngspice, inside the 20 mV band of the VDS and headroom rows. The replica chain's MQ3 to MQ6 carry a few pA and are left out.

The 36 signal-path rows, M0 to M8 at four corners, all hold the headroom rule in simulation. The least margins of VDS over the larger of VDSsat + 50 mV and 4 UT are those of M6 (+23.0 mV), M1 (+26.7 mV) and M8 (+33.7 mV), all at ff_hot.

## Rules of the reviews

A second review of the plan found three cases that the first plan missed, and a review of the changed plan found four more (rules 4 to 7). They bind the reset switches, the pseudo-resistors, the sizer and the benches. The netlist follows rules 4, 6 and 7, and `sisamp emit` refuses a junction on an OTA input whose far side is not VREF. The sizer holds the rows of rules 4, 5 and 7. For rule 4 these are the baseline forecast through the offset gain and the rectified current, as given under Input junctions above. The ac bench measures the input_dc row of rule 4 on the schematic. The benches that the other rules name are not written yet.

1. The power-on reset must keep the OTA in feedback. With both inputs held at VREF and the loop open, an input offset drives OUT to a limit, Cf stores it, and the pseudo-resistor takes seconds to recover it. The startup bench runs with input offsets of both signs, and the startup row must hold in each.
2. The pseudo-resistor must conduct alike with OUT above and below VREF over the swing of a normal signal, so that the mean of OUT does not move. The pseudo-resistor table therefore reaches VDS of both signs over that swing (200 mV for a 2 mV input), not only up to 50 mV. A bench applies 2 mV peak at 10 Hz and bounds the shift of the output baseline and the distortion.
3. The block must recover from a 50 mV electrode step of either sign, applied after the reset has ended, within the 2 s allowed for start-up. This needs a reset that can restart after power-on. A bench applies the step of each sign after release.
4. Every junction on an OTA input sits at VREF. The well of the input-side pseudo-resistor device is tied to VREF, and the reset switch is a T-switch whose input-side device has its body at VREF and whose middle node is held at VREF while it is open. The pseudo-resistor carries at most 2 UT/R, so R is bounded from above by the leakage that remains, which must stay under a tenth of 2 UT/R at every corner. The input_dc row holds both OTA inputs within 5 mV of VREF in the operating point at every corner.
5. The sizer holds an output swing of 0.28 V each way from VREF at every corner and at 1.62 V, ranked below the binding rows, because ECG troughs reach 224 mV under VREF at the 41 dB edge of the gain row, plus up to 20 mV of baseline.
6. The OUT-side pseudo-resistor gate comes from a copy of the replica referred to OUT, a diode-connected pfet_01v8 with its source and well on OUT, and every pseudo-resistor and replica device has a gate area of 21 um^2 or more. The baseline row is held over 10 mismatch samples at tt.
7. The reset switch of the non-inverting input has R_on (Cin + Cf + Cp) of 0.2 ms or less at ss, 0 C and 1.62 V, a sizer row, so that a 50 mV step on INP clears within the 1 ms pulse. The electrode bench steps INN and INP with both signs, and the startup and electrode rows also hold at the project's corner ss_cold_1v62.
