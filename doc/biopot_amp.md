# biopot_amp

biopot_amp is a capacitively coupled amplifier for ECG and neural field potentials, with a gain of Cin/Cf = 100 (40 dB), a band of 10 Hz to 7 kHz and a budget of 5 uA from a 1.8 V supply. Its specification is `signoff/biopot_amp.limits.toml`, a copy of the locked file. The OTA is a telescopic cascode with an NMOS input pair, pfet_01v8_lvt loads and cascodes, and nfet_01v8 tail and sinks. The telescopic OTA won the sweep of both topologies against a folded cascode (see the reference Topology study of the biopot_amp OTA). The sizes come from `sisamp sweep` (`lib/sisamp/sweep.tcl` with `lib/sisamp/telescopic.tcl`), which writes `design/biopot_amp/sizing.tcl` and the biasing report `design/biopot_amp/biasing.md`. `sisamp emit --netlist` writes the netlist `design/biopot_amp/biopot_amp.spice` from the sizing.

## Pins

| pin | direction | function |
| --- | --- | --- |
| VDD, VSS | supply | 1.62 V to 1.98 V; ground and substrate |
| INP, INN | input | electrode inputs, through Cin |
| OUT | output | output, DC level VREF, load 10 pF |
| VREF | input | reference, 0.95 V in the sizing |
| IBIAS | input | bias current sunk from a source at VDD, 49 nA in the sizing |
| RST | input | reset, active high |

## Cells

| cell | state |
| --- | --- |
| biopot_pair | drawn, netlisted and signed off for drc, lvs and pex (see `doc/biopot_pair.md`) |
| biopot_ota | sized and netlisted, not drawn |
| biopot_mim | counted in the sizing (Cin and Cf units), not drawn |
| biopot_pres | sized and netlisted inside biopot_amp, not drawn |
| biopot_amp | netlisted, not drawn |

Every part not built stands in `signoff/pending`.

## OTA

The input pair M1 and M2 sits on the tail M0. The nfet cascodes M3 and M4 and the pfet_01v8_lvt cascodes M5 and M6 stack the drains, and the loads M7 and M8 form a low-voltage cascode mirror whose diode side is the node MIR. OUT is the drain of M3 and M5, on the side of M1, whose gate is the inverting input.

| device | role | model | finger width x fingers x copies | L |
| --- | --- | --- | --- | --- |
| M1, M2 | input pair | nfet_01v8 | 9.96 um x 24 | 4 um |
| M3, M4 | nfet cascode | nfet_01v8 | 5.77 um x 4 | 1 um |
| M5, M6 | pfet cascode | pfet_01v8_lvt | 6.67 um x 4 | 2 um |
| M7, M8 | mirror load | pfet_01v8_lvt | 9.965 um x 1 | 4 um |
| M0 | tail | nfet_01v8 | 10 um x 1 x 96 | 2 um |
| MB1 | bias diode on IBIAS | nfet_01v8 | 10 um x 1 | 2 um |
| MB2 | sink of the pfet cascode bias | nfet_01v8 | 10 um x 1 x 2 | 2 um |
| MB3, MB4 | pfet cascode gate diode and nfet cascode feed | pfet_01v8_lvt | 0.52 um x 1 | 10 um |
| MB5 | nfet cascode gate diode, source on the tail | nfet_01v8 | 0.52 um x 1 | 10 um |

The bias unit is one instance of 10 um by 2 um. MB1 is one unit, M0 is 96 and MB2 is 2, so the tail carries 96 times IBIAS. Every mirror ratio is a count of identical instances, because ngspice selects the model parameters by an instance's total width. A single device of 96 fingers of 0.42 um carries about 20 % less at ff_hot than 96 separate fingers.

The nfet cascode gate VCN comes from the diode MB5, whose source is the tail node. The pair's VDS is then the difference between the VGS of MB5 and of M3, about 0.09 V, whatever VREF is. MB5's current flows into the tail and is counted against the pair. The pfet cascode gate VCP comes from the diode MB3, whose VSG stands a load VSD of about 0.2 V above the VSG of M5.

## Feedback network

| device | role | model | size |
| --- | --- | --- | --- |
| CINN, CINP | input capacitors | cap_mim_m3_1 | 300 units of 10 um by 10 um |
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

The replica current comes from IBIAS in two steps. MQ1 (W 10 um, L 10 um) draws a few nA from the diode MQ2, whose mirror MQ3 (W 2 um, L 20 um) sends about 2 pA to the diode MQ4 of two copies. The sinks MQ5 and MQ6 each take half of that from a replica. MQ3 is read from the pseudo-resistor table, because a narrow device carries several times the current per um that the 10 um tables give. The replica copies are short (L 2 um) so that each carries several times the channel current of a pseudo-resistor device for the same drain junction. At 50 C that junction would otherwise take a fair part of the replica current.

## Predicted figures

The sizer's figures for the committed sizing, from `make sweep` (`bin/sisamp sweep specs/biopot_amp.spec --pending signoff/pending`). The rows hold with the specification's margins. The full report is `design/biopot_amp/biasing.md`.

| figure | tt | ss_cold | ff_hot | ss_1v62 |
| --- | --- | --- | --- | --- |
| gain (dB) | 39.52 | 39.46 | 39.55 | 39.41 |
| f_H (kHz) | 7.515 | 8.209 | 7.256 | 7.394 |
| noise (uVrms, 10 Hz to 7 kHz) | 5.088 | 4.741 | 5.223 | 5.149 |
| supply current (uA) | 4.885 | 4.811 | 4.890 | 4.809 |
| f_L (Hz) | 0.081 | 0.121 | 0.055 | 0.097 |
| pseudo-resistor pair (ohm) | 3.19e12 | 1.87e12 | 5.34e12 | 2.65e12 |
| swing above VREF (V) | 0.538 | 0.581 | 0.512 | 0.378 |
| swing below VREF (V) | 0.398 | 0.455 | 0.368 | 0.413 |
| R_on (Cin + Cf + Cp) of the INP-side switch (ms) | 0.0007 | 0.0010 | 0.0006 | 0.0009 |

The leakage row is short at ff_hot. Across the input_dc bound of 5 mV the diffusions on an OTA input carry 3.95 fA there, against a tenth of 2 UT/R, 1.04 fA. The row stands in `signoff/pending`.

For the planted faults the sizer forecasts that halving the pair's finger width raises the noise to 6.26 uV at ff_hot, past the 6 uV row, and that doubling the Cf count lowers the gain to 33.7 dB, past the 39 dB row.

## Prediction check

`make check-op` runs `.op` and `.noise` on the emitted netlist at every corner and compares the predictions. On this machine it found 140 rows, of which 26 miss the 15 % band. Every gm of a device carrying 1 nA or more agrees within 15 %, apart from MB5 at ss_cold (+16 %). Both pseudo-resistor pairs agree at every corner, and the noise agrees within 6 %. The misses are gds, of the narrow cascode bias diodes MB3, MB4 and MB5, whose width is far from the tables' 10 um, of the input pair, whose VDS of about 0.09 V lies where gds falls steeply, and of the loads. Each stands in `signoff/pending` with its figures. The replica chain's sinks carry a few pA and are left out.

## Rules of the reviews

A second review of the plan found three cases that the first plan missed, and a review of the changed plan found four more (rules 4 to 7). They bind the reset switches, the pseudo-resistors, the sizer and the benches. The netlist follows rules 4, 6 and 7, and the sizer holds the rows of rules 4, 5 and 7. The benches that rules 1 to 7 name are not written yet.

1. The power-on reset must keep the OTA in feedback. With both inputs held at VREF and the loop open, an input offset drives OUT to a limit, Cf stores it, and the pseudo-resistor takes seconds to recover it. The startup bench runs with input offsets of both signs, and the startup row must hold in each.
2. The pseudo-resistor must conduct alike with OUT above and below VREF over the swing of a normal signal, so that the mean of OUT does not move. The pseudo-resistor table therefore reaches VDS of both signs over that swing (200 mV for a 2 mV input), not only up to 50 mV. A bench applies 2 mV peak at 10 Hz and bounds the shift of the output baseline and the distortion.
3. The block must recover from a 50 mV electrode step of either sign, applied after the reset has ended, within the 2 s allowed for start-up. This needs a reset that can restart after power-on. A bench applies the step of each sign after release.
4. Every junction on an OTA input sits at VREF. The well of the input-side pseudo-resistor device is tied to VREF, and the reset switch is a T-switch whose input-side device has its body at VREF and whose middle node is held at VREF while it is open. The pseudo-resistor carries at most 2 UT/R, so R is bounded from above by the leakage that remains, which must stay under a tenth of 2 UT/R at every corner. The input_dc row holds both OTA inputs within 5 mV of VREF in the operating point at every corner.
5. The sizer holds an output swing of 0.28 V each way from VREF at every corner and at 1.62 V, ranked below the binding rows, because ECG troughs reach 224 mV under VREF at the 41 dB edge of the gain row, plus up to 20 mV of baseline.
6. The OUT-side pseudo-resistor gate comes from a copy of the replica referred to OUT, a diode-connected pfet_01v8 with its source and well on OUT, and every pseudo-resistor and replica device has a gate area of 21 um^2 or more. The baseline row is held over 10 mismatch samples at tt.
7. The reset switch of the non-inverting input has R_on (Cin + Cf + Cp) of 0.2 ms or less at ss, 0 C and 1.62 V, a sizer row, so that a 50 mV step on INP clears within the 1 ms pulse. The electrode bench steps INN and INP with both signs, and the startup and electrode rows also hold at the project's corner ss_cold_1v62.
