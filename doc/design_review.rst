Design review
=============

The architecture of divvy-cells was reviewed for ordinary operation, for limits, errors and mode
changes, and for its budgets. The findings R1 to R13 and the fix adopted for each are listed
below, with the test, run or pending row that stands for the fix today. A finding whose part is
not built yet is held by the pending row named in its last column, and that row stays in
``signoff/pending`` until the part lands.

Findings R1 to R13
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 18 7 30 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The guard-ring fault cannot be caught when the layout check runs inside the build, or when
       only the block's outer ring is dropped.
     - high
     - ``make cells`` only builds. The layout check will be its own target, and the fault's patch
       removes the ring step of ``guard.py`` that every cell calls.
     - not built yet: ``release-0.1:layout-check`` and ``release-0.1:fault:drop_guard_ring``
   * - R2
     - The own SG13G2 extraction is a separate step, so a fault's build leaves a stale netlist.
     - high
     - The extraction is to be written by ``make cells`` from the GDS.
     - not built yet: ``release-0.2:sg13g2-extraction``
   * - R3
     - A shrunk regulating transistor leaves Z far above 2 Mohm while the plain cascode stays
       saturated.
     - high
     - The hand analysis predicts the fault from the patched netlist, and sizes are never moved
       for it.
     - not built yet: ``release-0.2:hand-analysis`` and ``release-0.2:fault:iafccm_shrink``
   * - R4
     - A wildcard pending row must go once nothing fails under it, which leaves a later failure
       with no row.
     - medium
     - ``signoff/pending`` holds the locked rows without the wildcards, narrowed to what is open.
       A cell enters ``cells`` only when its drawn items pass on both kits.
     - the ``lock`` check of ``signoff run`` on both configurations in ``.ci/run``
   * - R5
     - ``[[bench]]`` has no key to pick the short or the long form.
     - medium
     - Each deck defaults to ``.param form = 0``, and the long form runs with ``--at form=1``.
     - not built yet: ``release-0.2:benches``
   * - R6
     - A bare tap ring holds no device, so signoff's LVS refuses it.
     - high
     - Each ``guard_ring`` cell holds one transistor whose body reaches its rail only through the
       ring.
     - the ``lvs`` items of the six ``guard_ring`` cells in both configurations, and
       ``test_guard_ring_cell_holds_one_device_on_the_ring_net``
   * - R7
     - End dummies on a drain stay in LVS as extra devices.
     - high
     - ``row.resolve`` ties every dummy's gate and both diffusions to the net it shares, orders
       the fingers to put source nets at the ends, and breaks the diffusion between devices that
       share no net.
     - ``test_mirror_row_puts_sources_at_the_ends``, ``test_dummies_are_tied_to_the_net_they_share``,
       ``test_devices_that_share_no_net_get_a_break``, ``test_dummies_are_tied_in_every_netlist``
       and the ``lvs`` items of all 24 cells
   * - R8
     - The SG13G2 capacitance table without same-layer coupling holds a third of Magic's
       capacitance on dense metal.
     - high
     - The table adds coupling as a / (s + b) within a halo, calibrated on parallel lines.
     - not built yet: ``release-0.2:sg13g2-extraction``
   * - R9
     - A single-stage X follower cannot meet Vx/Vy into 10 kohm and the supply current together.
     - high
     - Each X output is driven by a two-stage follower, and Iz/Ix takes Ix at the X terminal.
     - not built yet: ``release-0.2:fdccii:sky130``, ``release-0.2:fdccii:sg13g2`` and
       ``release-0.2:hand-analysis``
   * - R10
     - One modulator deck cannot name both kits' MIM capacitor and switch.
     - medium
     - Kit devices of the benches are wrapper subcircuits in ``benches/kits/<kit>.spice``.
     - not built yet: ``release-0.3:modulator``
   * - R11
     - CI does not fit in 60 minutes on two cores.
     - high
     - Short bench forms bounded by count, one ``.op`` a mismatch sample, fault builds of one cell
       on one kit, and measured step times.
     - ``doc/timing.rst`` (the Release 0.1 steps), the benches are not built yet
   * - R12
     - Stacked SKY130 PMOS cascodes leave saturation at ss.
     - high
     - Mirrors use low-voltage cascodes biased from a bias branch, ``sizes.toml`` has a kit axis,
       and the hand analysis fails any device with VDS - VDSAT under 0.1 V.
     - the kit axis is in ``divvy_cells/sizes.toml``; the cascodes are not built yet:
       ``release-0.1:primitives`` and ``release-0.2:hand-analysis``
   * - R13
     - A one-hour CI run uses most of a three-hour issue.
     - medium
     - CI is planned for 30 minutes on two cores, and the working loop uses ``--only`` and one
       corner on one kit.
     - ``doc/timing.rst``

Second review
-------------

A second reading of the plan and the specification gave four cases. Each was checked with the
shortest run that shows it where the part exists. None of the four parts is built yet, so each
case is held as a rule for the part and as a pending row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - case
     - what escapes
     - rule for the part
     - state
   * - 1
     - An FDCCII whose X follower rings or oscillates passes every DC and AC row, because no bench
       looks at its dynamics.
     - A transient bench on the extracted cell at every corner steps Y and the X current with X
       open, at 10 kohm and at the greatest stated capacitance, and fails unless X and Z settle.
     - not built yet: ``release-0.2:settling``
   * - 2
     - Only Y1 is swept, so an exchange of Y3 and Y4 or a wrong gain from Y2 to Y4 escapes.
     - The dc bench sweeps each of Y1 to Y4 in turn and holds all eight slopes to the paper's
       Eq. 1: six of magnitude at least 0.98 with the right sign and two near zero.
     - not built yet: ``release-0.2:y-functions``
   * - 3
     - The modulator's differential integrators have no common-mode control, so a common-mode
       current drifts both nodes to a rail.
     - Each integrator pair gets transistor-level common-mode feedback, and the modulator is run
       once with mismatch until its common mode settles.
     - not built yet: ``release-0.3:integrator-cm``
   * - 4
     - An FFT without a window reads the shaped noise's end-to-end jump as in-band noise.
     - The SQNR is read through a Hann window with the tone's three bins as signal and the DC
       bins left out, by ``divvy_cells.analysis.spectrum.sqnr_db``. The long form records at
       least 8,192 periods.
     - held for the short record, measured below; the dsm post script is not built yet:
       ``release-0.3:sqnr-window``

Case 4 was run on an ideal second-order 1-bit modulator with a tone of amplitude 0.5 on a prime
bin and an oversampling ratio of 64 (``python3 studies/ideal_dsm_sqnr.py`` at commit cafa877).

.. list-table::
   :header-rows: 1

   * - periods
     - band bins
     - tone bin
     - rectangular window (dB)
     - Hann window (dB)
   * - 1,024
     - 8
     - 3
     - 33.7
     - 68.1
   * - 8,192
     - 64
     - 31
     - 42.2
     - 69.7
   * - 65,536
     - 512
     - 257
     - 69.9
     - 69.3

The rectangular reading is 34 dB short at 1,024 periods and 27 dB short at 8,192, so the case
holds for the short form. At 65,536 periods the two readings agree, so the 56 dB that the case
gives there was not reproduced. Note that the ideal loop itself reads 69.3 to 69.7 dB, under the
70 dB of the ``dsm_sqnr`` stretch row, at this amplitude and with unit loop coefficients.
