# Production trim on the model

Each die is trimmed at 1.8 V and 27 C at the known point of 30% RH: a count with the default code 01101, then a binary search of the five-bit code towards 2660 counts that ends on the nearer of the two codes around it. The code is then held, and the count is taken at the corner's supply and 27 C. The table gives the count's error from 2660 over the fixed-seed mismatch samples and C0 of 0.85, 1.00 and 1.15 of 21.54 pF. The specification's row is within 1.5%.

| Corner | Samples | C0 factor | Worst (%) | Mean (%) | Sigma (%) |
|---|---|---|---|---|---|
| tt | 30 | 0.85 | +1.090 | -0.009 | 0.733 |
| tt | 30 | 1.00 | -0.940 | +0.016 | 0.549 |
| tt | 30 | 1.15 | -0.827 | -0.100 | 0.43 |
| tt | 30 | all | +1.090 | -0.031 | 0.58 |
| ss_cold | 30 | 0.85 | +1.053 | -0.148 | 0.552 |
| ss_cold | 30 | 1.00 | -0.902 | -0.035 | 0.569 |
| ss_cold | 30 | 1.15 | -0.677 | -0.040 | 0.374 |
| ss_cold | 30 | all | +1.053 | -0.074 | 0.503 |
| ff_hot | 30 | 0.85 | -1.278 | -0.174 | 0.808 |
| ff_hot | 30 | 1.00 | +1.090 | +0.202 | 0.688 |
| ff_hot | 30 | 1.15 | -0.977 | +0.099 | 0.532 |
| ff_hot | 30 | all | -1.278 | +0.042 | 0.696 |

Made by `signoff run signoff/pitch_dew.toml in CI (.ci/run on a clean clone of commit f7b5909)` at commit f7b5909 with uncommitted changes; the data are in build/trim_sweep.txt and build/plots/trim_error.txt.
