Output resistance of the mirrors
================================

The output resistance of the ``cascode_mirror`` and ``iafccm`` cells is worked out by hand in
``divvy_cells/analysis/zout.py`` from the operating points of their devices, and held against the
same cells' \|V/I\| at 1 kHz. The module's docstring gives the formulas.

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
``.op`` and moved until the mirror devices see 0.35 V of VDS. VBIAS of the IAFCCM comes from a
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

The figures below are from ``studies/zout.csv``, made at commit f2cf2bb by
``python3 -m divvy_cells.analysis.zout --write``.

.. list-table:: Rout in Mohm with OUT at VCM
   :header-rows: 1

   * - kit
     - cell
     - corner
     - Eq. 2 or 3
     - loop gain
     - hand analysis
     - \|V/I\| at 1 kHz
     - V/Re(I)
   * - sky130
     - ``cascode_mirror_n_m``
     - tt
     - 4.898
     -
     - 6.225
     - 6.238
     - 6.238
   * - sky130
     - ``cascode_mirror_p_m``
     - tt
     - 2.182
     -
     - 2.747
     - 2.752
     - 2.752
   * - sky130
     - ``iafccm_n_m``
     - tt
     - 9048
     - 158
     - 9062
     - 8105
     - 8765
   * - sky130
     - ``iafccm_p_m``
     - tt
     - 1481
     - 105
     - 1484
     - 1418
     - 1470
   * - sky130
     - ``cascode_mirror_n_m``
     - ss
     - 5.049
     -
     - 6.414
     - 6.427
     - 6.427
   * - sky130
     - ``cascode_mirror_p_m``
     - ss
     - 2.098
     -
     - 2.64
     - 2.645
     - 2.645
   * - sky130
     - ``iafccm_n_m``
     - ss
     - 9331
     - 153
     - 9346
     - 8336
     - 9020
   * - sky130
     - ``iafccm_p_m``
     - ss
     - 1299
     - 97
     - 1302
     - 1255
     - 1291
   * - sky130
     - ``cascode_mirror_n_m``
     - ff
     - 4.759
     -
     - 6.051
     - 6.064
     - 6.064
   * - sky130
     - ``cascode_mirror_p_m``
     - ff
     - 2.267
     -
     - 2.855
     - 2.86
     - 2.86
   * - sky130
     - ``iafccm_n_m``
     - ff
     - 8551
     - 162
     - 8564
     - 7707
     - 8305
   * - sky130
     - ``iafccm_p_m``
     - ff
     - 1619
     - 111
     - 1622
     - 1537
     - 1604
   * - sg13g2
     - ``cascode_mirror_n_m``
     - tt
     - 2.672
     -
     - 3.285
     - 3.285
     - 3.285
   * - sg13g2
     - ``cascode_mirror_p_m``
     - tt
     - 7.781
     -
     - 10.65
     - 10.65
     - 10.65
   * - sg13g2
     - ``iafccm_n_m``
     - tt
     - 2058
     - 135
     - 2061
     - 2028
     - 2061
   * - sg13g2
     - ``iafccm_p_m``
     - tt
     - 23140
     - 106
     - 23220
     - 8516
     - 23220
   * - sg13g2
     - ``cascode_mirror_n_m``
     - ss
     - 2.478
     -
     - 3.059
     - 3.059
     - 3.059
   * - sg13g2
     - ``cascode_mirror_p_m``
     - ss
     - 7.233
     -
     - 9.947
     - 9.947
     - 9.947
   * - sg13g2
     - ``iafccm_n_m``
     - ss
     - 2221
     - 136
     - 2224
     - 2181
     - 2224
   * - sg13g2
     - ``iafccm_p_m``
     - ss
     - 22670
     - 102
     - 22750
     - 8246
     - 22750
   * - sg13g2
     - ``cascode_mirror_n_m``
     - ff
     - 2.899
     -
     - 3.548
     - 3.548
     - 3.548
   * - sg13g2
     - ``cascode_mirror_p_m``
     - ff
     - 8.343
     -
     - 11.36
     - 11.36
     - 11.36
   * - sg13g2
     - ``iafccm_n_m``
     - ff
     - 1854
     - 134
     - 1857
     - 1833
     - 1857
   * - sg13g2
     - ``iafccm_p_m``
     - ff
     - 21990
     - 110
     - 22060
     - 8685
     - 22060

The hand figure is within 4 % of V/Re(I) on every cell, kit and corner, and within 13 % of \|V/I\|
at 1 kHz except on ``iafccm_p_m`` of SG13G2. There Eq. 3 gives 22 to 23 Gohm and \|V/I\| reads 2.5
to 2.8 times lower, because OUT carries some 17 fF, whose reactance at 1 kHz is 9 Gohm. The
resistive part of the same run agrees with the hand figure to 0.1 %, so Eq. 3 holds and the gap is
the capacitance. The bench reads ``iafccm_n_m`` on SKY130 11 % under the hand figure, most of it
for the same reason (7.3 fF to 7.7 fF). Eq. 2 alone is 18 % to 27 % under the bench on the cascode
mirrors, which is the body effect of E.

The mirror devices A and B of both plain cascode mirrors have -0.056 V to 0.007 V of VDS - VDSAT
on both kits at all three corners, because the bench holds them at 0.35 V of VDS and their VDSAT
at the longer gate length is about as large. Every device of the IAFCCMs keeps at least 0.1 V. The
least margin is that of C, 0.135 V (``iafccm_p_m``, SKY130, ss).

Regulating transistors at the least width
-----------------------------------------

With R and S at the kit's least gate width the loop gain falls, and R and S need a larger VGS,
which moves NA and NB away from the rail. C, whose VDS is the difference of the VGS of A and R,
leaves saturation in every case. The load L, whose drain GA sits one VGS of C above the raised NA,
is left with little VDS, and is in triode or at the edge everywhere but SKY130 ``iafccm_n_m`` at
ff.

.. list-table:: Regulating transistors at the least width, Rout in Mohm
   :header-rows: 1

   * - kit
     - cell
     - corner
     - loop gain
     - hand analysis
     - \|V/I\| at 1 kHz
     - under 0.1 V
   * - sky130
     - ``iafccm_n_m``
     - tt
     - 22.8
     - 657.8
     - 653.7
     - C (triode, -0.479 V), L (edge, 0.014 V)
   * - sky130
     - ``iafccm_p_m``
     - tt
     - 0.584
     - 0.9127
     - 0.9117
     - C (triode, -0.439 V), E (triode, -0.177 V), L (triode, -0.079 V), M (triode, -0.026 V)
   * - sky130
     - ``iafccm_n_m``
     - ss
     - 17.6
     - 282.3
     - 281.2
     - C (triode, -0.494 V), L (triode, -0.084 V), E (edge, 0.098 V)
   * - sky130
     - ``iafccm_p_m``
     - ss
     - 0.302
     - 0.8799
     - 0.8799
     - C (triode, -0.371 V), E (triode, -0.169 V), L (triode, -0.088 V), M (triode, -0.062 V)
   * - sky130
     - ``iafccm_n_m``
     - ff
     - 27.4
     - 1120
     - 1111
     - C (triode, -0.347 V)
   * - sky130
     - ``iafccm_p_m``
     - ff
     - 2.17
     - 1.632
     - 1.624
     - C (triode, -0.502 V), E (triode, -0.150 V), L (triode, -0.069 V), M (edge, 0.051 V)
   * - sg13g2
     - ``iafccm_n_m``
     - tt
     - 51.9
     - 826.2
     - 822.5
     - C (triode, -0.889 V), L (triode, -0.096 V)
   * - sg13g2
     - ``iafccm_p_m``
     - tt
     - 0.735
     - 5.706
     - 5.705
     - C (triode, -0.608 V), E (triode, -0.204 V), L (triode, -0.132 V), M (triode, -0.053 V)
   * - sg13g2
     - ``iafccm_n_m``
     - ss
     - 51.1
     - 680.1
     - 677.2
     - C (triode, -0.809 V), L (triode, -0.104 V)
   * - sg13g2
     - ``iafccm_p_m``
     - ss
     - 0.283
     - 5.539
     - 5.539
     - C (triode, -0.504 V), E (triode, -0.181 V), L (triode, -0.136 V), M (triode, -0.095 V)
   * - sg13g2
     - ``iafccm_n_m``
     - ff
     - 51.7
     - 922.5
     - 918.4
     - C (triode, -0.971 V), L (triode, -0.088 V)
   * - sg13g2
     - ``iafccm_p_m``
     - ff
     - 4.98
     - 15.9
     - 15.89
     - C (triode, -0.711 V), E (triode, -0.171 V), L (triode, -0.129 V), M (edge, 0.071 V)

The N IAFCCMs keep Rout far above 2 Mohm at this bias. The P IAFCCM drives E into triode on both
kits, and its Rout falls to 0.88 to 1.6 Mohm on SKY130 and 5.5 to 16 Mohm on SG13G2, so only the
SKY130 P IAFCCM goes under 2 Mohm with the regulating transistors at the least width.

Tests
-----

``tests/test_zout.py`` holds the formulas against a hand calculation, the worst corner and the least
margin in both orders, a margin just under and just over 0.1 V, the 35 % band just inside and just
past on either side, and a missing operating point file, a missing device, a garbled number and
garbled bench figures, each of which must fail. It reads the committed runs of SKY130 at tt in
``tests/cases``. ``test_iafccm_n_m_rout_against_the_mirror_bench_on_sky130_at_tt`` holds Rout of
``iafccm_n_m`` within 35 % of the ``mirror`` bench's figure at VCM. That bench's
``rout_iafccm_n_mohm`` is the least of three OUT voltages, 3402 Mohm at VCM - 0.3 V, where NB is
lowest, so the test takes ``rout_iafccm_n_mid_mohm`` (8105 Mohm) instead, against 9062 Mohm by hand.
