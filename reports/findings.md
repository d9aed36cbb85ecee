# Findings against the kit

Written by `tiskew study sky130_fd_sc_hd__dfxtp_1` at commit 6dff5d18f842.

Each constraint arc measured on the plain netlist is set against the kit's shipped table at every slew pair of both grids. The kit's tables were taken from extracted layouts, so a difference can come from parasitics that the plain netlist lacks as well as from the table itself, and the report claims no more than the difference. A shipped value is optimistic where it is smaller than the measured one, because a timer would then pass what the netlist fails, and pessimistic where it is larger.

Many differences are one shift of the whole capture window. The shift at one entry of a pulse is ((hold_kit − hold_measured) − (setup_kit − setup_measured)) / 2, positive where the kit's window lies later than the measured one, and the cell's median shift is the median over every entry of both pulses. A pulse is named by the edge on which the data pin moves first, and its window is the setup plus the hold of its two arcs.

## Ranking

1. Pulses whose shipped window is narrower than the measured one come first, by the narrowing at the worst grid entry, because no common offset makes a window narrower.
2. Arcs whose shipped value is optimistic follow, by measured − shipped at the worst grid entry, with the cell's median shift beside them.
3. Arcs with a process surface are then ranked by their third-order sigma at the slews of the surface, with the first-order flag.
4. Devices are ranked last by |sensitivity| × 10 nm at their largest over the arcs, with the arcs they lead, where a device leads an arc when it is among that arc's three largest.

Each list is sorted largest first, with ties by cell and name. A difference is given in units of the arc's third-order sigma only at the slews where its surface was measured, because the sigma at one slew pair says nothing about another. A cell left out of the timing library keeps its place and is marked.

### Narrowed windows

| cell | pulse | narrowing (ps) | slews (ns) |
|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | D fall first | 51.32 | 1.5, 1.5 |

### Optimistic arcs

| cell | arc | measured − shipped (ps) | slews (ns) | in third-order σ | cell's median shift (ps) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | 102.36 | 1.5, 0.01 | n/a | +9.60 |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | 96.65 | 0.01, 1.5 | n/a | +9.60 |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | 88.72 | 1.5, 0.01 | n/a | +9.60 |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | 67.85 | 0.01, 1.5 | n/a | +9.60 |

### Third-order sigma

| cell | arc | σ complete (ps) | slews (ns) | first-order flag |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | 3.023 | 0.05, 0.05 | flagged |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | 2.314 | 0.05, 0.05 | no |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | 1.626 | 0.05, 0.05 | flagged |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | 1.435 | 0.05, 0.05 | flagged |

### Devices

| cell | device | model | W (µm) | at 10 nm (ps) | largest in | leads |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | X17 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 1.782 | D setup_rising rise_constraint | D hold_rising rise_constraint, D setup_rising fall_constraint, D setup_rising rise_constraint |
| sky130_fd_sc_hd__dfxtp_1 | X20 | sky130_fd_pr__pfet_01v8_hvt | 0.64 | 1.450 | D setup_rising fall_constraint | D hold_rising fall_constraint, D setup_rising fall_constraint |
| sky130_fd_sc_hd__dfxtp_1 | X6 | sky130_fd_pr__pfet_01v8_hvt | 0.75 | 1.405 | D setup_rising rise_constraint | D setup_rising fall_constraint, D setup_rising rise_constraint |
| sky130_fd_sc_hd__dfxtp_1 | X18 | sky130_fd_pr__nfet_01v8 | 0.42 | 1.290 | D setup_rising fall_constraint | D hold_rising fall_constraint, D hold_rising rise_constraint |
| sky130_fd_sc_hd__dfxtp_1 | X21 | sky130_fd_pr__nfet_01v8 | 0.42 | 1.222 | D setup_rising rise_constraint | D hold_rising rise_constraint, D setup_rising rise_constraint |
| sky130_fd_sc_hd__dfxtp_1 | X5 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 1.020 | D setup_rising fall_constraint | none |
| sky130_fd_sc_hd__dfxtp_1 | X15 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.983 | D hold_rising fall_constraint | D hold_rising fall_constraint |
| sky130_fd_sc_hd__dfxtp_1 | X7 | sky130_fd_pr__nfet_01v8 | 0.64 | 0.694 | D setup_rising fall_constraint | none |
| sky130_fd_sc_hd__dfxtp_1 | X4 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.526 | D setup_rising fall_constraint | none |
| sky130_fd_sc_hd__dfxtp_1 | X13 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.437 | D setup_rising fall_constraint | none |
| sky130_fd_sc_hd__dfxtp_1 | X16 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.396 | D setup_rising fall_constraint | none |
| sky130_fd_sc_hd__dfxtp_1 | X19 | sky130_fd_pr__pfet_01v8_hvt | 0.64 | 0.306 | D setup_rising fall_constraint | none |
| sky130_fd_sc_hd__dfxtp_1 | X9 | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.282 | D hold_rising fall_constraint | none |
| sky130_fd_sc_hd__dfxtp_1 | X10 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.272 | D setup_rising fall_constraint | none |
| sky130_fd_sc_hd__dfxtp_1 | X14 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.268 | D setup_rising fall_constraint | none |
| sky130_fd_sc_hd__dfxtp_1 | X1 | sky130_fd_pr__nfet_01v8 | 0.65 | 0.253 | D hold_rising fall_constraint | none |
| sky130_fd_sc_hd__dfxtp_1 | X2 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.243 | D hold_rising rise_constraint | none |
| sky130_fd_sc_hd__dfxtp_1 | X3 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.237 | D setup_rising fall_constraint | none |
| sky130_fd_sc_hd__dfxtp_1 | X12 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.200 | D setup_rising rise_constraint | none |
| sky130_fd_sc_hd__dfxtp_1 | X11 | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.148 | D hold_rising fall_constraint | none |
| sky130_fd_sc_hd__dfxtp_1 | X0 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.146 | D setup_rising fall_constraint | none |
| sky130_fd_sc_hd__dfxtp_1 | X23 | sky130_fd_pr__nfet_01v8 | 0.65 | 0.042 | D hold_rising fall_constraint | none |
| sky130_fd_sc_hd__dfxtp_1 | X8 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.028 | D hold_rising fall_constraint | none |
| sky130_fd_sc_hd__dfxtp_1 | X22 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.011 | D hold_rising fall_constraint | none |

## sky130_fd_sc_hd__dfxtp_1

Pin D against CLK, studied at a clock slew of 0.05 ns and a data slew of 0.05 ns.

### Kit comparison

Values in ps and slews in ns. The difference is shipped − measured, and where the kit's grid does not hold the study slews it is taken at the nearest common grid entry.

| arc | far end at study slews | knee setup, hold | kit's entry | shipped | measured there | difference | in third-order σ | worst optimistic | at | entries compared | without a value |
|---|---|---|---|---|---|---|---|---|---|---|---|
| D setup_rising rise_constraint | 38.28 | shortest complete pulse passes | nearest, 0.01, 0.01 | 50.83 | 35.76 | +15.07 | n/a | 88.72 | 1.5, 0.01 | 9 | none |
| D setup_rising fall_constraint | 85.47 | 120.15, 8.78 | nearest, 0.01, 0.01 | 103.32 | 83.11 | +20.21 | n/a | 102.36 | 1.5, 0.01 | 9 | none |
| D hold_rising fall_constraint | -43.06 | shortest complete pulse passes | nearest, 0.01, 0.01 | -46.83 | -38.20 | -8.63 | n/a | 67.85 | 0.01, 1.5 | 9 | none |
| D hold_rising rise_constraint | -25.91 | 120.15, 8.78 | nearest, 0.01, 0.01 | -28.52 | -20.53 | -7.98 | n/a | 96.65 | 0.01, 1.5 | 9 | none |

### Windows

Windows (setup + hold) in ps at every common slew pair (ns). The narrowing is measured − shipped, and the shift is positive where the kit's window lies later.

| pulse | slews | shipped | measured | narrowing | shift |
|---|---|---|---|---|---|
| D rise first | 0.01, 0.01 | 4.00 | -2.45 | -6.45 | -11.85 |
| D rise first | 0.01, 0.5 | -86.33 | -107.04 | -20.71 | -34.71 |
| D rise first | 0.01, 1.5 | -274.32 | -304.17 | -29.85 | -82.78 |
| D rise first | 0.5, 0.01 | 45.50 | 34.70 | -10.80 | +32.79 |
| D rise first | 0.5, 0.5 | -57.04 | -90.64 | -33.60 | +9.15 |
| D rise first | 0.5, 1.5 | -267.00 | -324.27 | -57.28 | -30.36 |
| D rise first | 1.5, 0.01 | 95.55 | 77.06 | -18.49 | +97.97 |
| D rise first | 1.5, 0.5 | -9.43 | -51.03 | -41.60 | +75.77 |
| D rise first | 1.5, 1.5 | -224.27 | -292.11 | -67.84 | +37.63 |
| D fall first | 0.01, 0.01 | 74.80 | 62.58 | -12.22 | -14.09 |
| D fall first | 0.01, 0.5 | 187.11 | 198.32 | +11.22 | -37.67 |
| D fall first | 0.01, 1.5 | 434.91 | 457.81 | +22.90 | -85.20 |
| D fall first | 0.5, 0.01 | 24.75 | 12.35 | -12.40 | +32.60 |
| D fall first | 0.5, 0.5 | 139.50 | 152.59 | +13.09 | +10.05 |
| D fall first | 0.5, 1.5 | 383.64 | 415.39 | +31.75 | -32.44 |
| D fall first | 1.5, 0.01 | -38.72 | -37.33 | +1.39 | +101.66 |
| D fall first | 1.5, 0.5 | 73.58 | 102.90 | +29.32 | +80.48 |
| D fall first | 1.5, 1.5 | 314.06 | 365.37 | +51.32 | +40.28 |

The cell's median shift is +9.60 ps.

### Variance

Equation 2 of the variance-equation paper at σ = 10 nm, split as its Table II (ps², with the share of the complete equation), at the slews of each surface. NMOS is the first input and PMOS the second.

| arc | slews (ns) | first order | second order | complete | mixed | NMOS alone | PMOS alone | σ first, complete (ps) | flag | worst unseen (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| D setup_rising rise_constraint | 0.05, 0.05 | 9.03 (98.84 %) | 9.135 (99.99 %) | 9.136 (100.00 %) | 0.00575 (0.06 %) | 7.833 (85.74 %) | 1.297 (14.20 %) | 3.005, 3.023 | flagged | 0.047 |
| D setup_rising fall_constraint | 0.05, 0.05 | 1.178 (57.18 %) | 1.985 (96.38 %) | 2.06 (100.00 %) | 0.01992 (0.97 %) | 1.101 (53.47 %) | 0.9386 (45.57 %) | 1.085, 1.435 | flagged | 0.165 |
| D hold_rising fall_constraint | 0.05, 0.05 | 2.344 (88.61 %) | 2.589 (97.90 %) | 2.645 (100.00 %) | -0.01861 (-0.70 %) | 2.103 (79.50 %) | 0.5608 (21.20 %) | 1.531, 1.626 | flagged | 0.109 |
| D hold_rising rise_constraint | 0.05, 0.05 | 5.392 (100.72 %) | 5.353 (99.99 %) | 5.353 (100.00 %) | 0.00219 (0.04 %) | 4.884 (91.22 %) | 0.4678 (8.74 %) | 2.322, 2.314 | no | 0.032 |

### Model range

- PMOS -30 nm: ngspice stops (Fatal: Vsat at current temperature = -32780 is not positive.)
- PMOS -20 nm: the saturation current of pfet_01v8_hvt W 0.42 µm does not rise as the channel shortens (46.53 µA at -20 nm against 54.28 µA at -10 nm)
- PMOS -10 nm: the saturation current of pfet_01v8_hvt W 0.42 µm does not rise as the channel shortens (54.28 µA at -10 nm against 55.44 µA at 0 nm)

### Monte Carlo

Variances in ps². The interval is that of the sample variance, and its width is what the test can resolve, also given relative to the sample variance.

| arc | valid draws | outside the models | sample | interval | width | resolution | equation 2 | truncated | worst draw (ps) |
|---|---|---|---|---|---|---|---|---|---|
| D setup_rising rise_constraint | 103 | 97 | 8.178 | 6.327 to 10.98 | 4.657 | -23 % to +34 % | 9.136, inside | 8.545, inside | 0.046 |
| D setup_rising fall_constraint | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| D hold_rising fall_constraint | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| D hold_rising rise_constraint | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a |

### Leading devices

The three devices with the largest sensitivity of each arc, and the far-end shift of a 10 nm length offset.

| arc | device | model | polarity | W (µm) | ps/nm | at 10 nm (ps) |
|---|---|---|---|---|---|---|
| D setup_rising rise_constraint | X17 | sky130_fd_pr__special_nfet_01v8 | nmos | 0.36 | +0.1782 | 1.782 |
| D setup_rising rise_constraint | X6 | sky130_fd_pr__pfet_01v8_hvt | pmos | 0.75 | +0.1405 | 1.405 |
| D setup_rising rise_constraint | X21 | sky130_fd_pr__nfet_01v8 | nmos | 0.42 | +0.1222 | 1.222 |
| D setup_rising fall_constraint | X17 | sky130_fd_pr__special_nfet_01v8 | nmos | 0.36 | +0.1733 | 1.733 |
| D setup_rising fall_constraint | X20 | sky130_fd_pr__pfet_01v8_hvt | pmos | 0.64 | -0.1450 | 1.450 |
| D setup_rising fall_constraint | X6 | sky130_fd_pr__pfet_01v8_hvt | pmos | 0.75 | +0.1343 | 1.343 |
| D hold_rising fall_constraint | X20 | sky130_fd_pr__pfet_01v8_hvt | pmos | 0.64 | +0.1184 | 1.184 |
| D hold_rising fall_constraint | X18 | sky130_fd_pr__nfet_01v8 | nmos | 0.42 | +0.1075 | 1.075 |
| D hold_rising fall_constraint | X15 | sky130_fd_pr__special_nfet_01v8 | nmos | 0.36 | +0.0983 | 0.983 |
| D hold_rising rise_constraint | X17 | sky130_fd_pr__special_nfet_01v8 | nmos | 0.36 | -0.1366 | 1.366 |
| D hold_rising rise_constraint | X21 | sky130_fd_pr__nfet_01v8 | nmos | 0.42 | -0.1066 | 1.066 |
| D hold_rising rise_constraint | X18 | sky130_fd_pr__nfet_01v8 | nmos | 0.42 | +0.0774 | 0.774 |

## Differences against the kit

Constraint differences are shipped − measured in ps at every common grid entry of every arc. Delay and slew differences are 100 × (own − kit) / kit in percent, taken from the rows of signoff's reference comparison of the written library and pooled over the four tables.

![Constraint differences, shipped − measured](constraint_differences.png)

```
Constraint differences, shipped − measured
-110 to -100 ps 1 ##########
 -100 to -90 ps 2 ####################
  -90 to -80 ps 1 ##########
  -80 to -70 ps 0
  -70 to -60 ps 2 ####################
  -60 to -50 ps 1 ##########
  -50 to -40 ps 2 ####################
  -40 to -30 ps 0
  -30 to -20 ps 3 ##############################
  -20 to -10 ps 1 ##########
    -10 to 0 ps 4 ########################################
     0 to 10 ps 2 ####################
    10 to 20 ps 3 ##############################
    20 to 30 ps 2 ####################
    30 to 40 ps 3 ##############################
    40 to 50 ps 1 ##########
    50 to 60 ps 1 ##########
    60 to 70 ps 1 ##########
    70 to 80 ps 2 ####################
    80 to 90 ps 0
   90 to 100 ps 2 ####################
  100 to 110 ps 2 ####################
count 36, median 5.58 ps, 10th percentile -78.29 ps, 90th percentile 85.16 ps
```

![Delay and slew differences, own against kit](delay_differences.png)

```
Delay and slew differences, own against kit
-50 to -48 %  3 #####
-48 to -46 %  1 ##
-46 to -44 %  2 ####
-44 to -42 %  7 ############
-42 to -40 %  7 ############
-40 to -38 %  9 ###############
-38 to -36 % 24 ########################################
-36 to -34 %  8 ##############
-34 to -32 % 10 #################
-32 to -30 % 10 #################
-30 to -28 %  4 #######
-28 to -26 %  3 #####
-26 to -24 % 13 ######################
-24 to -22 %  7 ############
-22 to -20 %  2 ####
-20 to -18 %  6 ##########
-18 to -16 %  4 #######
-16 to -14 %  7 ############
-14 to -12 %  1 ##
-12 to -10 %  0
 -10 to -8 %  7 ############
  -8 to -6 % 14 ########################
  -6 to -4 % 13 ######################
  -4 to -2 %  0
   -2 to 0 %  1 ##
    0 to 2 %  0
    2 to 4 %  3 #####
    4 to 6 %  9 ###############
    6 to 8 %  0
   8 to 10 %  0
  10 to 12 %  7 ############
  12 to 14 % 10 #################
  14 to 16 %  4 #######
count 196, median -24.56 %, 10th percentile -39.92 %, 90th percentile 11.55 %
```

| table | entries | median (%) | 10th percentile (%) | 90th percentile (%) |
|---|---|---|---|---|
| cell_rise | 49 | -28.41 | -37.94 | -0.13 |
| cell_fall | 49 | -37.84 | -42.98 | -20.33 |
| rise_transition | 49 | 5.56 | -36.86 | 13.98 |
| fall_transition | 49 | -14.98 | -36.52 | -5.44 |
