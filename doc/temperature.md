# Trimmed count over temperature on the model

Each corner's die is trimmed at 1.8 V and 27 C at nominal C0 (21.54 pF, 30% RH), and the code is then held while the temperature runs from 0 to 70 C at the corner's supply. The drift is the largest count less the smallest over the sweep, over the count at 27 C. The specification's stretch row sets it within 1% at the typical corner.

| Temperature (C) | Count, tt | Error, tt (%) | Count, ss_cold | Error, ss_cold (%) | Count, ff_hot | Error, ff_hot (%) |
|---|---|---|---|---|---|---|
| 0 | 2628 | -1.240 | 2634 | -1.200 | 2641 | -1.234 |
| 10 | 2640 | -0.789 | 2645 | -0.788 | 2652 | -0.823 |
| 20 | 2652 | -0.338 | 2657 | -0.338 | 2665 | -0.337 |
| 27 | 2661 | 0.000 | 2666 | 0.000 | 2674 | 0.000 |
| 30 | 2665 | 0.150 | 2670 | 0.150 | 2678 | 0.150 |
| 40 | 2678 | 0.639 | 2684 | 0.675 | 2691 | 0.636 |
| 50 | 2693 | 1.203 | 2698 | 1.200 | 2706 | 1.197 |
| 60 | 2707 | 1.729 | 2713 | 1.763 | 2720 | 1.720 |
| 70 | 2723 | 2.330 | 2728 | 2.326 | 2736 | 2.319 |

| Corner | Code | Drift (%) |
|---|---|---|
| tt | 01110 | 3.570 |
| ss_cold | 10100 | 3.526 |
| ff_hot | 00111 | 3.553 |

Made by `make temperature` at commit b7e34a2; the data are in build/plots/count_temp.txt (typical) and build/count_temp_corners.txt.
