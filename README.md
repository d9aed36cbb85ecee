# tiskew

tiskew measures how fragile the setup and hold constraints of sky130_fd_sc_hd sequential cells are. It traces the interdependent setup-hold contour of each constraint arc with ngspice and writes the far ends of the contour as a Liberty file that OpenSTA and Yosys read. It then measures the far ends again over drawn-length offsets of every NMOS and every PMOS, fits the nine-term response surface and applies the third-order variance equation of Rowlands and Dimitrijević ("Derivation of a Nonlinear Variance Equation and Its Application to SOI Technology", section II).

Every number comes from the project's own ngspice runs on the kit's plain SPICE netlists at the tt corner, through `libs.tech/combined/sky130.lib.spice`. Thresholds, slew thresholds, units, voltage, temperature and the pushout criterion are read from the kit's tt Liberty header.

## Commands

Two commands set everything up on a fresh machine, from the root of a clone:

| command | what it does |
|---|---|
| `make run` | creates `build/venv`, installs the package, characterises sky130_fd_sc_hd__dfxtp_1 and writes `build/lib/tt/tiskew__tt_025C_1v80.lib` with a short report under `build/results/`, measures the process surface of its D setup `rise_constraint` with the model range, fit and equation 2 (`tiskew surface`) and runs 200 Monte Carlo draws of the same arc against the fit and the chi-square interval (`tiskew montecarlo`), takes each cell's kit median from signoff's comparison of that library with the kit's tables (`tiskew median`), then reads the library after the kit's, maps a register design onto it with Yosys, and times register paths with OpenSTA against ngspice (`tiskew read`, `tiskew map`, `tiskew paths`) |
| `make test` | creates `build/venv` if needed and runs the tests with pytest |

`make run CELL=NAME` characterises another cell once it is supported. `TISKEW_JOBS` sets the number of ngspice sessions run at once (default: the cores this process may use). Each session runs one thread.

`python -m tiskew grid CELL` grows the cell's constraint grid from the kit's 3 by 3 index until bilinear interpolation lies within 5 % or 2 ps of a direct search at the midpoint of every grid cell, and grows the clock pulse-width axis from the kit's three slews by the same rule (`--arcs constraint` or `--arcs pulse` takes one of them). It writes both to `tiskew/grids/CELL.json`. That file is generated and committed, and `make run` measures what it holds.

`make study` runs `make run` and then `python -m tiskew study CELLS` (`CELLS` defaults to `CELL`), which measures the surfaces of all four constraint arcs of each cell's constrained pin, runs the Monte Carlo draws of its arc with the largest third-order variance and the sensitivity and interaction of every transistor, and writes `reports/findings.md`, which ranks the cells, arcs and devices to look at, with histograms of the differences against the kit beside it, and a short report of the surfaces, the Monte Carlo run and the devices of each cell. It also runs `python -m tiskew table-ii tests/fixtures/variance_paper/coefficients.json`, which recomputes Table II of the variance-equation paper from its printed coefficients into `reports/table_ii.md`, and `python -m tiskew searches CELL`, which searches the cell's committed constraint grid twice from an empty cache, once with the bisection of the first build and once with the Illinois search that `make run` uses, and writes the transients a search, the wall time of each and the largest difference between their values to `reports/searches.md`. It is not part of CI.

## Tools the project needs

| tool | used for |
|---|---|
| ngspice 45 | every measurement, run as `ngspice -b -n` |
| OpenSTA (`sta`) and Yosys | reading the written Liberty after the kit's, timing register paths and mapping a register design, in `make run`, the tests and sign-off |
| `signoff` | the project's sign-off of the written Liberty |
| `$PDK_ROOT` with sky130A | netlists, models, LEF and the kit's tt Liberty |
| Python 3.11 with numpy, scipy, scikit-learn, sympy, liberty-parser, matplotlib and pytest | installed into `build/venv` by the make targets |

Sign-off is `signoff run signoff/tiskew.toml`, which `.ci/run` runs after `make run` and `make test`. `make run` also runs its reference comparison alone (`--only reference`), whose rows give each cell's own kit median, and a cell whose median misses 25 % is left out of the library. Only a last line of SIGNOFF PASS is signed off. Open items of the specification stand in `signoff/pending`, which CI prints.

## Layout

| path | holds |
|---|---|
| `tiskew/` | the package: kit reading, deck generation, sessions and cache, contour searches, Liberty writer |
| `tiskew/decks/` | SPICE deck templates |
| `tiskew/variation/` | length-offset model copies and the model range, process surfaces, the fit of equation 3, equation 2 and the exact variance, Monte Carlo statistics, device sensitivities |
| `tiskew/report/` | the cell reports, the Monte Carlo and device reports, the findings report and its histograms |
| `tcl/` | OpenSTA scripts of the timed paths, of reading after the kit and of the load past `max_capacitance` |
| `yosys/` | Yosys scripts of the mapping and of reading after the kit |
| `tiskew/grids/` | committed constraint grids and pulse-width axes, written by `tiskew grid` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `liberty/` | the committed library, written by `make run` |
| `reports/` | short reports, each naming the run that made it (`paths.md` is written by `tiskew paths`, `searches.md` by `tiskew searches`, `findings.md` with its two PNG histograms and `CELL.surface.md`, `CELL.montecarlo.md` and `CELL.devices.md` by `tiskew study`, `table_ii.md` by `tiskew table-ii`) |
| `doc/` | the reference manual, the CI budget and the design review table |
| `tests/` | pytest, with `cases/` (own inputs), `fixtures/` (files from elsewhere) and `faults/` (planted bugs) |
