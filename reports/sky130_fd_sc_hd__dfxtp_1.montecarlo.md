# sky130_fd_sc_hd__dfxtp_1 Monte Carlo of D setup_rising rise_constraint

Written by `tiskew study sky130_fd_sc_hd__dfxtp_1` at commit 6dff5d18f842, at the tt corner and slews of 50 ps (clock) and 50 ps (data). 200 pairs of drawn-length offsets are drawn from `numpy.random.default_rng(20001224)`, each from N(0, (10 nm)²), and applied as the BSIM4 XL of every NMOS and every PMOS. A draw outside the valid intervals (NMOS -30 nm to +30 nm, PMOS +0 nm to +30 nm) is counted and not simulated. The valid draws run in sessions of the fixed chunks of 25 draws, each a far-end search about its fitted value.

| figure | value |
|---|---|
| draws | 200 |
| valid, simulated | 103 |
| outside the valid intervals | 97 (NMOS side 0, PMOS side 97) |
| transients a search | 6.69 |
| worst draw against the fit | 0.0458 ps at draw 152 (NMOS +9.772 nm, PMOS +9.813 nm), bound 2 ps |
| sample variance of the valid draws (ps²) | 8.178 |
| two-sided 95 % chi-square interval (ps²) | 6.327 to 10.98 |
| interval against the sample variance | -22.6 % to +34.3 % |
| equation 2 over the whole Gaussian (ps²) | 9.136, inside |
| exact variance of the fitted cubic over the valid region (ps²) | 8.545, inside |
| seeds drawn on the fitted cubic in place of ngspice | 20000 |
| share of those seeds with the truncated figure outside its interval | 5.47 % (524 above, 571 below) |

The interval spans -22.6 % to +34.3 % of the sample variance, which is what this test can resolve. The nonlinear share of equation 2 for this arc is 1.16 %, so the draws cannot tell equation 2 from its first-order term. Equation 2 integrates the cubic over the whole Gaussian, while the draws cover the valid region only, so the truncated figure is the one the draws test, and equation 2 against the draws stays on the list of unmet figures. A 95 % interval misses the true variance by chance at about one seed in 20, so a miss at the committed seed is weighed against the share of seeds in the table whose truncated figure falls outside when the draws are taken on the fitted cubic itself.
