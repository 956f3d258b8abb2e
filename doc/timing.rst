Timing
======

Each step of ``.ci/run`` was timed on a clean clone of commit a804aa5 with ``CI=true bash .ci/run``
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
     - 2
   * - tests
     - ``make test``
     - 11
   * - sign-off, both configurations
     - ``make signoff``
     - 20
   * - whole run
     - ``bash .ci/run``
     - 38

.. list-table:: Sign-off checks (s)
   :header-rows: 1

   * - check
     - ``divvy_sky130``
     - ``divvy_sg13g2``
   * - lock
     - 0.0
     - 0.0
   * - drc
     - 4.2
     - 5.8
   * - lvs
     - 1.1
     - 1.1
   * - pex
     - 1.1
     - 1.1
   * - lef
     - 0.2
     - 0.1
   * - rebuilt
     - 0.2
     - 0.2
   * - goals
     - 0.0
     - 0.0
   * - faults
     - 4.4
     - 4.1
   * - spec
     - 0.0
     - 0.0

The lock check had no shared folder beside that clone and was not applicable there. With a copy of
the shared folder put beside the clone afterwards, ``signoff run CONFIG --only lock`` passed on both
configurations in under 0.1 s. The spec
check only reports the rows that have no bench yet, so it takes no simulation time. The faults
check rebuilds the twelve cells of its own kit and runs the layout check on them, twice, for
``drop_guard_ring`` and ``drop_dummies``. Most of the 11 s of tests go to the layout check's
mutation cases (``tests/test_layout_check.py``, about 7 s) and to the fault patch cases
(``tests/test_faults.py``, about 4 s), which build one kit twice from a patched copy.
