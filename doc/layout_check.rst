Layout check
============

The layout check, ``divvy_cells/checks/layout.py``, judges what the kits' DRC and LVS decks cannot
see in a cell: that every transistor sits inside a closed tap ring of its body's type, and that a
row of matched devices ends in tied dummies. It reads the built GDS with gdstk and takes nothing from
the generator but the kit file's layer numbers, rule values and the ``[check]`` table, which names
the cuts with the conductors they join and the layers of a ring.

``make check-layout KIT=<kit> [CELL=<cell>]`` checks the cells that ``make cells`` built, and
``make`` runs it after the build. The two steps are apart so that a fault's build can make a damaged
cell for the check to catch. The command prints one line a cell and exits non-zero when any cell
fails.

Rules
-----

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - subject
     - a cell fails when
   * - ring
     - a gate (poly over device diffusion) does not lie in the hole of one closed piece of tap
       diffusion
   * - ring implant
     - any part of that ring's tap lacks the body's implant or carries the opposite one. The body
       is N for a gate inside an N-well and P elsewhere. On SG13G2 an N tap is Activ without pSD.
   * - ring layers
     - the ring's implant (where the kit draws one), its metal 1 and on SKY130 its local
       interconnect do not each run unbroken round the ring's hole. A gap of one grid step fails.
   * - ring cuts
     - the ring's contacts, and on SKY130 its mcons, leave a stretch of the ring without a cut as
       long as one missing cut (two cut spaces and a cut), measured along x and then y
   * - end dummies
     - a row of gate fingers holds two or more devices and the finger at either end of any of its
       diffusions is not a tied dummy
   * - input
     - the file is missing, is not GDS, holds other than one top cell, is empty or holds no gate,
       or the kit is not known

Cuts and metals count as part of a ring only where they touch its tap. A row is the set of
diffusions inside one ring whose gates line up across the same band, and its fingers are ordered
along the diffusion. A lone device in a ring of its own beside a matched row, such as the load of an
IAFCCM, is therefore judged alone (``test_lone_row_in_a_ring_of_its_own_is_not_banded_with_the_mirror``). Nets are traced through every cut of the ``[check]`` table, from diffusion and poly up to
metal 3, so the check tells devices apart by their gate and diffusion nets and never by the cell's
name. A finger is a device's when its gate and its two diffusions are not all on one net, and a tied
dummy when they are. Two fingers belong to one device when they share the gate net and the pair of
diffusion nets, so the lone device of a ``guard_ring`` cell needs no dummies.

The geometry is rasterised on a grid whose lines are the edges of the shapes themselves, so a gap
of one grid step is a column of the raster and is never lost to a coarser pixel.

Port labels
-----------

Magic makes a port only of text on a metal's pin purpose (SKY130 68/16, SG13G2 8/2 and the like).
Text on the label purpose of SKY130 (68/5) or the text purpose of SG13G2 (8/25) names a net without
making it a port. Every pin label is therefore written on the pin purpose over the pin shape, and
again on the other purpose for the readers that take names from there, such as the SG13G2 kit's
LVS deck.

``divvy_cells/checks/ports.py``, which ``make check-layout`` runs after the layout check, reads the
``.subckt`` line of each cell's SPICE view in ``build/<kit>/spice`` and the top cell of its GDS. A
cell fails when a port has no text of its name on a pin-purpose layer, when such a text lies on no
shape of its own layer, or when it names no port of the view. A missing or unreadable file, and a
view without exactly one ``.subckt`` line of the cell or without ports, fail as well.

The check stands in for sign-off's LVS, which matches a cell's ports by the names of its nets and
not by the ports that Magic extracts. At commit 3b666b0 a copy of ``array_id_n_l`` on SG13G2 whose
VSS text was deleted from 8/2, with the copy on 8/25 kept, passed sign-off's LVS with "18 devices
and 6 ports match", while Magic's own netlist of the cell (``flat.spice`` under ``signoff
extract``) had five ports and VSS only as its substrate node. The same run showed that Magic made no
port of any SKY130 cell, whose labels then lay on 68/5 alone, and sign-off passed every one of
them. The SKY130 labels have been on the pin purpose since, and Magic's netlist of each SKY130 cell
now has its ports. The pending row ``tool:lvs:port-labels`` records the finding. The
``drop_port_label`` fault of both configurations deletes the pin-purpose text of every VDD and VSS
pin and keeps the other copy, and this check catches it on both kits.

Faults and known misses
-----------------------

Two faults of both sign-off configurations are caught by this check on both kits:
``drop_guard_ring`` (``guard.py`` draws no ring) and ``drop_dummies`` (the row draws no end
dummies). The tests in ``tests/test_layout_check.py`` apply each kind of ring escape found in the
review of the first cells to a freshly built cell of each kit.

A single cut missing next to a ring's corner is not always seen, because the path round the corner
between its neighbours can be shorter than one missing cut. ``python3 studies/ring_cut_deletions.py``
deletes every ring cut of the 24 cells of both kits in turn. At commit 8e3ee7f it found 242 of the
288 deletions next to a corner and all 2,746 others. The case is kept as
``test_missing_corner_cut_fails`` and as the pending row ``miss:layout-check:corner-cut``.
