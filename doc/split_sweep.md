# Split sweep

The whole circuit on transistors converts 30% RH five times in one transient: nominal parasitics
(17.09 pF from each sensor pin), then with the split below. Each figure is the change of the
measured interval, times 13.56 MHz, against the nominal conversion of the same run. This file is
written by scripts/sweep_table.tcl from the output of `make sweep-split` on commit 3dbff20.

| corner | nominal interval (counts) | C_p2 halved | C_p1 at a quarter | C_p2 at a quarter | C_p1 at 1.5 times |
|---|---|---|---|---|---|
| tt | 2720.20 | -0.922 | +0.895 | -1.546 | -0.461 |
| ss_cold | 3008.00 | -1.383 | +1.464 | -2.061 | -0.841 |
| ff_hot | 2413.70 | -0.746 | +1.166 | -1.410 | -0.325 |
