# sky130_fd_sc_hd__dfxtp_1 device sensitivities of D

Written by `tiskew study sky130_fd_sc_hd__dfxtp_1` at commit da1398c8703a. Each transistor's drawn length is raised by 5 nm in a copy of the kit's netlist, one transistor at a time, and the far end is searched to 0.001 ps against a baseline searched the same way. The shifts of each polarity are summed and held against the fitted A (NMOS) or B (PMOS) over one step, within |C| h²/2 (|D| for PMOS) plus 0.001 ps for each transistor and the baseline. Every transistor of one polarity drawn 5 nm longer at once is searched the same way as a second simulation, so that the sum less that shift gives what the transistors' interaction contributes, and that shift less the fitted one what the fit misses. Devices are ranked by sensitivity times 10 nm.

## Sums against the fit

| arc | polarity | transistors | sum of shifts (ps) | all at once (ps) | fitted A h or B h (ps) | sum less fitted (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | NMOS | 12 | 1.4492 | 1.438 | 1.3918 | +0.0575 | 0.0696 | within |
| setup_rising rise_constraint | PMOS | 12 | 0.5869 | 0.5439 | 0.5660 | +0.0209 | 0.0208 | missed |
| setup_rising fall_constraint | NMOS | 12 | 0.3887 | 0.2393 | 0.4406 | -0.0519 | 0.0691 | within |
| setup_rising fall_constraint | PMOS | 12 | 0.5674 | 0.4902 | 0.3168 | +0.2506 | 0.1654 | missed |
| hold_rising fall_constraint | NMOS | 12 | 0.4268 | 0.6855 | 0.7572 | -0.3304 | 0.0482 | missed |
| hold_rising fall_constraint | PMOS | 12 | -0.3623 | -0.2705 | -0.1120 | -0.2503 | 0.1439 | missed |
| hold_rising rise_constraint | NMOS | 12 | -1.1279 | -1.137 | -1.1091 | -0.0189 | 0.0443 | within |
| hold_rising rise_constraint | PMOS | 12 | -0.2978 | -0.3496 | -0.3435 | +0.0456 | 0.0168 | missed |

## Leading devices

The 5 largest of each arc, in ps for 10 nm of drawn length.

| arc | device | model | W (µm) | shift for 5 nm (ps) | sensitivity × 10 nm (ps) |
|---|---|---|---|---|---|
| setup_rising rise_constraint | X17 | special_nfet_01v8 | 0.36 | +0.8955 | 1.7910 |
| setup_rising rise_constraint | X6 | pfet_01v8_hvt | 0.75 | +0.7002 | 1.4004 |
| setup_rising rise_constraint | X21 | nfet_01v8 | 0.42 | +0.6133 | 1.2266 |
| setup_rising rise_constraint | X18 | nfet_01v8 | 0.42 | -0.4717 | 0.9434 |
| setup_rising rise_constraint | X7 | nfet_01v8 | 0.64 | +0.3164 | 0.6328 |
| setup_rising fall_constraint | X17 | special_nfet_01v8 | 0.36 | +0.8789 | 1.7578 |
| setup_rising fall_constraint | X20 | pfet_01v8_hvt | 0.64 | -0.7188 | 1.4375 |
| setup_rising fall_constraint | X6 | pfet_01v8_hvt | 0.75 | +0.6758 | 1.3516 |
| setup_rising fall_constraint | X18 | nfet_01v8 | 0.42 | -0.6328 | 1.2656 |
| setup_rising fall_constraint | X5 | pfet_01v8_hvt | 0.42 | +0.5176 | 1.0352 |
| hold_rising fall_constraint | X20 | pfet_01v8_hvt | 0.64 | +0.5713 | 1.1426 |
| hold_rising fall_constraint | X18 | nfet_01v8 | 0.42 | +0.5264 | 1.0527 |
| hold_rising fall_constraint | X15 | special_nfet_01v8 | 0.36 | +0.4854 | 0.9707 |
| hold_rising fall_constraint | X5 | pfet_01v8_hvt | 0.42 | -0.4561 | 0.9121 |
| hold_rising fall_constraint | X17 | special_nfet_01v8 | 0.36 | -0.3525 | 0.7051 |
| hold_rising rise_constraint | X17 | special_nfet_01v8 | 0.36 | -0.6797 | 1.3594 |
| hold_rising rise_constraint | X21 | nfet_01v8 | 0.42 | -0.5322 | 1.0645 |
| hold_rising rise_constraint | X18 | nfet_01v8 | 0.42 | +0.3965 | 0.7930 |
| hold_rising rise_constraint | X7 | nfet_01v8 | 0.64 | -0.2637 | 0.5273 |
| hold_rising rise_constraint | X6 | pfet_01v8_hvt | 0.75 | -0.2051 | 0.4102 |
