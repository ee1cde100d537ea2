# Biasing report of biopot_amp, telescopic OTA

Written by `sisamp sweep`. Status: feasible. Candidates evaluated: 576.

| choice | value |
| --- | --- |
| pair_gm_over_id | 24 |
| pair_length_um | 4 |
| load_gm_over_id | 16 |
| load_length_um | 4 |
| ncascode_gm_over_id | 22 |
| ncascode_length_um | 1 |
| pcascode_gm_over_id | 17 |
| pcascode_length_um | 2 |
| cf_units | 3 |
| vref_v | 0.95 |
| replica_units | 8 |
| tail current | 4.52 uA |
| IBIAS | 47.1 nA |
| Cf units | 3 |
| Cin units | 288 |

## Predicted figures

| figure | tt | ss_cold | ff_hot | ss_1v62 |
| --- | --- | --- | --- | --- |
| gain_db | 39.43 | 39.44 | 39.4 | 39.44 |
| open_loop_db | 72.2 | 72.71 | 71.26 | 72.56 |
| f_high_khz | 7.375 | 8.096 | 7.147 | 7.357 |
| f_low_hz | 0.08208 | 0.09123 | 0.07575 | 0.0808 |
| noise_uv | 5.234 | 4.841 | 5.399 | 5.249 |
| noise_ota_uv | 5.234 | 4.841 | 5.398 | 5.248 |
| noise_pseudo_uv | 0.08857 | 0.08222 | 0.09293 | 0.08788 |
| current_ua | 4.643 | 4.592 | 4.666 | 4.628 |
| phase_margin_deg | 89.8 | 89.8 | 89.79 | 89.8 |
| swing_up_v | 0.6093 | 0.6279 | 0.6037 | 0.4277 |
| swing_up_low_supply_v | 0.4293 | 0.4479 | 0.4237 | 0.4277 |
| swing_down_v | 0.3222 | 0.3726 | 0.3043 | 0.3263 |
| vref_low_v | 0.6619 | 0.6892 | 0.6444 | 0.6739 |
| vref_high_v | 1.276 | 1.314 | 1.266 | 1.093 |
| headroom_v | 0.04316 | 0.04433 | 0.0373 | 0.05033 |
| resistance_ohm | 3.137e+12 | 2.484e+12 | 3.892e+12 | 3.187e+12 |
| switch_ms | 0.0007758 | 0.001173 | 0.0005603 | 0.00101 |
| offset_gain | 1.587 | 1.004 | 4.076 | 1.596 |
| offset_sigma_mv | 0.4885 | 0.483 | 0.4851 | 0.4976 |
| baseline_forecast_mv | 2.325 | 1.455 | 5.932 | 2.382 |
| rectified_fa | 42.74 | 0.5096 | 161.8 | 42.74 |
| rectified_limit_fa | 1.704 | 1.895 | 1.431 | 1.677 |
| current_sigma_ua | 0.03735 | 0.04122 | 0.03619 | 0.03722 |
| current_spread_ua | 4.755 | 4.716 | 4.775 | 4.74 |
| cp_pf | 3.602 | 3.691 | 3.585 | 3.594 |
| cin_pf | 59.34 | 67.41 | 51.83 | 59.34 |
| cf_pf | 0.6181 | 0.7022 | 0.5399 | 0.6181 |
| replica_current_a | 8.841e-13 | 9.343e-13 | 8.952e-13 | 8.471e-13 |
| replica_vsg_v | 0.3747 | 0.4953 | 0.3203 | 0.3847 |

## Rows and margins

Each row holds at every corner with the specification's margin. The margin column is the distance from the row's limit, in the row's unit.

| row | rank | corner | value | limit | margin | met |
| --- | --- | --- | --- | --- | --- | --- |
| gain_low_db | binding | tt | 39.43 | >= 39.3 | 0.129 | yes |
| gain_high_db | binding | tt | 39.43 | <= 40.7 | 1.271 | yes |
| f_high_khz | binding | tt | 7.375 | >= 7.14 | 0.2346 | yes |
| f_low_hz | binding | tt | 0.08208 | <= 10 | 9.918 | yes |
| noise_uv | binding | tt | 5.234 | <= 5.4 | 0.1657 | yes |
| current_ua | binding | tt | 4.643 | <= 4.9 | 0.2574 | yes |
| phase_margin_deg | binding | tt | 89.8 | >= 60 | 29.8 | yes |
| headroom_v | binding | tt | 0.04316 | >= 0 | 0.04316 | yes |
| resistance_low_ohm | binding | tt | 3.137e+12 | >= 1e+12 | 2.137e+12 | yes |
| resistance_high_ohm | binding | tt | 3.137e+12 | <= 1e+13 | 6.863e+12 | yes |
| vref_low_v | binding | tt | 0.6619 | <= 0.95 | 0.2881 | yes |
| vref_high_v | binding | tt | 1.276 | >= 0.95 | 0.3262 | yes |
| swing_up_v | own | tt | 0.6093 | >= 0.28 | 0.3293 | yes |
| swing_up_low_supply_v | own | tt | 0.4293 | >= 0.28 | 0.1493 | yes |
| swing_down_v | own | tt | 0.3222 | >= 0.28 | 0.04223 | yes |
| switch_ms | own | tt | 0.0007758 | <= 0.2 | 0.1992 | yes |
| baseline_mv | own | tt | 2.325 | <= 20 | 17.67 | yes |
| rectified_fa | network | tt | 42.74 | <= 1.704 | -41.03 | no |
| current_spread_ua | own | tt | 4.755 | <= 5 | 0.2453 | yes |
| gain_low_db | binding | ss_cold | 39.44 | >= 39.3 | 0.1422 | yes |
| gain_high_db | binding | ss_cold | 39.44 | <= 40.7 | 1.258 | yes |
| f_high_khz | binding | ss_cold | 8.096 | >= 7.14 | 0.9558 | yes |
| f_low_hz | binding | ss_cold | 0.09123 | <= 10 | 9.909 | yes |
| noise_uv | binding | ss_cold | 4.841 | <= 5.4 | 0.5586 | yes |
| current_ua | binding | ss_cold | 4.592 | <= 4.9 | 0.3079 | yes |
| phase_margin_deg | binding | ss_cold | 89.8 | >= 60 | 29.8 | yes |
| headroom_v | binding | ss_cold | 0.04433 | >= 0 | 0.04433 | yes |
| resistance_low_ohm | binding | ss_cold | 2.484e+12 | >= 1e+12 | 1.484e+12 | yes |
| resistance_high_ohm | binding | ss_cold | 2.484e+12 | <= 1e+13 | 7.516e+12 | yes |
| vref_low_v | binding | ss_cold | 0.6892 | <= 0.95 | 0.2608 | yes |
| vref_high_v | binding | ss_cold | 1.314 | >= 0.95 | 0.3636 | yes |
| swing_up_v | own | ss_cold | 0.6279 | >= 0.28 | 0.3479 | yes |
| swing_up_low_supply_v | own | ss_cold | 0.4479 | >= 0.28 | 0.1679 | yes |
| swing_down_v | own | ss_cold | 0.3726 | >= 0.28 | 0.09255 | yes |
| switch_ms | own | ss_cold | 0.001173 | <= 0.2 | 0.1988 | yes |
| baseline_mv | own | ss_cold | 1.455 | <= 20 | 18.55 | yes |
| rectified_fa | network | ss_cold | 0.5096 | <= 1.895 | 1.385 | yes |
| current_spread_ua | own | ss_cold | 4.716 | <= 5 | 0.2842 | yes |
| gain_low_db | binding | ff_hot | 39.4 | >= 39.3 | 0.1026 | yes |
| gain_high_db | binding | ff_hot | 39.4 | <= 40.7 | 1.297 | yes |
| f_high_khz | binding | ff_hot | 7.147 | >= 7.14 | 0.006688 | yes |
| f_low_hz | binding | ff_hot | 0.07575 | <= 10 | 9.924 | yes |
| noise_uv | binding | ff_hot | 5.399 | <= 5.4 | 0.0008105 | yes |
| current_ua | binding | ff_hot | 4.666 | <= 4.9 | 0.2336 | yes |
| phase_margin_deg | binding | ff_hot | 89.79 | >= 60 | 29.79 | yes |
| headroom_v | binding | ff_hot | 0.0373 | >= 0 | 0.0373 | yes |
| resistance_low_ohm | binding | ff_hot | 3.892e+12 | >= 1e+12 | 2.892e+12 | yes |
| resistance_high_ohm | binding | ff_hot | 3.892e+12 | <= 1e+13 | 6.108e+12 | yes |
| vref_low_v | binding | ff_hot | 0.6444 | <= 0.95 | 0.3056 | yes |
| vref_high_v | binding | ff_hot | 1.266 | >= 0.95 | 0.3162 | yes |
| swing_up_v | own | ff_hot | 0.6037 | >= 0.28 | 0.3237 | yes |
| swing_up_low_supply_v | own | ff_hot | 0.4237 | >= 0.28 | 0.1437 | yes |
| swing_down_v | own | ff_hot | 0.3043 | >= 0.28 | 0.02425 | yes |
| switch_ms | own | ff_hot | 0.0005603 | <= 0.2 | 0.1994 | yes |
| baseline_mv | own | ff_hot | 5.932 | <= 20 | 14.07 | yes |
| rectified_fa | network | ff_hot | 161.8 | <= 1.431 | -160.4 | no |
| current_spread_ua | own | ff_hot | 4.775 | <= 5 | 0.225 | yes |
| gain_low_db | binding | ss_1v62 | 39.44 | >= 39.3 | 0.1375 | yes |
| gain_high_db | binding | ss_1v62 | 39.44 | <= 40.7 | 1.262 | yes |
| f_high_khz | binding | ss_1v62 | 7.357 | >= 7.14 | 0.2172 | yes |
| f_low_hz | binding | ss_1v62 | 0.0808 | <= 10 | 9.919 | yes |
| noise_uv | binding | ss_1v62 | 5.249 | <= 5.4 | 0.1508 | yes |
| current_ua | binding | ss_1v62 | 4.628 | <= 4.9 | 0.272 | yes |
| phase_margin_deg | binding | ss_1v62 | 89.8 | >= 60 | 29.8 | yes |
| headroom_v | binding | ss_1v62 | 0.05033 | >= 0 | 0.05033 | yes |
| resistance_low_ohm | binding | ss_1v62 | 3.187e+12 | >= 1e+12 | 2.187e+12 | yes |
| resistance_high_ohm | binding | ss_1v62 | 3.187e+12 | <= 1e+13 | 6.813e+12 | yes |
| vref_low_v | binding | ss_1v62 | 0.6739 | <= 0.95 | 0.2761 | yes |
| vref_high_v | binding | ss_1v62 | 1.093 | >= 0.95 | 0.1432 | yes |
| swing_up_v | own | ss_1v62 | 0.4277 | >= 0.28 | 0.1477 | yes |
| swing_up_low_supply_v | own | ss_1v62 | 0.4277 | >= 0.28 | 0.1477 | yes |
| swing_down_v | own | ss_1v62 | 0.3263 | >= 0.28 | 0.04628 | yes |
| switch_ms | own | ss_1v62 | 0.00101 | <= 0.2 | 0.199 | yes |
| baseline_mv | own | ss_1v62 | 2.382 | <= 20 | 17.62 | yes |
| rectified_fa | network | ss_1v62 | 42.74 | <= 1.677 | -41.06 | no |
| current_spread_ua | own | ss_1v62 | 4.74 | <= 5 | 0.2603 | yes |

## Hot corner

At ff_hot the predicted f_H is 7.147 kHz, 2.1 % above the 7 kHz of the f_high row, and the supply current is 4.666 uA, 6.7 % under the 5 uA of the supply_current row.

## Fault forecast

| fault | corner | gain_db | noise_uv | f_high_khz | rows it fails |
| --- | --- | --- | --- | --- | --- |
| pair_w_halved | tt | 39.429 | 6.416 | 7.308 | noise_uv |
| pair_w_halved | ss_cold | 39.441 | 6.013 | 7.964 | noise_uv |
| pair_w_halved | ff_hot | 39.407 | 6.575 | 7.122 | f_high_khz, noise_uv |
| pair_w_halved | ss_1v62 | 39.438 | 6.430 | 7.288 | noise_uv |
| cf_doubled | tt | 33.515 | 5.285 | 13.845 | gain_low_db |
| cf_doubled | ss_cold | 33.522 | 4.889 | 15.099 | gain_low_db |
| cf_doubled | ff_hot | 33.501 | 5.451 | 13.503 | gain_low_db, noise_uv |
| cf_doubled | ss_1v62 | 33.519 | 5.300 | 13.813 | gain_low_db |

## Devices at tt

| device | role | ID | VGS | VDS | VSB | VDSsat | gm/ID | region | headroom |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| MB1 | bias diode | 47.1 nA | 0.452 | 0.452 | 0.000 | 0.045 | 23.1 | weak | diode |
| MB2 | cascode bias sink | 100 nA | 0.452 | 1.145 | 0.000 | 0.045 | 22.9 | weak | 1.1 |
| MB3 | cascode bias diode | 100 nA | 0.655 | 0.655 | 0.000 | 0.226 | 7.5 | strong | diode |
| MB4 | cascode bias source | 200 nA | 0.655 | 0.552 | 0.000 | 0.226 | 7.5 | strong | 0.326 |
| M0 | tail | 4.49 uA | 0.452 | 0.395 | 0.000 | 0.045 | 23.1 | weak | 0.288 |
| M1 | input pair | 2.15 uA | 0.555 | 0.166 | 0.396 | 0.048 | 24.2 | weak | 0.059 |
| MB5 | cascode bias diode | 200 nA | 0.852 | 0.852 | 0.396 | 0.226 | 8.0 | strong | diode |
| M3 | nfet cascode | 2.15 uA | 0.687 | 0.389 | 0.561 | 0.066 | 21.9 | weak | 0.273 |
| M2 | input pair | 2.15 uA | 0.555 | 0.166 | 0.396 | 0.048 | 24.2 | weak | 0.059 |
| M7 | mirror load | 2.15 uA | 0.447 | 0.166 | 0.000 | 0.073 | 16.1 | moderate | 0.043 |
| M5 | pfet cascode | 2.15 uA | 0.485 | 0.683 | 0.167 | 0.074 | 16.8 | moderate | 0.559 |
| M6 | pfet cascode | 2.15 uA | 0.489 | 0.280 | 0.167 | 0.075 | 16.9 | moderate | 0.155 |
| M8 | mirror load | 2.15 uA | 0.447 | 0.166 | 0.000 | 0.073 | 16.1 | moderate | 0.043 |
| M4 | nfet cascode | 2.15 uA | 0.684 | 0.792 | 0.561 | 0.065 | 21.8 | weak | 0.677 |
| MQ1 | chain sink | 1.97 nA | 0.452 | 1.251 | 0.000 | 0.045 | 22.2 | weak | 1.206 |
| MQ2 | chain mirror diode | 1.97 nA | 0.549 | 0.549 | 0.000 | 0.045 | 27.8 | weak | diode |
| MQ3 | chain mirror | 1.72 pA | 0.549 | 1.664 | 0.000 | 0.107 | 27.7 | weak | 1.557 |
| MQ4 | chain diode | 1.7 pA | 0.136 | 0.136 | 0.000 | 0.040 | 25.3 | weak | diode |
| MQ5 | replica sink | 884 fA | 0.136 | 0.575 | 0.000 | 0.040 | 25.3 | weak | 0.535 |
| MQ6 | replica sink | 884 fA | 0.136 | 0.575 | 0.000 | 0.040 | 25.3 | weak | 0.535 |

| branch | current |
| --- | --- |
| tail | 4.49 uA |
| pair, each side | 2.15 uA |
| IBIAS | 47.1 nA |
| pfet cascode bias | 100 nA |
| nfet cascode bias | 200 nA |
| chain first stage | 1.97 nA |
| chain second stage | 1.72 pA |
| replica, each | 884 fA |

| node | voltage |
| --- | --- |
| VBN | 0.452 V |
| VCP | 1.145 V |
| VCN | 1.248 V |
| TAIL | 0.396 V |
| DN | 0.561 V |
| DP | 0.561 V |
| MIR | 1.353 V |
| SP5 | 1.633 V |
| SP6 | 1.633 V |
| OUT | 0.950 V |
| GREF | 0.575 V |
| Q1 | 1.251 V |

## Devices at ss_cold

| device | role | ID | VGS | VDS | VSB | VDSsat | gm/ID | region | headroom |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| MB1 | bias diode | 47.1 nA | 0.502 | 0.502 | 0.000 | 0.040 | 25.8 | weak | diode |
| MB2 | cascode bias sink | 99.2 nA | 0.502 | 1.000 | 0.000 | 0.040 | 25.6 | weak | 0.96 |
| MB3 | cascode bias diode | 99.2 nA | 0.800 | 0.800 | 0.000 | 0.198 | 8.4 | strong | diode |
| MB4 | cascode bias source | 197 nA | 0.800 | 0.562 | 0.000 | 0.198 | 8.5 | strong | 0.364 |
| M0 | tail | 4.44 uA | 0.502 | 0.355 | 0.000 | 0.040 | 25.8 | weak | 0.261 |
| M1 | input pair | 2.12 uA | 0.595 | 0.163 | 0.355 | 0.043 | 26.9 | weak | 0.069 |
| MB5 | cascode bias diode | 197 nA | 0.883 | 0.883 | 0.355 | 0.213 | 8.3 | strong | diode |
| M3 | nfet cascode | 2.12 uA | 0.720 | 0.431 | 0.519 | 0.059 | 23.7 | moderate | 0.322 |
| M2 | input pair | 2.12 uA | 0.595 | 0.163 | 0.355 | 0.043 | 26.9 | weak | 0.069 |
| M7 | mirror load | 2.12 uA | 0.599 | 0.157 | 0.000 | 0.063 | 17.6 | moderate | 0.044 |
| M5 | pfet cascode | 2.12 uA | 0.638 | 0.692 | 0.158 | 0.064 | 18.1 | moderate | 0.578 |
| M6 | pfet cascode | 2.12 uA | 0.641 | 0.441 | 0.158 | 0.065 | 18.2 | moderate | 0.326 |
| M8 | mirror load | 2.12 uA | 0.599 | 0.157 | 0.000 | 0.063 | 17.6 | moderate | 0.044 |
| M4 | nfet cascode | 2.12 uA | 0.718 | 0.683 | 0.519 | 0.058 | 23.6 | moderate | 0.575 |
| MQ1 | chain sink | 1.62 nA | 0.502 | 1.151 | 0.000 | 0.040 | 24.6 | weak | 1.111 |
| MQ2 | chain mirror diode | 1.62 nA | 0.649 | 0.649 | 0.000 | 0.040 | 30.6 | weak | diode |
| MQ3 | chain mirror | 1.85 pA | 0.649 | 1.571 | 0.000 | 0.094 | 30.0 | weak | 1.477 |
| MQ4 | chain diode | 1.83 pA | 0.229 | 0.229 | 0.000 | 0.035 | 28.4 | weak | diode |
| MQ5 | replica sink | 934 fA | 0.229 | 0.455 | 0.000 | 0.035 | 28.4 | weak | 0.42 |
| MQ6 | replica sink | 934 fA | 0.229 | 0.455 | 0.000 | 0.035 | 28.4 | weak | 0.42 |

| branch | current |
| --- | --- |
| tail | 4.44 uA |
| pair, each side | 2.12 uA |
| IBIAS | 47.1 nA |
| pfet cascode bias | 99.2 nA |
| nfet cascode bias | 197 nA |
| chain first stage | 1.62 nA |
| chain second stage | 1.85 pA |
| replica, each | 934 fA |

| node | voltage |
| --- | --- |
| VBN | 0.502 V |
| VCP | 1.000 V |
| VCN | 1.238 V |
| TAIL | 0.355 V |
| DN | 0.519 V |
| DP | 0.519 V |
| MIR | 1.201 V |
| SP5 | 1.642 V |
| SP6 | 1.642 V |
| OUT | 0.950 V |
| GREF | 0.455 V |
| Q1 | 1.151 V |

## Devices at ff_hot

| device | role | ID | VGS | VDS | VSB | VDSsat | gm/ID | region | headroom |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| MB1 | bias diode | 47.1 nA | 0.425 | 0.425 | 0.000 | 0.047 | 22.3 | weak | diode |
| MB2 | cascode bias sink | 101 nA | 0.425 | 1.253 | 0.000 | 0.047 | 22.1 | weak | 1.206 |
| MB3 | cascode bias diode | 101 nA | 0.547 | 0.547 | 0.000 | 0.242 | 7.0 | strong | diode |
| MB4 | cascode bias source | 203 nA | 0.547 | 0.559 | 0.000 | 0.242 | 7.0 | strong | 0.317 |
| M0 | tail | 4.52 uA | 0.425 | 0.417 | 0.000 | 0.047 | 22.3 | weak | 0.306 |
| M1 | input pair | 2.16 uA | 0.532 | 0.159 | 0.418 | 0.050 | 23.4 | weak | 0.048 |
| MB5 | cascode bias diode | 203 nA | 0.824 | 0.824 | 0.418 | 0.226 | 8.1 | strong | diode |
| M3 | nfet cascode | 2.16 uA | 0.665 | 0.373 | 0.577 | 0.069 | 21.3 | weak | 0.254 |
| M2 | input pair | 2.16 uA | 0.532 | 0.159 | 0.418 | 0.050 | 23.4 | weak | 0.048 |
| M7 | mirror load | 2.16 uA | 0.341 | 0.166 | 0.000 | 0.079 | 15.4 | moderate | 0.037 |
| M5 | pfet cascode | 2.16 uA | 0.376 | 0.683 | 0.167 | 0.079 | 16.3 | moderate | 0.554 |
| M6 | pfet cascode | 2.16 uA | 0.383 | 0.173 | 0.167 | 0.082 | 16.2 | moderate | 0.041 |
| M8 | mirror load | 2.16 uA | 0.341 | 0.166 | 0.000 | 0.079 | 15.4 | moderate | 0.037 |
| M4 | nfet cascode | 2.16 uA | 0.662 | 0.882 | 0.577 | 0.068 | 21.2 | weak | 0.764 |
| MQ1 | chain sink | 2.39 nA | 0.425 | 1.293 | 0.000 | 0.048 | 21.5 | weak | 1.245 |
| MQ2 | chain mirror diode | 2.39 nA | 0.507 | 0.507 | 0.000 | 0.047 | 26.8 | weak | diode |
| MQ3 | chain mirror | 1.71 pA | 0.507 | 1.709 | 0.000 | 0.111 | 26.8 | weak | 1.598 |
| MQ4 | chain diode | 1.69 pA | 0.091 | 0.091 | 0.000 | 0.041 | 24.3 | weak | diode |
| MQ5 | replica sink | 895 fA | 0.091 | 0.630 | 0.000 | 0.041 | 24.3 | weak | 0.589 |
| MQ6 | replica sink | 895 fA | 0.091 | 0.630 | 0.000 | 0.041 | 24.3 | weak | 0.589 |

| branch | current |
| --- | --- |
| tail | 4.52 uA |
| pair, each side | 2.16 uA |
| IBIAS | 47.1 nA |
| pfet cascode bias | 101 nA |
| nfet cascode bias | 203 nA |
| chain first stage | 2.39 nA |
| chain second stage | 1.71 pA |
| replica, each | 895 fA |

| node | voltage |
| --- | --- |
| VBN | 0.425 V |
| VCP | 1.253 V |
| VCN | 1.242 V |
| TAIL | 0.418 V |
| DN | 0.577 V |
| DP | 0.577 V |
| MIR | 1.459 V |
| SP5 | 1.633 V |
| SP6 | 1.633 V |
| OUT | 0.950 V |
| GREF | 0.630 V |
| Q1 | 1.293 V |

## Devices at ss_1v62

| device | role | ID | VGS | VDS | VSB | VDSsat | gm/ID | region | headroom |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| MB1 | bias diode | 47.1 nA | 0.467 | 0.467 | 0.000 | 0.045 | 23.1 | weak | diode |
| MB2 | cascode bias sink | 97.9 nA | 0.467 | 0.876 | 0.000 | 0.045 | 23.0 | weak | 0.831 |
| MB3 | cascode bias diode | 97.9 nA | 0.744 | 0.744 | 0.000 | 0.218 | 7.8 | strong | diode |
| MB4 | cascode bias source | 192 nA | 0.744 | 0.361 | 0.000 | 0.218 | 7.7 | strong | 0.143 |
| M0 | tail | 4.48 uA | 0.467 | 0.383 | 0.000 | 0.045 | 23.1 | weak | 0.276 |
| M1 | input pair | 2.14 uA | 0.567 | 0.174 | 0.383 | 0.048 | 24.2 | weak | 0.067 |
| MB5 | cascode bias diode | 192 nA | 0.876 | 0.876 | 0.383 | 0.233 | 7.8 | strong | diode |
| M3 | nfet cascode | 2.14 uA | 0.702 | 0.393 | 0.557 | 0.066 | 21.8 | weak | 0.277 |
| M2 | input pair | 2.14 uA | 0.567 | 0.174 | 0.383 | 0.048 | 24.2 | weak | 0.067 |
| M7 | mirror load | 2.14 uA | 0.529 | 0.170 | 0.000 | 0.070 | 16.4 | moderate | 0.05 |
| M5 | pfet cascode | 2.14 uA | 0.572 | 0.499 | 0.171 | 0.072 | 17.1 | moderate | 0.377 |
| M6 | pfet cascode | 2.14 uA | 0.573 | 0.358 | 0.171 | 0.072 | 17.1 | moderate | 0.236 |
| M8 | mirror load | 2.14 uA | 0.529 | 0.170 | 0.000 | 0.070 | 16.4 | moderate | 0.05 |
| M4 | nfet cascode | 2.14 uA | 0.701 | 0.534 | 0.557 | 0.066 | 21.8 | weak | 0.418 |
| MQ1 | chain sink | 1.6 nA | 0.467 | 1.062 | 0.000 | 0.045 | 22.1 | weak | 1.017 |
| MQ2 | chain mirror diode | 1.6 nA | 0.558 | 0.558 | 0.000 | 0.045 | 27.9 | weak | diode |
| MQ3 | chain mirror | 1.65 pA | 0.558 | 1.465 | 0.000 | 0.107 | 27.7 | weak | 1.358 |
| MQ4 | chain diode | 1.64 pA | 0.155 | 0.155 | 0.000 | 0.040 | 25.0 | weak | diode |
| MQ5 | replica sink | 847 fA | 0.155 | 0.565 | 0.000 | 0.040 | 25.0 | weak | 0.525 |
| MQ6 | replica sink | 847 fA | 0.155 | 0.565 | 0.000 | 0.040 | 25.0 | weak | 0.525 |

| branch | current |
| --- | --- |
| tail | 4.48 uA |
| pair, each side | 2.14 uA |
| IBIAS | 47.1 nA |
| pfet cascode bias | 97.9 nA |
| nfet cascode bias | 192 nA |
| chain first stage | 1.6 nA |
| chain second stage | 1.65 pA |
| replica, each | 847 fA |

| node | voltage |
| --- | --- |
| VBN | 0.467 V |
| VCP | 0.876 V |
| VCN | 1.259 V |
| TAIL | 0.383 V |
| DN | 0.557 V |
| DP | 0.557 V |
| MIR | 1.091 V |
| SP5 | 1.449 V |
| SP6 | 1.449 V |
| OUT | 0.950 V |
| GREF | 0.565 V |
| Q1 | 1.062 V |

