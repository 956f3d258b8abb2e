Timing
======

Each step of ``.ci/run`` was timed on a clean clone of commit 7dc96bd with ``CI=true bash .ci/run``
and an empty HOME, on an 8-core machine. The sign-off checks are the ``seconds`` of each check in
the ``report.json`` of that run. The plan of CI is 30 minutes on a 2-core machine.

.. list-table:: Steps of ``.ci/run``
   :header-rows: 1

   * - step
     - command
     - time (s)
   * - set-up
     - ``make setup``
     - 6
   * - cells and layout check, both kits
     - ``make``
     - 3
   * - tests
     - ``make test``
     - 12
   * - sign-off, both configurations
     - ``make signoff``
     - 20
   * - whole run
     - ``bash .ci/run``
     - 41

.. list-table:: Sign-off checks (s)
   :header-rows: 1

   * - check
     - ``divvy_sky130``
     - ``divvy_sg13g2``
   * - lock
     - 0.0
     - 0.0
   * - drc
     - 3.8
     - 5.7
   * - lvs
     - 1.1
     - 0.8
   * - pex
     - 1.1
     - 0.8
   * - lef
     - 0.2
     - 0.1
   * - rebuilt
     - 0.2
     - 0.1
   * - goals
     - 0.0
     - 0.0
   * - faults
     - 4.6
     - 4.5
   * - spec
     - 0.0
     - 0.0

The lock check had no shared folder beside that clone and was not applicable there. It ran in the
work tree beside the shared folder, where it took under 0.1 s on each configuration. The spec
check only reports the rows that have no bench yet, so it takes no simulation time. The faults
check rebuilds the twelve cells of its own kit and runs the layout check on them, twice, for
``drop_guard_ring`` and ``drop_dummies``. Most of the 12 s of tests go to the layout check's
mutation cases (``tests/test_layout_check.py``, about 7 s) and to the fault patch cases
(``tests/test_faults.py``, about 4 s), which build one kit twice from a patched copy.
