# sky130_fd_sc_hd__dfxtp_1 device sensitivities of D

Written by `tiskew study sky130_fd_sc_hd__dfxtp_1` at commit 6dff5d18f842. Each transistor's drawn length is raised by 5 nm in a copy of the kit's netlist, and the far end is searched to 0.001 ps at the transient settings for differenced searches (`method=gear reltol=1e-5 chgtol=1e-16 trtol=0.15 noinit`). The baseline is the mean of 7 searches whose brackets are centred on the nominal far end and moved by +0.1, -0.1, +0.3, -0.3, +0.7, -0.7 ps, and their scatter gives the noise of one search (at least that of a uniform error over one 0.001 ps bracket). Each polarity is also searched with all its transistors drawn longer at once and, for each transistor, with all but that one. The shifts of each polarity are summed and held against the fitted A (NMOS) or B (PMOS) over one step, within |C| h²/2 (|D| for PMOS) plus 0.001 ps for each transistor and the baseline. Devices are ranked by sensitivity times 10 nm.

## Sums against the fit

| arc | polarity | transistors | sum of shifts (ps) | fitted A h or B h (ps) | sum less fitted (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | NMOS | 12 | 1.3954 | 1.3918 | +0.0036 | 0.0696 | within |
| setup_rising rise_constraint | PMOS | 12 | 0.5624 | 0.5660 | -0.0036 | 0.0208 | within |
| setup_rising fall_constraint | NMOS | 12 | 0.2863 | 0.4406 | -0.1543 | 0.0691 | missed |
| setup_rising fall_constraint | PMOS | 12 | 0.4914 | 0.3168 | +0.1746 | 0.1654 | missed |
| hold_rising fall_constraint | NMOS | 12 | 0.5070 | 0.7572 | -0.2502 | 0.0482 | missed |
| hold_rising fall_constraint | PMOS | 12 | -0.2421 | -0.1120 | -0.1301 | 0.1439 | within |
| hold_rising rise_constraint | NMOS | 12 | -1.1698 | -1.1091 | -0.0607 | 0.0443 | missed |
| hold_rising rise_constraint | PMOS | 12 | -0.3446 | -0.3435 | -0.0011 | 0.0168 | within |

## Interaction

A transistor's interaction is the shift of its whole polarity at once, less that of all but this one, less its own shift. The transistors of a polarity are taken to interact where the shift of all at once differs from the sum of single shifts by more than 3 times the noise of that difference. Each noise figure is one sigma, propagated from the noise of one search.

| arc | polarity | sum of shifts (ps) | noise of the sum (ps) | all at once (ps) | all at once less sum (ps) | noise of the difference (ps) | interaction | largest interactions (ps) |
|---|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | NMOS | 1.3954 | 0.0018 | 1.4234 | +0.0280 | 0.0017 | beyond the noise | X7 +0.0229, X8 -0.0201, X17 +0.0141 |
| setup_rising rise_constraint | PMOS | 0.5624 | 0.0018 | 0.5455 | -0.0169 | 0.0017 | beyond the noise | X20 -0.0113, X6 -0.0074, X9 -0.0054 |
| setup_rising fall_constraint | NMOS | 0.2863 | 0.0018 | 0.2289 | -0.0573 | 0.0017 | beyond the noise | X8 -0.0473, X12 -0.0463, X7 +0.0093 |
| setup_rising fall_constraint | PMOS | 0.4914 | 0.0018 | 0.4877 | -0.0036 | 0.0017 | within the noise | X20 -0.0053, X5 +0.0025, X2 -0.0024 |
| hold_rising fall_constraint | NMOS | 0.5070 | 0.0018 | 0.6977 | +0.1907 | 0.0017 | beyond the noise | X8 -0.1069, X16 +0.1031, X7 +0.0982 |
| hold_rising fall_constraint | PMOS | -0.2421 | 0.0018 | -0.2623 | -0.0202 | 0.0017 | beyond the noise | X20 -0.0180, X3 -0.0073, X9 -0.0053 |
| hold_rising rise_constraint | NMOS | -1.1698 | 0.0018 | -1.1451 | +0.0247 | 0.0017 | beyond the noise | X12 +0.0367, X8 +0.0367, X17 -0.0131 |
| hold_rising rise_constraint | PMOS | -0.3446 | 0.0018 | -0.3502 | -0.0056 | 0.0017 | beyond the noise | X20 -0.0063, X6 -0.0063, X3 -0.0014 |

## Baseline

| arc | baseline (ps) | spread over the centres (ps) | noise of one search (ps) | transients a search |
|---|---|---|---|---|
| setup_rising rise_constraint | 38.2513 | 0.0008 | 0.00031 | 16.00 |
| setup_rising fall_constraint | 85.4590 | 0.0008 | 0.00031 | 16.00 |
| hold_rising fall_constraint | -43.1341 | 0.0008 | 0.00031 | 16.00 |
| hold_rising rise_constraint | -25.9281 | 0.0008 | 0.00031 | 16.00 |

## Leading devices

The 5 largest of each arc, in ps for 10 nm of drawn length.

| arc | device | model | W (µm) | shift for 5 nm (ps) | interaction (ps) | sensitivity × 10 nm (ps) |
|---|---|---|---|---|---|---|
| setup_rising rise_constraint | X17 | special_nfet_01v8 | 0.36 | +0.8912 | +0.0141 | 1.7824 |
| setup_rising rise_constraint | X6 | pfet_01v8_hvt | 0.75 | +0.7027 | -0.0074 | 1.4054 |
| setup_rising rise_constraint | X21 | nfet_01v8 | 0.42 | +0.6109 | +0.0053 | 1.2218 |
| setup_rising rise_constraint | X18 | nfet_01v8 | 0.42 | -0.4789 | -0.0064 | 0.9579 |
| setup_rising rise_constraint | X7 | nfet_01v8 | 0.64 | +0.3101 | +0.0229 | 0.6203 |
| setup_rising fall_constraint | X17 | special_nfet_01v8 | 0.36 | +0.8666 | -0.0092 | 1.7333 |
| setup_rising fall_constraint | X20 | pfet_01v8_hvt | 0.64 | -0.7252 | -0.0053 | 1.4503 |
| setup_rising fall_constraint | X6 | pfet_01v8_hvt | 0.75 | +0.6713 | -0.0004 | 1.3426 |
| setup_rising fall_constraint | X18 | nfet_01v8 | 0.42 | -0.6451 | -0.0092 | 1.2902 |
| setup_rising fall_constraint | X5 | pfet_01v8_hvt | 0.42 | +0.5102 | +0.0025 | 1.0204 |
| hold_rising fall_constraint | X20 | pfet_01v8_hvt | 0.64 | +0.5922 | -0.0180 | 1.1844 |
| hold_rising fall_constraint | X18 | nfet_01v8 | 0.42 | +0.5375 | +0.0025 | 1.0751 |
| hold_rising fall_constraint | X15 | special_nfet_01v8 | 0.36 | +0.4916 | +0.0006 | 0.9833 |
| hold_rising fall_constraint | X5 | pfet_01v8_hvt | 0.42 | -0.4410 | -0.0004 | 0.8820 |
| hold_rising fall_constraint | X17 | special_nfet_01v8 | 0.36 | -0.3482 | +0.0045 | 0.6964 |
| hold_rising rise_constraint | X17 | special_nfet_01v8 | 0.36 | -0.6832 | -0.0131 | 1.3664 |
| hold_rising rise_constraint | X21 | nfet_01v8 | 0.42 | -0.5328 | -0.0033 | 1.0656 |
| hold_rising rise_constraint | X18 | nfet_01v8 | 0.42 | +0.3871 | -0.0024 | 0.7743 |
| hold_rising rise_constraint | X7 | nfet_01v8 | 0.64 | -0.2642 | -0.0063 | 0.5285 |
| hold_rising rise_constraint | X6 | pfet_01v8_hvt | 0.75 | -0.2056 | -0.0063 | 0.4113 |
