Output resistance of the mirrors
================================

The output resistance of the ``cascode_mirror`` and ``iafccm`` cells is worked out by
``divvy_cells/analysis/zout.py`` from small-signal formulas on the operating points of their
devices, and held against the same cells' \|V/I\| at 1 kHz. The module's docstring gives the formulas.

Each finger is its own instance, so gm, gmb and gds of a device are summed over its fingers. The
cascode mirror has its cascode gates on a fixed VCASC and follows Eq. 2 of the reference paper on
the FDCCII with IAFCCM outputs (Section II), Rout = gm_E rds_E rds_B. In the IAFCCM, S senses NB
and drives the gate of E against its load M, with the loop gain A = gm_S / (gds_S + gds_M). R and
L hold the input cascode C from NA in the same way, and nothing on the input side depends on OUT,
so IN stays put while OUT moves. Eq. 3 of the paper, Rout = gm_E rds_E rds_B (1 + A), therefore
holds. The hand figure is Eq. 2 or Eq. 3 with the body effect of E added, because the bulk of E is
on the rail while its source follows NB.

Bench
-----

The ``mirror_op`` bench (``benches/mirror_op_<kit>.sp``) holds the four ``m`` cells and the two
IAFCCMs with both regulating transistors at the kit's least gate width, in one finger each. Each
cell has 100 uA into IN and OUT at VCM (1.65 V). VCASC of the plain mirror is set from a first
``.op`` and moved until the mirror devices see 0.55 V of VDS. VBIAS of the IAFCCM comes from a
diode-connected ``guard_ring`` cell of the load's polarity at 5 uA. The bench writes the operating
points of every finger to ``mirror_op.raw``, which is read through spicelib, and prints two figures
from an AC run at 1 kHz: ``rout_CELL_mohm`` (\|V/I\|) and ``rreal_CELL_mohm`` (V/Re(I), the
resistive part alone). No specification row names the bench, so ``signoff run`` leaves it out.

The deck is generated from the cells' netlists, so it is renewed after a change of size or
fingers with ``python3 -m divvy_cells.analysis.zout --write-deck sky130`` (and ``sg13g2``).

Use
---

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - command
     - what it does
   * - ``python3 -m divvy_cells.analysis.zout --kit sky130 --cell iafccm_n_m``
     - runs the bench at tt, ss and ff and prints Rout and every device's figures and region; ends
       with status 1 when a device has under 0.1 V of VDS - VDSAT
   * - the same with ``--reg-w-min``
     - the IAFCCM with both regulating transistors at the kit's least W
   * - ``python3 -m divvy_cells.analysis.zout --write``
     - writes ``studies/zout.csv`` for every cell, kit and corner
   * - ``python3 -m divvy_cells.analysis.zout --kit sky130 --corner tt --save-runs tests/cases``
     - keeps one run's operating points and bench figures as test cases
   * - ``python3 -m divvy_cells.analysis.zout --kit sky130 --corner tt --save-mirror-run tests/cases``
     - runs the ``mirror`` bench on the schematics and keeps its Rout figures, the least and each of
       the three OUT voltages, as a test case

``analyse(kit, cell, corner, op=None, figures=None)`` returns the same result to a script, with
``rout_plain`` (Eq. 2), ``loop_gain``, ``rout_eq3``, ``rout``, ``rout_bench``, ``rout_real`` and the
devices with their ``vds``, ``vdsat``, ``margin`` and ``region``. ``studies/zout.csv`` also gives
``c_out_ff``, the capacitance at OUT that takes \|V/I\| down from V/Re(I), where the two differ by
more than 0.1 %.

Results
-------

``studies/zout.csv`` holds every figure of every ``m`` cell at tt, ss and ff on both kits. The
figures below are from ``python3 -m divvy_cells.analysis.zout --write`` at commit 21a692e, and
the datasheet of the mirrors (``doc/mirrors.rst``) sets the hand figures beside the testbench's.

The hand figure is within 4 % of V/Re(I) on every cell, kit and corner, and within 13 % of \|V/I\|
at 1 kHz except on ``iafccm_p_m`` of SG13G2. There Eq. 3 gives 22 to 23 Gohm and \|V/I\| reads 2.5
to 2.8 times lower, because OUT carries some 17 fF, whose reactance at 1 kHz is 9 Gohm. The
resistive part of the same run agrees with the hand figure to 0.1 %, so Eq. 3 holds and the gap is
the capacitance. The testbench reads ``iafccm_n_m`` on SKY130 11 % to 12 % under the hand figure,
most of it for the same reason. Eq. 2 alone is 18 % to 29 % under the testbench on the cascode
mirrors, which is the body effect of E.

The testbench holds the mirror devices A and B of the plain cascode mirrors at 0.55 V of VDS, which
leaves them 0.152 V to 0.216 V of VDS - VDSAT on both kits at all three corners. Every device of
the IAFCCMs keeps at least 0.1 V. The least margin is that of C, 0.135 V (``iafccm_p_m``, SKY130,
ss).

Regulating transistors at the least width
-----------------------------------------

With R and S at the kit's least gate width the loop gain falls, and R and S need a larger VGS,
which moves NA and NB away from the rail. C, whose VDS is the difference of the VGS of A and R,
leaves saturation in every case. The load L, whose drain GA sits one VGS of C above the raised NA,
is left with little VDS, and is in triode or at the edge everywhere but SKY130 ``iafccm_n_m`` at
ff. The N IAFCCMs keep Rout far above 2 Mohm at this bias. The P IAFCCM drives E into triode on
both kits, and its Rout falls to 0.88 to 1.6 Mohm on SKY130 and 5.5 to 16 Mohm on SG13G2, so only
the SKY130 P IAFCCM goes under 2 Mohm with the regulating transistors at the least width. The
figures of every corner are in the datasheet of the mirrors.

Tests
-----

``tests/test_zout.py`` holds the formulas against a hand calculation, the worst corner and the least
margin in both orders, a margin just under and just over 0.1 V, the 35 % band just inside and just
past on either side, and a missing operating point file, a missing device, a garbled number and
garbled bench figures, each of which must fail. It reads the committed runs of SKY130 at tt in
``tests/cases``. ``test_iafccm_n_m_rout_against_the_mirror_bench_on_sky130_at_tt`` holds Rout of
``iafccm_n_m`` within 35 % of the ``mirror`` bench's figure at VCM. That bench's
``rout_iafccm_n_mohm`` is the least of three OUT voltages, 3402 Mohm at VCM - 0.3 V, where NB is
lowest, so the test takes ``rout_iafccm_n_mid_mohm`` (8105 Mohm) instead, against 9062 Mohm from the formulas.
