# sky130_fd_sc_hd__dfxtp_1 process surfaces

Written by `tiskew surface sky130_fd_sc_hd__dfxtp_1 --arcs all` at commit 8aba6ccaed16, at the tt corner. Each arc's far end is searched again at every valid point of the 7 by 7 grid of drawn-length offsets (NMOS and PMOS, -30 nm to +30 nm in 10 nm steps, applied as the BSIM4 XL of every bin) with the partner skew at the far skew, fitted with the nine-term polynomial of equation 3 of the variance-equation paper, and checked against direct searches at 12 off-grid points that the fit never saw. Offsets are in nm and responses in ps.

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
| setup_rising rise_constraint | 50, 50 | 38.269 | 28 | 0.999993 | 0.047 ps at (30, 20) | 0.043 ps at (+15, +15) | within 2 ps |
| setup_rising fall_constraint | 50, 50 | 85.464 | 28 | 0.99866 | 0.332 ps at (0, 30) | 0.162 ps at (-15, +5) | within 2 ps |
| hold_rising fall_constraint | 50, 50 | -43.074 | 28 | 0.999659 | 0.248 ps at (30, 0) | 0.107 ps at (+15, +15) | within 2 ps |
| hold_rising rise_constraint | 50, 50 | -25.89 | 28 | 0.999984 | 0.056 ps at (-20, 30) | 0.039 ps at (-25, +25) | within 2 ps |

## Coefficients

Units are ps per nm to the power of each term's order.

| arc | A | B | C | D | E | F | G | H | I |
|---|---|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 0.2784 | 0.1137 | 0.004564 | -0.0005787 | -5.604e-06 | 8.235e-06 | 0.001238 | 2.641e-05 | -1.413e-05 |
| setup_rising fall_constraint | 0.08824 | 0.06335 | -0.00447 | 0.01221 | 0.0002335 | -0.0004182 | -0.0005513 | 1.477e-05 | 1.14e-05 |
| hold_rising fall_constraint | 0.1516 | -0.02008 | 0.002854 | -0.01079 | -0.0001574 | 0.0003802 | 0.001024 | 8.188e-06 | -1.96e-05 |
| hold_rising rise_constraint | -0.2219 | -0.07191 | -0.002548 | 0.0007386 | 3.089e-05 | -2.015e-05 | -0.0005006 | -9.797e-06 | 3.307e-06 |

## Variance

Equation 2 as printed with σ = 10 nm for both inputs, split as Table II of the paper splits it (ps², with the share of the complete equation), beside the exact variance of the same cubic in Gaussian inputs. An arc is flagged when its first-order sigma is smaller than its third-order sigma.

| arc | first order | second order | complete | mixed | NMOS alone | PMOS alone | exact | σ first, complete (ps) | flag |
|---|---|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 9.042 (98.84 %) | 9.148 (99.99 %) | 9.149 (100.00 %) | 0.006849 (0.07 %) | 7.837 (85.67 %) | 1.304 (14.26 %) | 9.149 | 3.007, 3.025 | flagged |
| setup_rising fall_constraint | 1.18 (57.19 %) | 1.988 (96.37 %) | 2.063 (100.00 %) | 0.02095 (1.02 %) | 1.103 (53.45 %) | 0.9395 (45.54 %) | 2.082 | 1.086, 1.436 | flagged |
| hold_rising fall_constraint | 2.337 (87.08 %) | 2.624 (97.77 %) | 2.684 (100.00 %) | -0.01743 (-0.65 %) | 2.107 (78.52 %) | 0.594 (22.13 %) | 2.698 | 1.529, 1.638 | flagged |
| hold_rising rise_constraint | 5.439 (100.29 %) | 5.423 (99.99 %) | 5.423 (100.00 %) | 0.002444 (0.05 %) | 4.887 (90.10 %) | 0.5345 (9.86 %) | 5.424 | 2.332, 2.329 | no |

The fit sees the PMOS offsets of the valid interval only, so where that interval stops at zero the PMOS terms are fitted on one side of the nominal point, and equation 2 and the exact figure integrate the cubic over the whole Gaussian, including offsets that the kit's models do not cover.
