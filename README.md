# tiskew

tiskew measures how fragile the setup and hold constraints of sky130_fd_sc_hd sequential cells are. It traces the interdependent setup-hold contour of each constraint arc with ngspice and writes the far ends of the contour as a Liberty file that OpenSTA and Yosys read. It then measures the far ends again over drawn-length offsets of every NMOS and every PMOS, fits the nine-term response surface and applies the third-order variance equation of Rowlands and Dimitrijević ("Derivation of a Nonlinear Variance Equation and Its Application to SOI Technology", section II).

Every number comes from the project's own ngspice runs on the kit's plain SPICE netlists at the tt corner, through `libs.tech/combined/sky130.lib.spice`. Thresholds, slew thresholds, units, voltage, temperature and the pushout criterion are read from the kit's tt Liberty header.

## Commands

Two commands set everything up on a fresh machine, from the root of a clone:

| command | what it does |
|---|---|
| `make run` | creates `build/venv`, installs the package, characterises CI's sample (today sky130_fd_sc_hd__dfxtp_1) and assembles the library (`tiskew characterise`), measures the process surface of its D setup `rise_constraint` with the model range, fit and equation 2 (`tiskew surface`) and runs 200 Monte Carlo draws of the same arc against the fit and the chi-square interval (`tiskew montecarlo`), takes each cell's kit median from signoff's comparison of that library with the kit's tables (`tiskew median`), then reads the library after the kit's, maps a register design onto it with Yosys, and times register paths with OpenSTA against ngspice (`tiskew read`, `tiskew map`, `tiskew paths`) |
| `make test` | creates `build/venv` if needed and runs the tests with pytest |

`python -m tiskew characterise CELL...` characterises the named cells (full names, for example sky130_fd_sc_hd__dfxtp_1) and assembles the library again, and without a cell it takes CI's sample. `python -m tiskew COMMAND --help` lists the arguments of a command with their defaults. `TISKEW_JOBS` sets the number of ngspice sessions run at once (default: the cores this process may use). Each session runs one thread. Sessions already in `build/cache/` are read back and not simulated again.

From an empty cache on 2 cores, `make run` takes a little over half an hour. In the clean-clone CI run at commit 4585cd3 (the stage table of `doc/ci.rst`), its simulation stages took 1,872 s, and its set-up, reference comparison, kit median, reading and mapping shared a further 176 s with sign-off.

`python -m tiskew grid CELL` grows the cell's constraint grid from the kit's 3 by 3 index until bilinear interpolation lies within 5 % or 2 ps of a direct search at the midpoint of every grid cell, and grows the clock pulse-width axis from the kit's three slews by the same rule (`--arcs constraint` or `--arcs pulse` takes one of them). It writes both to `tiskew/grids/CELL.json`. That file is generated and committed, and `make run` measures what it holds.

`make study` runs `make run` and then `python -m tiskew study CELLS` (`CELLS` defaults to CI's sample), which measures the surfaces of all four constraint arcs of each cell's constrained pin, runs the Monte Carlo draws of its arc with the largest third-order variance and the sensitivity and interaction of every transistor, and writes `reports/findings.md`, which ranks the cells, arcs and devices to look at, with histograms of the differences against the kit beside it, and a short report of the surfaces, the Monte Carlo run and the devices of each cell. It also runs `python -m tiskew table-ii tests/fixtures/variance_paper/coefficients.json`, which recomputes Table II of the variance-equation paper from its printed coefficients into `reports/table_ii.md`, and `python -m tiskew searches`, which searches the sample cell's committed constraint grid twice from an empty cache, once with the bisection of the first build and once with the Illinois search that `make run` uses, and writes the transients a search, the wall time of each and the largest difference between their values to `reports/searches.md`. It is not part of CI.

An error in the input, such as an unknown cell, a cell with no sequential function, an unset `PDK_ROOT` or one without sky130A, or a garbled grid file, ends with one line `tiskew: ...` that names the input and what is wrong, and exit status 1.

## Supported cells

sky130_fd_sc_hd__dfxtp_1 is the only supported cell. sky130_fd_sc_hd__dfrtp_4, sdfxtp_1, edfxtp_1, dlxtn_1 and dlclkp_4 are not characterised yet and stand on `signoff/pending`.

## Outputs

`tiskew characterise` rewrites the cell file of each cell it is given and then assembles the library from every cell file in name order. A cell is taken from the fresh file where this build wrote one, and otherwise from its committed copy in `liberty/cells/`.

| output | path | written by |
|---|---|---|
| cell file | `build/lib/tt/cells/CELL.lib` | `tiskew characterise` |
| assembled library | `build/lib/tt/tiskew__tt_025C_1v80.lib` | `tiskew characterise`, and rewritten by `tiskew median` without a cell whose kit median misses |
| cell results and report | `build/results/CELL.json` and `CELL.md` | `tiskew characterise`, with the kit median added by `tiskew median` |
| surface and Monte Carlo results | `build/results/CELL.surface.*` and `CELL.montecarlo.*` | `tiskew surface`, `tiskew montecarlo` |
| timed paths | `build/results/paths.json` and `paths.md` | `tiskew paths` |
| study records | `build/results/CELL.study.json` | `tiskew study` |
| session folders and cache | `build/runs/`, `build/cache/` | every ngspice run |
| committed short reports | `reports/` | `tiskew study`, `tiskew searches` and `tiskew table-ii` in `make study`, and copies of the reports above |

The committed copies are the cell files in `liberty/cells/` and the assembled `liberty/tiskew__tt_025C_1v80.lib`. Sign-off's rebuilt check compares the fresh file of each sample cell with its committed copy, and the assembled library with the committed one, and fails where a Liberty figure differs by more than 1 % or 0.5 ps. The copies are refreshed after `make run` by copying the fresh files over them and committing both:

```
cp build/lib/tt/cells/*.lib liberty/cells/
cp build/lib/tt/tiskew__tt_025C_1v80.lib liberty/
```

## Using the library

The library holds the tt corner only (`tt_025C_1v80`) and no power groups, so it gives no leakage or internal power. It replaces the timing of the cells it holds and must be read after the kit's own `sky130_fd_sc_hd__tt_025C_1v80.lib`, as `tcl/read.tcl` does. Its figures come from the plain netlist, which lacks the layout's parasitics, and its CLK to Q delays lie a median 28.41 % (rise) and 37.84 % (fall) below the kit's tables (the findings report of `tiskew study` at 6dff5d1), so it serves comparison with the kit's timing rather than the timing sign-off of a chip. OpenSTA times a cell from the last library read, but `report_instance` names the first one, so it shows the kit's library for a cell that the written library times. An ideal clock must be given `set_clock_transition`, because the constraint and delay tables are indexed by the clock slew and OpenSTA ignores `set_input_transition` on a clock port.

```
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty build/lib/tt/tiskew__tt_025C_1v80.lib
create_clock -name clk -period 2 [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]
```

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
| `tiskew/kit.py`, `tiskew/tables.py` | reading of the kit's header, cells, netlists and LEF sizes, and table interpolation |
| `tiskew/spice/` | deck rendering, the ngspice runner, the result cache, and the job runner that splits searches into sessions and prints the progress line |
| `tiskew/spice/decks/` | SPICE deck templates |
| `tiskew/benches.py` | the testbench of a cell, derived from its function in the kit's Liberty |
| `tiskew/search.py` | the lockstep search in the control language |
| `tiskew/arcs/` | one module for each timing type (`setup_hold`, `pulse_width`, `delay`), and the reading and writing of the grid files |
| `tiskew/grids/` | committed constraint grids and pulse-width axes, written by `tiskew grid` |
| `tiskew/variation/` | length-offset model copies and the model range, process surfaces, the fit of equation 3, equation 2 and the exact variance, Monte Carlo statistics, device sensitivities |
| `tiskew/liberty.py` | the Liberty writer and the reader of written libraries |
| `tiskew/verify/` | second simulations, timed paths, mapping with Yosys, and reading after the kit |
| `tiskew/report/` | the cell reports, the Monte Carlo and device reports, the findings report and its histograms |
| `tiskew/characterise.py` | the run of one cell over its arcs |
| `tiskew/study.py` | the study over a list of cells and the comparison of the two searches |
| `tiskew/cli.py` | the commands |
| `tcl/`, `yosys/` | OpenSTA and Yosys scripts of the timed paths, the mapping, reading after the kit and the load past `max_capacitance` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `liberty/` | the committed library, assembled by `tiskew characterise` |
| `liberty/cells/` | the committed cell files, one for each supported cell |
| `reports/` | committed short reports, each naming the run that made it |
| `doc/` | the reference manual, the CI budget and the design review table |
| `tests/` | pytest, with `cases/` (own inputs), `fixtures/` (files from elsewhere) and `faults/` (planted bugs) |
