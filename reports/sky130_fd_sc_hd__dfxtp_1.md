# sky130_fd_sc_hd__dfxtp_1

Made by `tiskew characterise sky130_fd_sc_hd__dfxtp_1` and `tiskew median` at commit d9cf4c135fb3.

## Constraints

Values are the far ends of the contour in ps, rows by clock slew and columns by data slew (ns).

### setup_rising rise_constraint (pulse setup/rise)

| clock slew | 0.01 | 0.03 | 0.05 | 0.1525 | 0.255 | 0.5 | 1 | 1.25 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 35.76 | 42.80 | 49.26 | 75.90 | 93.76 | 119.89 | 142.28 | 145.64 | 145.78 |
| 0.03 | 28.96 | 36.03 | 42.55 | 68.81 | 86.26 | 112.05 | 134.12 | 137.40 | 137.49 |
| 0.05 | 24.70 | 31.79 | 38.28 | 63.53 | 80.23 | 105.17 | 126.63 | 129.72 | 129.68 |
| 0.1525 | 14.49 | 21.45 | 27.76 | 51.01 | 65.85 | 87.55 | 105.05 | 106.83 | 105.68 |
| 0.255 | 10.48 | 17.38 | 23.50 | 46.08 | 60.23 | 80.72 | 96.68 | 97.76 | 95.97 |
| 0.3775 | 8.85 | 15.62 | 21.64 | 43.77 | 57.47 | 77.07 | 91.98 | 92.80 | 90.68 |
| 0.5 | 9.25 | 15.92 | 21.83 | 43.66 | 57.05 | 76.14 | 90.34 | 90.92 | 88.67 |
| 0.75 | 13.93 | 20.46 | 26.19 | 47.50 | 60.61 | 78.94 | 92.17 | 92.51 | 90.06 |
| 1 | 21.85 | 28.27 | 33.92 | 54.82 | 67.69 | 85.56 | 98.15 | 98.33 | 95.80 |
| 1.25 | 31.84 | 38.18 | 43.74 | 64.37 | 77.10 | 94.62 | 106.73 | 106.75 | 104.16 |
| 1.5 | 43.33 | 49.58 | 55.09 | 75.52 | 88.13 | 105.40 | 117.10 | 117.02 | 114.36 |

The kit's value at 0.01 ns on both pins is 50.83 ps.
Interpolation lies within 5 % or 2 ps of the direct search at all 13 off-grid points.

### setup_rising fall_constraint (pulse setup/fall)

| clock slew | 0.01 | 0.03 | 0.05 | 0.1525 | 0.255 | 0.5 | 1 | 1.25 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 83.11 | 91.40 | 100.33 | 148.12 | 194.22 | 286.71 | 430.89 | 491.28 | 546.94 |
| 0.03 | 74.71 | 82.99 | 91.92 | 139.81 | 186.12 | 278.64 | 422.99 | 483.40 | 539.02 |
| 0.05 | 68.24 | 76.51 | 85.47 | 133.45 | 179.70 | 271.73 | 415.89 | 476.36 | 532.06 |
| 0.1525 | 46.89 | 55.10 | 64.04 | 112.07 | 157.91 | 249.52 | 394.04 | 455.14 | 511.54 |
| 0.255 | 33.78 | 42.04 | 51.01 | 99.09 | 144.54 | 235.86 | 380.89 | 442.43 | 499.35 |
| 0.3775 | 23.09 | 31.48 | 40.50 | 88.44 | 133.36 | 224.46 | 369.77 | 431.67 | 488.99 |
| 0.5 | 15.59 | 24.10 | 33.22 | 81.07 | 125.62 | 216.35 | 361.76 | 423.85 | 481.45 |
| 0.75 | 6.33 | 15.04 | 24.28 | 72.17 | 116.26 | 206.46 | 351.70 | 413.98 | 471.81 |
| 1 | 2.57 | 11.36 | 20.66 | 68.55 | 112.38 | 202.23 | 347.37 | 409.67 | 467.60 |
| 1.25 | 2.69 | 11.49 | 20.80 | 68.55 | 112.22 | 201.80 | 346.82 | 409.20 | 467.19 |
| 1.5 | 5.70 | 14.48 | 23.75 | 71.30 | 114.77 | 204.15 | 349.05 | 411.43 | 469.55 |

The kit's value at 0.01 ns on both pins is 103.32 ps.
Interpolation lies within 5 % or 2 ps of the direct search at all 13 off-grid points.

### hold_rising fall_constraint (pulse hold/rise)

| clock slew | 0.01 | 0.03 | 0.05 | 0.1525 | 0.255 | 0.5 | 1 | 1.25 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | -38.20 | -46.51 | -55.48 | -103.45 | -146.17 | -226.93 | -350.74 | -402.33 | -449.95 |
| 0.03 | -31.54 | -39.85 | -48.83 | -96.98 | -139.88 | -221.34 | -346.83 | -399.21 | -447.59 |
| 0.05 | -26.00 | -34.11 | -43.06 | -91.17 | -134.19 | -216.20 | -343.38 | -396.76 | -446.04 |
| 0.1525 | -6.05 | -14.31 | -23.25 | -70.84 | -113.76 | -197.03 | -328.79 | -384.72 | -436.57 |
| 0.255 | 6.96 | -1.63 | -10.75 | -58.18 | -101.07 | -184.49 | -317.75 | -374.47 | -427.21 |
| 0.3775 | 17.87 | 9.04 | -0.32 | -48.00 | -90.68 | -174.08 | -308.25 | -365.65 | -418.94 |
| 0.5 | 25.45 | 16.49 | 7.11 | -40.79 | -83.45 | -166.78 | -301.45 | -359.18 | -412.94 |
| 0.75 | 34.28 | 25.32 | 15.90 | -32.00 | -74.60 | -158.02 | -293.15 | -351.38 | -405.67 |
| 1 | 37.39 | 28.50 | 19.12 | -28.49 | -70.95 | -154.42 | -289.98 | -348.53 | -403.17 |
| 1.25 | 36.90 | 28.04 | 18.71 | -28.51 | -70.70 | -154.19 | -289.96 | -348.80 | -403.75 |
| 1.5 | 33.74 | 24.96 | 15.73 | -31.16 | -73.00 | -156.42 | -292.39 | -351.33 | -406.47 |

The kit's value at 0.01 ns on both pins is -46.83 ps.
Interpolation lies within 5 % or 2 ps of the direct search at all 13 off-grid points.

### hold_rising rise_constraint (pulse hold/fall)

| clock slew | 0.01 | 0.03 | 0.05 | 0.1525 | 0.255 | 0.5 | 1 | 1.25 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | -20.53 | -27.58 | -34.16 | -57.09 | -70.70 | -88.38 | -97.09 | -94.54 | -89.13 |
| 0.03 | -15.78 | -22.88 | -29.26 | -51.50 | -64.77 | -82.22 | -90.96 | -88.53 | -83.24 |
| 0.05 | -12.49 | -19.57 | -25.91 | -47.62 | -60.61 | -77.74 | -86.41 | -84.08 | -78.95 |
| 0.1525 | -4.80 | -11.64 | -17.76 | -38.70 | -51.14 | -67.60 | -76.10 | -73.92 | -69.04 |
| 0.255 | -2.12 | -8.89 | -14.81 | -35.50 | -47.67 | -63.93 | -72.49 | -70.40 | -65.71 |
| 0.3775 | -1.74 | -8.36 | -14.22 | -34.74 | -46.77 | -62.79 | -71.41 | -69.49 | -64.90 |
| 0.5 | -3.24 | -9.78 | -15.48 | -35.92 | -47.87 | -63.76 | -72.38 | -70.53 | -66.06 |
| 0.75 | -9.80 | -16.15 | -21.73 | -41.90 | -53.75 | -69.44 | -78.14 | -76.40 | -72.10 |
| 1 | -19.21 | -25.48 | -30.99 | -50.92 | -62.68 | -78.27 | -86.87 | -85.27 | -81.19 |
| 1.25 | -30.44 | -36.66 | -42.12 | -61.85 | -73.62 | -89.07 | -97.63 | -96.00 | -91.97 |
| 1.5 | -43.03 | -49.17 | -54.55 | -74.18 | -85.91 | -101.26 | -109.76 | -108.20 | -104.17 |

The kit's value at 0.01 ns on both pins is -28.52 ps.
Interpolation lies within 5 % or 2 ps of the direct search at all 13 off-grid points.

## Contours at the study slews

| pulse | setup far end (ps) | hold far end (ps) | setup branch points | ends by | converged | hold branch points | ends by | converged |
|---|---|---|---|---|---|---|---|---|
| rise first | 38.28 | -43.06 | 5 | shortest complete pulse passes | True | 5 | shortest complete pulse passes | False |
| fall first | 85.47 | -25.91 | 12 | count limit | True | 12 | count limit | True |

The knee is where the contour crosses the diagonal through the corner of the two far ends, found by one search along that diagonal. Both skews of the knee pass together. The excess is the distance of each knee coordinate from its far end, which is the same on both axes along the diagonal. The knee is not written into the Liberty.

| pulse | knee setup (ps) | knee hold (ps) | window (ps) | excess (ps) | data ramp (ps) | note |
|---|---|---|---|---|---|---|
| rise first | n/a | n/a | n/a | n/a | 83.33 | the knee lies where the pulse is incomplete: the shortest complete pulse on the diagonal (82.84 ps, 1.49 ps) already passes |
| fall first | 120.15 | 8.78 | 128.93 | 34.69 | 83.33 |  |

Rise-first pulse, setup branch (ps):

| hold skew | setup skew | window |
|---|---|---|
| 2083.33 | 38.284 | 2121.62 |
| 956.94 | 38.278 | 995.21 |
| 456.94 | 38.285 | 495.22 |
| 206.94 | 38.280 | 245.22 |
| 81.94 | 38.297 | 120.23 |

Rise-first pulse, hold branch (ps):

| setup skew | hold skew | window |
|---|---|---|
| 2083.33 | -43.064 | 2040.27 |
| 1038.28 | -42.828 | 995.46 |
| 538.28 | -42.583 | 495.70 |
| 288.28 | -42.329 | 245.96 |
| 163.28 | -39.591 | 123.69 |

Fall-first pulse, setup branch (ps):

| hold skew | setup skew | window |
|---|---|---|
| 2083.33 | 85.467 | 2168.80 |
| 974.09 | 85.467 | 1059.56 |
| 474.09 | 85.455 | 559.55 |
| 224.09 | 85.467 | 309.56 |
| 99.09 | 85.242 | 184.34 |
| 38.09 | 98.299 | 136.39 |
| 6.09 | 124.239 | 130.33 |
| -9.91 | 174.393 | 164.49 |
| -17.91 | 224.963 | 207.06 |
| -21.91 | 268.323 | 246.42 |
| -23.91 | 309.147 | 285.24 |
| -24.91 | 350.423 | 325.52 |

Fall-first pulse, hold branch (ps):

| setup skew | hold skew | window |
|---|---|---|
| 2083.33 | -25.906 | 2057.43 |
| 1085.47 | -25.852 | 1059.61 |
| 585.47 | -25.804 | 559.66 |
| 335.47 | -24.623 | 310.84 |
| 210.47 | -15.980 | 194.49 |
| 149.47 | -4.305 | 145.16 |
| 117.47 | 10.887 | 128.35 |
| 101.47 | 32.867 | 134.33 |
| 93.47 | 46.961 | 140.43 |
| 89.47 | 56.151 | 145.62 |
| 87.47 | 62.213 | 149.68 |
| 86.47 | 65.904 | 152.37 |

## Clock pulse width

Each width is the wider of the pulses that store a 1 and a 0, between the 50 % points, in ps. A pulse narrower than the clock ramp is a triangle that stops short of the rail.

### high pulse, rise_constraint

| clock slew (ns) | width | kit | clock ramp |
|---|---|---|---|
| 0.01 | 96.41 | 168.69 | 16.67 |
| 0.255 | 148.86 | n/a | 425.00 |
| 0.5 | 185.62 | 833.33 | 833.33 |
| 1 | 214.21 | n/a | 1666.67 |
| 1.5 | 214.01 | 2500.00 | 2500.00 |

Interpolation lies within 5 % or 2 ps of the direct search at all 4 midpoints.

### low pulse, fall_constraint

| clock slew (ns) | width | kit | clock ramp |
|---|---|---|---|
| 0.01 | 127.97 | 208.23 | 16.67 |
| 0.255 | 241.82 | n/a | 425.00 |
| 0.5 | 347.75 | 833.33 | 833.33 |
| 1 | 514.81 | n/a | 1666.67 |
| 1.5 | 656.51 | 2500.00 | 2500.00 |

Interpolation lies within 5 % or 2 ps of the direct search at all 4 midpoints.

## Clock to output

The median error of the 196 delay and slew entries of this cell against the kit's tt tables is 24.56 %, against a bar of 25 %, taken from the rows of signoff's reference comparison of the written library. signoff's median over the whole library is 24.56 %.

## Pin capacitance

| measurement | pF |
|---|---|
| clock_rise | 0.001331 |
| clock_fall | 0.001330 |
| data_rise | 0.001089 |
| data_fall | 0.001091 |
