# Production trim on the model

Each die is trimmed at 1.8 V and 27 C at the known point of 30% RH: a count with the default code 01101, then a binary search of the five-bit code towards 2660 counts that ends on the nearer of the two codes around it. The code is then held, and the count is taken at the corner's supply and 27 C. The table gives the count's error from 2660 over the fixed-seed mismatch samples and C0 of 0.85, 1.00 and 1.15 of 21.54 pF. The specification's row is within 1.5%.

| Corner | Samples | C0 factor | Worst (%) | Mean (%) | Sigma (%) |
|---|---|---|---|---|---|
| tt | 30 | 0.85 | +1.090 | -0.001 | 0.735 |
| tt | 30 | 1.00 | -0.940 | +0.024 | 0.547 |
| tt | 30 | 1.15 | -0.827 | -0.091 | 0.43 |
| tt | 30 | all | +1.090 | -0.023 | 0.58 |
| ss_cold | 30 | 0.85 | +1.053 | -0.134 | 0.55 |
| ss_cold | 30 | 1.00 | -0.865 | -0.024 | 0.565 |
| ss_cold | 30 | 1.15 | -0.639 | -0.031 | 0.376 |
| ss_cold | 30 | all | +1.053 | -0.063 | 0.501 |
| ff_hot | 30 | 0.85 | -1.278 | -0.168 | 0.805 |
| ff_hot | 30 | 1.00 | +1.090 | +0.143 | 0.701 |
| ff_hot | 30 | 1.15 | +0.977 | +0.113 | 0.537 |
| ff_hot | 30 | all | -1.278 | +0.029 | 0.696 |

Made by `signoff run signoff/pitch_dew.toml in .ci/run` at commit a43f5e5; the data are in build/trim_sweep.txt and build/plots/trim_error.txt.
