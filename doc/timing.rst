Timing
======

Each step of ``.ci/run`` was timed on a clean clone of commit 3b11364 with ``CI=true bash .ci/run``,
an empty HOME and a copy of the shared folder beside the clone, on an 8-core machine that two other
jobs were sharing. The sign-off checks are the ``seconds`` of each check in the ``report.json`` of
that run. The plan of CI is 30 minutes on a 2-core machine.

.. list-table:: Steps of ``.ci/run``
   :header-rows: 1

   * - step
     - command
     - time (s)
   * - set-up
     - ``make setup``
     - 6
   * - cells, layout checks and the SG13G2 kit's LVS deck
     - ``make``
     - 106
   * - tests
     - ``make test``
     - 114
   * - sign-off, both configurations
     - ``make signoff``
     - 128
   * - whole run
     - ``bash .ci/run``
     - 354

.. list-table:: Sign-off checks (s)
   :header-rows: 1

   * - check
     - ``divvy_sky130``
     - ``divvy_sg13g2``
   * - lock
     - 0.1
     - 0.1
   * - drc
     - 10.9
     - 7.3
   * - lvs
     - 3.7
     - 2.9
   * - pex
     - 3.7
     - 2.9
   * - lef
     - 1.1
     - 0.7
   * - rebuilt
     - 1.2
     - 0.8
   * - goals
     - 0.0
     - 0.0
   * - faults
     - 32.4
     - 14.7
   * - spec
     - 33.7
     - 46.8

Most of ``make`` is the kit's LVS deck on the 42 SG13G2 cells, two at a time, which took 73 s alone
(``make lvs-klayout KIT=sg13g2`` at commit 78b3bd3). The SG13G2 rules script takes about 1.4 s for
all 42 cells (``python3 -m divvy_cells.checks.ihp_rules --kit sg13g2`` at commit 29e43b0).

The spec check runs the ``mirror`` bench on the extracted ``m`` mirror cells at tt, ss and ff, one
ngspice run a corner, and reports the rows that have no bench yet. The ``pair_offset`` and
``mirror_op`` benches are named in both configurations but used by no row, so sign-off does not run
them. The studies that use them are run outside CI: ``python3 studies/pair_offset.py`` took about 45 s
for 30 samples of both pairs on both kits, and ``python3 -m divvy_cells.analysis.zout --write``
about 14 s for every ``m`` mirror cell at three corners on both kits, one ngspice run at a time. The
faults check rebuilds the 42 cells of its own kit and runs the layout check on them, twice, for
``drop_guard_ring`` and ``drop_dummies``.

The tests spend most of their time in the layout check's cases (``tests/test_layout_check.py``,
44 s alone), whose raster grows with the long SKY130 PMOS mirror cells, in the fault patch cases
(``tests/test_faults.py``, 30 s alone), which build one kit twice from a patched copy, and in the
digests and pin cases of every cell (``tests/test_geometry.py``, 8 s alone). Each file was timed
alone with ``python3 -m pytest -q tests/FILE.py`` on the working tree of bb046a5.
