# Biasing report of biopot_amp, telescopic OTA

Written by `sisamp sweep`. Status: own rows short. Candidates evaluated: 1458.

| choice | value |
| --- | --- |
| pair_gm_over_id | 24 |
| pair_length_um | 4 |
| load_gm_over_id | 8 |
| load_length_um | 4 |
| ncascode_gm_over_id | 23 |
| ncascode_length_um | 1 |
| pcascode_gm_over_id | 15 |
| pcascode_length_um | 2 |
| tail_ua | 4.7 |
| cf_units | 3 |
| vref_v | 0.95 |
| replica_units | 8 |
| IBIAS | 49 nA |
| Cf units | 3 |
| Cin units | 300 |

## Predicted figures

| figure | tt | ss_cold | ff_hot | ss_1v62 |
| --- | --- | --- | --- | --- |
| gain_db | 39.52 | 39.46 | 39.55 | 39.41 |
| open_loop_db | 65.51 | 64.52 | 66.2 | 63.7 |
| f_high_khz | 7.515 | 8.209 | 7.256 | 7.394 |
| f_low_hz | 0.08062 | 0.1214 | 0.05525 | 0.09724 |
| noise_uv | 5.088 | 4.741 | 5.223 | 5.149 |
| noise_ota_uv | 5.087 | 4.74 | 5.222 | 5.148 |
| noise_pseudo_uv | 0.08427 | 0.09107 | 0.07619 | 0.09255 |
| current_ua | 4.885 | 4.811 | 4.89 | 4.809 |
| phase_margin_deg | 89.88 | 89.88 | 89.88 | 89.88 |
| swing_up_v | 0.5382 | 0.5809 | 0.5119 | 0.3781 |
| swing_up_low_supply_v | 0.3582 | 0.4009 | 0.3319 | 0.3781 |
| swing_down_v | 0.3975 | 0.4554 | 0.3679 | 0.4133 |
| vref_low_v | 0.5939 | 0.6297 | 0.5731 | 0.6061 |
| vref_high_v | 1.354 | 1.41 | 1.323 | 1.196 |
| headroom_v | 0.02356 | 0.02013 | 0.02661 | 0.01784 |
| resistance_ohm | 3.194e+12 | 1.866e+12 | 5.336e+12 | 2.648e+12 |
| switch_ms | 0.0007375 | 0.001013 | 0.0005708 | 0.0008801 |
| leakage_fa | 0.9349 | 0.007666 | 3.952 | 0.9349 |
| leakage_limit_fa | 1.674 | 2.522 | 1.044 | 2.019 |
| cp_pf | 4.463 | 4.632 | 4.399 | 4.488 |
| cin_pf | 61.81 | 70.22 | 53.99 | 61.81 |
| cf_pf | 0.6181 | 0.7022 | 0.5399 | 0.6181 |
| replica_current_a | 8.688e-13 | 1.248e-12 | 6.968e-13 | 1.014e-12 |
| replica_vsg_v | 0.3741 | 0.5039 | 0.3091 | 0.391 |

## Rows and margins

Each row holds at every corner with the specification's margin. The margin column is the distance from the row's limit, in the row's unit.

| row | rank | corner | value | limit | margin | met |
| --- | --- | --- | --- | --- | --- | --- |
| gain_low_db | binding | tt | 39.52 | >= 39.3 | 0.2151 | yes |
| gain_high_db | binding | tt | 39.52 | <= 40.7 | 1.185 | yes |
| f_high_khz | binding | tt | 7.515 | >= 7.14 | 0.3749 | yes |
| f_low_hz | binding | tt | 0.08062 | <= 10 | 9.919 | yes |
| noise_uv | binding | tt | 5.088 | <= 5.4 | 0.3124 | yes |
| current_ua | binding | tt | 4.885 | <= 4.9 | 0.01502 | yes |
| phase_margin_deg | binding | tt | 89.88 | >= 60 | 29.88 | yes |
| headroom_v | binding | tt | 0.02356 | >= 0 | 0.02356 | yes |
| resistance_low_ohm | binding | tt | 3.194e+12 | >= 1e+12 | 2.194e+12 | yes |
| resistance_high_ohm | binding | tt | 3.194e+12 | <= 1e+13 | 6.806e+12 | yes |
| vref_low_v | binding | tt | 0.5939 | <= 0.95 | 0.3561 | yes |
| vref_high_v | binding | tt | 1.354 | >= 0.95 | 0.404 | yes |
| swing_up_v | own | tt | 0.5382 | >= 0.28 | 0.2582 | yes |
| swing_up_low_supply_v | own | tt | 0.3582 | >= 0.28 | 0.07817 | yes |
| swing_down_v | own | tt | 0.3975 | >= 0.28 | 0.1175 | yes |
| switch_ms | own | tt | 0.0007375 | <= 0.2 | 0.1993 | yes |
| leakage_fa | own | tt | 0.9349 | <= 1.674 | 0.7388 | yes |
| gain_low_db | binding | ss_cold | 39.46 | >= 39.3 | 0.1618 | yes |
| gain_high_db | binding | ss_cold | 39.46 | <= 40.7 | 1.238 | yes |
| f_high_khz | binding | ss_cold | 8.209 | >= 7.14 | 1.069 | yes |
| f_low_hz | binding | ss_cold | 0.1214 | <= 10 | 9.879 | yes |
| noise_uv | binding | ss_cold | 4.741 | <= 5.4 | 0.6588 | yes |
| current_ua | binding | ss_cold | 4.811 | <= 4.9 | 0.0885 | yes |
| phase_margin_deg | binding | ss_cold | 89.88 | >= 60 | 29.88 | yes |
| headroom_v | binding | ss_cold | 0.02013 | >= 0 | 0.02013 | yes |
| resistance_low_ohm | binding | ss_cold | 1.866e+12 | >= 1e+12 | 8.663e+11 | yes |
| resistance_high_ohm | binding | ss_cold | 1.866e+12 | <= 1e+13 | 8.134e+12 | yes |
| vref_low_v | binding | ss_cold | 0.6297 | <= 0.95 | 0.3203 | yes |
| vref_high_v | binding | ss_cold | 1.41 | >= 0.95 | 0.4604 | yes |
| swing_up_v | own | ss_cold | 0.5809 | >= 0.28 | 0.3009 | yes |
| swing_up_low_supply_v | own | ss_cold | 0.4009 | >= 0.28 | 0.1209 | yes |
| swing_down_v | own | ss_cold | 0.4554 | >= 0.28 | 0.1754 | yes |
| switch_ms | own | ss_cold | 0.001013 | <= 0.2 | 0.199 | yes |
| leakage_fa | own | ss_cold | 0.007666 | <= 2.522 | 2.515 | yes |
| gain_low_db | binding | ff_hot | 39.55 | >= 39.3 | 0.2479 | yes |
| gain_high_db | binding | ff_hot | 39.55 | <= 40.7 | 1.152 | yes |
| f_high_khz | binding | ff_hot | 7.256 | >= 7.14 | 0.1161 | yes |
| f_low_hz | binding | ff_hot | 0.05525 | <= 10 | 9.945 | yes |
| noise_uv | binding | ff_hot | 5.223 | <= 5.4 | 0.1773 | yes |
| current_ua | binding | ff_hot | 4.89 | <= 4.9 | 0.00962 | yes |
| phase_margin_deg | binding | ff_hot | 89.88 | >= 60 | 29.88 | yes |
| headroom_v | binding | ff_hot | 0.02661 | >= 0 | 0.02661 | yes |
| resistance_low_ohm | binding | ff_hot | 5.336e+12 | >= 1e+12 | 4.336e+12 | yes |
| resistance_high_ohm | binding | ff_hot | 5.336e+12 | <= 1e+13 | 4.664e+12 | yes |
| vref_low_v | binding | ff_hot | 0.5731 | <= 0.95 | 0.3769 | yes |
| vref_high_v | binding | ff_hot | 1.323 | >= 0.95 | 0.3732 | yes |
| swing_up_v | own | ff_hot | 0.5119 | >= 0.28 | 0.2319 | yes |
| swing_up_low_supply_v | own | ff_hot | 0.3319 | >= 0.28 | 0.05191 | yes |
| swing_down_v | own | ff_hot | 0.3679 | >= 0.28 | 0.08791 | yes |
| switch_ms | own | ff_hot | 0.0005708 | <= 0.2 | 0.1994 | yes |
| leakage_fa | own | ff_hot | 3.952 | <= 1.044 | -2.908 | no |
| gain_low_db | binding | ss_1v62 | 39.41 | >= 39.3 | 0.1064 | yes |
| gain_high_db | binding | ss_1v62 | 39.41 | <= 40.7 | 1.294 | yes |
| f_high_khz | binding | ss_1v62 | 7.394 | >= 7.14 | 0.2543 | yes |
| f_low_hz | binding | ss_1v62 | 0.09724 | <= 10 | 9.903 | yes |
| noise_uv | binding | ss_1v62 | 5.149 | <= 5.4 | 0.2513 | yes |
| current_ua | binding | ss_1v62 | 4.809 | <= 4.9 | 0.09126 | yes |
| phase_margin_deg | binding | ss_1v62 | 89.88 | >= 60 | 29.88 | yes |
| headroom_v | binding | ss_1v62 | 0.01784 | >= 0 | 0.01784 | yes |
| resistance_low_ohm | binding | ss_1v62 | 2.648e+12 | >= 1e+12 | 1.648e+12 | yes |
| resistance_high_ohm | binding | ss_1v62 | 2.648e+12 | <= 1e+13 | 7.352e+12 | yes |
| vref_low_v | binding | ss_1v62 | 0.6061 | <= 0.95 | 0.3439 | yes |
| vref_high_v | binding | ss_1v62 | 1.196 | >= 0.95 | 0.2463 | yes |
| swing_up_v | own | ss_1v62 | 0.3781 | >= 0.28 | 0.09807 | yes |
| swing_up_low_supply_v | own | ss_1v62 | 0.3781 | >= 0.28 | 0.09807 | yes |
| swing_down_v | own | ss_1v62 | 0.4133 | >= 0.28 | 0.1333 | yes |
| switch_ms | own | ss_1v62 | 0.0008801 | <= 0.2 | 0.1991 | yes |
| leakage_fa | own | ss_1v62 | 0.9349 | <= 2.019 | 1.084 | yes |

## Hot corner

At ff_hot the predicted f_H is 7.256 kHz, 3.7 % above the 7 kHz of the f_high row, and the supply current is 4.890 uA, 2.2 % under the 5 uA of the supply_current row.

## Fault forecast

| fault | corner | gain_db | noise_uv | f_high_khz | rows it fails |
| --- | --- | --- | --- | --- | --- |
| pair_w_halved | tt | 39.509 | 6.131 | 7.455 | noise_uv |
| pair_w_halved | ss_cold | 39.436 | 5.774 | 8.077 | noise_uv |
| pair_w_halved | ff_hot | 39.535 | 6.262 | 7.245 | noise_uv |
| pair_w_halved | ss_1v62 | 39.384 | 6.188 | 7.329 | noise_uv |
| cf_doubled | tt | 33.731 | 5.135 | 14.115 | gain_low_db |
| cf_doubled | ss_cold | 33.704 | 4.785 | 15.316 | gain_low_db |
| cf_doubled | ff_hot | 33.748 | 5.271 | 13.716 | gain_low_db |
| cf_doubled | ss_1v62 | 33.675 | 5.196 | 13.888 | gain_low_db |

## Devices at tt

| device | role | ID | VGS | VDS | VSB | VDSsat | gm/ID | region | headroom |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| MB1 | bias diode | 49 nA | 0.411 | 0.411 | 0.000 | 0.042 | 24.1 | weak | diode |
| MB2 | cascode bias sink | 110 nA | 0.411 | 1.032 | 0.000 | 0.042 | 24.0 | weak | 0.99 |
| MB3 | cascode bias diode | 110 nA | 0.769 | 0.769 | 0.000 | 0.260 | 6.5 | strong | diode |
| MB4 | cascode bias source | 110 nA | 0.769 | 0.665 | 0.000 | 0.261 | 6.5 | strong | 0.404 |
| M0 | tail | 4.71 uA | 0.411 | 0.398 | 0.000 | 0.042 | 24.1 | weak | 0.356 |
| M1 | input pair | 2.3 uA | 0.552 | 0.097 | 0.398 | 0.048 | 24.3 | weak | 0.049 |
| MB5 | cascode bias diode | 110 nA | 0.737 | 0.737 | 0.398 | 0.135 | 13.6 | moderate | diode |
| M3 | nfet cascode | 2.3 uA | 0.640 | 0.454 | 0.496 | 0.057 | 23.1 | weak | 0.397 |
| M2 | input pair | 2.3 uA | 0.552 | 0.097 | 0.398 | 0.048 | 24.3 | weak | 0.049 |
| M7 | mirror load | 2.3 uA | 0.652 | 0.214 | 0.000 | 0.190 | 8.2 | strong | 0.024 |
| M5 | pfet cascode | 2.3 uA | 0.552 | 0.636 | 0.214 | 0.098 | 15.0 | moderate | 0.538 |
| M6 | pfet cascode | 2.3 uA | 0.553 | 0.438 | 0.214 | 0.099 | 15.0 | moderate | 0.339 |
| M8 | mirror load | 2.3 uA | 0.652 | 0.214 | 0.000 | 0.190 | 8.2 | strong | 0.024 |
| M4 | nfet cascode | 2.3 uA | 0.639 | 0.652 | 0.496 | 0.057 | 23.0 | weak | 0.595 |
| MQ1 | chain sink | 19.4 nA | 0.411 | 1.252 | 0.000 | 0.042 | 23.7 | weak | 1.21 |
| MQ2 | chain mirror diode | 19.4 nA | 0.548 | 0.548 | 0.000 | 0.045 | 27.8 | weak | diode |
| MQ3 | chain mirror | 1.67 pA | 0.548 | 1.655 | 0.000 | 0.107 | 27.7 | weak | 1.548 |
| MQ4 | chain diode | 1.67 pA | 0.145 | 0.145 | 0.000 | 0.039 | 26.3 | weak | diode |
| MQ5 | replica sink | 869 fA | 0.145 | 0.576 | 0.000 | 0.039 | 26.3 | weak | 0.537 |
| MQ6 | replica sink | 869 fA | 0.145 | 0.576 | 0.000 | 0.039 | 26.3 | weak | 0.537 |

| branch | current |
| --- | --- |
| tail | 4.71 uA |
| pair, each side | 2.3 uA |
| IBIAS | 49 nA |
| pfet cascode bias | 110 nA |
| nfet cascode bias | 110 nA |
| chain first stage | 19.4 nA |
| chain second stage | 1.67 pA |
| replica, each | 869 fA |

| node | voltage |
| --- | --- |
| VBN | 0.411 V |
| VCP | 1.031 V |
| VCN | 1.135 V |
| TAIL | 0.398 V |
| DN | 0.496 V |
| DP | 0.496 V |
| MIR | 1.148 V |
| SP5 | 1.586 V |
| SP6 | 1.586 V |
| OUT | 0.950 V |
| GREF | 0.576 V |
| Q1 | 1.252 V |

## Devices at ss_cold

| device | role | ID | VGS | VDS | VSB | VDSsat | gm/ID | region | headroom |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| MB1 | bias diode | 49 nA | 0.470 | 0.470 | 0.000 | 0.037 | 27.2 | weak | diode |
| MB2 | cascode bias sink | 108 nA | 0.470 | 0.917 | 0.000 | 0.037 | 27.1 | weak | 0.88 |
| MB3 | cascode bias diode | 108 nA | 0.883 | 0.883 | 0.000 | 0.222 | 7.4 | strong | diode |
| MB4 | cascode bias source | 108 nA | 0.883 | 0.682 | 0.000 | 0.222 | 7.4 | strong | 0.46 |
| M0 | tail | 4.63 uA | 0.470 | 0.357 | 0.000 | 0.037 | 27.2 | weak | 0.32 |
| M1 | input pair | 2.26 uA | 0.593 | 0.087 | 0.358 | 0.042 | 27.0 | weak | 0.045 |
| MB5 | cascode bias diode | 108 nA | 0.760 | 0.760 | 0.358 | 0.119 | 14.7 | moderate | diode |
| M3 | nfet cascode | 2.26 uA | 0.674 | 0.505 | 0.445 | 0.050 | 25.2 | weak | 0.455 |
| M2 | input pair | 2.26 uA | 0.593 | 0.087 | 0.358 | 0.042 | 27.0 | weak | 0.045 |
| M7 | mirror load | 2.26 uA | 0.782 | 0.184 | 0.000 | 0.164 | 9.2 | strong | 0.02 |
| M5 | pfet cascode | 2.26 uA | 0.695 | 0.665 | 0.185 | 0.085 | 16.4 | moderate | 0.58 |
| M6 | pfet cascode | 2.26 uA | 0.696 | 0.598 | 0.185 | 0.085 | 16.5 | moderate | 0.513 |
| M8 | mirror load | 2.26 uA | 0.782 | 0.184 | 0.000 | 0.164 | 9.2 | strong | 0.02 |
| M4 | nfet cascode | 2.26 uA | 0.673 | 0.573 | 0.445 | 0.050 | 25.2 | weak | 0.523 |
| MQ1 | chain sink | 21.9 nA | 0.470 | 1.141 | 0.000 | 0.037 | 26.5 | weak | 1.104 |
| MQ2 | chain mirror diode | 21.9 nA | 0.659 | 0.659 | 0.000 | 0.040 | 30.2 | weak | diode |
| MQ3 | chain mirror | 2.44 pA | 0.659 | 1.557 | 0.000 | 0.094 | 29.5 | weak | 1.463 |
| MQ4 | chain diode | 2.44 pA | 0.243 | 0.243 | 0.000 | 0.035 | 29.8 | weak | diode |
| MQ5 | replica sink | 1.25 pA | 0.243 | 0.446 | 0.000 | 0.035 | 29.8 | weak | 0.411 |
| MQ6 | replica sink | 1.25 pA | 0.243 | 0.446 | 0.000 | 0.035 | 29.8 | weak | 0.411 |

| branch | current |
| --- | --- |
| tail | 4.63 uA |
| pair, each side | 2.26 uA |
| IBIAS | 49 nA |
| pfet cascode bias | 108 nA |
| nfet cascode bias | 108 nA |
| chain first stage | 21.9 nA |
| chain second stage | 2.44 pA |
| replica, each | 1.25 pA |

| node | voltage |
| --- | --- |
| VBN | 0.470 V |
| VCP | 0.917 V |
| VCN | 1.118 V |
| TAIL | 0.358 V |
| DN | 0.445 V |
| DP | 0.445 V |
| MIR | 1.018 V |
| SP5 | 1.615 V |
| SP6 | 1.615 V |
| OUT | 0.950 V |
| GREF | 0.446 V |
| Q1 | 1.141 V |

## Devices at ff_hot

| device | role | ID | VGS | VDS | VSB | VDSsat | gm/ID | region | headroom |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| MB1 | bias diode | 49 nA | 0.380 | 0.380 | 0.000 | 0.044 | 23.1 | weak | diode |
| MB2 | cascode bias sink | 110 nA | 0.380 | 1.115 | 0.000 | 0.044 | 23.1 | weak | 1.071 |
| MB3 | cascode bias diode | 110 nA | 0.685 | 0.685 | 0.000 | 0.285 | 6.0 | strong | diode |
| MB4 | cascode bias source | 110 nA | 0.685 | 0.658 | 0.000 | 0.285 | 6.0 | strong | 0.373 |
| M0 | tail | 4.71 uA | 0.380 | 0.421 | 0.000 | 0.044 | 23.1 | weak | 0.377 |
| M1 | input pair | 2.3 uA | 0.529 | 0.102 | 0.421 | 0.050 | 23.4 | weak | 0.052 |
| MB5 | cascode bias diode | 110 nA | 0.721 | 0.721 | 0.421 | 0.140 | 13.2 | moderate | diode |
| M3 | nfet cascode | 2.3 uA | 0.619 | 0.427 | 0.523 | 0.059 | 22.4 | weak | 0.368 |
| M2 | input pair | 2.3 uA | 0.529 | 0.102 | 0.421 | 0.050 | 23.4 | weak | 0.052 |
| M7 | mirror load | 2.3 uA | 0.557 | 0.233 | 0.000 | 0.206 | 7.7 | strong | 0.027 |
| M5 | pfet cascode | 2.3 uA | 0.449 | 0.618 | 0.232 | 0.106 | 14.3 | moderate | 0.512 |
| M6 | pfet cascode | 2.3 uA | 0.452 | 0.325 | 0.232 | 0.107 | 14.4 | moderate | 0.218 |
| M8 | mirror load | 2.3 uA | 0.557 | 0.233 | 0.000 | 0.206 | 7.7 | strong | 0.027 |
| M4 | nfet cascode | 2.3 uA | 0.617 | 0.720 | 0.523 | 0.059 | 22.3 | weak | 0.661 |
| MQ1 | chain sink | 18.5 nA | 0.380 | 1.302 | 0.000 | 0.043 | 22.9 | weak | 1.259 |
| MQ2 | chain mirror diode | 18.5 nA | 0.498 | 0.498 | 0.000 | 0.047 | 26.9 | weak | diode |
| MQ3 | chain mirror | 1.3 pA | 0.498 | 1.704 | 0.000 | 0.111 | 27.0 | weak | 1.592 |
| MQ4 | chain diode | 1.3 pA | 0.096 | 0.096 | 0.000 | 0.041 | 25.0 | weak | diode |
| MQ5 | replica sink | 697 fA | 0.096 | 0.641 | 0.000 | 0.041 | 25.0 | weak | 0.6 |
| MQ6 | replica sink | 697 fA | 0.096 | 0.641 | 0.000 | 0.041 | 25.0 | weak | 0.6 |

| branch | current |
| --- | --- |
| tail | 4.71 uA |
| pair, each side | 2.3 uA |
| IBIAS | 49 nA |
| pfet cascode bias | 110 nA |
| nfet cascode bias | 110 nA |
| chain first stage | 18.5 nA |
| chain second stage | 1.3 pA |
| replica, each | 697 fA |

| node | voltage |
| --- | --- |
| VBN | 0.380 V |
| VCP | 1.115 V |
| VCN | 1.142 V |
| TAIL | 0.421 V |
| DN | 0.523 V |
| DP | 0.523 V |
| MIR | 1.243 V |
| SP5 | 1.568 V |
| SP6 | 1.568 V |
| OUT | 0.950 V |
| GREF | 0.641 V |
| Q1 | 1.302 V |

## Devices at ss_1v62

| device | role | ID | VGS | VDS | VSB | VDSsat | gm/ID | region | headroom |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| MB1 | bias diode | 49 nA | 0.426 | 0.426 | 0.000 | 0.042 | 24.1 | weak | diode |
| MB2 | cascode bias sink | 104 nA | 0.426 | 0.789 | 0.000 | 0.042 | 24.0 | weak | 0.747 |
| MB3 | cascode bias diode | 104 nA | 0.832 | 0.832 | 0.000 | 0.241 | 6.9 | strong | diode |
| MB4 | cascode bias source | 104 nA | 0.832 | 0.488 | 0.000 | 0.242 | 6.8 | strong | 0.246 |
| M0 | tail | 4.64 uA | 0.426 | 0.386 | 0.000 | 0.042 | 24.1 | weak | 0.344 |
| M1 | input pair | 2.27 uA | 0.564 | 0.094 | 0.386 | 0.048 | 24.2 | weak | 0.046 |
| MB5 | cascode bias diode | 104 nA | 0.746 | 0.746 | 0.386 | 0.132 | 13.8 | moderate | diode |
| M3 | nfet cascode | 2.27 uA | 0.652 | 0.470 | 0.480 | 0.057 | 23.0 | weak | 0.413 |
| M2 | input pair | 2.27 uA | 0.564 | 0.094 | 0.386 | 0.048 | 24.2 | weak | 0.046 |
| M7 | mirror load | 2.27 uA | 0.727 | 0.198 | 0.000 | 0.180 | 8.5 | strong | 0.018 |
| M5 | pfet cascode | 2.27 uA | 0.632 | 0.472 | 0.198 | 0.094 | 15.3 | moderate | 0.378 |
| M6 | pfet cascode | 2.27 uA | 0.631 | 0.529 | 0.198 | 0.094 | 15.3 | moderate | 0.435 |
| M8 | mirror load | 2.27 uA | 0.727 | 0.198 | 0.000 | 0.180 | 8.5 | strong | 0.018 |
| M4 | nfet cascode | 2.27 uA | 0.652 | 0.413 | 0.480 | 0.057 | 23.1 | weak | 0.356 |
| MQ1 | chain sink | 19 nA | 0.426 | 1.056 | 0.000 | 0.042 | 23.8 | weak | 1.014 |
| MQ2 | chain mirror diode | 19 nA | 0.564 | 0.564 | 0.000 | 0.045 | 27.8 | weak | diode |
| MQ3 | chain mirror | 1.92 pA | 0.564 | 1.454 | 0.000 | 0.107 | 27.6 | weak | 1.347 |
| MQ4 | chain diode | 1.92 pA | 0.166 | 0.166 | 0.000 | 0.039 | 26.3 | weak | diode |
| MQ5 | replica sink | 1.01 pA | 0.166 | 0.559 | 0.000 | 0.039 | 26.3 | weak | 0.52 |
| MQ6 | replica sink | 1.01 pA | 0.166 | 0.559 | 0.000 | 0.039 | 26.3 | weak | 0.52 |

| branch | current |
| --- | --- |
| tail | 4.64 uA |
| pair, each side | 2.27 uA |
| IBIAS | 49 nA |
| pfet cascode bias | 104 nA |
| nfet cascode bias | 104 nA |
| chain first stage | 19 nA |
| chain second stage | 1.92 pA |
| replica, each | 1.01 pA |

| node | voltage |
| --- | --- |
| VBN | 0.426 V |
| VCP | 0.788 V |
| VCN | 1.132 V |
| TAIL | 0.386 V |
| DN | 0.480 V |
| DP | 0.480 V |
| MIR | 0.893 V |
| SP5 | 1.422 V |
| SP6 | 1.422 V |
| OUT | 0.950 V |
| GREF | 0.559 V |
| Q1 | 1.056 V |

