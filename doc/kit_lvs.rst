The kit's LVS deck on SG13G2
============================

Every SG13G2 cell is also compared by the kit's own KLayout LVS deck (``run_lvs.py`` of the kit's
``libs.tech/klayout/tech/lvs``), beside signoff's Magic and netgen LVS. ``make lvs-klayout`` runs
the deck in flat mode (a block in its hierarchical mode, below) with top-level pins made from the
text labels, so the ports must match by name, on the built GDS of each cell against its CDL view,
two cells at a time, each in ``build/sg13g2/lvs_klayout/<cell>``. It fails a cell on a mismatch, on
a deck that cannot be found, on a Python that cannot import klayout, on a run that ends with an
error, on a log without exactly one comparison outcome and on a missing ``.lvsdb`` report. The
results of the last run are kept in ``build/sg13g2/lvs_klayout/summary.json``, which the cells page
reads. The deck runs with ``$PYTHON_EXE`` where it is set and otherwise with the Python of the check
itself, the clone's ``.venv``, whose klayout module comes from PyPI, and ``deck.log`` begins with
the interpreter and its source. The SKY130 kit file names no deck of the kit's own, so ``make
lvs-klayout KIT=sky130`` fails with that message rather than passing on nothing, and ``make`` runs
the deck on SG13G2 alone.

Three things of the deck shape the views:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - the deck
     - the cells
   * - makes devices only from M, C, R, Q, L and D lines, so an ``X`` line of the SPICE view calls
       an empty subcircuit
     - the CDL view (``build/sg13g2/cdl/<cell>.cdl``, committed under ``views/sg13g2/cdl``) is
       written from ``netlist()`` with M lines, by ``divvy_cells.views.cdl``
   * - takes net names only from the text purpose (Metal2 10/25 and the like), while Magic takes
       ports from the pin purpose
     - every pin label is written on both purposes of its metal
   * - drops a device whose drain, gate, source and body share one net from the layout's netlist
       only
     - the CDL view leaves such devices out and says so in its second line

No cell of the library has a device whose four terminals share one net, because every end dummy
sits on a source or drain net and its body on the rail. A P mirror drawn AABB, whose end dummies
sit on VDD with their body, shows the rule: it matches with those dummies left out
(``test_dummies_on_their_body_net_are_left_out_of_the_cdl``) and fails with them kept
(``test_cdl_that_keeps_dummies_on_their_body_net_fails``). The ordinary dummies stay in the view
(``test_dummies_off_their_body_net_stay_in_the_cdl``), and a CDL view whose IN and OUT nets are
exchanged fails (``test_cdl_with_two_ports_swapped_fails``).

The block
---------

The FDCCII places its primitives as references, and each keeps its own pin labels. In flat mode the
deck joins those labels into the names of the block's nets (``D|INN|S|VDD|XP``) and makes a top-level
pin of each, so the block fails on its ports though every device matches. The kit file therefore
gives the deck's options twice, ``options`` for a cell and ``block_options`` for a block, and a block
runs in the deck's hierarchical mode (``--run_mode=deep``). The deck's alignment then flattens the
placed cells, which the block's CDL view lacks, and their labels name nets inside them only.

The block's CDL view is flat. ``divvy_cells.views.cdl`` expands each instance line of the
hand-written schematic into the devices of its cell, names a cell's inner nets ``INSTANCE.NET``, and
leaves out the devices whose four terminals share one net after the expansion.
``test_block_cdl_holds_every_device_of_the_flat_schematic_once`` compares the view with the
committed CDL views of the cells placed by the schematic's instance lines, and
``test_kit_deck_sees_a_primitive_left_out_of_the_cdl`` has the deck fail the block against a view
without the series PMOS of the XP half.

The deck appends each run's log to the log already in its folder and reads the comparison outcome
from the first one there, so a mismatch after a match in the same folder was reported as a match.
Every run now starts in an empty folder (``test_mismatch_after_a_match_in_the_same_folder_fails``).

All 51 SG13G2 cells, the block among them, matched in ``make lvs-klayout KIT=sg13g2`` at commit
f313e0f.
