# biopot_amp

biopot_amp is a capacitively coupled amplifier for ECG and neural field potentials, with a gain of Cin/Cf = 100 (40 dB), a band of 10 Hz to 7 kHz and a budget of 5 uA from a 1.8 V supply. Its specification is `signoff/biopot_amp.limits.toml`, a copy of the locked file. The OTA is a telescopic cascode with an NMOS input pair, pfet_01v8_lvt loads and cascodes, and nfet_01v8 tail and sinks.

## Cells

| cell | state |
| --- | --- |
| biopot_pair | drawn, netlisted and signed off for drc, lvs and pex (see `doc/biopot_pair.md`) |
| biopot_ota | not built |
| biopot_mim | not built |
| biopot_pres | not built |
| biopot_amp | not built |

Every part not built stands in `signoff/pending`.

## Rules for parts not built yet

A second review of the plan found three cases that the first plan missed, and a review of the changed plan found four more (rules 4 to 7). They bind the reset switches, the pseudo-resistors, the sizer and the benches when those are built.

1. The power-on reset must keep the OTA in feedback. With both inputs held at VREF and the loop open, an input offset drives OUT to a limit, Cf stores it, and the pseudo-resistor takes seconds to recover it. The startup bench runs with input offsets of both signs, and the startup row must hold in each.
2. The pseudo-resistor must conduct alike with OUT above and below VREF over the swing of a normal signal, so that the mean of OUT does not move. The pseudo-resistor table therefore reaches VDS of both signs over that swing (200 mV for a 2 mV input), not only up to 50 mV. A bench applies 2 mV peak at 10 Hz and bounds the shift of the output baseline and the distortion.
3. The block must recover from a 50 mV electrode step of either sign, applied after the reset has ended, within the 2 s allowed for start-up. This needs a reset that can restart after power-on. A bench applies the step of each sign after release.
4. Every junction on an OTA input sits at VREF. The well of the input-side pseudo-resistor device is tied to VREF, and the reset switch is a T-switch whose input-side device has its body at VREF and whose middle node is held at VREF while it is open. The pseudo-resistor carries at most 2 UT/R, so R is bounded from above by the leakage that remains, which must stay under a tenth of 2 UT/R at every corner. The input_dc row holds both OTA inputs within 5 mV of VREF in the operating point at every corner.
5. The sizer holds an output swing of 0.28 V each way from VREF at every corner and at 1.62 V, ranked below the binding rows, because ECG troughs reach 224 mV under VREF at the 41 dB edge of the gain row, plus up to 20 mV of baseline.
6. The OUT-side pseudo-resistor gate comes from a copy of the replica referred to OUT, a diode-connected pfet_01v8 with its source and well on OUT, and every pseudo-resistor and replica device has a gate area of 21 um^2 or more. The baseline row is held over 10 mismatch samples at tt.
7. The reset switch of the non-inverting input has R_on (Cin + Cf + Cp) of 0.2 ms or less at ss, 0 C and 1.62 V, a sizer row, so that a 50 mV step on INP clears within the 1 ms pulse. The electrode bench steps INN and INP with both signs, and the startup and electrode rows also hold at the project's corner ss_cold_1v62.
