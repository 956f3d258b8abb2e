Output resistance of the mirrors
================================

The output resistance of the ``cascode_mirror`` and ``iafccm`` cells is worked out by hand in
``divvy_cells/analysis/zout.py`` from the operating points of their devices, and held against the
same cells' |V/I| at 1 kHz. The module's docstring gives the formulas: Eq. 2 of the reference paper
for the plain cascode, Eq. 3 for the IAFCCM, and the IAFCCM rederived for the cells as drawn.

Bench
-----

The ``mirror_op`` bench (``benches/mirror_op_<kit>.sp``) holds the four ``m`` cells and the two
IAFCCMs with the regulating transistor at the kit's least gate width, in one finger. Each cell has
100 uA into IN and OUT at VCM (1.65 V). VCASC of the plain mirror is set from a first ``.op`` and
moved until the mirror devices see 0.35 V of VDS. VBIAS of the IAFCCM comes from a diode-connected
``guard_ring`` cell of the load's polarity at 5 uA. The bench writes the operating points of every
finger to ``mirror_op.raw``, which is read through spicelib, and prints ``rout_CELL_mohm`` from an
AC run at 1 kHz. No specification row names the bench, so ``signoff run`` leaves it out.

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
     - the IAFCCM with the regulating transistor at the kit's least W
   * - ``python3 -m divvy_cells.analysis.zout --write``
     - writes ``studies/zout.csv`` for every cell, kit and corner
   * - ``python3 -m divvy_cells.analysis.zout --kit sky130 --corner tt --save-runs tests/cases``
     - keeps one run's operating points and bench figures as test cases

``analyse(kit, cell, corner, op=None, figures=None)`` returns the same result to a script, with
``rout_plain``, ``loop_gain``, ``rout_eq3``, ``rout``, ``rout_bench`` and the devices with their
``vds``, ``vdsat``, ``margin`` and ``region``.

Results
-------

The figures below are from ``studies/zout.csv``, made at commit bdbc0f6. Rout is in Mohm at tt.

.. list-table::
   :header-rows: 1

   * - kit
     - cell
     - Eq. 2
     - loop gain
     - Eq. 3
     - rederived
     - bench
   * - sky130
     - ``cascode_mirror_n_m``
     - 9.59
     -
     -
     - 12.33
     - 12.36
   * - sky130
     - ``cascode_mirror_p_m``
     - 3.46
     -
     -
     - 4.38
     - 4.40
   * - sky130
     - ``iafccm_n_m``
     - 42.2
     - 141
     - 5922
     - 60.2
     - 60.4
   * - sky130
     - ``iafccm_p_m``
     - 5.11
     - 92.8
     - 464
     - 8.74
     - 8.76
   * - sg13g2
     - ``cascode_mirror_n_m``
     - 3.44
     -
     -
     - 4.23
     - 4.23
   * - sg13g2
     - ``cascode_mirror_p_m``
     - 21.1
     -
     -
     - 29.7
     - 29.7
   * - sg13g2
     - ``iafccm_n_m``
     - 8.82
     - 127
     - 1101
     - 11.6
     - 11.6
   * - sg13g2
     - ``iafccm_p_m``
     - 165
     - 81.4
     - 13470
     - 270
     - 270

Eq. 3 is 47 to 101 times the bench figure. The input cascode C shares the regulated gate G, so a
rise of NB that the loop turns into a fall of G also takes NA down, and IN rises to keep the input
current. B then carries (1 + A) times the current that its own gds would give, and the loop gain
cancels. What the IAFCCM gains over Eq. 2 comes from the body effect of C and from the larger VDS
of its mirror devices (one VGS of R). The rederived figure is within 0.3 % of the bench on every
cell, kit and corner.

The input cascode C of every IAFCCM sits at or below VDSAT (VDS - VDSAT from -0.098 V to -0.007 V)
on both kits at all three corners, because its VDS is the difference of the VGS of A and R. On
SG13G2 the mirror devices A and B of both plain cascode mirrors have 0.055 V to 0.095 V of margin at
0.35 V of VDS.

Regulating transistor at the least width
----------------------------------------

With R at the kit's least gate width the loop gain falls, and R needs a larger VGS, which moves NB
away from the rail. Rout in Mohm, with the devices under 0.1 V of margin:

.. list-table::
   :header-rows: 1

   * - kit
     - cell
     - tt
     - ss
     - ff
     - under 0.1 V
   * - sky130
     - ``iafccm_n_m``
     - 67.2
     - 40.5
     - 86.1
     - C (triode), E at ss (0.097 V)
   * - sky130
     - ``iafccm_p_m``
     - 0.35
     - 0.35
     - 0.54
     - C and E (triode), L (0.049 V or less)
   * - sg13g2
     - ``iafccm_n_m``
     - 41.0
     - 34.6
     - 45.4
     - C (triode)
   * - sg13g2
     - ``iafccm_p_m``
     - 2.87
     - 2.90
     - 6.23
     - C and E (triode), L (0.070 V or less)

The N IAFCCMs keep Rout far above 2 Mohm, so a shrunk R in an N IAFCCM would not take Z below
2 Mohm at this bias. The P IAFCCM drives E into triode on both kits. On SKY130 its Rout falls to
0.35 Mohm, and on SG13G2 it stays just above 2 Mohm at the cell's own bias.

Tests
-----

``tests/test_zout.py`` holds the formulas against a hand calculation, the worst corner and the least
margin in both orders, a margin just under and just over 0.1 V, and a missing operating point file,
a missing device and a garbled number, each of which must fail. It reads the committed run of
SKY130 at tt in ``tests/cases`` and holds Rout of ``iafccm_n_m`` within 35 % of its bench figure
(``test_iafccm_n_m_rout_against_the_bench_on_sky130_at_tt``).
