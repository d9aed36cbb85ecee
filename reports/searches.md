# Constraint search counts of sky130_fd_sc_hd__dfxtp_1

Made by `tiskew searches sky130_fd_sc_hd__dfxtp_1` at commit 6dff5d18f842, with 6 ngspice sessions at once on a machine of 8 cores.

Both searches ran over the committed constraint grid of D and its fixed off-grid sample, each from an empty cache and with the same warm brackets. A search's transients count its reference, both bracket ends, every trial inside and every retry of an aborted transient; a warm search that was run again from the cold bracket counts as two searches.

| search | searches | mean transients | worst | all transients | wall time (s) | entries without a value |
|---|---|---|---|---|---|---|
| bisection of the first build | 444 | 14.00 | 14 | 6216 | 546 | 0 |
| Illinois regula falsi | 444 | 5.97 | 15 | 2651 | 290 | 0 |

The Illinois search takes 0.43 times the transients of the bisection on average and 0.53 times its wall time. Over the 444 entries with a value from both, the largest difference is 0.0881 ps (hold rise, clock slew 750 ps, data slew 1500 ps).

Entries further apart than the convergence bound of 0.05 ps: 2 of 444.

| arc | clock slew (ps) | data slew (ps) | difference (ps) |
|---|---|---|---|
| hold rise | 750 | 1500 | 0.0881 |
| hold fall | 500 | 1250 | 0.0515 |

