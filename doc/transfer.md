# Transfer on the model

The count over 0 to 100% RH at nominal C0 (21.54 pF) on the behavioural model at the typical corner, 1.8 V and 27 C, with the default code 01101 and with code 01110, which the production trim chose at 30% RH. The deviation is the count less the straight line through the counts at 0% and 100% RH. The deviation of the interval (the measured interval times 13.56 MHz, free of the count's quantisation) is given beside it.

| RH (%) | Count, 01101 | Deviation (counts) | Interval deviation (counts) | Count, 01110 | Deviation (counts) | Interval deviation (counts) |
|---|---|---|---|---|---|---|
| 0 | 2682 | 0.00 | 0.000 | 2629 | 0.00 | 0.000 |
| 10 | 2693 | 0.30 | 0.136 | 2640 | 0.50 | 0.027 |
| 20 | 2703 | -0.40 | 0.000 | 2650 | 0.00 | -0.081 |
| 30 | 2714 | -0.10 | 0.000 | 2661 | 0.50 | -0.190 |
| 40 | 2725 | 0.20 | 0.000 | 2671 | 0.00 | -0.163 |
| 50 | 2736 | 0.50 | 0.136 | 2682 | 0.50 | -0.271 |
| 60 | 2746 | -0.20 | -0.407 | 2692 | 0.00 | 0.163 |
| 70 | 2757 | 0.10 | 0.949 | 2703 | 0.50 | -0.895 |
| 80 | 2768 | 0.40 | -0.271 | 2713 | 0.00 | -0.597 |
| 90 | 2778 | -0.30 | 1.220 | 2724 | 0.50 | -0.298 |
| 100 | 2789 | 0.00 | 0.000 | 2734 | 0.00 | 0.000 |

The span from 0 to 100% RH is 107 counts with code 01101 and 105 counts with code 01110.

Made by `make transfer` at commit 0cde815; the data are in build/plots/transfer.txt and build/plots/transfer_default.txt.
