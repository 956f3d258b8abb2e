Timing
======

Each step of ``.ci/run`` was timed on a clean clone of commit 1845f41 with ``taskset -c 0,1 env -i
PATH=... PDK_ROOT=... PYTHON_EXE=... HOME=EMPTY CI=true bash .ci/run``, so on two cores of an 8-core
machine, with a copy of the shared folder beside the clone, while the test suite ran in the working
tree on six of the other cores during ``make test``; sign-off ran alone. The sign-off checks are the
``seconds`` of each check in the ``report.json`` of that run. The plan of CI is 45 minutes on a
2-core machine, and the run took 48 minutes 11 seconds, over the plan and under the
specification's 60 minutes, against 36 minutes 27 seconds for ca1a609. ``make`` runs with
``PYTHON_EXE`` unset, as ``make test`` does.

The tests grew by 165 s, of which the test of the X-open follower at ss, -40 C and 3.0 V with and
without the series NMOS is 159 s (below). Sign-off grew by 538 s, 534 s of it in the spec check.
Part of that is the fourth settle run of each configuration, and part the ``dc`` bench, which is
slower on the block with its series pair; the rest was not split by bench. One ``signoff sim signoff/divvy_sky130.toml dc --corner tt --samples 4 -j 1``
(tt and four mismatch samples, extracted) took 179 s on commit 1845f41 against 149 s on 8e5623c,
the two run side by side on this machine, and sign-off runs that bench 33 times a configuration.
The cause of that 20 % was not found: both logs show the same gmin stepping, and the extracted
netlists differ by four devices and six capacitors.

.. list-table:: Steps of ``.ci/run``
   :header-rows: 1

   * - step
     - command
     - time (s)
   * - set-up, cells, layout checks and the SG13G2 kit's LVS deck
     - ``make``
     - 152
   * - tests
     - ``make test``
     - 745
   * - sign-off, both configurations
     - ``make signoff``
     - 1994
   * - whole run
     - ``bash .ci/run``
     - 2891

``make`` makes the clone's own ``.venv`` and installs the package and its dependencies there from
PyPI before it builds. With the empty HOME of that run pip had no cache, so the set-up includes
every download. The set-up alone took 28 s at a919dea, and 22 s in the working tree of 87bc936
with a warm cache (3.6 s for ``python3 -m venv .venv`` and 18.5 s for the install), so the
downloads cost little on this machine. The tests repeat the set-up in a fresh copy of the clone,
where ``make cells`` makes ``.venv`` and builds one cell
(``test_fresh_clone_builds_a_cell_with_make_cells_alone``), and again in a copy of that copy whose
``.venv`` is the first copy's (``test_copy_with_another_clones_venv_sets_up_again_and_builds``),
both with the cache that the first set-up left in HOME.

.. list-table:: Sign-off checks (s)
   :header-rows: 1

   * - check
     - ``divvy_sky130``
     - ``divvy_sg13g2``
   * - lock
     - 0.2
     - 0.1
   * - drc
     - 43.7
     - 22.1
   * - lvs
     - 82.1
     - 61.4
   * - pex
     - 82.0
     - 61.3
   * - lef
     - 3.5
     - 1.8
   * - rebuilt
     - 0.9
     - 0.6
   * - goals
     - 0.0
     - 0.0
   * - faults
     - 134.7
     - 95.8
   * - spec
     - 887.4
     - 875.2

The spec check is mostly the FDCCII's benches, on the extracted block on both kits. Each configuration runs the ``dc`` bench 33 times (tt, ss and ff, and the 30
mismatch samples of the offset rows at tt), the ``zout`` and ``ac`` benches three times each, and
the ``settle`` bench four times, the fourth at ss, -40 C and 3.0 V for the rows of that crossing. The first table gives one run of each bench at tt on the schematic, timed with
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
     - 4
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
where they are listed. ``make cells KIT=sky130 CELL=fdccii`` builds the block and the 15 cells that
it places. ``/usr/bin/time python3 -m divvy_cells.build --kit sky130 --cell fdccii`` took 7.6 s, and
7.0 s in a copy with the ``iafccm_shrink`` patch applied, on commit 1845f41, with the nets routed in
the order that ``FIRST`` names and no retry. The same on SG13G2 took 2.4 s, and 9.3 s with the
patch, where the supply VDD finds its trunk only with the landings at the track ends. Each build ran
on a core of its own beside the timed CI run and the test suite.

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
commit dc04335), and ``python3 studies/crossings.py`` 9 minutes 21 seconds for both kits at three
crossings, two runs at a time, beside both sign-off runs at commit 1c1c75a. The faults check rebuilds the 51 cells of its own kit, the block among them, and runs the
layout check on them, three times, for ``drop_guard_ring``, ``drop_dummies`` and
``drop_port_label``, and the last also runs the port label check.

.. list-table:: Slowest tests (s)
   :header-rows: 1

   * - test
     - time
   * - ``test_x_open_follower_at_ss_minus_40_c_and_3_v_needs_the_series_nmos`` (without the NMOS)
     - 104.4
   * - ``test_follower_without_miller_capacitor_fails_settling``
     - 89.8
   * - ``test_x_open_follower_at_ss_minus_40_c_and_3_v_needs_the_series_nmos`` (the block as it is)
     - 54.3
   * - ``test_clean_copy_meets_the_slope_rows``
     - 38.5
   * - ``test_drop_dummies_fails_every_matched_cell_and_leaves_the_ring_cells`` (SKY130)
     - 35.0
   * - ``test_exchanged_y3_y4_fail_the_slope_rows`` (SG13G2)
     - 28.9
   * - ``test_z_sink_scaled_by_five_percent_fails_the_offset_rows`` (SG13G2)
     - 28.8
   * - ``test_xp_against_magics_rc_extraction`` (SKY130, its set-up)
     - 27.4
   * - ``test_z_sink_scaled_by_five_percent_fails_the_offset_rows`` (SKY130)
     - 23.1

Six tests of ``tests/test_fdccii_benches.py`` build the block's cells in a copy, four of them
patched, and run one bench through ``signoff sim`` on its schematic. The settle bench of the
SKY130 schematic runs at tt for the follower without its Miller capacitors, and at ss, -40 C and
3.0 V with and without the series NMOS. The copy whose follower keeps oscillating takes about twice
as long as the one that settles. The whole suite, 1,843 passed and 6 expected failures, took 747 s
with ``python3 -m pytest -q --durations=15 tests/`` on commit 1845f41 on six cores, beside the
timed CI run on the other two. The block is built once in each of ``tests/test_block_layout.py``
and ``tests/test_layout_check.py``, and the SKY130 set-up of ``tests/test_wires.py`` runs Magic's
RC extraction of the block in a scratch configuration.


Wire resistance left out of the extraction
------------------------------------------

Sign-off extracts the FDCCII with ``parasitics = "c"`` on both kits, so the benches see the
capacitance of its wiring and not the resistance. With ``"rc"`` Magic's extraction of the SKY130
block took 15 s and gave a netlist of 18,654 resistors, and that of the SG13G2 block 5 s and 4,510
resistors. One run of the ``dc`` bench at tt took 1,160 s on the SKY130 netlist with ``"rc"``
against 16.7 s with ``"c"``, and 394 s against 25.5 s on SG13G2. Sign-off runs that bench 33 times
a configuration, so ``"c"`` is kept, and the resistance of the block's routing is worked out from
its drawn wires by ``python3 -m divvy_cells.analysis.wires``.

The same four runs give the effect of the wire resistance on the dc figures at tt. Each was one
``/usr/bin/time signoff sim CONFIG dc --corner tt --samples 0 -j 1`` in a copy of the tree at
e46999a, whose block is drawn as at 93ade6b, where CONFIG is a copy of ``signoff/divvy_<kit>.toml``
with or without ``parasitics = "rc"`` on the block. Every row that such a run judges is met with
``"rc"`` as with ``"c"``, but for the tracking rows, which are stretch goals missed with both. The
offset rows over mismatch samples were not run with ``"rc"``. The resistance
moves the systematic X offset by about 1 mV and adds 2 to 4 ohm to Rx.

.. list-table:: The ``dc`` bench at tt on the extracted block, ``"c"`` against ``"rc"``
   :header-rows: 1

   * - figure
     - SKY130 ``"c"``
     - SKY130 ``"rc"``
     - SG13G2 ``"c"``
     - SG13G2 ``"rc"``
   * - IDD (mA)
     - 1.384
     - 1.366
     - 1.239
     - 1.208
   * - X+ offset (mV)
     - 0.039
     - 0.851
     - -0.152
     - 1.690
   * - X- offset (mV)
     - 0.039
     - 0.840
     - -0.152
     - 1.647
   * - current into ZP with no input (uA)
     - 0.030
     - 0.152
     - 0.055
     - 0.254
   * - current into ZN with no input (uA)
     - 0.030
     - 0.170
     - 0.055
     - 0.259
   * - Vx/Vy, XP against Y1
     - 0.9977
     - 0.9983
     - 0.9944
     - 0.9953
   * - Iz/Ix error, ZP (%)
     - 0.091
     - 0.133
     - 0.007
     - 0.043
   * - Iz/Ix error, ZN (%)
     - 0.091
     - 0.130
     - 0.006
     - 0.034
   * - Rx+ (ohm)
     - 23.5
     - 25.3
     - 56.0
     - 60.2
   * - Rx- (ohm)
     - 23.5
     - 25.3
     - 57.4
     - 61.7
   * - XP tracking error over VCM +-0.5 V (%)
     - 35.5
     - 33.7
     - 40.0
     - 30.5
   * - XN tracking error over VCM +-0.5 V (%)
     - 42.9
     - 43.1
     - 71.0
     - 66.0

The command draws the block, and for each net makes a resistor network of its metal 3 and metal 4
wire from the router's rectangles. Every via cut, every overlap of two rectangles and the pin are
nodes. Each rectangle adds its squares between neighbouring nodes along its length, at the sheet
resistance of the kit file, and each cut adds the resistance of one via. The network is solved for
the resistance from the pin to every via2 landing of the net, where the wire drops into a cell, and
the farthest landing is reported. Metal 2 and below, inside the cells, are left out. The supply drop
is the block's greatest IDD over the corners times that resistance, a bound, because the current of
the block leaves the supply at many landings. The RC of an X or Z wire is the same resistance times
the net's whole capacitance in sign-off's extracted netlist, also a bound, since the capacitance is
spread along the wire. IDD and the least Iz/Ix bandwidth of either Z output over the corners are
read from the datasheets. The sheet resistances are the kits' typical values, from the extract
section of each kit's Magic technology. At the high-resistance corner of SG13G2 (hrhc) metal 3 and
metal 4 are 0.103 ohm a square and a via 20 ohm, which raises these figures by 17 % and more.

.. list-table:: Typical resistance of the routing layers
   :header-rows: 1

   * - kit
     - metal 3 (ohm/sq)
     - metal 4 (ohm/sq)
     - via2 (ohm a cut)
     - via3 (ohm a cut)
   * - SKY130
     - 0.047
     - 0.047
     - 3.41
     - 3.41
   * - SG13G2
     - 0.088
     - 0.088
     - 9
     - 9

.. list-table:: Metal 4 trunks and metal 3 supply spines, the longest of each net
   :header-rows: 1

   * - kit
     - net
     - count
     - length (um)
     - width (um)
     - squares
     - ohm
     - pin to farthest landing (ohm)
   * - SKY130
     - VDD
     - 6
     - 196.81
     - 1.00
     - 196.8
     - 9.25
     - 10.66
   * - SKY130
     - VSS
     - 6
     - 193.37
     - 1.00
     - 193.4
     - 9.09
     - 11.25
   * - SKY130
     - XP
     - 1
     - 90.94
     - 0.33
     - 275.6
     - 12.95
     - 19.84
   * - SKY130
     - XN
     - 1
     - 90.94
     - 0.33
     - 275.6
     - 12.95
     - 19.84
   * - SKY130
     - Y1
     - 1
     - 108.14
     - 0.33
     - 327.7
     - 15.40
     - 21.45
   * - SKY130
     - Y2
     - 1
     - 108.14
     - 0.33
     - 327.7
     - 15.40
     - 22.75
   * - SKY130
     - Y3
     - 1
     - 66.00
     - 0.33
     - 200.0
     - 9.40
     - 15.14
   * - SKY130
     - Y4
     - 1
     - 66.00
     - 0.33
     - 200.0
     - 9.40
     - 15.14
   * - SKY130
     - ZP
     - 1
     - 11.82
     - 0.33
     - 35.8
     - 1.68
     - 8.76
   * - SKY130
     - ZN
     - 1
     - 11.82
     - 0.33
     - 35.8
     - 1.68
     - 8.76
   * - SKY130
     - VDD spine
     - 2
     - 101.09
     - 1.00
     - 101.1
     - 4.75
     -
   * - SKY130
     - VSS spine
     - 2
     - 101.09
     - 1.00
     - 101.1
     - 4.75
     -
   * - SG13G2
     - VDD
     - 6
     - 205.18
     - 1.00
     - 205.2
     - 18.06
     - 25.25
   * - SG13G2
     - VSS
     - 6
     - 202.34
     - 1.00
     - 202.3
     - 17.81
     - 26.48
   * - SG13G2
     - XP
     - 1
     - 94.65
     - 0.29
     - 326.4
     - 28.72
     - 45.87
   * - SG13G2
     - XN
     - 1
     - 94.65
     - 0.29
     - 326.4
     - 28.72
     - 45.87
   * - SG13G2
     - Y1
     - 1
     - 113.82
     - 0.29
     - 392.5
     - 34.54
     - 49.89
   * - SG13G2
     - Y2
     - 1
     - 113.82
     - 0.29
     - 392.5
     - 34.54
     - 50.04
   * - SG13G2
     - Y3
     - 1
     - 67.67
     - 0.29
     - 233.3
     - 20.53
     - 35.41
   * - SG13G2
     - Y4
     - 1
     - 67.67
     - 0.29
     - 233.3
     - 20.53
     - 35.41
   * - SG13G2
     - ZP
     - 1
     - 44.24
     - 0.29
     - 152.6
     - 13.42
     - 31.94
   * - SG13G2
     - ZN
     - 1
     - 44.24
     - 0.29
     - 152.6
     - 13.42
     - 31.94
   * - SG13G2
     - VDD spine
     - 2
     - 103.52
     - 1.00
     - 103.5
     - 9.11
     -
   * - SG13G2
     - VSS spine
     - 2
     - 103.52
     - 1.00
     - 103.5
     - 9.11
     -

.. list-table:: Supply drop, bound
   :header-rows: 1

   * - kit
     - supply
     - IDD (mA)
     - pin to farthest landing (ohm)
     - IDD times that (mV)
   * - SKY130
     - VDD
     - 1.421
     - 10.66
     - 15.15
   * - SKY130
     - VSS
     - 1.421
     - 11.25
     - 15.98
   * - SG13G2
     - VDD
     - 1.244
     - 25.25
     - 31.40
   * - SG13G2
     - VSS
     - 1.244
     - 26.48
     - 32.94

.. list-table:: RC of the X and Z wires against the Iz/Ix bandwidth
   :header-rows: 1

   * - kit
     - net
     - pin to farthest landing (ohm)
     - net capacitance (fF)
     - RC (ps)
     - pole (GHz)
     - Iz/Ix -3 dB (MHz)
     - pole / bandwidth
   * - SKY130
     - XP
     - 19.84
     - 175.6
     - 3.482
     - 45.7
     - 148.7
     - 307
   * - SKY130
     - XN
     - 19.84
     - 175.3
     - 3.477
     - 45.8
     - 148.7
     - 308
   * - SKY130
     - ZP
     - 8.76
     - 55.0
     - 0.482
     - 330.3
     - 148.7
     - 2221
   * - SKY130
     - ZN
     - 8.76
     - 55.0
     - 0.482
     - 330.3
     - 148.7
     - 2221
   * - SG13G2
     - XP
     - 45.87
     - 141.3
     - 6.480
     - 24.6
     - 171.4
     - 143
   * - SG13G2
     - XN
     - 45.87
     - 141.0
     - 6.468
     - 24.6
     - 171.4
     - 144
   * - SG13G2
     - ZP
     - 31.94
     - 57.0
     - 1.819
     - 87.5
     - 171.4
     - 511
   * - SG13G2
     - ZN
     - 31.94
     - 57.0
     - 1.819
     - 87.5
     - 171.4
     - 511

With ``--magic-rc`` the command also runs ``signoff extract`` on a scratch configuration that sets
``parasitics = "rc"`` on the block, in a temporary folder where it builds the block, and solves
Magic's own resistor network of XP, read from the ``.res.ext`` file of that run. Magic's node is
the one nearest the pin in resistance among its nodes within 3 um of the farthest landing, since
the others lie past the landing on lower metals. Magic's port node sits at the pin's centre, which
gives the scale of its coordinates. Z cannot be compared this way, because Magic's nearest node of
ZP lies 16.7 um from the farthest landing on SKY130 and 15.4 um on SG13G2.

.. list-table:: Pin to farthest landing, from the squares and from Magic's RC extraction
   :header-rows: 1

   * - kit
     - net
     - squares (ohm)
     - Magic (ohm)
     - Magic's node
     - node to landing (um)
     - difference (%)
   * - SKY130
     - XP
     - 19.84
     - 19.47
     - label0x.n1610
     - 2.38
     - +1.9
   * - SG13G2
     - XP
     - 45.87
     - 46.96
     - label0x.n68
     - 2.49
     - -2.3

Every table of this section was written by ``python3 -m divvy_cells.analysis.wires --magic-rc`` at
commit 63cd172, after ``make``, in 59 s on eight cores. The distance from ZP's farthest landing to
Magic's nearest node was measured on a second such extraction by a scratch script that is not
committed. ``tests/test_wires.py`` holds XP within
30 % of Magic on both kits (``test_xp_against_magics_rc_extraction``), the SKY130 XP trunk and the
SKY130 supply drop and pole against a hand calculation, and took 50 s.
