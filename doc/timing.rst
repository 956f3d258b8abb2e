Timing
======

Each step of ``.ci/run`` was timed on a clean clone of commit a919dea with ``taskset -c 0,1 env -i
PATH=... PDK_ROOT=... PYTHON_EXE=... HOME=EMPTY CI=true bash .ci/run``, so on two cores of an 8-core
machine, with a copy of the shared folder beside the clone, while other jobs ran on the other cores.
The sign-off checks are the ``seconds`` of each check in the ``report.json`` of that run. The plan
of CI is 30 minutes on a 2-core machine, and the run took 33 minutes 53 seconds, 3 minutes 53
seconds over it, against 33 minutes 35 seconds for d8552ef. The SG13G2 benches now simulate the
extracted block, and its four block faults each rebuild the block and the cells that it places
(faults 69 s against 36 s), yet the SG13G2 spec check took 633 s against 726 s, and the cause was
not studied; the two spec checks ran one after the other on the same two cores as before. The tests
grew by 30 s with the SG13G2 block's cases, which build it and run the kit's deck on it.

.. list-table:: Steps of ``.ci/run``
   :header-rows: 1

   * - step
     - command
     - time (s)
   * - set-up
     - ``make setup``
     - 28
   * - cells, layout checks and the SG13G2 kit's LVS deck
     - ``make``
     - 146
   * - tests
     - ``make test``
     - 452
   * - sign-off, both configurations
     - ``make signoff``
     - 1407
   * - whole run
     - ``bash .ci/run``
     - 2033

The set-up makes the clone's own ``.venv`` and installs the package and its dependencies there from
PyPI. With the empty HOME of that run pip had no cache, so the 20 s include every download. The
same two steps took 22 s in the working tree of 87bc936 with a warm cache (3.6 s for ``python3 -m
venv .venv`` and 18.5 s for the install), so the downloads cost little on this machine. The tests
repeat the set-up once in a second copy of the clone
(``test_second_clone_setup_leaves_the_first_clones_imports``, 23.6 s with the cache that the first
set-up left in HOME).

.. list-table:: Sign-off checks (s)
   :header-rows: 1

   * - check
     - ``divvy_sky130``
     - ``divvy_sg13g2``
   * - lock
     - 0.0
     - 0.0
   * - drc
     - 43.2
     - 49.0
   * - lvs
     - 60.0
     - 62.0
   * - pex
     - 59.9
     - 62.0
   * - lef
     - 2.9
     - 1.4
   * - rebuilt
     - 0.5
     - 0.3
   * - goals
     - 0.0
     - 0.0
   * - faults
     - 135.6
     - 69.3
   * - spec
     - 567.7
     - 633.3

The spec check is mostly the FDCCII's benches, on the extracted block on both kits. Each configuration runs the ``dc`` bench 33 times (tt, ss and ff, and the 30
mismatch samples of the offset rows at tt), and the ``zout``, ``ac`` and ``settle`` benches three
times each. The first table gives one run of each bench at tt on the schematic, timed with
``/usr/bin/time signoff sim signoff/divvy_<kit>.toml BENCH --schematic --corner tt --samples 0 -j 1``
on the working tree of 5483bbf, one run at a time on a core of its own while CI ran on two others.
The second gives one run on the extracted block, timed with ``/usr/bin/time signoff sim
signoff/divvy_<kit>.toml BENCH --corner tt --samples 0 -j 1`` on the working tree of 3709969
(SKY130) and of a919dea (SG13G2), four runs at once beside other jobs. A run includes signoff's own preparation of the netlist, on the
extracted block its Magic extraction, and every SKY130 run spends about 5 s loading the kit's
models.

.. list-table:: One run of each FDCCII bench at tt on the schematic (s)
   :header-rows: 1

   * - bench
     - runs a configuration
     - ``divvy_sky130``
     - ``divvy_sg13g2``
   * - ``dc``
     - 33
     - 16.4
     - 22.9
   * - ``zout``
     - 3
     - 2.2
     - 4.4
   * - ``ac``
     - 3
     - 3.8
     - 9.3
   * - ``settle``
     - 3
     - 46.9
     - 61.7

.. list-table:: One run of each FDCCII bench at tt on the extracted block (s)
   :header-rows: 1

   * - bench
     - ``divvy_sky130``
     - ``divvy_sg13g2``
   * - ``dc``
     - 21.9
     - 37.2
   * - ``zout``
     - 7.3
     - 9.1
   * - ``ac``
     - 10.8
     - 15.4
   * - ``settle``
     - 66.0
     - 83.5

The block's own checks were timed with ``/usr/bin/time signoff run CONFIG --only CHECK -j 1`` on
the working tree of 3709969, where CONFIG is a copy of the library table of
``signoff/divvy_sky130.toml`` that lists the block alone for ``drc`` and the block with the 14 cells
that it places for ``lvs`` and ``pex``. The block's DRC in the kit's KLayout deck and Magic's full
rules took 22.1 s, its LVS 10.8 s and its extraction 8.3 s, each with the checks of the 14 cells
where they are listed. ``make cells KIT=sky130 CELL=fdccii`` builds the block and its 14 cells. ``time python3 -m
divvy_cells.build --kit sky130 --cell fdccii`` took 4.7 s, and 4.4 s in a copy with the
``iafccm_shrink`` patch applied, on the working tree of e6efc50, with the nets routed in the order
that ``FIRST`` names and no retry. ``time python3 -m divvy_cells.build --kit sg13g2 --cell fdccii``
took 2.7 s, and 8.2 s in a copy with the ``iafccm_shrink`` patch applied, where the supply VDD finds
its trunk only with the landings at the track ends, on the working tree of a919dea.

The ``dc`` bench is one ``.op`` and seven three-point sweeps. The ``ac`` bench takes 50 points a
decade in its short form, and its Iz/Ix peaking lies within 0.001 dB of that of the long form's 200
at tt on both kits (2.6304 and 3.2615 dB against 2.6305 and 3.2618 dB, ``signoff sim
signoff/divvy_<kit>.toml ac --schematic --corner tt --samples 0 --at form=0`` and ``form=1`` on the
working tree of f305e7f), and ``test_iz_peaking_of_the_short_form_agrees_with_the_long_form`` holds
the two within 0.05 dB on SKY130. The ``settle`` bench holds three copies of the block (X open, 10
kohm, and 10 kohm with 2 pF) for 1,050 ns at a step of 0.5 ns, and its run time grew by 45 %
(SG13G2) to 88 % (SKY130) with the cascodes and replicas of the output stages. At 0.2 ns its
settling times moved by 0.5 ns at most, at 2.5 times the run time (SKY130, tt, working tree of
af5c1b7). The long forms of ``make characterise`` are not run by CI and were not timed.

Most of ``make`` is the kit's LVS deck on the 51 SG13G2 cells, the block among them, two at a
time. It took 101 s for the 51 cells beside two sign-off runs on the other cores (``make lvs-klayout
KIT=sg13g2`` on the working tree of f313e0f), and 73 s alone for 42 cells at commit 78b3bd3. The
SG13G2 rules script took 7.5 s of wall time and 3.2 s of CPU for the 51 cells beside the same
runs (``python3 -m divvy_cells.checks.ihp_rules --kit sg13g2`` on the working tree of f313e0f).

The ``pair_offset``, ``mirror_op`` and ``fdccii_op`` benches are named in both configurations but
used by no row, so sign-off does not run them. The studies that use them are run outside CI:
``python3 studies/pair_offset.py`` took about 45 s for 30 samples of both pairs on both kits,
``python3 -m divvy_cells.analysis.zout --write`` about 14 s for every ``m`` mirror cell at three
corners on both kits, ``python3 -m divvy_cells.analysis.fdccii --write`` 2 minutes 59 seconds for
both kits at three corners (the ``fdccii_op`` and ``dc`` benches, one ngspice run at a time, at
commit dc04335), and ``python3 studies/crossings.py`` about 4 minutes for both kits at two
crossings. The faults check rebuilds the 51 cells of its own kit, the block among them, and runs the
layout check on them, three times, for ``drop_guard_ring``, ``drop_dummies`` and
``drop_port_label``, and the last also runs the port label check.

.. list-table:: Slowest tests (s)
   :header-rows: 1

   * - test
     - time
   * - ``test_follower_without_miller_capacitor_fails_settling``
     - 68.5
   * - ``test_z_sink_scaled_by_five_percent_fails_the_offset_rows`` (SG13G2)
     - 28.7
   * - ``test_exchanged_y3_y4_fail_the_slope_rows`` (SG13G2)
     - 24.8
   * - ``test_clean_copy_meets_the_slope_rows``
     - 23.7
   * - ``test_exchanged_y3_y4_fail_the_slope_rows`` (SKY130)
     - 22.7
   * - ``test_iz_peaking_of_the_short_form_agrees_with_the_long_form``
     - 21.4
   * - ``test_z_sink_scaled_by_five_percent_fails_the_offset_rows`` (SKY130)
     - 20.8
   * - ``test_drop_dummies_fails_every_matched_cell_and_leaves_the_ring_cells`` (SKY130)
     - 20.4
   * - ``test_second_clone_setup_leaves_the_first_clones_imports``
     - 20.1

Five tests of ``tests/test_fdccii_benches.py`` build the block's cells in a copy, three of them
patched, and run one bench through ``signoff sim`` on its schematic. The whole suite took 362 s with
``python3 -m pytest -q --durations=15 tests/`` on the working tree of 3709969 on eight cores. The
block is built once in each of ``tests/test_block_layout.py`` and ``tests/test_layout_check.py``,
about 6 s each.
