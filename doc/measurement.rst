Measurement
===========

tiskew measures the setup and hold constraints of a sky130_fd_sc_hd flip-flop as the far ends of its setup-hold contour, on the kit's plain SPICE netlist at the tt corner. Thresholds, slew thresholds, the slew derate, units, supply and temperature are read from the kit's tt Liberty header, and the pushout criterion is the arc's own ``violation_delay_degrade_pct``.

Testbench
---------

The cell is instantiated once, with VPWR and VPB at the supply and VGND and VNB at ground. Every input is driven by a straight ramp whose full swing takes the slew divided by the spread of the slew thresholds (0.6 for 20 % to 80 %). The output is loaded with the lightest load of the kit's delay index.

.. list-table::
   :header-rows: 1

   * - event
     - time
   * - storing edge of the clock, which loads the level opposite to the pulse
     - 0.1 ns plus half the clock ramp
   * - data pulse starts (50 % point)
     - setup skew before the measured clock edge
   * - measured clock edge (50 % point)
     - after the pulse start, with the storing edge and its fall at least 0.2 ns before the pulse
   * - data pulse ends (50 % point)
     - hold skew after the measured clock edge
   * - end of the transient
     - 1 ns after the later of the pulse end and the clock edge, plus the clock ramp

The bench of each constrained pin is derived from the cell's storage group and pin functions in the kit's tt Liberty (``tiskew/benches.py``). It gives the related pin and its active edge, the output and its sense, the level of every side pin, and every side state that sensitises the pin, with a store state for the earlier edge that loads the starting level and a measure state held from a far skew before the pulse. ``next_state`` must give the starting level at the store edge, and at the active edge the pulse's next state, or the stored level again for a kept-level pulse. The stages measure one setup and hold pin of an edge flip-flop in one side state, with a rising-edge clock-to-output arc, which is dfxtp_1's D. A cell with any other arc stops before its first session with one line that names those arcs.

A pulse whose setup and hold skews add up to less than its own ramp never reaches the rail, and is never simulated. The deck generator rejects any waveform whose time points do not increase, because ngspice only warns before it clips such a waveform.

Pass criterion
--------------

A trial passes when the clock-to-output delay is at most (1 + pct/100) times the reference delay, and the output stays within 10 % of the supply from its new rail from the time it first reaches that band to the end of the transient. The reference is measured in the same session at the same slews, with both skews at the far skew of 2 ns plus the data ramp.

Searches
--------

Each search runs in the ngspice control script. The bracket is checked first: its wide end must pass and its narrow end must fail, or the search reports a bad bracket and no value. A cold bracket runs from 1 ns plus half the clock ramp before the edge (or the shortest complete pulse) to the far skew. A warm bracket spans 10 ps either side of a seed taken from the committed grid, and a warm search whose bracket is bad is run again from the cold bracket.

Inside the bracket the trials are placed on the reciprocal pushout ``1 / (delay / reference - 1)``, less its value ``100 / pct`` at the criterion. This is close to straight in the skew where the delay grows as the skew closes in on the capture limit. Each bracket end keeps the value of its last trial, and once both ends have one, the next estimate is the Illinois form of regula falsi between them: an end that is kept through two interpolated trials in a row has its value halved. A trial that fails to capture, loses the kept level or comes no later than the reference has no value, and the bracket is halved instead.

An interpolated trial is not placed on its estimate but past it, toward the farther bracket end, by a quarter of the bracket for the first estimate and by twice the last move of the estimate after that, though never more than 0.01 ps beyond the middle. A right estimate then leaves at most half the bracket and 0.01 ps. An estimate that moves by no more than half of 0.01 ps has settled, and it is proved by one trial 0.01 ps on each side of it, the farther side first, so that the final bracket is at most 0.02 ps and its passing end is the result. A warm search takes its seed as a settled estimate and proves it before it interpolates, because a seed from the committed grid is the value measured at that grid point. A proof trial that comes out the other way ends the proof. Once an interpolated trial, or a proof trial of an interpolated estimate, leaves more than half the bracket and 0.01 ps, the search halves its bracket for the rest of its trials. A seed that proves wrong does not end interpolation, because it came from outside the search.

A search may run as many trials inside its bracket as it takes to halve the bracket down to 0.05 ps, and three more. A search whose final bracket is then wider than 0.05 ps is not converged and gives no value. Kept-level arcs (removal and disabling pulses) halve throughout. The bisection of the first build halved a fixed number of times down to 0.015 ps, and ``tiskew searches`` still runs it beside the Illinois search to compare their counts.

A transient that makes no new plot voids its measurement, which then has no value. A transient that stops short of its end time, as ngspice does when it reports "Timestep too small", is run once more with a quarter of the maximum step, and the control script prints a line for each abort. A second abort voids the search, which then has no value and is listed as aborted twice, while the other searches of the session keep theirs. Delay-table points and the arrival runs of the timed paths are run again the same way, and a second abort voids that point or run. An aborted trial is never judged, so it never counts as a failed capture. A BSIM4 fatal message voids the measurement in progress, and BSIM4 warnings are kept with it as notes. Any other line that the parser cannot place, an abort that the control script does not answer, an ngspice error, a missing result or a session without its closing line fails the whole session.

Searches whose results are differenced, the device sensitivities and their baseline, halve their bracket down to 0.001 ps and run at ``reltol=1e-5`` in place of the constraint decks' ``reltol=1e-3``, with the same maximum step of 50 ps. At ``reltol=1e-3`` the pass test is not monotone at that resolution. The number of time points changes from one skew to the next, so the delay ratio scatters and passes and fails interleave within 0.01 ps of the boundary, and the baseline moves by up to 0.008 ps with the centre of its bracket. The settings were chosen by scanning the hold ``fall_constraint`` of the rising-first D pulse of dfxtp_1 at the study slews, and two other arcs, with the device copy of the netlist. Below, an arc is named by its kind and the first edge of its pulse, so hold rise is that hold. Each scan searched the baseline from seven bracket centres (the nominal far end and the same moved by ±0.1, ±0.3 and ±0.7 ps) and then ran 21 skews 0.001 ps apart across the first search's passing end. These scans were made while the settings were chosen, on the sources of 5100e7f with only the options line and the maximum step changed.

.. list-table:: Settings for differenced searches
   :header-rows: 1

   * - options
     - maximum step
     - time points a transient
     - spread of the seven baselines (hold rise)
     - sign changes in 21 skews
   * - ``reltol=1e-3`` (constraint decks)
     - 50 ps
     - 790
     - 0.0080 ps
     - 3 (hold rise)
   * - ``reltol=1e-4``
     - 50 ps
     - 1,640
     - not measured
     - 1 (hold rise), 0.003 to 0.004 ps above the boundary at ``reltol=1e-5``
   * - ``reltol=1e-5``
     - 50 ps
     - 3,510
     - 0.0008 ps
     - 1 (hold rise, setup fall and hold fall)
   * - ``reltol=1e-5``
     - 0.5 ps
     - 14,070
     - 0.0008 ps
     - 1 (hold rise, setup fall and hold fall)

A spread of 0.0008 ps is the 0.001 ps bracket itself, since the seven searches halve brackets whose ends lie at different fractions of it. At ``reltol=1e-5`` the boundary lies 0.047 ps below the one at ``reltol=1e-3`` for hold rise and 0.005 ps above it for setup fall, and it agrees with the one at a 0.5 ps step within the 0.001 ps resolution for all three arcs. At ``reltol=1e-4`` the boundary has not yet converged, while at ``reltol=1e-5`` a step a hundred times finer moves it by less than the resolution, so ``reltol=1e-5`` is the coarsest setting that holds. The step of 50 ps is kept because a 0.5 ps step quadruples the time points and changed no scan. ``tests/test_differenced.py`` holds the chosen settings on the hold of the rising-first pulse: the seven baselines must agree within 0.001 ps, and a scan of 21 skews 0.001 ps apart must change sign exactly once, within 0.001 ps of the searched value. A fine search and one at the constraint settings are never placed in one session.

Every run prints one line to stderr as each session finishes, with the sessions done of all, those taken from the cache, the searches so far that gave no value and the time since the stage began.

.. list-table:: Pulses and arcs
   :header-rows: 1

   * - pulse
     - searched skew
     - Liberty group
   * - rises first
     - setup
     - ``setup_rising`` ``rise_constraint``
   * - rises first
     - hold
     - ``hold_rising`` ``fall_constraint``
   * - falls first
     - setup
     - ``setup_rising`` ``fall_constraint``
   * - falls first
     - hold
     - ``hold_rising`` ``rise_constraint``

Contour
-------

The contour of each pulse is traced at the study slews (50 ps on both pins). The setup branch searches the setup skew at hold skews of 1000, 500, 250, 125, 64, 32, 16, 8, 4, 2 and 1 ps above the far-end hold, and the hold branch does the reverse. A branch ends where a search has a bad bracket, which is where the window reaches the shortest complete pulse, or at the end of the list. A branch is converged when its far end and the next point differ by at most 0.1 ps.

The knee of each contour is found by one search along the diagonal through the corner of the two far ends, on which both skews grow by the same offset. The bracket runs from the corner, or from the shortest complete pulse on the diagonal where the corner is shorter than the data ramp, out to where the larger far end reaches the far skew. The knee is the passing end, so its setup and hold pass together, which the two far ends do not. The report gives its setup and hold, the window ``s + h`` and the offset, which is the excess of each coordinate over its far end. Where the shortest complete pulse on the diagonal already passes, the knee lies where the pulse is incomplete, and the report says so. The knee is not written into the Liberty, because the window is flat near its least value and the knee's position along the contour is poorly conditioned.

Constraint grid
---------------

The kit's 3 by 3 constraint index is too coarse for bilinear interpolation to stay within 5 % or 2 ps of a direct search. ``tiskew grid`` adds the midpoints at which interpolation misses, for up to two rounds, and commits the grid that meets the bound at the midpoint of every grid cell. ``make run`` measures that grid and checks every arc at a fixed sample of off-grid pairs: one in every interval of both axes, the two corners and the centre of the last intervals, and the study slews. An arc that misses at any of them is left out of the written library, and ``make run`` fails unless the arc stands on ``signoff/pending`` by name with its measured error.

Clock to output
---------------

Delay and transition tables of CLK to Q are measured on the kit's 7 by 7 index of clock slew and load, with the data pin settled long before each clock edge. Pin capacitance is the charge drawn from the pin's source over a 50 ps edge, divided by the swing.

The median error of each cell's own delay and slew entries against the kit's tt tables must be at most 25 %, beside signoff's median over the whole library. ``make run`` has signoff compare the written library with the kit's tables (``signoff run signoff/tiskew.toml --only reference``), and ``tiskew median`` takes each cell's median from the rows of that comparison (``models/reference.tt.csv``), because signoff matches the kit's arcs by ``when``, stretches the kit's slew axis by the ramp ratio and takes the slowest kit arc, and a comparison of the project's own could differ by enough to decide which cells stay. The rows must come from a comparison of the library just written, which ``tiskew median`` checks by its digest in signoff's ``report.json``. A cell that misses is left out of the written library whole, so that a design that uses it fails at link instead of timing a flop without its clock-to-output arc, and it must stand on ``signoff/pending`` as ``tiskew:liberty:CELL/tt/present``. ``tiskew median`` fails on a cell that misses and is not listed, on a listed cell that meets the bar, and on a comparison that is missing, garbled or of another library.

Clock pulse width
-----------------

The high and the low pulse of the clock are each searched at every slew of the pulse-width axis. The width is measured between the 50 % points of the pulse, and both edges of the pulse have the clock's own ramp. A pulse wider than its ramp is a trapezoid that reaches the rail. A pulse up to its ramp is a triangle whose edges keep the same slope and meet at the rail or short of it, so that its 50 % points still lie the width apart. The cell works well below its full ramp at every clock slew above about 0.12 ns, so a search over complete pulses alone would have a bad bracket there.

For a high pulse the flop first stores the old level, D then takes the new level at least 2 ns plus its ramp before the pulse, and the pulse's rising edge captures it. For a low pulse the clock is high when D changes, and the rising edge that ends the pulse captures it. In both cases Q must reach the new level within the pushout criterion of the kit's ``min_pulse_width`` arc, measured from the capturing edge, and keep it within 10 % of the supply up to the next rising edge. D returns to the old level at least 2 ns plus its ramp after the capture, and the next rising edge must bring Q back to the old level and keep it there to the end of the transient. D changes with a 50 ps slew. The reference is a trapezoid 1 ns wider than the ramp.

A search first tries trapezoids, with its bracket running from the ramp plus 1 ps to the reference width. Where the shortest trapezoid still passes, the search runs again over triangles from 1 ps to the ramp, with the reference delay that the trapezoid search measured. The search is the constraint search, with its bracket check and its convergence bound. Each width is searched for a pulse that stores a 1 and one that stores a 0, and the wider of the two is written. The high pulse is written as the ``rise_constraint`` and the low pulse as the ``fall_constraint`` of the ``min_pulse_width`` group on CLK.

The written widths are checked by a second simulation (``pulse_run`` in ``tiskew/verify/direct.py``) with one cell copy per case in one transient, each copy on its own clock and data sources, judged in Python from the saved waveforms. Its reference pulse is 1.5 ns wider than the ramp, and it runs at a step of at most 5 ps. The low pulse at the slow clock slews sits on a cliff where Q goes from no capture to a delay below the reference within 0.5 ps of width. There the pushout at a given width still grows as the step falls from 50 ps to 1 ps, so the check does not run at the search's own step of 50 ps.

The axis starts from the kit's three clock slews. ``tiskew grid --arcs pulse`` adds the midpoints at which linear interpolation misses a direct search by more than 5 % or 2 ps, and ``make run`` checks the committed axis at the midpoint of every interval. A table that misses, or that lacks a value, is left out on the same terms as a constraint table.

Output limits
-------------

``max_transition`` of Q is the last slew index of its delay tables, and ``max_capacitance`` is the least load at which its rise or fall transition table reaches that slew, interpolated along the load, or the last load index where no row reaches it. The transition is linear in the input slew between rows, so the rows alone decide the least load. Every input pin carries the kit header's ``default_max_transition``, which the written header repeats.

Library
-------

Each characterised cell is written as a file of its cell group alone (``build/lib/tt/cells/CELL.lib``), and the library is assembled from the cell files in name order, the fresh file of a cell where the build wrote one and its committed copy in ``liberty/cells/`` otherwise. The header is the kit header's operating conditions, units and thresholds, and the table templates are those that the cells name. ``tiskew characterise CELL...`` rewrites the files of the named cells alone. signoff's rebuilt check compares each sample cell's file and the assembled library with their committed copies.

Timed paths
-----------

Three gate-level register designs in ``tests/cases/paths/`` are made of written cells only: a launch flop driving one capture flop (``one``), a launch flop driving four (``four``), and a launch flop driving one through 20 fF of wire (``loaded``, with the load in ``loaded.sdc``). ``tiskew paths`` times each of them with OpenSTA (``tcl/paths.tcl``) and runs the same netlist at transistor level in ngspice, at clock slews of 50 ps and 400 ps. Every output port carries the lightest load of the kit's delay index on both sides.

OpenSTA has an ideal clock of 1 ns, and its slew is given with ``set_clock_transition``. OpenSTA looks up an ideal clock's arcs at the clock's own transition and ignores ``set_input_transition`` on the clock port, which alone missed by up to 34 % at a 400 ps clock slew. For each capture D and data edge the script reports the max and the min check as JSON.

In ngspice the launch flop and every capture flop have clock sources of their own. The launch flop's D stores a level at the first and second launch edges, and the third edge launches the edge that is timed. The arrival run clocks every flop at the launch edges, as the design does, and measures each capture D from the clock 50 % point to the D 50 % point. The setup and hold searches then move each capture clock edge against the launch flop's own D waveform, with the search, the pass criterion and the kit arc's pushout of the constraint measurement. The searches of all capture flops of a design for one check, data edge and clock slew share every transient, and each halves its own bracket. Setup is the capture edge less the D arrival, and hold is the D arrival less the capture edge. For a hold search the capture flop first stores the new level, so that its Q must fall back to the old level at the capture edge. A warm bracket spans 10 ps either side of OpenSTA's own setup or hold, and a bracket that the check rejects is searched again from the cold bracket.

.. list-table::
   :header-rows: 1

   * - figure
     - OpenSTA
     - ngspice
   * - arrival (max and min)
     - ``data_arrival_time``
     - clock 50 % to D 50 % in the arrival run
   * - setup required time
     - ``required_time`` of the max check
     - the period less the searched setup
   * - hold required time
     - ``required_time`` of the min check
     - the searched hold

Every figure at every capture D, data edge and clock slew must lie within 10 % of the ngspice path delay (clock edge to D arrival). ``tiskew paths`` writes the figures to ``build/results/paths.md``, and ``reports/paths.md`` holds those of the run that it names. A figure that misses, or that has no ngspice value, fails ``make run``. It is an accuracy gate, so it never stands on ``signoff/pending``.

Mapping and reading
-------------------

``tiskew map`` runs ``yosys/map.ys`` on the 4-bit accumulator of ``tests/cases/mapping/``. Its flops are mapped by ``dfflibmap`` with the written library alone, and its logic by ``abc`` with the kit's tt library. Every flop of the synthesised design must become a cell of the written library, no yosys cell may be left, and no warning may arise while the written library is read or used, or name it.

``tiskew read`` has OpenSTA (``tcl/read.tcl``) and yosys (``yosys/read.ys``) read the kit's tt library and then the written one, as when one cell's model is replaced. OpenSTA must print nothing, and yosys must print no warning about the written library. A reading that fails stands on ``signoff/pending`` by name with the text printed, and ``make run`` fails on one that is not listed, or on a listed one that now reads cleanly.

``tiskew read`` then links a one-flop design (``tests/cases/read/one_flop.v``) after both libraries with ``tcl/capacitance.tcl`` and loads Q with 1.5 times and with half its written ``max_capacitance``. ``report_check_types -max_capacitance -violators`` must name the flop's Q, at the written limit, for the first load and nothing for the second, or ``make run`` fails.

Process surface
---------------

The two process inputs are the drawn channel-length offsets of every NMOS (nfet_01v8 and special_nfet_01v8) and of every PMOS (pfet_01v8_hvt) of the cell, each with a sigma of 10 nm, stepped from -30 nm to +30 nm in 10 nm steps. An offset is applied as the BSIM4 length offset ``XL`` of every bin of the three device models, because the kit's bins start at the drawn minimum of 0.15 µm and special_nfet_01v8 has bins only up to 0.18 µm. ``XL`` moves the effective and the binning length as a drawn change does, while the device stays in its nominal bin. The surface decks include a copy of the kit's model section made at run time under ``build/runs/models/``, in which the ``xl = 0`` of those models reads ``tiskew_dl_nmos`` or ``tiskew_dl_pmos``, and every search sets both with ``alterparam``. The copies are never committed.

Before a surface is measured, ``tiskew surface`` finds the valid offsets of each polarity at the corner in use. A DC operating point of every distinct model and width of the cell, with gate and drain at the full supply, is run at each grid offset of one polarity with the other at zero. An offset is valid when ngspice runs it and the saturation current of every geometry is higher than at the neighbouring offset nearer zero as the channel shortens, and lower as it lengthens. The valid offsets form one interval for each polarity, and the report lists every other offset with its reason. A side of a polarity that stops short of the grid must stand on ``signoff/pending`` as ``spec:range:CORNER/POLARITY-SIDE``.

At every grid point inside both intervals the arc's far end is searched again, with the partner skew at the far skew, from a warm bracket 20 ps either side of the nominal far end that the committed grid gives at the study slews, and from the cold bracket where that misses. The far ends of dfxtp_1 D move by up to 14 ps over the grid, so the 10 ps bracket of the grid searches would miss at its edges. The response is the far end less its value at zero offset, in ps over offsets in nm, fitted with the nine terms of equation 3 of the variance-equation paper ("Derivation of a Nonlinear Variance Equation and Its Application to SOI Technology", section II). The fit is made with numpy's least squares and with scikit-learn's ``LinearRegression(fit_intercept=False)``, and the two coefficient sets must agree within 1e-9 relative. The report gives r² and the worst error over the grid points each left out of its own fit.

Twelve fixed off-grid points at odd multiples of 5 nm inside both intervals, picked by farthest-point order from the first, are searched the same way and never fitted. The fit must lie within 2 ps of each of them. This is an accuracy gate, so it never stands on ``signoff/pending``. An arc whose surface misses, or lacks a value at any point, is left out of the variance results and fails ``make run`` unless it stands on the list by name (``spec:surface:CELL/PIN/TIMING_TYPE/TABLE``) with its measured error. ``make run`` measures the D setup ``rise_constraint`` of the CI sample, and ``make study`` all four arcs of D.

Equation 2 of the paper is applied as printed, with both sigmas at 10 nm, and split as its Table II splits the variance: the first-order terms, the equation truncated after the terms of second order in the input variances (which takes in the ``σx² σy²`` mixed term), the complete equation, every mixed term, and the complete equation with the other input at zero. Beside it stands the exact variance of the same cubic in independent Gaussian inputs, which is higher by ``(E² σx⁶ + F² σy⁶) / 12``, because the exact weight of the pure cubic term is 5/12 and not 1/3. An arc is flagged when its first-order sigma is smaller than its third-order sigma. Where the PMOS interval stops at zero, the PMOS terms are fitted on one side of the nominal point, while both variance figures integrate over the whole Gaussian.

Table II itself is recomputed from the coefficients printed in section III of the paper (``tiskew table-ii``), in m, µm, nm and Å. Only the first-order term reproduces, with the offsets in Å, and the report states the gap for the rest and the paper's two readings of the nonlinear and the mixed share. Nothing gates on it.

Monte Carlo
-----------

``tiskew montecarlo`` draws 200 pairs of offsets from ``numpy.random.default_rng(20001224)``, each from N(0, (10 nm)²), NMOS first, and rounds them to 0.001 nm. A draw outside the valid intervals of the model range is counted and not simulated, which at tt is every draw with a negative PMOS offset (97 of the 200). The valid draws are written into the control sections of one deck body in fixed chunks of 25 draws by index, so that the sessions do not depend on the machine. Each is a far-end search of the arc from a warm bracket 4 ps either side of the value that the fitted surface gives at the draw. The bracket check decides the value, so the fit only places the bracket, and a bracket that misses is searched again from the cold bracket.

The sample variance of the valid draws is set against its two-sided 95 % chi-square interval, ``[(n-1)s²/χ²(0.975, n-1), (n-1)s²/χ²(0.025, n-1)]``, and two figures are placed inside or outside it: equation 2, which integrates the fitted cubic over the whole Gaussian, and the exact variance of the same cubic when both inputs are Gaussians truncated to the valid intervals, from the raw moments of the truncated normal up to the sixth. The truncated figure is the one that the draws test. It must lie inside the interval, or stand on ``signoff/pending`` as ``spec:montecarlo:CELL/PIN/TIMING_TYPE/TABLE``. Equation 2 is tested only where the valid region covers the whole grid, so at tt it stands on the list as ``spec:proof:tt/eq2-against-monte-carlo``. At about 100 draws the interval spans about -23 % to +35 % of the sample variance, far wider than the nonlinear share of equation 2, and the report gives that width as what the test can resolve.

A 95 % interval misses the true variance by chance at about one seed in twenty, so the report gives the false-alarm rate of its own gate beside the result at the committed seed. The 200 draws are repeated for each of the seeds 0 to 19,999 with the fitted cubic in place of ngspice, rounded and cut to the valid intervals as the decks are, and the share of seeds whose truncated figure falls outside its interval is counted above and below. For the D setup ``rise_constraint`` of dfxtp_1 it is 5.475 % (524 above and 571 below of 20,000) in the run of ``tiskew study`` at 5100e7f, a little above 5 % because the valid region cuts the PMOS input. The gate and its committed seed are unchanged.

Every valid draw is also an unseen point, and the fit must lie within 2 ps of it. This is an accuracy gate. ``make run`` runs the D setup ``rise_constraint`` of dfxtp_1, and ``make study`` the arc of each cell with the largest third-order variance.

Device sensitivities
--------------------

The sensitivity of an arc to one transistor is a forward difference with that transistor's drawn length raised by 5 nm, which keeps it in its bin. The device decks include a copy of the cell's subcircuit in which the length of transistor ``k`` reads ``l={L+0.005*((tiskew_device==k)+(tiskew_device==P)*(tiskew_except!=k))}``, with ``P`` -2 for every NMOS and -3 for every PMOS. One deck body then serves the baseline (``tiskew_device`` -1), every transistor alone (``k``), each polarity at once (``P``) and each polarity but one transistor (``P`` with ``tiskew_except`` at ``k``), and every search sets both parameters. Each search halves a bracket 4 ps either side of the nominal far end down to 0.001 ps at the settings for differenced searches.

The baseline is searched from seven bracket centres, the nominal far end and the same moved by ±0.1, ±0.3 and ±0.7 ps, and their mean is the baseline of every shift. Their sample deviation is the noise of one search, and never less than that of a uniform error over one 0.001 ps bracket (0.00029 ps). The shifts of the N transistors of one polarity are summed and held against the fitted A (NMOS) or B (PMOS) times the 5 nm step, within ``|C| h² / 2 + (N + 1) × 0.001 ps`` (``|D|`` for PMOS). A sum that misses must stand on ``signoff/pending`` as ``spec:devices:CELL/PIN/TIMING_TYPE/TABLE/POLARITY`` with its figures.

The bound has no term for transistors that act together. The shift of every transistor of a polarity at once is therefore reported beside the sum of its single shifts, with the noise of both propagated from the noise of one search, the mean baseline entering the sum N times. The transistors of a polarity are taken to interact only where the two differ by more than three times the noise of their difference. A transistor's interaction is the shift of its polarity at once, less that of all but this transistor, less its own shift, and the report names the three largest of each polarity. Devices are ranked by the magnitude of their sensitivity times 10 nm.

Findings report
---------------

``tiskew study`` runs the constraint grid, the contours, the surfaces of the four arcs of each constrained pin, one Monte Carlo arc and the device sensitivities for a list of cells, and writes the findings report (``reports/findings.md``) with a short report of the surfaces, the Monte Carlo run and the devices of each cell. It reads the written library, to mark a cell left out of it, and the rows of signoff's reference comparison, so it runs after ``make run`` (``make study`` runs both).

A shipped constraint is optimistic where it is smaller than the one measured on the plain netlist and pessimistic where it is larger, at every slew pair of both grids. The kit's tables come from extracted layouts, so a difference can come from parasitics as well as from the table, and the report claims no more than the difference. Because many differences are one shift of the whole capture window, the report also compares the shipped and measured windows (setup plus hold) of each pulse, and gives the shift of each entry, ``((hold_kit - hold) - (setup_kit - setup)) / 2``, and its median over the cell. The ranking at the top of the report is, in order: pulses whose shipped window is narrower than the measured one, by the narrowing at the worst entry; arcs whose shipped value is optimistic, by the difference at the worst entry, beside the cell's median shift; arcs by their third-order sigma, with the first-order flag; and devices by sensitivity times 10 nm, with the arcs they lead. A difference is given in units of the third-order sigma only at the slews of the arc's surface. The report ends with histograms of the constraint differences and of the delay and slew differences from signoff's reference rows, as text and as PNG files beside it.

Checks
------

.. list-table::
   :header-rows: 1

   * - figure
     - check
   * - far ends at the study slews
     - a second simulation with one cell copy per case, analysed in Python, shows a pushout within 0.2 points of the criterion at the written value and a failure 0.5 ps inside it
   * - knee
     - in the same second simulation the knee passes, and points 0.5 ps inside it on either axis fail; where the knee lies where the pulse is incomplete, the shortest complete pulse on the diagonal passes
   * - search noise
     - the four far ends at the study slews, searched again with half the maximum time step, move by at most 0.1 ps
   * - kit median of each cell
     - a hand figure of the median of made-up rows of signoff's comparison, with a cell at 24.99 % kept and one at 25.01 % left out
   * - kept-level band
     - an output that strays just past 10 % of the supply fails and one just inside passes, for both edges
   * - constraint tables between grid points
     - within 5 % or 2 ps of a direct search at every sample pair
   * - pulse widths
     - a second simulation that shares no deck or judge with the search, at every slew of the committed axis and a 5 ps step: at the written width both levels are stored, kept and restored with a pushout at most 0.2 points past the criterion, and 0.5 ps narrower fails for at least one level; a slew that misses stands on ``signoff/pending`` as ``spec:pulse-width:CELL/PIN/KIND/SLEW`` with its pushout
   * - pulse shapes
     - a trapezoid narrower than its ramp, a triangle wider than its ramp and one whose 50 % points or time points do not increase are rejected, and the limits themselves are accepted
   * - ``max_capacitance``
     - a hand interpolation of a made-up transition table whose entries all differ, off the grid in both axes and in the last interval; a table that never reaches the limit gives the last load index
   * - OpenSTA's arrival, D slew, setup and hold
     - bilinear interpolation of the written tables at the loaded design's own slew and load, within 0.1 ps
   * - register paths
     - within 10 % of the ngspice path delay, at every capture D, edge and clock slew
   * - ``XL`` as a length offset
     - the D setup searched at +10 nm of each polarity lies within 0.2 ps of a search on the netlist drawn 10 nm longer, and a search through the copies at zero offset gives exactly the nominal result
   * - model range
     - the interval rule on made-up currents, with a step just past it for each geometry in either place; the offset at which ngspice stops for dfxtp_1 lies outside the interval
   * - fitted surface
     - within 2 ps of a direct search at each of the 12 unseen points; both fits recover a made-up cubic, and a design matrix with a missing column fails
   * - equation 2 and the exact variance
     - the exact moments of the cubic derived with sympy, with unequal sigmas in both orders; the first-order flag just below and at the third-order sigma
   * - Monte Carlo
     - every valid draw within 2 ps of the fit; the chi-square interval against scipy's quantiles for two sample sizes and against printed table values, with variances just outside it on both sides; the truncated-Gaussian variance of a cubic whose coefficients all differ against a numerical integration over an uneven box, and against the exact variance with no truncation
   * - device sensitivities
     - the NMOS and PMOS sums against A and B within their bound, with all of one polarity at once beside them; ngspice shows the chosen transistor alone drawn 5 nm longer in the device copy; the ranking with unequal sensitivities in both orders, and a device list without a transistor fails
   * - findings ranking
     - two arcs of unequal sigma, a shifted window and a narrowed one, and unequal device figures, each in both orders; no sigma ratio away from the surface's slews, and a hand ratio at them
   * - Liberty as a whole
     - ``signoff run signoff/tiskew.toml``
