CI and budgets
==============

``.ci/run`` installs what it uses, runs ``make run`` and ``make test`` in a clean clone from an empty cache, prints ``signoff/pending`` and runs ``signoff run signoff/tiskew.toml``. It must end within 60 minutes on 2 cores. The constraint grids and pulse-width axes in ``tiskew/grids`` are frozen in the repository, so CI measures them and never grows them, and every search of the grid starts from a warm bracket about the committed value.

Each search stage prints the mean and worst count of transients a search, as counted by the control script, and the time of the stage comes from its last progress line. The figures below are from the clean-clone run of ``.ci/run`` at commit f069090 under ``taskset -c 0,1`` with an empty HOME, which took 1898 s. The contour stage holds the two knee searches beside the branch points, and the tests hold the direct runs of the knees and the far ends searched again with half the time step.

.. list-table::
   :header-rows: 1

   * - stage
     - searches
     - transients a search
     - time on 2 cores (s)
   * - dfxtp_1 delay tables, 49 points
     -
     -
     - 36
   * - dfxtp_1 D constraint grid, 11 by 9, and its off-grid sample
     - 444
     - 5.97 (worst 15)
     - 673
   * - CLK pulse widths, trapezoids then triangles
     - 36 and 32
     - 4.61 and 17.16
     - 190
   * - contour of D at the study slews, with the knees
     - 46
     - 14.87
     - 152
   * - timed paths, arrival runs and search groups
     - 24 groups
     - 12.71 a group
     - 347
   * - tests
     -
     -
     - 243
   * - sign-off with its planted fault, and the reference comparison of ``make run``
     -
     -
     - about 200
   * - set-up, kit median, reading after the kit and mapping
     -
     -
     - about 57
   * - total
     -
     -
     - 1898

The grid searches are cheap because a warm search proves its seed first: a seed that is the committed value needs the reference, both bracket ends and two proof trials. The pulse triangles, the contour branches and the cold retries start without a seed and halve until a trial captures late enough to be interpolated. ``tiskew searches`` (``make study``) runs the bisection of the first build and the Illinois search over the same grid from an empty cache, and ``reports/searches.md`` gives both counts and wall times side by side. It is not part of CI.

dfrtp_4 joins the sample with its own grids. Where it would take CI past 60 minutes, the sample keeps dfrtp_4's RESET_B arcs and leaves its D grid to the study run, whose committed library sign-off still judges in CI.
