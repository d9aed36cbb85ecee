CI and budgets
==============

``.ci/run`` installs what it uses, runs ``make run`` and ``make test`` in a clean clone from an empty cache, prints ``signoff/pending`` and runs ``signoff run signoff/tiskew.toml``. It must end within 60 minutes on 2 cores. The constraint grids and pulse-width axes in ``tiskew/grids`` are frozen in the repository, so CI measures them and never grows them, and every search of the grid starts from a warm bracket about the committed value.

Each search stage prints the mean and worst count of transients a search, as counted by the control script, and the time of the stage comes from its last progress line. The figures below are from the clean-clone run of ``.ci/run`` at commit 4585cd3 under ``taskset -c 0,1`` with an empty HOME, which took 2932 s. The contour stage holds the two knee searches beside the branch points. The tests hold the second simulation of the pulse widths at every slew of the axis, the direct runs of the knees, the far ends searched again with half the time step, the searches through the length-offset model copies against the netlist drawn 10 nm longer, and the device baseline searched from seven bracket centres and scanned across its boundary at the settings for differenced searches. Those two took 173 s of 635 s when the suite ran alone on 2 cores at the same commit. Every search stage took 10 % to 28 % longer than in the run at 93ca875 (2212 s) with the same searches and transients, which is the spread of this machine from run to run.

.. list-table::
   :header-rows: 1

   * - stage
     - searches
     - transients a search
     - time on 2 cores (s)
   * - dfxtp_1 delay tables, 49 points
     -
     -
     - 42
   * - dfxtp_1 D constraint grid, 11 by 9, and its off-grid sample
     - 444
     - 5.97 (worst 15)
     - 796
   * - CLK pulse widths, trapezoids then triangles
     - 36 and 32
     - 4.61 and 17.16
     - 230
   * - contour of D at the study slews, with the knees
     - 46
     - 14.87
     - 171
   * - model range and the surface of D setup ``rise_constraint``, 28 grid points and 12 unseen points
     - 40
     - 12.90 (worst 16)
     - 97
   * - Monte Carlo of D setup ``rise_constraint``, 103 valid draws of 200 in 8 sessions
     - 103
     - 6.69 (worst 9)
     - 134
   * - timed paths, arrival runs and search groups
     - 24 groups
     - 12.71 a group
     - 402
   * - tests
     -
     -
     - 634
   * - sign-off with its two planted faults (250 s for the faults), the reference comparison of ``make run``, set-up, kit median, reading after the kit and mapping
     -
     -
     - 426
   * - total
     -
     -
     - 2932

The Monte Carlo searches are warm, 4 ps either side of the value that the fitted surface gives at each draw, and took 6.69 transients a search in the same run against 12.90 for the surface searches, whose brackets span 20 ps either side of the nominal far end (0.52 of them). The surface searches are warm, 20 ps either side of the far end that the committed grid gives at the study slews. In the run at 56cd141 they were centred on a nominal search run first, 10 ps either side, and 6 of the 40 then missed and ran again from the cold bracket: 629 transients and 130 s on 2 cores for the stage, against 516 transients (0.82 of them) and 95 s at 0b23bcf.

The grid searches are cheap because a warm search proves its seed first: a seed that is the committed value needs the reference, both bracket ends and two proof trials. The pulse triangles, the contour branches and the cold retries start without a seed and halve until a trial captures late enough to be interpolated. ``tiskew searches`` (``make study``) runs the bisection of the first build and the Illinois search over the same grid from an empty cache, and ``reports/searches.md`` gives both counts and wall times side by side. It is not part of CI.

dfrtp_4 joins the sample with its own grids. Where it would take CI past 60 minutes, the sample keeps dfrtp_4's RESET_B arcs and leaves its D grid to the study run, whose committed library sign-off still judges in CI.
