# Biasing report of biopot_amp, telescopic OTA

Written by `sisamp sweep`. Status: feasible. Candidates evaluated: 1458.

| choice | value |
| --- | --- |
| pair_gm_over_id | 24 |
| pair_length_um | 4 |
| load_gm_over_id | 16 |
| load_length_um | 4 |
| ncascode_gm_over_id | 23 |
| ncascode_length_um | 1 |
| pcascode_gm_over_id | 15 |
| pcascode_length_um | 2 |
| tail_ua | 4.6 |
| cf_units | 3 |
| vref_v | 0.85 |
| replica_units | 8 |
| IBIAS | 47.9 nA |
| Cf units | 3 |
| Cin units | 289 |

## Predicted figures

| figure | tt | ss_cold | ff_hot | ss_1v62 |
| --- | --- | --- | --- | --- |
| gain_db | 39.45 | 39.47 | 39.42 | 39.47 |
| open_loop_db | 71.96 | 72.8 | 70.89 | 72.59 |
| f_high_khz | 7.362 | 8.15 | 7.146 | 7.341 |
| f_low_hz | 0.08301 | 0.09327 | 0.07752 | 0.08079 |
| noise_uv | 5.202 | 4.8 | 5.367 | 5.217 |
| noise_ota_uv | 5.202 | 4.799 | 5.367 | 5.216 |
| noise_pseudo_uv | 0.08876 | 0.08284 | 0.09369 | 0.08756 |
| current_ua | 4.697 | 4.678 | 4.731 | 4.678 |
| phase_margin_deg | 89.8 | 89.8 | 89.8 | 89.81 |
| swing_up_v | 0.691 | 0.7128 | 0.6826 | 0.5114 |
| swing_up_low_supply_v | 0.511 | 0.5328 | 0.5026 | 0.5114 |
| swing_down_v | 0.3328 | 0.3794 | 0.3155 | 0.3348 |
| vref_low_v | 0.6429 | 0.6712 | 0.6254 | 0.6559 |
| vref_high_v | 1.302 | 1.333 | 1.292 | 1.116 |
| headroom_v | 0.04009 | 0.0413 | 0.01926 | 0.04645 |
| resistance_ohm | 3.102e+12 | 2.43e+12 | 3.803e+12 | 3.187e+12 |
| switch_ms | 0.0008801 | 0.001332 | 0.0006565 | 0.001099 |
| offset_gain | 1.58 | 1.004 | 4.006 | 1.596 |
| offset_sigma_mv | 0.487 | 0.4806 | 0.4837 | 0.4959 |
| baseline_forecast_mv | 2.309 | 1.447 | 5.812 | 2.374 |
| rectified_fa | 42.74 | 0.5096 | 161.8 | 42.74 |
| rectified_limit_fa | 1.723 | 1.937 | 1.465 | 1.677 |
| current_sigma_ua | 0.03776 | 0.04196 | 0.03667 | 0.0376 |
| current_spread_ua | 4.81 | 4.804 | 4.841 | 4.791 |
| cp_pf | 3.75 | 3.833 | 3.742 | 3.735 |
| cin_pf | 59.55 | 67.64 | 52.01 | 59.55 |
| cf_pf | 0.6181 | 0.7022 | 0.5399 | 0.6181 |
| replica_current_a | 8.938e-13 | 9.554e-13 | 9.124e-13 | 8.469e-13 |
| replica_vsg_v | 0.3751 | 0.4959 | 0.3211 | 0.3847 |

## Rows and margins

Each row holds at every corner with the specification's margin. The margin column is the distance from the row's limit, in the row's unit.

| row | rank | corner | value | limit | margin | met |
| --- | --- | --- | --- | --- | --- | --- |
| gain_low_db | binding | tt | 39.45 | >= 39.3 | 0.1517 | yes |
| gain_high_db | binding | tt | 39.45 | <= 40.7 | 1.248 | yes |
| f_high_khz | binding | tt | 7.362 | >= 7.14 | 0.2218 | yes |
| f_low_hz | binding | tt | 0.08301 | <= 10 | 9.917 | yes |
| noise_uv | binding | tt | 5.202 | <= 5.4 | 0.1977 | yes |
| current_ua | binding | tt | 4.697 | <= 4.9 | 0.2034 | yes |
| phase_margin_deg | binding | tt | 89.8 | >= 60 | 29.8 | yes |
| headroom_v | binding | tt | 0.04009 | >= 0 | 0.04009 | yes |
| resistance_low_ohm | binding | tt | 3.102e+12 | >= 1e+12 | 2.102e+12 | yes |
| resistance_high_ohm | binding | tt | 3.102e+12 | <= 1e+13 | 6.898e+12 | yes |
| vref_low_v | binding | tt | 0.6429 | <= 0.85 | 0.2071 | yes |
| vref_high_v | binding | tt | 1.302 | >= 0.85 | 0.4516 | yes |
| swing_up_v | own | tt | 0.691 | >= 0.28 | 0.411 | yes |
| swing_up_low_supply_v | own | tt | 0.511 | >= 0.28 | 0.231 | yes |
| swing_down_v | own | tt | 0.3328 | >= 0.28 | 0.05275 | yes |
| switch_ms | own | tt | 0.0008801 | <= 0.2 | 0.1991 | yes |
| baseline_mv | own | tt | 2.309 | <= 20 | 17.69 | yes |
| rectified_fa | network | tt | 42.74 | <= 1.723 | -41.01 | no |
| current_spread_ua | own | tt | 4.81 | <= 5 | 0.1902 | yes |
| gain_low_db | binding | ss_cold | 39.47 | >= 39.3 | 0.1734 | yes |
| gain_high_db | binding | ss_cold | 39.47 | <= 40.7 | 1.227 | yes |
| f_high_khz | binding | ss_cold | 8.15 | >= 7.14 | 1.01 | yes |
| f_low_hz | binding | ss_cold | 0.09327 | <= 10 | 9.907 | yes |
| noise_uv | binding | ss_cold | 4.8 | <= 5.4 | 0.6004 | yes |
| current_ua | binding | ss_cold | 4.678 | <= 4.9 | 0.2223 | yes |
| phase_margin_deg | binding | ss_cold | 89.8 | >= 60 | 29.8 | yes |
| headroom_v | binding | ss_cold | 0.0413 | >= 0 | 0.0413 | yes |
| resistance_low_ohm | binding | ss_cold | 2.43e+12 | >= 1e+12 | 1.43e+12 | yes |
| resistance_high_ohm | binding | ss_cold | 2.43e+12 | <= 1e+13 | 7.57e+12 | yes |
| vref_low_v | binding | ss_cold | 0.6712 | <= 0.85 | 0.1788 | yes |
| vref_high_v | binding | ss_cold | 1.333 | >= 0.85 | 0.4834 | yes |
| swing_up_v | own | ss_cold | 0.7128 | >= 0.28 | 0.4328 | yes |
| swing_up_low_supply_v | own | ss_cold | 0.5328 | >= 0.28 | 0.2528 | yes |
| swing_down_v | own | ss_cold | 0.3794 | >= 0.28 | 0.09941 | yes |
| switch_ms | own | ss_cold | 0.001332 | <= 0.2 | 0.1987 | yes |
| baseline_mv | own | ss_cold | 1.447 | <= 20 | 18.55 | yes |
| rectified_fa | network | ss_cold | 0.5096 | <= 1.937 | 1.428 | yes |
| current_spread_ua | own | ss_cold | 4.804 | <= 5 | 0.1964 | yes |
| gain_low_db | binding | ff_hot | 39.42 | >= 39.3 | 0.1208 | yes |
| gain_high_db | binding | ff_hot | 39.42 | <= 40.7 | 1.279 | yes |
| f_high_khz | binding | ff_hot | 7.146 | >= 7.14 | 0.005628 | yes |
| f_low_hz | binding | ff_hot | 0.07752 | <= 10 | 9.922 | yes |
| noise_uv | binding | ff_hot | 5.367 | <= 5.4 | 0.03259 | yes |
| current_ua | binding | ff_hot | 4.731 | <= 4.9 | 0.1693 | yes |
| phase_margin_deg | binding | ff_hot | 89.8 | >= 60 | 29.8 | yes |
| headroom_v | binding | ff_hot | 0.01926 | >= 0 | 0.01926 | yes |
| resistance_low_ohm | binding | ff_hot | 3.803e+12 | >= 1e+12 | 2.803e+12 | yes |
| resistance_high_ohm | binding | ff_hot | 3.803e+12 | <= 1e+13 | 6.197e+12 | yes |
| vref_low_v | binding | ff_hot | 0.6254 | <= 0.85 | 0.2246 | yes |
| vref_high_v | binding | ff_hot | 1.292 | >= 0.85 | 0.4424 | yes |
| swing_up_v | own | ff_hot | 0.6826 | >= 0.28 | 0.4026 | yes |
| swing_up_low_supply_v | own | ff_hot | 0.5026 | >= 0.28 | 0.2226 | yes |
| swing_down_v | own | ff_hot | 0.3155 | >= 0.28 | 0.03545 | yes |
| switch_ms | own | ff_hot | 0.0006565 | <= 0.2 | 0.1993 | yes |
| baseline_mv | own | ff_hot | 5.812 | <= 20 | 14.19 | yes |
| rectified_fa | network | ff_hot | 161.8 | <= 1.465 | -160.3 | no |
| current_spread_ua | own | ff_hot | 4.841 | <= 5 | 0.1593 | yes |
| gain_low_db | binding | ss_1v62 | 39.47 | >= 39.3 | 0.1672 | yes |
| gain_high_db | binding | ss_1v62 | 39.47 | <= 40.7 | 1.233 | yes |
| f_high_khz | binding | ss_1v62 | 7.341 | >= 7.14 | 0.2005 | yes |
| f_low_hz | binding | ss_1v62 | 0.08079 | <= 10 | 9.919 | yes |
| noise_uv | binding | ss_1v62 | 5.217 | <= 5.4 | 0.1831 | yes |
| current_ua | binding | ss_1v62 | 4.678 | <= 4.9 | 0.2215 | yes |
| phase_margin_deg | binding | ss_1v62 | 89.81 | >= 60 | 29.81 | yes |
| headroom_v | binding | ss_1v62 | 0.04645 | >= 0 | 0.04645 | yes |
| resistance_low_ohm | binding | ss_1v62 | 3.187e+12 | >= 1e+12 | 2.187e+12 | yes |
| resistance_high_ohm | binding | ss_1v62 | 3.187e+12 | <= 1e+13 | 6.813e+12 | yes |
| vref_low_v | binding | ss_1v62 | 0.6559 | <= 0.85 | 0.1941 | yes |
| vref_high_v | binding | ss_1v62 | 1.116 | >= 0.85 | 0.2659 | yes |
| swing_up_v | own | ss_1v62 | 0.5114 | >= 0.28 | 0.2314 | yes |
| swing_up_low_supply_v | own | ss_1v62 | 0.5114 | >= 0.28 | 0.2314 | yes |
| swing_down_v | own | ss_1v62 | 0.3348 | >= 0.28 | 0.05482 | yes |
| switch_ms | own | ss_1v62 | 0.001099 | <= 0.2 | 0.1989 | yes |
| baseline_mv | own | ss_1v62 | 2.374 | <= 20 | 17.63 | yes |
| rectified_fa | network | ss_1v62 | 42.74 | <= 1.677 | -41.06 | no |
| current_spread_ua | own | ss_1v62 | 4.791 | <= 5 | 0.2087 | yes |

## Hot corner

At ff_hot the predicted f_H is 7.146 kHz, 2.1 % above the 7 kHz of the f_high row, and the supply current is 4.731 uA, 5.4 % under the 5 uA of the supply_current row.

## Fault forecast

| fault | corner | gain_db | noise_uv | f_high_khz | rows it fails |
| --- | --- | --- | --- | --- | --- |
| pair_w_halved | tt | 39.450 | 6.358 | 7.306 | noise_uv |
| pair_w_halved | ss_cold | 39.471 | 5.944 | 8.040 | noise_uv |
| pair_w_halved | ff_hot | 39.420 | 6.520 | 7.120 | f_high_khz, noise_uv |
| pair_w_halved | ss_1v62 | 39.467 | 6.371 | 7.285 | noise_uv |
| cf_doubled | tt | 33.541 | 5.253 | 13.822 | gain_low_db |
| cf_doubled | ss_cold | 33.552 | 4.846 | 15.201 | gain_low_db |
| cf_doubled | ff_hot | 33.525 | 5.419 | 13.502 | gain_low_db, noise_uv |
| cf_doubled | ss_1v62 | 33.549 | 5.267 | 13.782 | gain_low_db |

## Devices at tt

| device | role | ID | VGS | VDS | VSB | VDSsat | gm/ID | region | headroom |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| MB1 | bias diode | 47.9 nA | 0.453 | 0.453 | 0.000 | 0.045 | 23.1 | weak | diode |
| MB2 | cascode bias sink | 102 nA | 0.453 | 1.099 | 0.000 | 0.045 | 22.9 | weak | 1.054 |
| MB3 | cascode bias diode | 102 nA | 0.701 | 0.701 | 0.000 | 0.255 | 6.7 | strong | diode |
| MB4 | cascode bias source | 204 nA | 0.701 | 0.706 | 0.000 | 0.255 | 6.7 | strong | 0.451 |
| M0 | tail | 4.54 uA | 0.453 | 0.314 | 0.000 | 0.045 | 23.1 | weak | 0.207 |
| M1 | input pair | 2.17 uA | 0.536 | 0.147 | 0.314 | 0.048 | 24.0 | weak | 0.04 |
| MB5 | cascode bias diode | 204 nA | 0.780 | 0.780 | 0.314 | 0.177 | 10.3 | moderate | diode |
| M3 | nfet cascode | 2.17 uA | 0.633 | 0.389 | 0.461 | 0.057 | 23.1 | weak | 0.282 |
| M2 | input pair | 2.17 uA | 0.536 | 0.147 | 0.314 | 0.048 | 24.0 | weak | 0.04 |
| M7 | mirror load | 2.17 uA | 0.446 | 0.163 | 0.000 | 0.073 | 16.1 | moderate | 0.04 |
| M5 | pfet cascode | 2.17 uA | 0.534 | 0.786 | 0.164 | 0.095 | 15.0 | moderate | 0.641 |
| M6 | pfet cascode | 2.17 uA | 0.538 | 0.283 | 0.164 | 0.098 | 15.1 | moderate | 0.135 |
| M8 | mirror load | 2.17 uA | 0.446 | 0.163 | 0.000 | 0.073 | 16.1 | moderate | 0.04 |
| M4 | nfet cascode | 2.17 uA | 0.630 | 0.893 | 0.461 | 0.056 | 23.0 | weak | 0.786 |
| MQ1 | chain sink | 2.01 nA | 0.453 | 1.251 | 0.000 | 0.045 | 22.2 | weak | 1.206 |
| MQ2 | chain mirror diode | 2.01 nA | 0.549 | 0.549 | 0.000 | 0.045 | 27.8 | weak | diode |
| MQ3 | chain mirror | 1.72 pA | 0.549 | 1.663 | 0.000 | 0.107 | 27.7 | weak | 1.556 |
| MQ4 | chain diode | 1.72 pA | 0.137 | 0.137 | 0.000 | 0.040 | 25.3 | weak | diode |
| MQ5 | replica sink | 894 fA | 0.137 | 0.475 | 0.000 | 0.040 | 25.3 | weak | 0.435 |
| MQ6 | replica sink | 894 fA | 0.137 | 0.475 | 0.000 | 0.040 | 25.3 | weak | 0.435 |

| branch | current |
| --- | --- |
| tail | 4.54 uA |
| pair, each side | 2.17 uA |
| IBIAS | 47.9 nA |
| pfet cascode bias | 102 nA |
| nfet cascode bias | 204 nA |
| chain first stage | 2.01 nA |
| chain second stage | 1.72 pA |
| replica, each | 894 fA |

| node | voltage |
| --- | --- |
| VBN | 0.453 V |
| VCP | 1.099 V |
| VCN | 1.094 V |
| TAIL | 0.314 V |
| DN | 0.461 V |
| DP | 0.461 V |
| MIR | 1.354 V |
| SP5 | 1.636 V |
| SP6 | 1.636 V |
| OUT | 0.850 V |
| GREF | 0.475 V |
| Q1 | 1.251 V |

## Devices at ss_cold

| device | role | ID | VGS | VDS | VSB | VDSsat | gm/ID | region | headroom |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| MB1 | bias diode | 47.9 nA | 0.503 | 0.503 | 0.000 | 0.040 | 25.8 | weak | diode |
| MB2 | cascode bias sink | 102 nA | 0.503 | 0.958 | 0.000 | 0.040 | 25.6 | weak | 0.918 |
| MB3 | cascode bias diode | 102 nA | 0.842 | 0.842 | 0.000 | 0.226 | 7.5 | strong | diode |
| MB4 | cascode bias source | 203 nA | 0.842 | 0.710 | 0.000 | 0.226 | 7.5 | strong | 0.484 |
| M0 | tail | 4.53 uA | 0.503 | 0.273 | 0.000 | 0.040 | 25.8 | weak | 0.179 |
| M1 | input pair | 2.16 uA | 0.577 | 0.148 | 0.273 | 0.042 | 26.8 | weak | 0.054 |
| MB5 | cascode bias diode | 203 nA | 0.817 | 0.817 | 0.273 | 0.167 | 10.6 | strong | diode |
| M3 | nfet cascode | 2.16 uA | 0.669 | 0.429 | 0.421 | 0.050 | 25.2 | weak | 0.329 |
| M2 | input pair | 2.16 uA | 0.577 | 0.148 | 0.273 | 0.042 | 26.8 | weak | 0.054 |
| M7 | mirror load | 2.16 uA | 0.599 | 0.154 | 0.000 | 0.063 | 17.6 | moderate | 0.041 |
| M5 | pfet cascode | 2.16 uA | 0.683 | 0.796 | 0.154 | 0.083 | 16.4 | moderate | 0.663 |
| M6 | pfet cascode | 2.16 uA | 0.686 | 0.445 | 0.154 | 0.084 | 16.5 | moderate | 0.311 |
| M8 | mirror load | 2.16 uA | 0.599 | 0.154 | 0.000 | 0.063 | 17.6 | moderate | 0.041 |
| M4 | nfet cascode | 2.16 uA | 0.667 | 0.780 | 0.421 | 0.049 | 25.2 | weak | 0.681 |
| MQ1 | chain sink | 1.66 nA | 0.503 | 1.150 | 0.000 | 0.040 | 24.6 | weak | 1.11 |
| MQ2 | chain mirror diode | 1.66 nA | 0.650 | 0.650 | 0.000 | 0.040 | 30.6 | weak | diode |
| MQ3 | chain mirror | 1.86 pA | 0.650 | 1.570 | 0.000 | 0.094 | 29.9 | weak | 1.476 |
| MQ4 | chain diode | 1.86 pA | 0.230 | 0.230 | 0.000 | 0.035 | 28.4 | weak | diode |
| MQ5 | replica sink | 955 fA | 0.230 | 0.354 | 0.000 | 0.035 | 28.4 | weak | 0.319 |
| MQ6 | replica sink | 955 fA | 0.230 | 0.354 | 0.000 | 0.035 | 28.4 | weak | 0.319 |

| branch | current |
| --- | --- |
| tail | 4.53 uA |
| pair, each side | 2.16 uA |
| IBIAS | 47.9 nA |
| pfet cascode bias | 102 nA |
| nfet cascode bias | 203 nA |
| chain first stage | 1.66 nA |
| chain second stage | 1.86 pA |
| replica, each | 955 fA |

| node | voltage |
| --- | --- |
| VBN | 0.503 V |
| VCP | 0.958 V |
| VCN | 1.090 V |
| TAIL | 0.273 V |
| DN | 0.421 V |
| DP | 0.421 V |
| MIR | 1.201 V |
| SP5 | 1.646 V |
| SP6 | 1.646 V |
| OUT | 0.850 V |
| GREF | 0.354 V |
| Q1 | 1.150 V |

## Devices at ff_hot

| device | role | ID | VGS | VDS | VSB | VDSsat | gm/ID | region | headroom |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| MB1 | bias diode | 47.9 nA | 0.426 | 0.426 | 0.000 | 0.047 | 22.3 | weak | diode |
| MB2 | cascode bias sink | 103 nA | 0.426 | 1.204 | 0.000 | 0.047 | 22.1 | weak | 1.157 |
| MB3 | cascode bias diode | 103 nA | 0.596 | 0.596 | 0.000 | 0.271 | 6.3 | strong | diode |
| MB4 | cascode bias source | 207 nA | 0.596 | 0.714 | 0.000 | 0.272 | 6.3 | strong | 0.442 |
| M0 | tail | 4.58 uA | 0.426 | 0.336 | 0.000 | 0.047 | 22.3 | weak | 0.225 |
| M1 | input pair | 2.19 uA | 0.514 | 0.140 | 0.336 | 0.050 | 23.2 | weak | 0.029 |
| MB5 | cascode bias diode | 207 nA | 0.750 | 0.750 | 0.336 | 0.177 | 10.4 | moderate | diode |
| M3 | nfet cascode | 2.19 uA | 0.610 | 0.374 | 0.476 | 0.059 | 22.4 | weak | 0.263 |
| M2 | input pair | 2.19 uA | 0.514 | 0.140 | 0.336 | 0.050 | 23.2 | weak | 0.029 |
| M7 | mirror load | 2.19 uA | 0.340 | 0.164 | 0.000 | 0.079 | 15.4 | moderate | 0.035 |
| M5 | pfet cascode | 2.19 uA | 0.427 | 0.785 | 0.165 | 0.103 | 14.4 | moderate | 0.632 |
| M6 | pfet cascode | 2.19 uA | 0.435 | 0.176 | 0.165 | 0.107 | 14.1 | moderate | 0.019 |
| M8 | mirror load | 2.19 uA | 0.340 | 0.164 | 0.000 | 0.079 | 15.4 | moderate | 0.035 |
| M4 | nfet cascode | 2.19 uA | 0.607 | 0.984 | 0.476 | 0.058 | 22.3 | weak | 0.873 |
| MQ1 | chain sink | 2.44 nA | 0.426 | 1.292 | 0.000 | 0.048 | 21.5 | weak | 1.244 |
| MQ2 | chain mirror diode | 2.44 nA | 0.508 | 0.508 | 0.000 | 0.047 | 26.8 | weak | diode |
| MQ3 | chain mirror | 1.71 pA | 0.508 | 1.708 | 0.000 | 0.111 | 26.8 | weak | 1.597 |
| MQ4 | chain diode | 1.71 pA | 0.092 | 0.092 | 0.000 | 0.041 | 24.3 | weak | diode |
| MQ5 | replica sink | 912 fA | 0.092 | 0.529 | 0.000 | 0.041 | 24.3 | weak | 0.488 |
| MQ6 | replica sink | 912 fA | 0.092 | 0.529 | 0.000 | 0.041 | 24.3 | weak | 0.488 |

| branch | current |
| --- | --- |
| tail | 4.58 uA |
| pair, each side | 2.19 uA |
| IBIAS | 47.9 nA |
| pfet cascode bias | 103 nA |
| nfet cascode bias | 207 nA |
| chain first stage | 2.44 nA |
| chain second stage | 1.71 pA |
| replica, each | 912 fA |

| node | voltage |
| --- | --- |
| VBN | 0.426 V |
| VCP | 1.204 V |
| VCN | 1.086 V |
| TAIL | 0.336 V |
| DN | 0.476 V |
| DP | 0.476 V |
| MIR | 1.460 V |
| SP5 | 1.635 V |
| SP6 | 1.635 V |
| OUT | 0.850 V |
| GREF | 0.529 V |
| Q1 | 1.292 V |

## Devices at ss_1v62

| device | role | ID | VGS | VDS | VSB | VDSsat | gm/ID | region | headroom |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| MB1 | bias diode | 47.9 nA | 0.468 | 0.468 | 0.000 | 0.045 | 23.1 | weak | diode |
| MB2 | cascode bias sink | 99.4 nA | 0.468 | 0.832 | 0.000 | 0.045 | 23.0 | weak | 0.787 |
| MB3 | cascode bias diode | 99.4 nA | 0.788 | 0.788 | 0.000 | 0.248 | 6.9 | strong | diode |
| MB4 | cascode bias source | 197 nA | 0.788 | 0.513 | 0.000 | 0.247 | 6.9 | strong | 0.266 |
| M0 | tail | 4.53 uA | 0.468 | 0.301 | 0.000 | 0.045 | 23.1 | weak | 0.194 |
| M1 | input pair | 2.17 uA | 0.549 | 0.157 | 0.301 | 0.048 | 24.0 | weak | 0.05 |
| MB5 | cascode bias diode | 197 nA | 0.805 | 0.805 | 0.301 | 0.183 | 10.0 | strong | diode |
| M3 | nfet cascode | 2.17 uA | 0.648 | 0.391 | 0.459 | 0.057 | 23.0 | weak | 0.284 |
| M2 | input pair | 2.17 uA | 0.549 | 0.157 | 0.301 | 0.048 | 24.0 | weak | 0.05 |
| M7 | mirror load | 2.17 uA | 0.528 | 0.166 | 0.000 | 0.070 | 16.4 | moderate | 0.046 |
| M5 | pfet cascode | 2.17 uA | 0.619 | 0.603 | 0.167 | 0.092 | 15.3 | moderate | 0.461 |
| M6 | pfet cascode | 2.17 uA | 0.621 | 0.362 | 0.167 | 0.093 | 15.4 | moderate | 0.219 |
| M8 | mirror load | 2.17 uA | 0.528 | 0.166 | 0.000 | 0.070 | 16.4 | moderate | 0.046 |
| M4 | nfet cascode | 2.17 uA | 0.647 | 0.633 | 0.459 | 0.056 | 23.0 | weak | 0.526 |
| MQ1 | chain sink | 1.63 nA | 0.468 | 1.062 | 0.000 | 0.045 | 22.1 | weak | 1.017 |
| MQ2 | chain mirror diode | 1.63 nA | 0.558 | 0.558 | 0.000 | 0.045 | 27.9 | weak | diode |
| MQ3 | chain mirror | 1.65 pA | 0.558 | 1.465 | 0.000 | 0.107 | 27.7 | weak | 1.358 |
| MQ4 | chain diode | 1.65 pA | 0.155 | 0.155 | 0.000 | 0.040 | 25.0 | weak | diode |
| MQ5 | replica sink | 847 fA | 0.155 | 0.465 | 0.000 | 0.040 | 25.0 | weak | 0.425 |
| MQ6 | replica sink | 847 fA | 0.155 | 0.465 | 0.000 | 0.040 | 25.0 | weak | 0.425 |

| branch | current |
| --- | --- |
| tail | 4.53 uA |
| pair, each side | 2.17 uA |
| IBIAS | 47.9 nA |
| pfet cascode bias | 99.4 nA |
| nfet cascode bias | 197 nA |
| chain first stage | 1.63 nA |
| chain second stage | 1.65 pA |
| replica, each | 847 fA |

| node | voltage |
| --- | --- |
| VBN | 0.468 V |
| VCP | 0.832 V |
| VCN | 1.107 V |
| TAIL | 0.301 V |
| DN | 0.459 V |
| DP | 0.459 V |
| MIR | 1.092 V |
| SP5 | 1.453 V |
| SP6 | 1.453 V |
| OUT | 0.850 V |
| GREF | 0.465 V |
| Q1 | 1.062 V |

