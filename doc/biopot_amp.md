# biopot_amp

biopot_amp is a capacitively coupled amplifier for ECG and neural field potentials, with a gain of 40 dB set by Cin/Cf, a band of 10 Hz to 7 kHz and a budget of 5 uA from a 1.8 V supply. Its specification is `signoff/biopot_amp.limits.toml`, a copy of the locked file. The OTA is a telescopic cascode with an NMOS input pair, pfet_01v8_lvt loads and cascodes, and nfet_01v8 tail and sinks. The telescopic OTA won the sweep of both topologies against a folded cascode (see the reference Topology study of the biopot_amp OTA). The sizes come from `sisamp sweep` (`lib/sisamp/sweep.tcl` with `lib/sisamp/telescopic.tcl`), which writes `design/biopot_amp/sizing.tcl` and the biasing report `design/biopot_amp/biasing.md`. `sisamp emit --schematic` draws the schematics and symbols of every cell from the sizing through xschem, and xschem netlists each cell into `design/biopot_amp/CELL.spice`.

## Pins

| pin | direction | function |
| --- | --- | --- |
| VDD, VSS | supply | 1.62 V to 1.98 V; ground and substrate |
| INP, INN | input | electrode inputs, through Cin |
| OUT | output | output, DC level VREF, load 10 pF |
| VREF | input | reference, 0.95 V in the sizing |
| IBIAS | input | bias current sunk from a source at VDD, 47.1 nA in the sizing. It must be held close to that value. Every current of the block is mirrored from IBIAS, so the supply current follows it in proportion, and f_H nearly so, because the input pair works in weak inversion. The f_high and supply_current rows leave IBIAS only the hot-corner margins of the sizing, 7.504 kHz against 7 kHz and 4.666 uA against 5 uA in the sign-off run (see Figures on the schematic), about 7 % each. An IBIAS 10 % off therefore fails one of the two rows. |
| RST | input | reset, active high at VDD level. The chip's power-on reset holds it high from the start of VDD until VDD, VREF and IBIAS have settled, and again after every loss of supply. The startup bench of the plan, not written yet, releases it 10 ms after the end of the 1 ms ramp of VDD, VREF and IBIAS. With RST low at power-up, OUT can stay at a limit for longer than the 2 s of the startup row. The 1 ms pulse of rule 7 must be applied after an electrode is attached or steps, and whenever OUT stays at a limit, because without it OUT stays at a limit for longer than 2 s. |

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
| M1, M2 | input pair | nfet_01v8 | 10 um x 20 | 4 um |
| M3, M4 | nfet cascode | nfet_01v8 | 10 um x 1 | 1 um |
| M5, M6 | pfet cascode | pfet_01v8_lvt | 10 um x 6 | 2 um |
| M7, M8 | mirror load | pfet_01v8_lvt | 10 um x 11 | 4 um |
| M0 | tail | nfet_01v8 | 10 um x 1 x 96 | 10 um |
| MB1 | bias diode on IBIAS | nfet_01v8 | 10 um x 1 | 10 um |
| MB2 | sink of the pfet cascode bias | nfet_01v8 | 10 um x 1 x 2 | 10 um |
| MB3 | pfet cascode gate diode | pfet_01v8_lvt | 0.5 um x 1 | 6 um |
| MB4 | feed of the nfet cascode gate diode | pfet_01v8_lvt | 0.5 um x 1 x 2 | 6 um |
| MB5 | nfet cascode gate diode, source on the tail | nfet_01v8 | 0.5 um x 1 | 14 um |

Every finger is drawn at one of the finger widths of the device tables, because the kit's parameters are binned by width and a table holds for its own width only. The signal path and the bias units take the 10 um finger, and the cascode gate diodes the 0.5 um finger. Each pair device has 20 fingers, 10 in each of the layout's two rows. The sizer keeps the pair's count a multiple of four, so that each row holds an even count and a source stripe ends each device.

The bias unit is one instance of 10 um by 10 um. MB1 is one unit, M0 is 96 and MB2 is 2, so the tail carries 96 times IBIAS. Every mirror ratio is a count of identical instances, because ngspice selects a model bin by an instance's total width, so that one device of many fingers does not carry the current of as many separate fingers. The sweep solves the tail current of each candidate from its f_H and noise rows. It is 4.52 uA in this sizing, so IBIAS is 47.1 nA.

The cascode gate diodes MB3 and MB5 are copies of a unit of 0.5 um, which the sizer reads from the device table at that width. Of every L of that table and every count up to 16 copies, it takes the diode whose VGS is the least at or above its target. That gives one copy at L 6 um for MB3 and one copy at L 14 um for MB5. MB4 is two copies of the MB3 unit.

The nfet cascode gate VCN comes from the diode MB5, whose source is the tail node. The pair's VDS is then the difference between the VGS of MB5 and of M3, 0.166 V at tt, whatever VREF is. MB5's current flows into the tail and is counted against the pair. The pfet cascode gate VCP comes from the diode MB3, whose VSG stands a load VSD of about 0.17 V above the VSG of M5.

### Headroom

Every device of the signal path, M0 to M8, keeps VDS at or above the larger of VDSsat + 50 mV and 4 UT at every corner. The sizer sets the pair's VDS and the loads' VSD to that rule at tt with 30 mV to spare, and holds the rule at every corner as the binding headroom row. `make check-op` holds it again on the simulated operating point (see Prediction check below).

## Feedback network

| device | role | model | size |
| --- | --- | --- | --- |
| CINN, CINP | input capacitors | cap_mim_m3_1 | 288 units of 10 um by 10 um |
| CFN, CFP | feedback capacitors | cap_mim_m3_1 | 3 units of 10 um by 10 um |
| MPA, MPB | pseudo-resistor from the inverting OTA input to OUT | pfet_01v8 | W 2 um, L 14 um each |
| MPC, MPD | pseudo-resistor from the non-inverting OTA input to VREF | pfet_01v8 | W 2 um, L 14 um each |
| MRA | replica referred to VREF, source and well on VREF | pfet_01v8 | 8 copies of W 2 um, L 2 um |
| MRB | replica referred to OUT, source and well on OUT | pfet_01v8 | 8 copies of W 2 um, L 2 um |
| MQ1 to MQ6 | bias chain from IBIAS to the two replica sinks | nfet_01v8, pfet_01v8 | see the sizing |
| MSA, MSB | T-switch across CFN | pfet_01v8_lvt, nfet_01v8 | 2 copies of W 0.5 um, L 0.35 um each |
| MSC | hold of the T-switch's middle node NSN at VREF while open | nfet_01v8 | W 0.5 um, L 0.35 um |
| MSD | switch from the non-inverting OTA input to VREF | pfet_01v8_lvt | 2 copies of W 0.5 um, L 0.35 um |
| MI1 | inverter making RSTB from RST, pull-up | pfet_01v8 | 2 copies of W 0.5 um, L 0.35 um |
| MI2 | inverter making RSTB from RST, pull-down | nfet_01v8 | W 0.5 um, L 0.35 um |

The OTA inputs are the nets XN and XP. Each unit capacitor has its top plate on the OTA input. The pseudo-resistor devices at the OTA inputs (MPA, MPC) and the input-side switches (MSA, MSD) sit in n-wells tied to VREF, so that every junction on an OTA input is at VREF. MPA, MPC and MPD take their gate from MRA, and MPB from MRB, so each gate stands the replica's VSG below its outer terminal.

The reset switches, the hold device and the inverter take the 0.5 um finger of the device tables. The switches MSA, MSB and MSD and the inverter's pull-up MI1 are two copies each, 1 um in all.

The replica current comes from IBIAS in two steps. MQ1 (W 0.5 um, L 10 um) draws 1.97 nA at tt from the diode MQ2, whose mirror MQ3 (W 2 um, L 20 um) sends 1.72 pA to the diode MQ4 of two copies. The sinks MQ5 and MQ6 each take about half of that, 884 fA at tt, from a replica. MQ1 and MQ4 to MQ6 are read from the device tables at 0.5 um. MQ3 is read from the pseudo-resistor table, because a narrow device carries several times the current per um that the 10 um tables give. The replica copies are short (L 2 um) so that each carries several times the channel current of a pseudo-resistor device for the same drain junction. At 50 C that junction would otherwise take a fair part of the replica current.

## Predicted figures

The sizer's figures for the committed sizing come from the sweep `tclsh bin/sisamp sweep specs/biopot_amp.spec --pending signoff/pending`, run on the working tree of the issue 16 change, which picked candidate 480. Its biasing report is `design/biopot_amp/biasing.md`. The Cin count of the feedback network is the least count whose predicted gain holds the gain row's 39.3 dB plus 0.1 dB at every corner. ff_hot comes nearest to that, at 39.40 dB. Every binding row holds with the specification's margins, and every own row holds. The rectified-current row is short (see Input junctions below).

| figure | tt | ss_cold | ff_hot | ss_1v62 |
| --- | --- | --- | --- | --- |
| gain (dB) | 39.43 | 39.44 | 39.40 | 39.44 |
| f_H (kHz) | 7.375 | 8.096 | 7.147 | 7.357 |
| noise (uVrms, 10 Hz to 7 kHz) | 5.234 | 4.841 | 5.399 | 5.249 |
| supply current (uA) | 4.643 | 4.592 | 4.666 | 4.628 |
| supply current plus three sigma of its mismatch (uA) | 4.755 | 4.716 | 4.775 | 4.740 |
| phase margin (degrees) | 89.80 | 89.80 | 89.79 | 89.80 |
| f_L (Hz) | 0.082 | 0.091 | 0.076 | 0.081 |
| pseudo-resistor pair (ohm) | 3.14e12 | 2.48e12 | 3.89e12 | 3.19e12 |
| swing above VREF (V) | 0.609 | 0.628 | 0.604 | 0.428 |
| swing below VREF (V) | 0.322 | 0.373 | 0.304 | 0.326 |
| least VDS margin over the headroom rule (mV) | 43.2 | 44.3 | 37.3 | 50.3 |
| R_on (Cin + Cf + Cp) of the INP-side switch (ms) | 0.0008 | 0.0012 | 0.0006 | 0.0010 |
| offset gain 1 + R Gj | 1.59 | 1.00 | 4.08 | 1.60 |
| baseline forecast (mV) | 2.33 | 1.45 | 5.93 | 2.38 |
| rectified current (fA) | 42.74 | 0.51 | 161.8 | 42.74 |
| a tenth of 2 UT/R (fA) | 1.704 | 1.895 | 1.431 | 1.677 |

The least VDS margin at every corner is that of the loads M7 and M8. The supply current's spread comes from the mismatch between the reference MB1 and its copies. It stands beside the project's supply_current_mismatch row, which the ac bench measures over 30 mismatch samples (see Figures on the schematic below).

### Input junctions

The junctions on an OTA input have VREF on their far side, so they carry no current while the input sits at VREF. Across the input_dc bound of 5 mV they act as a conductance Gj, and an offset at the OTA input then reaches OUT multiplied by the offset gain 1 + R Gj. The baseline forecast is three sigma of the OTA's input offset, from the mismatch of the input pair and the loads, times that gain. It is held under 20 mV at every corner as an own row. The forecast covers the input offset only. The current that the series pseudo-resistor rectifies under the swing, described below, moves the baseline further, and the project's baseline row fails. In the transient runs of issue 31, made on the committed netlists apart from the project's benches, a mismatch sample at tt moved the mean of OUT past 20 mV under a 2 mV, 10 Hz input.

The rectified-current row is short at tt, ff_hot and ss_1v62. The middle node NMN of the series pseudo-resistor MPA and MPB sits halfway between the OTA input and OUT, so it swings with half the output signal. On the half-cycle above VREF it forward-biases the drain diffusion of MPA in its well at VREF, so the mean current into the input does not cancel. With the ECG swing of 0.28 V at OUT, that current exceeds a tenth of 2 UT/R at every corner but ss_cold. The plan fixes MPA and MPB, so no choice of the sweep moves the row. It adds to neither shortfall of the ranking, and its three short rows stand in `signoff/pending`.

For the planted faults the sizer forecasts that halving the pair's finger width raises the noise to 6.575 uV at ff_hot, past the specification's 6 uV, and lowers f_H there to 7.122 kHz, under the sizer's f_high_khz row of 7.14 kHz. Doubling the Cf count lowers the gain to 33.50 dB, past the specification's 39 dB, and also fails the sizer's noise row at ff_hot. Both faults are caught on the schematic (see Figures on the schematic).

## Benches

Each bench is an xschem testbench in `benches/`, drawn by `sisamp emit --benches` and netlisted into a plain ngspice deck beside it. Every deck feeds the block from `{vdd}`, takes VREF (0.95 V), IBIAS (47.1 nA, drawn from VDD) and RST (low) from ideal sources, loads OUT with 10 pF and sets gmin to 1e-18. The sign-off supplies the models, the corner, the seed and the cells.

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

The sign-off run `signoff run signoff/biopot_amp.toml` on the working tree of the issue 16 change judged every small-signal row on the schematic. Every binding row and every project row that a bench measures is met at every corner that it names. Each row still fails in the sign-off, because biopot_amp has no layout yet, and stands in `signoff/pending`. The verdict is SIGNOFF OPEN.

`sisamp check-schematic --markdown`, run after that sign-off, holds the sizer's figures against those of the schematic. `make check-schematic` runs the same check and prints its rows as plain text. The difference is the prediction over the schematic's figure, less one. No row lies more than 15 % off, so none stands in `signoff/pending` as a `sisamp:predict` miss.

| row | corner | unit | predicted | schematic | difference |
| --- | --- | --- | --- | --- | --- |
| gain | tt | dB | 39.43 | 39.41 | +0.06 % |
| gain | ss_cold | dB | 39.44 | 39.46 | -0.04 % |
| gain | ff_hot | dB | 39.40 | 39.38 | +0.04 % |
| noise | tt | uV | 5.234 | 5.112 | +2.40 % |
| noise | ss_cold | uV | 4.841 | 4.733 | +2.29 % |
| noise | ff_hot | uV | 5.399 | 5.265 | +2.56 % |
| supply_current | tt | uA | 4.643 | 4.643 | 0.00 % |
| supply_current | ss_cold | uA | 4.592 | 4.593 | -0.01 % |
| supply_current | ff_hot | uA | 4.666 | 4.666 | 0.00 % |
| f_high | tt | kHz | 7.375 | 7.736 | -4.67 % |
| f_high | ss_cold | kHz | 8.096 | 8.459 | -4.29 % |
| f_high | ff_hot | kHz | 7.147 | 7.504 | -4.76 % |
| f_low | tt | Hz | 0.08208 | 0.08066 | +1.76 % |
| f_low | ss_cold | Hz | 0.09123 | 0.0889 | +2.63 % |
| f_low | ff_hot | Hz | 0.07575 | 0.07599 | -0.32 % |
| phase_margin | tt | deg | 89.80 | 91.01 | -1.33 % |
| phase_margin | ss_cold | deg | 89.80 | 90.92 | -1.23 % |
| phase_margin | ff_hot | deg | 89.79 | 91.18 | -1.53 % |

The rows that the sizer does not predict came out as follows in the same sign-off run. The thd stretch row has no bench yet, and it is missed, because 1 Vpp about VREF needs 0.5 V of swing below VREF, where the sizing gives 0.322 V at tt and 0.304 V at ff_hot (see Predicted figures).

| row | samples | limit | least | greatest | status |
| --- | --- | --- | --- | --- | --- |
| cmrr (dB) | 30 at tt | at least 60 | 76.745 | 97.966 | met |
| yield | 40 at ss_1v62 | at least 0.95 | 1 | 1 | met, 40 of 40 pass |
| supply_current_mismatch (uA) | 30 at tt | at most 5 | 4.587 | 4.6729 | met |
| input_dc (mV) | tt, ss_cold, ff_hot, ss_1v62 | at most 5 | 0.027107 | 0.13205 | met |
| psrr (dB), stretch | tt, ss_cold, ff_hot | at least 40 | 51.593 | 52.127 | met |
| f_low_ecg (Hz), stretch | tt, ss_cold, ff_hot | at most 0.5 | 0.075989 | 0.088897 | met |
| nef, stretch | tt, ss_cold, ff_hot | at most 3 | 4.8685 | 5.137 | missed |
| thd (%), stretch | tt, ss_cold, ff_hot | at most 1 | no bench | no bench | missed, swing below VREF under 0.5 V |

The NEF stretch row is missed, as the first design review expected (R12), though further off than its estimate of about 3.3. The thd stretch row is missed, as R9 of the same review expected. They stand in `signoff/pending` as sisamp:stretch:nef and sisamp:stretch:thd.

In the same run the sign-off caught all four planted faults. The schematic faults pair_w_halved and cf_doubled failed spec:noise/schematic and spec:gain/schematic, the checks that `signoff/biopot_amp.toml` names for them.

## Prediction check

`make check-op` runs `sisamp check-op`, which simulates `.op` and `.noise` of the netlist at every corner with 10 pF on OUT, integrates the noise from exactly 10 Hz to 7 kHz, and compares the results with the predictions. Its run on the sizing and netlist of the working tree of the issue 16 change compared 268 rows, of which one misses the 15 % band. It is the gds of the pfet cascode gate diode MB3 at ff_hot, 15.20 % over ngspice. MB3 is a diode whose gm is 290 times its gds there, so the error does not move VCP. The row stands in `signoff/pending`. Every other gm and gds, both pseudo-resistor pairs and the noise agree within 15 %. VDS is predicted within 4.3 mV of ngspice, inside the 20 mV band of the VDS and headroom rows. The replica chain's MQ3 to MQ6 carry a few pA and are left out.

The 36 signal-path rows, M0 to M8 at four corners, all hold the headroom rule in simulation. The least margins of VDS over the larger of VDSsat + 50 mV and 4 UT are those of M8 (+36.1 mV), M7 (+40.7 mV) and M6 (+45.6 mV), all at ff_hot.

## Rules of the reviews

A second review of the plan found three cases that the first plan missed, and a review of the changed plan found four more (rules 4 to 7). They bind the reset switches, the pseudo-resistors, the sizer and the benches. The netlist follows rules 4, 6 and 7, and `sisamp emit` refuses a junction on an OTA input whose far side is not VREF. The sizer holds the rows of rules 4, 5 and 7. For rule 4 these are the baseline forecast through the offset gain and the rectified current, as given under Input junctions above. The ac bench measures the input_dc row of rule 4 on the schematic. The benches that the other rules name are not written yet.

1. The power-on reset must keep the OTA in feedback. With both inputs held at VREF and the loop open, an input offset drives OUT to a limit, Cf stores it, and the pseudo-resistor takes seconds to recover it. The startup bench runs with input offsets of both signs, and the startup row must hold in each.
2. The pseudo-resistor must conduct alike with OUT above and below VREF over the swing of a normal signal, so that the mean of OUT does not move. The pseudo-resistor table therefore reaches VDS of both signs over that swing (200 mV for a 2 mV input), not only up to 50 mV. A bench applies 2 mV peak at 10 Hz and bounds the shift of the output baseline and the distortion.
3. The block must recover from a 50 mV electrode step of either sign, applied after the reset has ended, within the 2 s allowed for start-up, after an RST pulse that follows the step. This needs a reset that can restart after power-on. A bench applies the step of each sign after release.
4. Every junction on an OTA input sits at VREF. The well of the input-side pseudo-resistor device is tied to VREF, and the reset switch is a T-switch whose input-side device has its body at VREF and whose middle node is held at VREF while it is open. The pseudo-resistor carries at most 2 UT/R, so R is bounded from above by the leakage that remains, which must stay under a tenth of 2 UT/R at every corner. The input_dc row holds both OTA inputs within 5 mV of VREF in the operating point at every corner.
5. The sizer holds an output swing of 0.28 V each way from VREF at every corner and at 1.62 V, ranked below the binding rows, because ECG troughs reach 224 mV under VREF at the 41 dB edge of the gain row, plus up to 20 mV of baseline.
6. The OUT-side pseudo-resistor gate comes from a copy of the replica referred to OUT, a diode-connected pfet_01v8 with its source and well on OUT, and every pseudo-resistor and replica device has a gate area of 21 um^2 or more. The baseline row is held over 10 mismatch samples at tt.
7. The reset switch of the non-inverting input has R_on (Cin + Cf + Cp) of 0.2 ms or less at ss, 0 C and 1.62 V, a sizer row, so that a 50 mV step on INP clears within the 1 ms pulse. The electrode bench steps INN and INP with both signs, and the startup and electrode rows also hold at the project's corner ss_cold_1v62.
