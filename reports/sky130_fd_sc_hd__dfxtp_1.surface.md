# sky130_fd_sc_hd__dfxtp_1 process surfaces

Written by `tiskew study sky130_fd_sc_hd__dfxtp_1` at commit 6dff5d18f842, at the tt corner. Each arc's far end is searched again at every valid point of the 7 by 7 grid of drawn-length offsets (NMOS and PMOS, -30 nm to +30 nm in 10 nm steps, applied as the BSIM4 XL of every bin) with the partner skew at the far skew, fitted with the nine-term polynomial of equation 3 of the variance-equation paper, and checked against direct searches at 12 off-grid points that the fit never saw. Offsets are in nm and responses in ps.

## Model range

A DC operating point of every device geometry of the cell, with gate and drain at the full supply, at each grid offset of one polarity with the other at zero. An offset is valid when ngspice runs it and the saturation current of every geometry rises at each step as the channel shortens and falls as it lengthens.

| polarity | valid offsets | left out |
|---|---|---|
| NMOS | -30 nm to +30 nm | none |
| PMOS | 0 nm to +30 nm | -30 nm: ngspice stops (Fatal: Vsat at current temperature = -32780 is not positive.); -20 nm: the saturation current of pfet_01v8_hvt W 0.42 µm does not rise as the channel shortens (46.53 µA at -20 nm against 54.28 µA at -10 nm); -10 nm: the saturation current of pfet_01v8_hvt W 0.42 µm does not rise as the channel shortens (54.28 µA at -10 nm against 55.44 µA at 0 nm) |

Geometries checked (drawn length 0.15 µm): nfet_01v8 W 0.42 µm, nfet_01v8 W 0.64 µm, nfet_01v8 W 0.65 µm, special_nfet_01v8 W 0.36 µm, pfet_01v8_hvt W 0.42 µm, pfet_01v8_hvt W 0.64 µm, pfet_01v8_hvt W 0.75 µm, pfet_01v8_hvt W 1 µm.

## Surfaces

| arc | slews (ps) | nominal far end (ps) | grid points | r² | worst held-out grid point | worst unseen point | verdict |
|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 50, 50 | 38.284 | 28 | 0.999992 | 0.056 ps at (20, 0) | 0.047 ps at (+15, +15) | within 2 ps |
| setup_rising fall_constraint | 50, 50 | 85.467 | 28 | 0.998639 | 0.336 ps at (0, 30) | 0.165 ps at (-15, +5) | within 2 ps |
| hold_rising fall_constraint | 50, 50 | -43.064 | 28 | 0.999664 | 0.224 ps at (30, 0) | 0.109 ps at (+15, +15) | within 2 ps |
| hold_rising rise_constraint | 50, 50 | -25.906 | 28 | 0.999983 | 0.055 ps at (-20, 0) | 0.032 ps at (-25, +25) | within 2 ps |

## Coefficients

Units are ps per nm to the power of each term's order.

| arc | A | B | C | D | E | F | G | H | I |
|---|---|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 0.2784 | 0.1132 | 0.004525 | -0.0006263 | -6.446e-06 | 1.231e-05 | 0.001258 | 2.799e-05 | -1.535e-05 |
| setup_rising fall_constraint | 0.08812 | 0.06335 | -0.004489 | 0.0122 | 0.0002335 | -0.0004176 | -0.0005377 | 1.559e-05 | 1.017e-05 |
| hold_rising fall_constraint | 0.1514 | -0.02239 | 0.002815 | -0.01047 | -0.0001576 | 0.0003608 | 0.001043 | 9.958e-06 | -2.051e-05 |
| hold_rising rise_constraint | -0.2218 | -0.06869 | -0.002503 | 0.0003027 | 3.077e-05 | 6.686e-06 | -0.0005078 | -1.172e-05 | 3.866e-06 |

## Variance

Equation 2 as printed with σ = 10 nm for both inputs, split as Table II of the paper splits it (ps², with the share of the complete equation), beside the exact variance of the same cubic in Gaussian inputs. An arc is flagged when its first-order sigma is smaller than its third-order sigma.

| arc | first order | second order | complete | mixed | NMOS alone | PMOS alone | exact | σ first, complete (ps) | flag |
|---|---|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 9.03 (98.84 %) | 9.135 (99.99 %) | 9.136 (100.00 %) | 0.00575 (0.06 %) | 7.833 (85.74 %) | 1.297 (14.20 %) | 9.136 | 3.005, 3.023 | flagged |
| setup_rising fall_constraint | 1.178 (57.18 %) | 1.985 (96.38 %) | 2.06 (100.00 %) | 0.01992 (0.97 %) | 1.101 (53.47 %) | 0.9386 (45.57 %) | 2.079 | 1.085, 1.435 | flagged |
| hold_rising fall_constraint | 2.344 (88.61 %) | 2.589 (97.90 %) | 2.645 (100.00 %) | -0.01861 (-0.70 %) | 2.103 (79.50 %) | 0.5608 (21.20 %) | 2.658 | 1.531, 1.626 | flagged |
| hold_rising rise_constraint | 5.392 (100.72 %) | 5.353 (99.99 %) | 5.353 (100.00 %) | 0.00219 (0.04 %) | 4.884 (91.22 %) | 0.4678 (8.74 %) | 5.354 | 2.322, 2.314 | no |

The fit sees the PMOS offsets of the valid interval only, so where that interval stops at zero the PMOS terms are fitted on one side of the nominal point, and equation 2 and the exact figure integrate the cubic over the whole Gaussian, including offsets that the kit's models do not cover.
