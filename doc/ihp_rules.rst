SG13G2 rules
============

``divvy_cells/checks/ihp_rules.py`` measures two groups of rules of the SG13G2 Layout Rules
(Rev. 0.4) on the built SG13G2 cells: the latch-up rule LU.b and the spaces beside wide metal
lines. It reads each GDS with gdstk, apart from the klayout.db writer that drew it, and takes the
layer numbers and the rule values from ``divvy_cells/kits/sg13g2.toml``: the reach of LU.b is the
rule ``substrate_tie_reach`` and each wide-line rule a ``[[wide]]`` table, which the block's router
reads as well. The values are those of the document, and any kit but SG13G2 is refused.

``make check-layout KIT=sg13g2 [CELL=<cell>]`` runs the script on the cells that ``make cells``
built, after the layout check, and ``make check-layout`` with both kits does the same. The command
behind it is

.. code-block:: sh

   python3 -m divvy_cells.checks.ihp_rules --kit sg13g2 [--cell <cell>] [--build build] [gds ...]

It prints one line of figures a cell and one line for each broken rule, naming the rule, the place
and the figures, and it exits non-zero when any cell fails or cannot be judged.

Rules
-----

.. list-table::
   :header-rows: 1
   :widths: 12 14 54 20

   * - rule
     - section
     - measured
     - limit
   * - LU.b
     - 7.2.2
     - distance from any point of N+Activ in PWell to the nearest substrate tie
     - at most 20 um
   * - M1.e
     - 5.16
     - space beside a Metal1 line wider than 0.3 um over a parallel run of more than 1 um
     - at least 0.22 um
   * - M1.f
     - 5.16
     - space beside a Metal1 line wider than 10 um over a parallel run of more than 10 um
     - at least 0.60 um
   * - Mn.e
     - 5.17
     - space beside a Metal2 to Metal5 line wider than 0.39 um over a parallel run of more than 1 um
     - at least 0.24 um
   * - Mn.f
     - 5.17
     - space beside a Metal2 to Metal5 line wider than 10 um over a parallel run of more than 10 um
     - at least 0.60 um
   * - TM2.bR
     - 5.25
     - space beside a TopMetal2 line wider than 5 um over a parallel run of more than 50 um, outside
       IND
     - at least 5 um

The figure printed for LU.b is the greatest distance in um. For the other rules it is the least
space less the rule's, in um, over every metal the rule covers, and ``n/a`` is printed where no
line is wide and long enough for the rule to apply.

Latch-up
--------

The layers are derived as in section 4.2 of the rules. PWell is everything outside NWell and
PWell:block, N+Activ is Activ outside pSD and nSD:block, and a substrate tie is Activ under pSD in
PWell. A tie counts only where a Cont lands on it, so a piece of P+ Activ without a contact ties
nothing. N+Activ inside an N-well is not judged, and a cell with N+Activ in PWell but no contacted
tie fails.

The rule asks for every portion of N+Activ, so the farthest point of each N+ area is found, not its
nearest edge. Distance is Euclidean. The N+ areas are split into boxes and halved until no box can
hold a point farther from the ties than the farthest point found, to within 0.01 nm. The distance
to one tie is greatest at a corner of a box, and the least of those corner figures over the ties
bounds the box from above. The boxes are first cut along every line midway between two facing tie
edges, because the distance is level along such a line and a box astride it would never settle. A
search that does not settle within 2,000,000 boxes fails the cell.

Wide lines
----------

The wide part of a metal is found by shrinking it by half the rule's width and growing it back, so
a line exactly as wide as the rule is not wide. The spaces are read along x and along y from a grid
whose lines are the edges of the shapes. A space is an empty run between two facing metal edges
with nothing on that metal between them, and its parallel run is the length over which the two
edges keep facing each other with the wide part on one side. Spaces between corners have no
parallel run, so they are left to M1.b and Mn.b of the kit's deck. Shapes with an edge other than
horizontal or vertical fail the cell, because the 45-degree rules M1.i and Mn.i are not measured.

Figures of the cells
--------------------

The table is taken from one run at commit f313e0f of ``make cells KIT=sg13g2 && python3 -m
divvy_cells.checks.ihp_rules --kit sg13g2``. Every cell passes. No primitive draws a Metal1 line
wider than 0.3 um or a Metal2 line wider than 0.39 um, and none draws Metal3 or above, so none of
the wide-line rules applies to them. The P cells other than the IAFCCM hold no N+Activ in PWell. The
run of the script over all 51 cells took 7.5 s of wall time and 3.2 s of CPU beside two sign-off
runs.

The FDCCII is the first cell with long wide wires: its VDD and VSS spines on Metal3 and its supply
trunks on Metal4 are 1.0 um wide and run the block's full height and width. Mn.e applies to them,
and the least space beside them is 0.355 um, 0.115 um over the rule, because the router keeps the
0.24 um of Mn.e beside every line wider than 0.39 um whatever the parallel run. No wire reaches the
10 um of Mn.f. The block's LU.b figure, 5.43 um, is that of its placed cells, each of which ties its
own N+ to its own ring.

========================  =========  ====  ====  ======  ====  ======
cell                      LU.b (um)  M1.e  M1.f  Mn.e    Mn.f  TM2.bR
========================  =========  ====  ====  ======  ====  ======
``simple_mirror_n_s``     0.730      n/a   n/a   n/a     n/a   n/a
``simple_mirror_n_m``     2.935      n/a   n/a   n/a     n/a   n/a
``simple_mirror_n_l``     2.935      n/a   n/a   n/a     n/a   n/a
``simple_mirror_p_s``     n/a        n/a   n/a   n/a     n/a   n/a
``simple_mirror_p_m``     n/a        n/a   n/a   n/a     n/a   n/a
``simple_mirror_p_l``     n/a        n/a   n/a   n/a     n/a   n/a
``simple_mirror_p_load``  n/a        n/a   n/a   n/a     n/a   n/a
``guard_ring_n_s``        0.730      n/a   n/a   n/a     n/a   n/a
``guard_ring_n_m``        1.435      n/a   n/a   n/a     n/a   n/a
``guard_ring_n_l``        2.435      n/a   n/a   n/a     n/a   n/a
``guard_ring_n_casc``     2.935      n/a   n/a   n/a     n/a   n/a
``guard_ring_n_cbias``    0.850      n/a   n/a   n/a     n/a   n/a
``guard_ring_p_s``        n/a        n/a   n/a   n/a     n/a   n/a
``guard_ring_p_m``        n/a        n/a   n/a   n/a     n/a   n/a
``guard_ring_p_l``        n/a        n/a   n/a   n/a     n/a   n/a
``guard_ring_p_miller``   n/a        n/a   n/a   n/a     n/a   n/a
``guard_ring_p_casc``     n/a        n/a   n/a   n/a     n/a   n/a
``guard_ring_p_cbias``    n/a        n/a   n/a   n/a     n/a   n/a
``guard_ring_p_null``     n/a        n/a   n/a   n/a     n/a   n/a
``array_id_n_s``          0.730      n/a   n/a   n/a     n/a   n/a
``array_id_n_m``          2.935      n/a   n/a   n/a     n/a   n/a
``array_id_n_l``          2.935      n/a   n/a   n/a     n/a   n/a
``array_id_p_s``          n/a        n/a   n/a   n/a     n/a   n/a
``array_id_p_m``          n/a        n/a   n/a   n/a     n/a   n/a
``array_id_p_l``          n/a        n/a   n/a   n/a     n/a   n/a
``array_cc_n_s``          0.730      n/a   n/a   n/a     n/a   n/a
``array_cc_n_m``          5.380      n/a   n/a   n/a     n/a   n/a
``array_cc_n_l``          5.430      n/a   n/a   n/a     n/a   n/a
``array_cc_n_tail``       4.430      n/a   n/a   n/a     n/a   n/a
``array_cc_p_s``          n/a        n/a   n/a   n/a     n/a   n/a
``array_cc_p_m``          n/a        n/a   n/a   n/a     n/a   n/a
``array_cc_p_l``          n/a        n/a   n/a   n/a     n/a   n/a
``diff_pair_n_s``         0.730      n/a   n/a   n/a     n/a   n/a
``diff_pair_n_m``         5.380      n/a   n/a   n/a     n/a   n/a
``diff_pair_n_l``         5.430      n/a   n/a   n/a     n/a   n/a
``diff_pair_p_s``         n/a        n/a   n/a   n/a     n/a   n/a
``diff_pair_p_m``         n/a        n/a   n/a   n/a     n/a   n/a
``diff_pair_p_l``         n/a        n/a   n/a   n/a     n/a   n/a
``cascode_mirror_n_s``    0.730      n/a   n/a   n/a     n/a   n/a
``cascode_mirror_n_m``    5.430      n/a   n/a   n/a     n/a   n/a
``cascode_mirror_n_l``    10.430     n/a   n/a   n/a     n/a   n/a
``cascode_mirror_p_s``    n/a        n/a   n/a   n/a     n/a   n/a
``cascode_mirror_p_m``    n/a        n/a   n/a   n/a     n/a   n/a
``cascode_mirror_p_l``    n/a        n/a   n/a   n/a     n/a   n/a
``iafccm_n_s``            0.730      n/a   n/a   n/a     n/a   n/a
``iafccm_n_m``            5.430      n/a   n/a   n/a     n/a   n/a
``iafccm_n_l``            10.430     n/a   n/a   n/a     n/a   n/a
``iafccm_p_s``            0.730      n/a   n/a   n/a     n/a   n/a
``iafccm_p_m``            1.435      n/a   n/a   n/a     n/a   n/a
``iafccm_p_l``            2.435      n/a   n/a   n/a     n/a   n/a
``fdccii``                5.430      n/a   n/a   +0.115  n/a   n/a
========================  =========  ====  ====  ======  ====  ======

The kit's deck
--------------

The kit's KLayout deck runs LU.b in its ``latchup`` table. It grows the ties by 20 um and flags
N+Activ that does not touch them, so it flags only an area that lies wholly beyond 20 um. It also
takes P+ Activ in PWell as a tie with or without a contact.
``test_kit_deck_agrees`` runs three cases through the deck in one GDS, and the deck agrees with
the script on an area whose far side is exactly 20 um from its tie and on an area wholly beyond
20.005 um. It passes an area whose far side is 20.005 um away, which the script fails. That case is
kept as the strict xfail ``test_kit_deck_agrees_just_past_20um`` and as the pending row
``miss:ihp-rules:kit-deck-lu-b``.
