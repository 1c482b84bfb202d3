# Trimmed count over temperature on the model

Each corner's die is trimmed at 1.8 V and 27 C at nominal C0 (21.54 pF, 30% RH) with the default TC code 100, and the five-bit code is then held while the temperature runs from 0 to 70 C at the corner's supply. The drift is the largest count less the smallest over the sweep, over the count at 27 C. The specification's stretch row sets it within 1% at the typical corner, and the project's aim is 0.25% at every corner. One count is 0.038% of 2660, so the interval's drift (the measured interval times 13.56 MHz) is given beside the count's.

| Temperature (C) | Count, tt | Error, tt (%) | Count, ss_cold | Error, ss_cold (%) | Count, ff_hot | Error, ff_hot (%) |
|---|---|---|---|---|---|---|
| 0 | 2667 | 0.075 | 2671 | 0.037 | 2682 | 0.075 |
| 10 | 2666 | 0.038 | 2671 | 0.037 | 2681 | 0.037 |
| 20 | 2666 | 0.038 | 2670 | 0.000 | 2680 | 0.000 |
| 27 | 2665 | 0.000 | 2670 | 0.000 | 2680 | 0.000 |
| 30 | 2665 | 0.000 | 2670 | 0.000 | 2680 | 0.000 |
| 40 | 2666 | 0.038 | 2671 | 0.037 | 2680 | 0.000 |
| 50 | 2667 | 0.075 | 2672 | 0.075 | 2682 | 0.075 |
| 60 | 2668 | 0.113 | 2674 | 0.150 | 2684 | 0.149 |
| 70 | 2670 | 0.188 | 2675 | 0.187 | 2686 | 0.224 |

| Corner | Code | Drift of the count (%) | Drift of the interval (%) |
|---|---|---|---|
| tt | 01110 | 0.188 | 0.178 |
| ss_cold | 10100 | 0.187 | 0.188 |
| ff_hot | 00111 | 0.224 | 0.233 |

## Drift against the TC code

The same dies with the five-bit code held and the TC code set to each of its eight values. The TC code scales the charge current alike at every five-bit code, and the drift is taken against the count at 27 C at the same codes, so a die trimmed after its TC code is set drifts as the table gives. The drift of the count is followed by that of the interval.

| TC code | tt (%) | ss_cold (%) | ff_hot (%) |
|---|---|---|---|
| 000 | 0.575 / 0.588 | 0.574 / 0.619 | 0.610 / 0.629 |
| 001 | 0.496 / 0.476 | 0.495 / 0.507 | 0.493 / 0.518 |
| 010 | 0.341 / 0.355 | 0.417 / 0.390 | 0.415 / 0.415 |
| 011 | 0.264 / 0.251 | 0.301 / 0.281 | 0.300 / 0.316 |
| 100 | 0.188 / 0.178 | 0.187 / 0.188 | 0.224 / 0.233 |
| 101 | 0.112 / 0.111 | 0.112 / 0.111 | 0.186 / 0.166 |
| 110 | 0.185 / 0.191 | 0.148 / 0.156 | 0.184 / 0.190 |
| 111 | 0.295 / 0.280 | 0.258 / 0.235 | 0.293 / 0.279 |
| least drift | 101 | 101 | 110 |

Made by `make temperature` at commit e94411a with uncommitted changes; the data are in build/plots/count_temp.txt (the default TC code at every corner) and build/count_temp_tc.txt (every TC code).
