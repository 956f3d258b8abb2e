# divvy-cells

divvy-cells is a Python library of compact analog layout primitives for the SKY130 and IHP SG13G2
process kits. The same Python source draws every cell on both kits with the thick-oxide devices
(`sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5`, `sg13_hv_nmos` and
`sg13_hv_pmos`) at one 3.3 V supply, and writes each cell as GDS, a SPICE subcircuit and LEF. The
library is proved by the blocks built from it, starting with a fully differential second-generation
current conveyor (FDCCII) whose Z outputs use improved active-feedback cascode current mirrors.

The cells, their device sizes and their areas are listed in [doc/cells.rst](doc/cells.rst), and the
project's own layout check is described in [doc/layout_check.rst](doc/layout_check.rst). The SG13G2
cells are also measured against the latch-up rule LU.b and the spaces beside wide metal lines by the
script of [doc/ihp_rules.rst](doc/ihp_rules.rst), which `make check-layout` runs after the layout
check. The output
resistance of the cascode mirrors and IAFCCMs is worked out from small-signal formulas in [doc/zout.rst](doc/zout.rst).

The cascode mirror and the IAFCCM at size `m` are characterised in [doc/mirrors.rst](doc/mirrors.rst),
which `python3 doc/make_mirrors.py --commit HASH` writes from named `signoff sim` runs of the bench
`benches/mirror.sp` on both kits.

## The FDCCII

The FDCCII is the hand-written schematic `divvy_cells/blocks/fdccii.spice`, one deck of the
primitives' subcircuits for both kits, with the ports `VDD VSS IBIAS Y1 Y2 Y3 Y4 XP XN ZP ZN`. Nine
primitive sizes are its own (`array_cc_n_tail`, `simple_mirror_p_load`, `guard_ring_p_miller` and
the PMOS and NMOS in series with it, `guard_ring_p_null` and `guard_ring_n_null`, the cascodes `guard_ring_p_casc` and `guard_ring_n_casc`,
and their bias diodes `guard_ring_p_cbias` and `guard_ring_n_cbias`), and they are built, checked and signed off like every other cell. `make
cells` copies the schematic into `build/<kit>/spice`.

On both kits the block is laid out by `divvy_cells/blocks/fdccii.py` from a floorplan table and net
tables of its own, which never read the schematic, so LVS compares two descriptions; only the kit
file differs between the kits. Every instance
is a reference to its primitive's signed-off cell. The XN half is the mirror image of the XP half
about the centre line, and `divvy_cells/route.py` wires the cells with metal 3 branches and metal 4
trunks above them, with the supplies on metal 3 spines at both edges. `make cells KIT=sky130
CELL=fdccii` builds the block and the cells that it places, and sign-off measures every row that
names the block on its extracted netlist. On SG13G2 the block also gets a flat CDL view, every
primitive expanded into its devices, which the kit's KLayout LVS deck compares in its hierarchical
mode, and the rule script of [doc/ihp_rules.rst](doc/ihp_rules.rst) measures its wide supply wires.
Its floorplan and area on each kit are in [doc/cells.rst](doc/cells.rst).

Each X output stage and the copy of its current sit under cascodes, and so do the X sinks, so the
copy carries the X device's current whatever the voltages of X and of the copy's drain. The current
that each Z sinks comes from a replica of its half's output stage with no input, whose sink is a
replica of the X sink. The current that each Z sources and the current that it sinks are therefore
made the same way, and the project's rows `z_offset_plus`, `z_offset_minus`, `iz_plus_centred` and
`iz_minus_centred` hold the current into each Z with no input within 1 uA and the systematic error
of Iz/Ix within 0.3 %.

Its benches are `benches/dc.sp`, `zout.sp`, `ac.sp` and `settle.sp`, each a `[[bench]]` of both
configurations. Each runs its short form by default, and `make characterise` runs the long forms on
the schematic. `python3 -m divvy_cells.analysis.fdccii` works out Rx, the follower's loop gain, Rz
of both Z outputs and the margin of every device from the block's own operating point (the
`fdccii_op` bench, written by `--write-deck KIT`), and predicts the iafccm_shrink fault. Sign-off extracts the block with
capacitance alone, and `python3 -m divvy_cells.analysis.wires` works out the resistance of its metal
3 and metal 4 wires that this leaves out, with the supply drop and the RC of the X and Z wires, and
with `--magic-rc` compares XP with a Magic RC extraction of the block
([doc/timing.rst](doc/timing.rst)). The
datasheets [doc/datasheets/sky130/fdccii.rst](doc/datasheets/sky130/fdccii.rst) and
[doc/datasheets/sg13g2/fdccii.rst](doc/datasheets/sg13g2/fdccii.rst) are written by
`python3 doc/make_datasheets.py --commit HASH` from the sign-off runs in `build/signoff` and
`studies/fdccii_hand.csv`. On a kit where the block is laid out, the schematic's column comes from a
second run, `signoff sim signoff/divvy_sky130.toml dc zout ac settle --schematic --corner tt,ss,ff
--samples 0 --out build/signoff/divvy_sky130_schematic`. `python3 studies/crossings.py` runs the benches at the crossings of the
specification's ranges and writes [doc/crossings.rst](doc/crossings.rst).

## Set-up and use

Two commands do all the set-up on a fresh machine, `make` and `make test`, with nothing run before
them. Each first makes the clone's own Python environment, `.venv`, when it is missing or does not
import this clone's package, and installs the package and its dependencies there. `.venv` is made
from `python3.11`, the specification's Python, where the machine has it and from `python3`
otherwise, and the set-up prints the version that it got. A `.venv` copied from another clone is
made anew. Every make target runs with `.venv/bin/python`, so two clones on one machine never import
each other's package. The commands below that start with `python3` are run in that environment,
after `. .venv/bin/activate`.

| command | what it does |
|---|---|
| `make` | builds every cell of both kits into `build/<kit>/gds`, `build/<kit>/spice` and `build/<kit>/lef` (and `build/sg13g2/cdl`), runs the layout check and the port label check on them, and runs the SG13G2 kit's own KLayout LVS deck on every SG13G2 cell |
| `make test` | runs the tests |

`make cells KIT=sky130 CELL=simple_mirror_n_m` builds one cell on one kit, and `make check-layout`
with the same variables checks what was built. The layout check reads each GDS on its own and fails
a cell whose gates do not sit inside a closed tap ring of the body's type, unbroken on every layer of
the ring, or whose row of two or more devices lacks a tied dummy at either end. The port label check
fails a cell when a port of its SPICE view has no label on the pin purpose of its GDS, which is
the only text that Magic makes a port of ([doc/layout_check.rst](doc/layout_check.rst)).

A cell can also be of a size given in numbers rather than one of `divvy_cells/sizes.toml`, in nm
and counts, and it is named from them in the order that [doc/cells.rst](doc/cells.rst) gives.
`make cells KIT=sky130 CELL=simple_mirror_n_w3000l800f6` builds a mirror of six fingers a device,
each 3 um wide and 0.8 um long, and from Python the same primitive is

```python
from divvy_cells.primitives import sized
mirror = sized("sky130", "simple_mirror", "n", w=3000, l=800, fingers=6)
```

whose `layout()` draws the cell. A size that breaks a rule of the kit is refused with the rule and
the least legal value, as in `simple_mirror_n_w3000l490f6: gate length l 490 nm is under
gate_length_min (500 nm)`.

`make lvs-klayout` runs the kit's KLayout LVS deck (`run_lvs.py` under `$PDK_ROOT`) on every SG13G2
cell against its CDL view, two cells at a time, each in `build/sg13g2/lvs_klayout/<cell>`, and fails
on a mismatch, on a deck that cannot run and on a missing report. The deck runs with `$PYTHON_EXE`
where it is set and otherwise with `.venv/bin/python`, whose klayout module comes from PyPI; the
output and each cell's `deck.log` name the interpreter, and a Python that cannot import klayout
fails every cell. SKY130 has no such deck, so `make lvs-klayout KIT=sky130` fails, and `make` runs
the deck on SG13G2 alone; [doc/kit_lvs.rst](doc/kit_lvs.rst) describes it. `make views` copies the
built SPICE, LEF and CDL views to the committed copies under `views/`, and `make setup` makes
`.venv` and installs the package there with its test dependencies. The kits are taken from
`$PDK_ROOT` (sky130A and ihp-sg13g2).

The tests also compare the geometry of every cell of both kits with the digests in
`tests/cases/geometry_digests.json`. A digest covers the sorted shapes and labels of the cell and
not the GDS timestamps or write order. After a deliberate change to a cell, or when a cell is added or
removed, the file is renewed from the top of the clone with
`python3 -m divvy_cells.checks.geometry --renew tests/cases/geometry_digests.json`.

## Sign-off

The project needs the `signoff` command, which judges DRC, LVS, extraction, LEF, the committed
views, the specification and the planted faults. `make signoff` runs it on
`signoff/divvy_sky130.toml` and `signoff/divvy_sg13g2.toml`. Only a run whose last line is
SIGNOFF PASS is signed off. Everything that is not met or not built yet is listed in
`signoff/pending`, which CI prints. CI (`.ci/run`) runs `make` and `make test` as a user would, with
no `PYTHON_EXE` and no set-up step before them, then `make signoff`.

The `[[spec]]` rows on the mirrors (output resistance, ratio and bandwidth of each `m` cascode
mirror and IAFCCM) and on the FDCCII (the eight slopes of Eq. 1, the settling after small steps, the
current into each Z with no input and the systematic error of Iz/Ix) are the project's own. They
stand beside the specification's rows in `signoff/divvy_sky130.toml` and
`signoff/divvy_sg13g2.toml`, and the locked limits files are not changed.

## Python packages

The package needs klayout, gdstk, numpy, scipy, spicelib and jinja2, and pytest for the tests. All
are served from PyPI under these names.
