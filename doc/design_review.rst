Design review
=============

Each finding below is a failing case of the plan, with the fix taken into the design and the test or run that covers it. A finding whose part is not built yet names its row in ``signoff/pending``.

DR-1 to DR-15 were shown before any design work by readers who had only the specification and the plan. The findings DR-16 to DR-20 came from a later reading of the plan, and DR-21 from a bench run of ngspice rather than from reading. Cases 2-1 and 2-2 come from a second reading of the plan. Case 2-1 was shown by the constraint grid run of dfxtp_1. Case 2-2 concerns a rule for a cell that misses the kit median, and no cell misses it yet, so it was not simulated. DR-22 to DR-26 came from a review of the plan for the cells after dfxtp_1, whose findings were checked against signoff's help and source. DR-27 to DR-31 came from a review of the findings report and the median rule. That review left the slowest side state of delay arcs as planned, because signoff takes the delay of the slowest state and the slew of any state. Case 3-1 came from an independent bench that scanned the device baseline of dfxtp_1 in 0.001 ps steps.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR-1
     - The knee as the Liberty value. The window is flat near the knee, so its position is poorly conditioned and a test that it moves by 0.1 ps fails on a correct build.
     - high
     - The Liberty holds the far ends of the two branches, one search each. The knee is found by one search along the diagonal through the corner of the far ends, and is reported only.
     - ``tests/test_operating_point.py`` (the far ends and the knee pass at a direct run and fail 0.5 ps inside; the far ends move by at most 0.1 ps with half the time step)
   * - DR-2
     - At a 1.5 ns data slew a pulse shorter than its 2.5 ns ramp never reaches the rail, and a PWL whose time points go back is clipped by ngspice with only a warning.
     - high
     - Only complete pulses are traced, the far skew is 2 ns plus the ramp, and the deck generator rejects time points that do not increase.
     - ``tests/test_deck.py``
   * - DR-3
     - A DE pulse of edfxtp_1 that disables leaves Q without an edge, so the reference has no delay and the search has a bad bracket.
     - high
     - A kept-level criterion with D opposite to Q.
     - ``spec:cell:sky130_fd_sc_hd__edfxtp_1``
   * - DR-4
     - One side state for SCE or DE can leave the written setup about 0.1 ns optimistic for the other stored level.
     - high
     - Every sensitising side state is measured and the larger value is written.
     - ``spec:cell:sky130_fd_sc_hd__sdfxtp_1``
   * - DR-5
     - The swapped RESET_B removal senses are never caught by signoff, which finds no race for RESET_B falling against CLK.
     - medium
     - The fault runs the Liberty writer's sense check as a command.
     - ``spec:fault:removal-senses-swapped``
   * - DR-6
     - A user's ``.spiceinit`` hides the BSIM4 fatal, a transient that never ran leaves the previous plot for ``meas``, and warnings would fail a strict parser.
     - high
     - ``ngspice -b -n``, stdout and stderr read as one stream, ``$curplot`` compared after every transient, and BSIM4 lines kept as notes.
     - ``tests/test_ngspice.py``
   * - DR-7
     - PMOS shortening leaves the range the models were fitted for long before ngspice stops.
     - high
     - A DC model-range step per corner before every surface, with the PMOS shortening side listed. At tt the saturation current of pfet_01v8_hvt at W 0.42 µm already falls from 0 nm to -10 nm, so PMOS offsets run from 0 nm to +30 nm and NMOS offsets over the whole grid.
     - ``tests/test_models.py`` (the interval rule on made-up currents, a step just past it, a fatal point); ``tests/test_offsets.py`` (the offset at which ngspice stops lies outside the interval); ``spec:range:tt/pmos-shortening``
   * - DR-8
     - A cache key of the deck's own include lines misses an edit two includes deep.
     - high
     - The key hashes the whole include tree, the ngspice executable, its command line and the tiskew version.
     - ``tests/test_cache.py``
   * - DR-9
     - "Never crosses 50 %" accepts a runt just under 0.9 V, which a clock input can switch on.
     - medium
     - A kept level must stay within 10 % of its rail.
     - ``tests/test_contour.py`` (a stray just past and just inside the band, both edges)
   * - DR-10
     - CI times rested on a 3.6 ns transient, while slow slews need 6 to 9 ns windows.
     - high
     - Sessions hold fixed chunks of searches, and CI prints its own run time.
     - the run time printed by ``.ci/run``
   * - DR-11
     - The kit median has no margin for dfxtp_1, and signoff pools it over the library.
     - medium
     - The median of each cell is taken from the rows of signoff's reference comparison of the written library and held to the same 25 %, beside signoff's pooled figure. A cell that misses leaves the written library whole and stands on the list under signoff's key of a missing cell.
     - ``tests/test_median.py``; ``tiskew median`` in ``make run``
   * - DR-12
     - Monte Carlo at about 200 draws cannot resolve a nonlinear share of 1 %.
     - medium
     - The interval width is reported as the resolution, and each draw is also an unseen point.
     - ``tiskew montecarlo`` in ``make run`` (every valid draw within 2 ps of the fit, and the interval's width in its report); ``tests/test_montecarlo.py``, ``tests/test_montecarlo_record.py``
   * - DR-13
     - About half of the draws fall where the PMOS models do not hold.
     - high
     - Such draws are counted and not simulated, and the truncated variance is compared.
     - ``tiskew montecarlo`` in ``make run`` (97 of the 200 draws outside at tt, and the truncated figure inside the interval); ``tests/test_montecarlo.py`` (the truncated variance against a numerical integration); equation 2 against the draws stays on the list as ``spec:proof:tt/eq2-against-monte-carlo``
   * - DR-14
     - Device sums against A and B fail a third of the time at the bisection step of 0.015 ps.
     - medium
     - Device searches and their baseline run to 0.001 ps, at the settings of case 3-1. Measured on dfxtp_1 D, the sums miss their bound in 4 of 8 cases, by up to 0.25 ps. Where the transistors of one polarity act together the bound has no term for it: all 12 NMOS drawn 5 nm longer at once move the hold of the rising pulse by 0.70 ps, while the 12 single shifts sum to 0.51 ps, against a noise of 0.002 ps. The PMOS of the setup of the falling pulse miss by 0.17 ps with no interaction beyond the noise. These cases stand on the list with their figures.
     - ``tiskew study`` (the sums, the shift of each polarity at once and each transistor's interaction); ``tests/test_devices.py``; the ``spec:devices:`` rows of ``signoff/pending``
   * - DR-15
     - Re-finding the knee at each process point costs too much.
     - medium
     - Each arc's surface is its own far-end search with the partner skew at the far skew, one search per process point.
     - ``tiskew surface`` in ``make run`` (D setup rise_constraint) and in ``make study`` (the four arcs of D); ``tests/test_surface.py``
   * - DR-16
     - Regula falsi runs past its trial count. On a pushout ``k / (s - s_c)`` with k of 0.1 ps the plain Illinois trials creep in from one side and need 11 trials inside a 20 ps bracket against a limit of 10, and a pushout that steps from 3 % to 40 % needs 14, so a point that bisection converges would get no value and leave the library.
     - high
     - Trials are interpolated on the reciprocal pushout, placed past the estimate toward the farther end, and the search halves for the rest of its trials once one of them leaves more than half the bracket. The count is the halvings down to 0.05 ps and three more.
     - ``tests/test_search.py`` (hyperbolic pushouts with k of 1 ps and 0.1 ps, a flat and a stepped pushout, warm and cold brackets, each within its count; one trial short of the count is not converged)
   * - DR-17
     - A budget that needs 7 transients a search is below what a search can do. Two bracket ends and two proof trials come before any gain, kept-level arcs never interpolate, and CI on 2 cores grows by about 3.5 minutes for each transient of the average search.
     - high
     - No target count is set. ``tiskew searches`` (``make study``) runs both searches over the dfxtp_1 grid side by side outside CI, the committed grids are frozen, and the budget is taken from the measured average.
     - ``reports/searches.md``; the CI time on 2 cores in the budget table of ``doc/ci.rst``
   * - DR-18
     - At a clock slew of 0.5 ns the full ramp is 0.833 ns and the cell works well inside it, so a search over complete pulses has a bad bracket, and writing the ramp (as the kit does) leaves signoff's trial 30 % short of the written width far above the cell's real limit.
     - high
     - Widths are taken between 50 % points, and a pulse narrower than its ramp is a triangle that stops short of the rail.
     - ``tests/test_pulse_width.py`` (a second simulation at every slew of the axis); signoff's pulse-width items
   * - DR-19
     - The operating-point check fails on a correct interpolating search. At a slope of 10 points per ps, a passing end 0.03 ps from the root lies 0.31 points off the criterion, past the check's 0.2 points.
     - medium
     - A settled estimate is proved by one trial 0.01 ps on each side of it, so the final bracket is at most 0.02 ps.
     - ``tests/test_operating_point.py``; ``tests/test_search.py``
   * - DR-20
     - A latch pulse width searched against the far skew is wrong by an order of magnitude. With D changed 2.083 ns before GATE_N closes, a shorter gate pulse delays Q by the time the latch was opaque, so the search returns about 2 ns against a limit near 0.14 ns. A clock gate's CLK pulse with GATE steady stores nothing.
     - high
     - A latch pulse is driven from its gate, with D settled before the gate opens and the gate to Q delay as both the measured and the reference delay. A clock gate's pulse carries a GATE change. Not built yet.
     - ``spec:cell:sky130_fd_sc_hd__dlxtn_1``; ``spec:cell:sky130_fd_sc_hd__dlclkp_4``
   * - DR-21
     - One aborted transient fails a session. A bench run of ngspice 45 stopped a transient with "Timestep too small" at a corner of the D waveform, on the failing end of a cold bracket (clock 0.255 ns, data 1.0 ns, setup -1.2125 ns), and the same deck ran with a 0.99 ps maximum step. The whole session then failed, and every arc it carried would leave the library.
     - medium
     - The control script runs an aborted trial once more with a quarter of the maximum step. A second abort voids that search only, and an abort is never judged as a failed capture. A probe of dfxtp_1 at those slews and that setup skew ran without an abort here, so the tests use a small bench whose abort depends on the step.
     - ``tests/test_search.py`` (a session with one abort and one with two); ``tests/test_ngspice.py`` (an abort that the control script does not answer fails the session)
   * - 2-1
     - Constraints were written on the kit's 3 by 3 grid and never checked between grid points. Measured on dfxtp_1, bilinear interpolation of that grid missed direct searches by up to 11.0 ps (setup rise at a clock slew of 0.255 ns and a data slew of 1 ns, against a bound of 4.8 ps).
     - high
     - ``tiskew grid`` grows the grid until every both-axes midpoint lies within 5 % or 2 ps (11 by 9 for dfxtp_1 D), and ``make run`` checks every arc at a fixed sample of off-grid pairs that visits every interval of both axes, the last intervals and the study slews. An arc that misses is left out of the library.
     - ``tests/test_grid.py``; the check in ``make run``
   * - 2-2
     - A cell that misses the kit median keeps its constraints but loses its clock-to-output arc, so OpenSTA times no path launched from it and reports no violation.
     - high
     - Such a cell leaves the written library whole, so that its use fails at link. No second Liberty is written for its constraints, because every written library must load in OpenSTA and map in Yosys, and its constraint tables stay in its cell report.
     - ``tests/test_median.py``
   * - DR-22
     - The rebuilt check fails against a library of all cells. ``make library`` commits six cells and CI builds two, and signoff's rebuilt check compares the ordered list of groups first, so it fails a correct build with "(its groups)". Both libraries listed under one corner stop signoff with "corner tt has sky130_fd_sc_hd__dfxtp_1 twice".
     - high
     - The library is assembled from one file of cell groups for each cell, which signoff's rebuilt check can read alone. CI writes the files of the sample cells afresh, and a ``[[rebuilt]]`` entry compares each with its committed file. One configuration is judged by signoff, and its library is assembled from the fresh sample files and the committed files of the other cells.
     - signoff's rebuilt check on each sample cell's file (``liberty/cells/sky130_fd_sc_hd__dfxtp_1.lib`` against the one ``make run`` writes); ``tests/test_liberty.py`` (a library assembled from cell files holds every cell once, a missing, garbled or repeated cell file fails with its path, and a run of one cell rewrites that cell's file alone)
   * - DR-23
     - A committed library goes stale. A landing changes what a cell outside the sample would measure (a kit file two includes deep, or the kept-level judge that only the disabling DE pulses of edfxtp_1 use) and ``make library`` is not run again. CI stays green, because signoff checks each constraint at one grid point and only roughly, and the report test compares the library with reports of the same run.
     - high
     - ``make library`` records for each cell the digest of every first-round deck (deck text, include tree and ngspice build, without the tiskew version). CI renders those decks again from the committed grids and seeds without simulating them, and fails naming the cell whose digest differs.
     - Not built yet. ``make library`` and its deck digests come with sdfxtp_1 (``spec:stage:make-library``).
   * - DR-24
     - A reference is shared by arcs whose far ends differ. Recovery and removal of dfrtp_4 both constrain RESET_B rising against CLK rising at one slew pair, but the recovery reference releases RESET_B a far skew before CLK and the removal reference a far skew after it, so a shared reference fails every entry of the other arc.
     - high
     - Searches share a reference only when their reference trials have identical control lines (every parameter value, the output, its edge and the judge).
     - Not built yet (``spec:search:proof-first-and-shared-references``). Recovery and removal come with ``spec:cell:sky130_fd_sc_hd__dfrtp_4``.
   * - DR-25
     - Side pins held for the whole run cannot measure DE of edfxtp_1. With DE high at the store edge Q takes D, so D equals Q during the disabling pulse and every skew passes, which gives a bad bracket. With DE low at the store edge nothing is stored and the reference has no CLK to Q edge. All four DE tables come out empty.
     - high
     - A bench has a store state and a measure state, both derived from ``next_state``. For DE the store edge sees DE high with D at the level to store, and D then moves to the opposite level and DE to its own level at least a far skew before the pulse.
     - ``tests/test_benches.py`` (over every arc state of the six cells, ``next_state`` at the store edge gives the starting Q from either earlier level, and at the active edge the pulse's next state, or Q again for a kept-level arc); the DE searches themselves come with ``spec:cell:sky130_fd_sc_hd__edfxtp_1``
   * - DR-26
     - Session start-up is missing from the budget. The 444 grid searches in chunks of 8 make 56 sessions, each starting in about 6.9 s (386 core-s), so with proof-first searches at about 2.5 transients the grid stage shrinks by about a third and not by half. A gate on the transient count alone can pass while the time does not. The budget also had no rows for the surface, the unseen points, the Monte Carlo arc and signoff on the full library.
     - medium
     - The budget is given per stage in seconds, as sessions times start-up plus transients times their time. Seeded searches go in larger chunks, the surface and Monte Carlo searches take committed seeds as well, and those rows are measured before the sample is fixed.
     - The stage table in ``doc/ci.rst`` and the CI time on 2 cores in each closing note. Committed seeds for the surface and Monte Carlo searches and larger chunks for seeded searches are not built yet (``spec:search:proof-first-and-shared-references``).
   * - DR-27
     - A constraint-only Liberty for a cell that misses the median has no place. sdfxtp_1 misses (25.3 % in a probe). If that file is in signoff's corner the cell is present and its pending row covers nothing, so signoff fails. If it is not, it is a written library that Yosys must map, and ``dfflibmap`` cannot map the scan function.
     - high
     - No second Liberty is written. The constraints of a cell that is left out stay in its cell report and in the findings report, marked as left out.
     - ``tests/test_median.py`` (``test_listed_cell_past_the_bar_is_left_out``, where a listed cell at 25.01 % is left out, and ``test_median_run_leaves_a_listed_cell_out``, where the rewritten library no longer holds the cell)
   * - DR-28
     - The median of a cell that is left out has no source. The reference comparison of signoff covers only the cells of the library it judges, so its csv has no rows for such a cell. A project copy of the comparison (arcs by ``when``, the stretched slew axis, the slowest kit arc) that was 0.2 points off would decide whether dfxtp_1 (24.6 %) stays.
     - medium
     - Every median is taken from the rows of signoff's ``models/reference.tt.csv``. ``make library`` runs signoff's reference check on the timing file of every cell before any cell is left out, and commits the csv.
     - ``tests/test_median.py`` (``test_cell_medians_against_hand_figures``, with medians of 24.99 % and 25.01 % read from a comparison csv, and ``test_median_run_leaves_a_listed_cell_out``, which reads them from ``models/reference.tt.csv`` of a signoff run). The reference run over every cell's file is not built yet (``spec:stage:make-library``).
   * - DR-29
     - The sigma ratio mixes slews. The surface exists at 50 ps slews, while the worst optimistic entry of dfxtp_1 D setup rise lies at a 1.5 ns clock, so a ratio of one to the other reads tens of sigma from a sigma that says nothing about that slew.
     - high
     - Optimism is ranked in ps at the worst grid entry, and a ratio to the third-order sigma is given only at the slews of the arc's own surface.
     - ``tests/test_findings.py`` (an arc whose worst entry lies off the study slews gets no ratio)
   * - DR-30
     - A common shift of the capture window is ranked as table defects, because a shipped hold optimistic by some amount and a setup of the same pulse pessimistic by as much differ only in where the window lies.
     - medium
     - The report compares shipped and measured windows per pulse, ranks narrower shipped windows first, and gives each arc's difference beside the cell's median shift.
     - ``tests/test_findings.py`` (a shifted window and a narrowed one, in both orders)
   * - DR-31
     - CI no longer reads the library that users load. Once CI assembles the judged library from cell files and ``[[rebuilt]]`` covers only the sample files, a committed whole library left stale after ``make library`` rewrites a cell file passes CI.
     - medium
     - The assembled library is committed, and a second ``[[rebuilt]]`` entry compares it with the one CI assembles.
     - signoff's rebuilt check on ``liberty/tiskew__tt_025C_1v80.lib`` against the library that ``make run`` assembles; ``tests/test_liberty.py`` (the committed cell file assembles into the committed library byte for byte)
   * - 3-1
     - The pass test of a differenced search is not monotone at its resolution. At the constraint decks' ``reltol=1e-3``, a scan of the hold of the rising-first D pulse of dfxtp_1 in 0.001 ps steps passed and failed three times within 0.02 ps, and the device baseline searched from seven bracket centres landed anywhere within 0.008 ps. The baseline enters the sum of 12 single shifts 12 times, so a baseline 0.008 ps off moved the NMOS sum by about 0.085 ps, against a bound of 0.048 ps.
     - high
     - Device searches and their baseline run at ``reltol=1e-5``, where the scan changes sign once and the seven baselines agree within 0.001 ps. The baseline is the mean of the seven, and their scatter gives the noise that the device report propagates to each sum. The bound of DR-14 is unchanged.
     - ``tests/test_differenced.py`` (seven bracket centres; 21 skews across the boundary); ``tests/test_contour.py`` (fine searches run at their own settings and never share a session with others)
