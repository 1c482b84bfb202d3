# Trimmed count over temperature on the model

Each corner's die is trimmed at 1.8 V and 27 C at nominal C0 (21.54 pF, 30% RH), and the code is then held while the temperature runs from 0 to 70 C at the corner's supply. The drift is the largest count less the smallest over the sweep, over the count at 27 C. The specification's stretch row sets it within 1% at the typical corner.

| Temperature (C) | Count, tt | Error, tt (%) | Count, ss_cold | Error, ss_cold (%) | Count, ff_hot | Error, ff_hot (%) |
|---|---|---|---|---|---|---|
| 0 | 2628 | -1.240 | 2633 | -1.238 | 2641 | -1.197 |
| 10 | 2639 | -0.827 | 2645 | -0.788 | 2652 | -0.786 |
| 20 | 2652 | -0.338 | 2657 | -0.338 | 2665 | -0.299 |
| 27 | 2661 | 0.000 | 2666 | 0.000 | 2673 | 0.000 |
| 30 | 2665 | 0.150 | 2670 | 0.150 | 2678 | 0.187 |
| 40 | 2678 | 0.639 | 2684 | 0.675 | 2691 | 0.673 |
| 50 | 2692 | 1.165 | 2698 | 1.200 | 2705 | 1.197 |
| 60 | 2707 | 1.729 | 2713 | 1.763 | 2720 | 1.758 |
| 70 | 2722 | 2.292 | 2728 | 2.326 | 2735 | 2.320 |

| Corner | Code | Drift (%) |
|---|---|---|
| tt | 01110 | 3.533 |
| ss_cold | 10100 | 3.563 |
| ff_hot | 00111 | 3.517 |

Made by `make temperature` at commit f7b5909 with uncommitted changes; the data are in build/plots/count_temp.txt (typical) and build/count_temp_corners.txt.
