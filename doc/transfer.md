# Transfer on the model

The count over 0 to 100% RH at nominal C0 (21.54 pF) on the behavioural model at the typical corner, 1.8 V and 27 C, with the default code 01101 and with code 01110, which the production trim chose at 30% RH. The deviation is the count less the straight line through the counts at 0% and 100% RH. The deviation of the interval (the measured interval times 13.56 MHz, free of the count's quantisation) is given beside it.

| RH (%) | Count, 01101 | Deviation (counts) | Interval deviation (counts) | Count, 01110 | Deviation (counts) | Interval deviation (counts) |
|---|---|---|---|---|---|---|
| 0 | 2682 | 0.00 | 0.000 | 2629 | 0.00 | 0.000 |
| 10 | 2692 | -0.70 | 0.149 | 2640 | 0.50 | -0.203 |
| 20 | 2703 | -0.40 | 0.163 | 2650 | 0.00 | -0.136 |
| 30 | 2714 | -0.10 | 0.176 | 2661 | 0.50 | -0.068 |
| 40 | 2725 | 0.20 | 0.054 | 2671 | 0.00 | -0.136 |
| 50 | 2735 | -0.50 | 0.068 | 2682 | 0.50 | -0.068 |
| 60 | 2746 | -0.20 | 0.217 | 2692 | 0.00 | 0.000 |
| 70 | 2757 | 0.10 | -0.447 | 2703 | 0.50 | 0.339 |
| 80 | 2767 | -0.60 | -0.298 | 2713 | 0.00 | -0.678 |
| 90 | 2778 | -0.30 | -0.149 | 2724 | 0.50 | -0.339 |
| 100 | 2789 | 0.00 | 0.000 | 2734 | 0.00 | 0.000 |

The span from 0 to 100% RH is 107 counts with code 01101 and 105 counts with code 01110.

Made by `make transfer` at commit 6fbdd6e with uncommitted changes; the data are in build/plots/transfer.txt and build/plots/transfer_default.txt.
