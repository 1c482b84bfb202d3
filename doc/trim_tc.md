# Trim reach at the TC codes

The production trim run with the TC code set first, on the model without mismatch: the five-bit code found at 1.8 V and 27 C and the count held at the corner's supply, for C0 of 0.85, 1.00 and 1.15 of 21.54 pF. A trim step is one unit of the charge source, 1/(37 + code) of the current, so rounding alone leaves up to half a step (1.35% at codes 00000 and 00001, 0.74% at 11111). Code 00000 or 11111 marks a search that reached the end of the range.

| Corner | TC code | C0 factor | Code | Count | Error (%) |
|---|---|---|---|---|---|
| tt | 000 | 0.85 | 00101 | 2691 | +1.165 |
| tt | 000 | 1.00 | 01101 | 2659 | -0.038 |
| tt | 000 | 1.15 | 10100 | 2682 | +0.827 |
| tt | 100 | 0.85 | 00110 | 2687 | +1.015 |
| tt | 100 | 1.00 | 01110 | 2665 | +0.188 |
| tt | 100 | 1.15 | 10110 | 2649 | -0.413 |
| tt | 111 | 0.85 | 00111 | 2671 | +0.413 |
| tt | 111 | 1.00 | 01111 | 2659 | -0.038 |
| tt | 111 | 1.15 | 10111 | 2650 | -0.376 |
| ss_cold | 000 | 0.85 | 01011 | 2637 | -0.865 |
| ss_cold | 000 | 1.00 | 10011 | 2659 | -0.038 |
| ss_cold | 000 | 1.15 | 11011 | 2675 | +0.564 |
| ss_cold | 100 | 0.85 | 01100 | 2641 | -0.714 |
| ss_cold | 100 | 1.00 | 10100 | 2670 | +0.376 |
| ss_cold | 100 | 1.15 | 11101 | 2652 | -0.301 |
| ss_cold | 111 | 0.85 | 01100 | 2685 | +0.940 |
| ss_cold | 111 | 1.00 | 10101 | 2669 | +0.338 |
| ss_cold | 111 | 1.15 | 11110 | 2657 | -0.113 |
| ff_hot | 000 | 0.85 | 00000 (end) | 2649 | -0.413 |
| ff_hot | 000 | 1.00 | 00110 | 2681 | +0.789 |
| ff_hot | 000 | 1.15 | 01101 | 2652 | -0.301 |
| ff_hot | 100 | 0.85 | 00001 | 2638 | -0.827 |
| ff_hot | 100 | 1.00 | 00111 | 2680 | +0.752 |
| ff_hot | 100 | 1.15 | 01110 | 2659 | -0.038 |
| ff_hot | 111 | 0.85 | 00001 | 2683 | +0.865 |
| ff_hot | 111 | 1.00 | 01000 | 2666 | +0.226 |
| ff_hot | 111 | 1.15 | 01111 | 2653 | -0.263 |

Made by `make trim-tc` at commit 2c477b1 with uncommitted changes.
