Timing
======

Each step of ``.ci/run`` was timed on a clean clone of commit c226a49 with ``CI=true bash .ci/run``,
an empty HOME and a copy of the shared folder beside the clone, on an 8-core machine. The sign-off
checks are the ``seconds`` of each check in the ``report.json`` of that run. The plan of CI is 30
minutes on a 2-core machine.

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
     - 5
   * - tests
     - ``make test``
     - 25
   * - sign-off, both configurations
     - ``make signoff``
     - 25
   * - whole run
     - ``bash .ci/run``
     - 60

.. list-table:: Sign-off checks (s)
   :header-rows: 1

   * - check
     - ``divvy_sky130``
     - ``divvy_sg13g2``
   * - lock
     - 0.1
     - 0.1
   * - drc
     - 5.2
     - 5.4
   * - lvs
     - 2.5
     - 1.8
   * - pex
     - 2.5
     - 1.8
   * - lef
     - 0.7
     - 0.4
   * - rebuilt
     - 0.8
     - 0.4
   * - goals
     - 0.0
     - 0.0
   * - faults
     - 7.4
     - 5.4
   * - spec
     - 0.0
     - 0.0

The spec check only reports the rows that have no bench yet, so it takes no simulation time. The
``pair_offset`` bench is named in both configurations but used by no row, so sign-off does not run
it. The study that uses it, ``python3 studies/pair_offset.py``, took about 45 s for 30 samples of
both pairs on both kits, one ngspice run at a time. The faults check rebuilds the 30 cells of its
own kit and runs the layout check on them, twice, for ``drop_guard_ring`` and ``drop_dummies``. The
tests spend most of their time in the layout check's mutation cases (``tests/test_layout_check.py``,
about 9 s), in the fault patch cases (``tests/test_faults.py``, about 8 s), which build one kit
twice from a patched copy, and in the geometry digests of every cell (``tests/test_geometry.py``,
about 2 s), from ``python3 -m pytest -q --durations=0`` on the same clone.
