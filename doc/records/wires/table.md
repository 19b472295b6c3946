| Row | Corner | Limit | Nominal | Doubled | Nominal margin | Doubled margin | Doubled verdict |
|---|---|---|---|---|---|---|---|
| prbs_tt | tt | at most 0 | 0 | 0 | 0 | 0 | met |
| prbs | tt | at most 0 | 0 | 0 | 0 | 0 | met |
| prbs | ss_hot | at most 0 | 0 | 0 | 0 | 0 | met |
| prbs | ss_cold | at most 0 | 0 | 0 | 0 | 0 | met |
| prbs | ff_cold | at most 0 | 0 | 0 | 0 | 0 | met |
| prbs | ff_hot | at most 0 | 0 | 0 | 0 | 0 | met |
| prbs_bits | tt | at least 127 | 144 | 144 | 17 | 17 | met |
| prbs_bits | ss_hot | at least 127 | 144 | 144 | 17 | 17 | met |
| prbs_bits | ss_cold | at least 127 | 144 | 144 | 17 | 17 | met |
| prbs_bits | ff_cold | at least 127 | 144 | 144 | 17 | 17 | met |
| prbs_bits | ff_hot | at least 127 | 144 | 144 | 17 | 17 | met |
| eye_height (mV) | ss_hot | at least 60 | 488.89 | 491.05 | 428.89 | 431.05 | met |
| eye_height (mV) | ss_cold | at least 60 | 484.25 | 485.75 | 424.25 | 425.75 | met |
| eye_width (UI) | ss_hot | at least 0.5, stretch | 0.832 | 0.824 | 0.332 | 0.324 | met |
| eye_width (UI) | ss_cold | at least 0.5, stretch | 0.864 | 0.864 | 0.364 | 0.364 | met |
| energy (pJ) | tt | at most 1.8 | 0.31024 | 0.31347 | 1.4898 | 1.4865 | met |
| model_agreement (%) | tt | at most 20 | 9.6207 | 8.7467 | 10.379 | 11.253 | met |
| model_agreement (%) | ss_hot | at most 20 | 6.4131 | 5.7571 | 13.587 | 14.243 | met |
| model_agreement (%) | ss_cold | at most 20 | 2.3525 | 2.1424 | 17.648 | 17.858 | met |
| model_agreement (%) | ff_cold | at most 20 | 9.0525 | 8.6236 | 10.948 | 11.376 | met |
| model_agreement (%) | ff_hot | at most 20 | 10.422 | 12.658 | 9.5781 | 7.3418 | met |
| boost (dB) | ss_hot | at least 16 | 20.455 | 20.447 | 4.4546 | 4.4472 | met |
| boost (dB) | ss_cold | at least 16 | 20.547 | 20.544 | 4.547 | 4.5435 | met |
| return_loss (dB) | tt | at least 10 | 13.618 | 13.618 | 3.6183 | 3.6183 | met |
| return_loss (dB) | ss_hot | at least 10 | 11.857 | 11.857 | 1.8569 | 1.8569 | met |
| return_loss (dB) | ss_cold | at least 10 | 12.77 | 12.77 | 2.7703 | 2.7703 | met |
| return_loss (dB) | ff_cold | at least 10 | 14.486 | 14.486 | 4.4856 | 4.4856 | met |
| return_loss (dB) | ff_hot | at least 10 | 13.733 | 13.733 | 3.7329 | 3.7329 | met |
| offset (mV) | tt | at most 8 | 2.4029 | 2.2878 | 5.5971 | 5.7122 | met |
| offset (mV) | ss_hot | at most 8 | 1.6179 | 1.6179 | 6.3821 | 6.3821 | met |
| offset (mV) | ss_cold | at most 8 | 2.3877 | 2.3877 | 5.6123 | 5.6123 | met |
| offset (mV) | ff_cold | at most 8 | 2.4689 | 2.4689 | 5.5311 | 5.5311 | met |
| offset (mV) | ff_hot | at most 8 | 2.2271 | 2.2271 | 5.7729 | 5.7729 | met |
| offset_untrimmed (mV) | tt | none, stretch | 64.119 | 63.533 |  |  | no limit |
| offset_untrimmed (mV) | ss_hot | none, stretch | 57.904 | 57.318 |  |  | no limit |
| offset_untrimmed (mV) | ss_cold | none, stretch | 60.031 | 59.446 |  |  | no limit |
| offset_untrimmed (mV) | ff_cold | none, stretch | 67.155 | 67.155 |  |  | no limit |
| offset_untrimmed (mV) | ff_hot | none, stretch | 63.93 | 63.93 |  |  | no limit |
| headroom (V) | ss_hot | at least 0.1 | 0.1579 | 0.1579 | 0.0579 | 0.0579 | met |
| headroom (V) | ss_cold | at least 0.1 | 0.1159 | 0.1159 | 0.0159 | 0.0159 | met |

| Bench | Corner | CPU s |
|---|---|---|
| lane | tt | 744.2 |
| lane | ss_hot | 756.2 |
| lane | ss_cold | 843.4 |
| lane | ff_cold | 848.5 |
| lane | ff_hot | 1052.5 |
| offset | tt | 103.2 |
| offset | ss_hot | 87.8 |
| offset | ss_cold | 97.3 |
| offset | ff_cold | 131.2 |
| offset | ff_hot | 87.7 |
| headroom | ss_hot | 28.2 |
| headroom | ss_cold | 19.9 |
| ctle | ss_hot | 1.1 |
| ctle | ss_cold | 1.7 |
| term | tt | 0.4 |
| term | ss_hot | 0.5 |
| term | ss_cold | 0.6 |
| term | ff_cold | 0.5 |
| term | ff_hot | 0.4 |

The whole rerun took 4808 CPU s.
