Timing
======

Each step of ``.ci/run`` was timed on a clean clone of commit e43de48 with ``CI=true bash .ci/run``
and no HOME, on an 8-core machine. The sign-off checks are the ``seconds`` of each check in the
``report.json`` of that run. The plan of CI is 30 minutes on a 2-core machine.

.. list-table:: Steps of ``.ci/run``
   :header-rows: 1

   * - step
     - command
     - time (s)
   * - set-up
     - ``make setup``
     - 6
   * - cells, both kits
     - ``make``
     - 1
   * - tests
     - ``make test``
     - 1
   * - sign-off, both configurations
     - ``make signoff``
     - 12
   * - whole run
     - ``bash .ci/run``
     - 20

.. list-table:: Sign-off checks (s)
   :header-rows: 1

   * - check
     - ``divvy_sky130``
     - ``divvy_sg13g2``
   * - lock
     - 0.1
     - 0.1
   * - drc
     - 3.8
     - 6.7
   * - lvs
     - 1.1
     - 1.0
   * - pex
     - 1.1
     - 1.0
   * - lef
     - 0.3
     - 0.2
   * - rebuilt
     - 0.3
     - 0.2
   * - spec
     - 0.0
     - 0.0

The spec check only reports the rows that have no bench yet, so it takes no simulation time. No
fault is listed yet, so the faults check runs nothing.
