## Table II of the variance-equation paper

Table II of "Derivation of a Nonlinear Variance Equation and Its Application to SOI Technology" is recomputed by equation 2 from the coefficients printed in section III. The printed numbers are given in V/m, V/m² and V/m³, and each is read here as V per unit to the power of its order, with σ_T = 7.5 nm and σ_L = 10 nm in the same unit. Converting the coefficients consistently would leave every variance as in the m row. A value counts as reproduced within 0.05 % of the printed one. Values are in V².

| unit | complete | second order | first order | mixed terms | thickness alone | gate length alone |
|---|---|---|---|---|---|---|
| printed | 1.9736e-03 | 1.9727e-03 | 1.6162e-03 | -1.3319e-05 | 1.5208e-03 | 4.6612e-04 |
| m | 1.6162e-23, gap -100 % | 1.6162e-23, gap -100 % | 1.6162e-23, gap -100 % | 2.1237e-46, gap +100 % | 1.1727e-23, gap -100 % | 4.4352e-24, gap -100 % |
| µm | 1.6162e-11, gap -100 % | 1.6162e-11, gap -100 % | 1.6162e-11, gap -100 % | 2.1237e-22, gap +100 % | 1.1727e-11, gap -100 % | 4.4352e-12, gap -100 % |
| nm | 1.6092e-05, gap -99.2 % | 1.6091e-05, gap -99.2 % | 1.6162e-05, gap -99 % | 2.1005e-10, gap +100 % | 1.1646e-05, gap -99.2 % | 4.4453e-06, gap -99 % |
| Å | 1.2549e-03, gap -36.4 % | 9.0522e-04, gap -54.1 % | 1.6162e-03, reproduced | -1.9395e-07, gap +98.5 % | 7.0597e-04, gap -53.6 % | 5.4915e-04, gap +17.8 % |

The paper gives two readings of the nonlinear share and of the mixed share. Beside each is the ratio of printed Table II values that comes nearest to it, where one was found. No ratio of two printed values, or of their sums and differences, comes within 0.005 points of the 0.86 % in section V, which holds the digits of the 0.68 % in Table II in reverse order.

| share | where | printed | ratio of printed values | value |
|---|---|---|---|---|
| nonlinear share | section V | 18.1 % | 1 - first / complete | 18.109 % |
| nonlinear share | abstract | 18.7 % | 1 - first / (thickness alone + gate length alone) | 18.658 % |
| mixed share | Table II | -0.68 % | mixed / complete | -0.675 % |
| mixed share | section V | 0.86 % | none found |  |
| mixed share | abstract | -0.7 % | mixed / complete | -0.675 % |

Written by `tiskew table-ii tests/fixtures/variance_paper/coefficients.json` at commit 6dff5d18f842.
