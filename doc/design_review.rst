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
     - ``make cells`` only builds, and ``make check-layout`` runs the layout check on what was
       built. The fault's patch removes the ring step of ``guard.py`` that every cell calls.
     - the ``drop_guard_ring`` fault of both configurations, caught on both kits by ``make
       check-layout``; ``test_drop_guard_ring_fails_every_cell`` and the ring cases of
       ``tests/test_layout_check.py``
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
     - ``divvy_cells/analysis/zout.py`` predicts the IAFCCM cells with the regulating transistors at
       the kit's least width (``doc/zout.rst``), and ``divvy_cells/analysis/fdccii.py`` predicts
       the block (Z outputs of the FDCCII, below); the fault is not planted yet:
       ``release-0.2:fault:iafccm_shrink``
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
     - the ``dc``, ``ac`` and ``settle`` benches read the form through ``.csparam long_form``, and
       ``make characterise`` runs the long forms on the schematic; the extracted column waits for
       the layout (``release-0.2:datasheets``)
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
       the fingers to put source nets at the ends where the circuit allows, and breaks the
       diffusion between devices that share no net. The layout check fails a row of two or more
       devices whose end finger is not such a tied dummy.
     - ``test_dummies_are_tied_to_the_net_they_share``, ``test_devices_that_share_no_net_get_a_break``,
       ``test_dummies_are_tied_in_every_matched_netlist``,
       ``test_every_row_ends_in_a_tied_dummy_at_both_sides``, the ``lvs`` items of all 60 cells,
       the ``drop_dummies`` fault of both configurations, ``test_missing_end_dummy_fails`` and
       ``test_end_dummy_with_its_gate_on_another_net_fails``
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
     - the schematic ``divvy_cells/blocks/fdccii.spice`` meets Vx/Vy and the supply row at tt, ss
       and ff on both kits (``doc/datasheets``), and ``divvy_cells/analysis/fdccii.py`` gives Rx
       and the loop gain; the layout is not built yet: ``release-0.2:fdccii:sky130`` and
       ``release-0.2:fdccii:sg13g2``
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
     - ``doc/timing.rst``, with every step of CI and each FDCCII bench
   * - R12
     - Stacked SKY130 PMOS cascodes leave saturation at ss.
     - high
     - Mirrors use low-voltage cascodes biased from a bias branch, ``sizes.toml`` has a kit axis,
       and the hand analysis fails any device with VDS - VDSAT under 0.1 V.
     - the kit axis is in ``divvy_cells/sizes.toml``; ``python3 -m divvy_cells.analysis.zout``
       ends with status 1 on a device under 0.1 V of VDS - VDSAT at tt, ss or ff, and none of the
       ``m`` mirror cells has one (``studies/zout.csv``), and
       ``test_margin_just_under_the_limit_is_reported_and_just_over_is_not``
   * - R13
     - A one-hour CI run uses most of a three-hour issue.
     - medium
     - CI is planned for 45 minutes on two cores, and the working loop uses ``--only`` and one
       corner on one kit.
     - ``doc/timing.rst``

Second review
-------------

A second reading of the plan and the specification gave four cases, S1 to S4. None of their parts
is built yet, so each case is held as a rule for the part and as a pending row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - case
     - what escapes
     - rule for the part
     - covered by
   * - S1
     - An FDCCII whose X follower rings or oscillates passes every DC and AC row, because no bench
       looks at its dynamics.
     - A transient bench on the extracted cell at every corner steps Y and the X current with X
       open, at 10 kohm and at the greatest stated capacitance, and fails unless X and Z settle.
     - the ``settle`` bench and its 16 rows on the schematic at every corner, and
       ``test_follower_without_miller_capacitor_fails_settling``; the extracted cell waits for the
       layout: ``release-0.2:settling``
   * - S2
     - Only Y1 is swept, so an exchange of Y3 and Y4 or a wrong gain from Y2 to Y4 escapes.
     - The dc bench sweeps each of Y1 to Y4 in turn and holds all eight slopes to the paper's
       Eq. 1: six of magnitude at least 0.98 with the right sign and two near zero.
     - the eight ``eq1_*`` and ``null_*`` rows of the ``dc`` bench, and
       ``test_exchanged_y3_y4_fail_the_slope_rows``, in which Y3 and Y4 exchanged pass every row
       on Y1 and Y2 and fail the four on Y3 and Y4
   * - S3
     - The modulator's differential integrators have no common-mode control, so a common-mode
       current drifts both nodes to a rail.
     - Each integrator pair gets transistor-level common-mode feedback, and the modulator is run
       once with mismatch until its common mode settles.
     - not built yet: ``release-0.3:integrator-cm``
   * - S4
     - An FFT without a window reads the shaped noise's end-to-end jump as in-band noise.
     - The SQNR is read through a Hann window with the tone's three bins as signal and the DC
       bins left out, by ``divvy_cells.analysis.spectrum.sqnr_db``. The long form records at
       least 8,192 periods.
     - the tests of ``tests/test_spectrum.py`` and the study below; the dsm post script is not
       built yet: ``release-0.3:sqnr-window``

S4 was run on an ideal second-order 1-bit modulator with a tone of amplitude 0.5 on a prime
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

Third review
------------

A reading of the changed plan gave five cases, C1 to C5, each found by reading alone.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - what fails
     - rule for the part
     - covered by
   * - C1
     - A layout check that wants a dummy at both ends of every row fails the twelve guard ring
       cells, whose lone device has no dummies.
     - A row needs tied end dummies only when it holds two or more devices, told apart by the
       gate and diffusion nets traced through the cuts and metals, never by the cell's name.
     - ``test_lone_device_without_dummies_passes``, ``test_two_device_row_without_dummies_fails``,
       ``test_missing_end_dummy_fails`` and
       ``test_drop_dummies_fails_every_matched_cell_and_leaves_the_ring_cells``
   * - C2
     - The offset rows run the whole dc deck for each of 30 samples, and that deck was never timed.
     - The dc deck is kept lean, and one extracted run a kit is timed and budgeted.
     - the ``dc`` bench is one ``.op`` and seven three-point sweeps, and ``doc/timing.rst`` gives
       its run on the schematic; the extracted run waits for the layout
   * - C3
     - The Z branch figures were taken at half of the block's Z current.
     - The zout rows rest on the regulating loop gain, and the shrink fault is predicted from the
       block's own operating point.
     - the IAFCCM cells are sized for 100 uA, and the ``mirror`` rows hold them above 20 Mohm at
       every corner (``doc/mirrors.rst``); the block's own prediction is given in Z outputs of the
       FDCCII, below, and the fault is not planted yet: ``release-0.2:fault:iafccm_shrink``
   * - C4
     - An LVS mismatch inside the SG13G2 extraction step would stop a fault's build.
     - The extraction runs the kit's deck in its extraction-only mode and never fails on a
       mismatch.
     - not built yet: ``release-0.2:sg13g2-extraction``
   * - C5
     - A filter capacitor node held only by the Z resistance rails on a small mismatch current.
     - The filter's analysis states the DC path of every capacitor node, and such nodes get
       common-mode feedback.
     - not built yet: ``release-0.3:filter``

Review of the first cells
-------------------------

The first 24 cells were reviewed at commit 60c19fb with the kits and tools of this machine. A
random draw of 40 small layout mutations (seed 20261225) found ten real faults that passed DRC and
LVS, all in the tap ring, because the other three sides of a ring still tie the body. Each kind is
now a mutation case of ``tests/test_layout_check.py``, applied to a freshly built cell of each
kit.

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - finding
     - fix
     - covered by
   * - One whole side of a ring deleted on every layer (8 of the 10 escapes).
     - The layout check fails a gate that is not inside a closed ring of tap of the body's type.
     - ``test_ring_side_deleted_on_every_layer_fails``, each of the four sides on N and P cells of
       both kits, and ``test_gate_without_any_ring_fails``
   * - The ring's tap alone deleted on one side, its cuts and metals kept (SKY130
       ``guard_ring_p_m``).
     - The ring's continuity is judged on the tap itself.
     - ``test_ring_tap_alone_deleted_on_one_side_fails`` and ``test_one_step_gap_in_the_tap_fails``
   * - The ring's P+ implant deleted on one side of an N cell (SG13G2 ``simple_mirror_n_m``).
     - Every part of the ring's tap must carry the body's implant and not the opposite one, and the
       implant must run unbroken round the ring.
     - ``test_ring_implant_deleted_on_one_side_of_an_n_cell_fails``,
       ``test_ring_implant_deleted_on_one_side_of_a_p_cell_fails``,
       ``test_opposite_implant_on_a_p_cell_ring_fails`` and ``test_one_step_gap_in_the_implant_fails``
   * - A gap in the ring's metal or cuts is not seen.
     - The ring's metal 1, and on SKY130 its local interconnect, must be closed down to one grid
       step, and its cuts must leave no gap as wide as one missing cut.
     - ``test_one_step_gap_in_metal_1_fails``, ``test_one_step_gap_in_local_interconnect_fails``,
       ``test_one_missing_ring_contact_fails`` and ``test_missing_ring_mcon_fails``. A single cut
       missing next to a corner is not always seen: ``test_missing_corner_cut_fails`` and
       ``miss:layout-check:corner-cut``
   * - The body pin's metal 2 is covered by an obstruction on the same layer in every LEF.
     - Metal joined to a pin on the pin's layer is written in the pin's port, never in OBS.
     - ``test_no_obstruction_covers_a_pin`` over every cell of both kits, and the ``lef`` items of
       both configurations
   * - The simple mirror's two-finger row is AABB, which is not common-centroid.
     - The mirror row is ABBA and its repeats, with the input's drain at both ends.
     - ``test_mirror_row_is_common_centroid`` at every size on both kits
   * - The guard ring cells are 1.22 to 2.67 times the area of Magic's generator for the same
       device, mostly through their two end dummies.
     - The lone device has no dummies, and the row ends and the ring's metal 1 were compacted.
     - the ``[[goal]]`` rows of both configurations, which hold each ``m`` and ``l`` guard ring cell
       to the area of Magic's generator (``doc/cells.rst``). The ``s`` cells stay 1.12 to 1.74
       times larger.

Generator code beside the field's generators
--------------------------------------------

The row code at commit 60c19fb was read beside the generators of Magic, the IHP PCells, OpenRAM
and gdsfactory. The items that would stop a reviewer were fixed when the row code was reworked for
rows stacked in one ring. The geometry of the 24 cells built before the rework did not change,
which was checked by comparing every layer of every cell before and after, and by the digests of
``tests/cases/geometry_digests.json``.

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - finding
     - fix
     - covered by
   * - Five ways to read a rule, so that a rule missing on one kit could read as 0.
     - One ``Kit.rule(name, polarity)`` reads ``[rules.nmos]`` or ``[rules.pmos]`` first and then
       ``[rules]``, and raises for a missing rule. A rule set per polarity cannot be read without
       one.
     - ``test_polarity_table_is_read_first``, ``test_polarity_rule_without_a_polarity_is_refused``
       and ``test_rule_missing_from_one_polarity_is_named``
   * - Kit-only layers (``hvntm``, ``npc``, ``li``, ``mcon``) and the rail names in code.
     - The kit file names each polarity's implant, markers, ring implant and body rail in
       ``[polarity.nmos]`` and ``[polarity.pmos]``, and the local interconnect and the poly cut
       marker in ``[stack]``. A layer named there but missing from ``[layers]`` is refused when the
       kit is loaded.
     - ``test_misspelt_marker_layer_is_refused``, ``test_misspelt_stack_layer_is_refused`` and
       ``test_unknown_polarity_key_is_refused``
   * - Kit entries that nothing reads, and sizes in um beside rules in nm.
     - Unread entries were removed, and ``sizes.toml`` is in nm.
     - ``test_every_rule_of_the_kit_file_is_read``, which records every rule read while every cell
       is drawn and checked
   * - A grid step added to the region pitch with no reason given.
     - The step is added only to the shapes that alternate between gate centres and region
       centres, and only for a gate length of an odd number of grid steps. No cell of
       ``sizes.toml`` has one.
     - the digests of the 24 earlier cells, which did not change
   * - ``draw_row`` as one long function, with names such as ``sd``, ``line`` and ``centre2``.
     - ``RowDrawer`` draws in steps (diffusion and contacts, gates and heads, channel, metal 1,
       metal 2, poly cut marker), and the implants of all rows in a ring are drawn once.
     - every cell's DRC and LVS items
   * - No regression test over every cell.
     - Every pin box of every cell is on the grid and inside the boundary, and every cell's
       geometry equals a digest in ``tests/cases/``.
     - ``tests/test_geometry.py``

Review of the mirrors
---------------------

The first IAFCCM put both cascodes on one gate G, driven by a single regulating transistor that
sensed the output mirror's drain. Its ``mirror`` rows missed at commit f05fc9b: Rout of
``iafccm_n_m`` was 18.6 Mohm at ss on SKY130, of ``iafccm_p_m`` 0.89 Mohm, and of ``iafccm_n_m``
on SG13G2 8.3 Mohm, against 20 Mohm. The hand analysis of commit b359334 showed why. A rise of the
output pulls G down by the loop gain, the input cascode takes NA down with it, IN rises to keep the
input current, and the output mirror's current rises by as much as the loop removed, so Eq. 3
overstated Rout 47 to 101 times. The input cascode also sat at the edge of saturation, because its
VDS was the difference of the VGS of the mirror and of the regulating transistor.

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - finding
     - fix
     - covered by
   * - One regulated gate on both cascodes cancels the loop gain.
     - Each cascode has its own regulating transistor and load (R and L on the input side, S and M
       on the output side), so nothing on the input side follows OUT.
     - the ``iafccm_*_rout`` rows of both configurations and
       ``test_iafccm_n_m_rout_against_the_mirror_bench_on_sky130_at_tt``
   * - The input cascode and the plain mirrors' devices run under 0.1 V of VDS - VDSAT.
     - The mirror devices are longer than their cascodes (``casc_l``), which raises their VGS and
       so the input cascode's VDS, and the testbench holds the plain mirrors' devices at 0.55 V.
     - ``studies/zout.csv``, where no device of an ``m`` mirror cell is under 0.1 V
   * - The regulating transistor in the mirror's ring put the middle row of SKY130 PMOS cells more
       than 15 um from a tap (LU.3).
     - The regulating pair and the load pair each have a ring of their own beside the mirror's.
     - the ``drc`` items of every ``iafccm`` and ``cascode_mirror`` cell

Z outputs of the FDCCII
-----------------------

Each Z output of the FDCCII is driven by two ``iafccm`` cells of size ``m`` with OUT on Z. A P
IAFCCM sources the copy of the X current, folded through an N IAFCCM, and an N IAFCCM sinks the
copy taken from a replica of the same half's output stage. The replica has no input, and its
output device is a diode on a replica of the X sink, so its copy carries the X sink's current. The
output device, its copy and the X sink each sit under a cascode whose gate is held by the bias
diodes ``xbias_cp`` (VCP) and ``xbias_cn`` (VCN). Rz is the output resistance of the two Z cells
in parallel, each worked out from its own devices B, E, S and M with Eq. 3 of the reference paper
and the body effect of E, as in Output resistance of the mirrors. The operating points are the
block's own, from the ``fdccii_op`` bench. That bench holds the block in the conditions of the
``dc`` bench (every Y at VCM, 10 kohm from each X to VCM and 20 uA into IBIAS), with each Z held at
VCM by a test source in place of its 1 kohm. Beside it is a copy of the block in which every IAFCCM
has its regulating transistors R and S at the kit's least gate width, which is the iafccm_shrink
fault (R3 and C3). The testbench figure is \|V/I\| at 1 kHz.

The Z offset is the current into Z from outside with no input. The hand figure is the drain
current of E of the sink less that of E of the source, each summed over its fingers at the same
operating point, and the testbench figure is ``z_offset_plus_ua`` and ``z_offset_minus_ua`` of the
``dc`` bench, with the same sign.

The figures below are from ``python3 -m divvy_cells.analysis.fdccii --write``, run on the working
tree of commit daa21a0 with its kept runs in ``tests/cases`` renewed. Every Y is at VCM, so ZP and ZN agree to four digits and one figure
stands for both.

.. list-table::
   :header-rows: 1

   * - kit
     - corner
     - Rz, hand (Mohm)
     - Rz, testbench (Mohm)
     - shrunk Rz, hand (Mohm)
     - shrunk Rz, testbench (Mohm)
     - Z offset, hand (uA)
     - Z offset, testbench (uA)
   * - SKY130
     - tt
     - 1254
     - 1190
     - 0.8157
     - 0.8152
     - 0.03038
     - 0.03037
   * - SKY130
     - ss
     - 1061
     - 1019
     - 0.8217
     - 0.8218
     - -0.001951
     - -0.001957
   * - SKY130
     - ff
     - 1416
     - 1327
     - 1.013
     - 1.01
     - 0.06394
     - 0.06393
   * - SG13G2
     - tt
     - 2294
     - 2093
     - 5.691
     - 5.69
     - 0.0549
     - 0.0549
   * - SG13G2
     - ss
     - 2445
     - 2194
     - 5.961
     - 5.961
     - 0.05601
     - 0.05601
   * - SG13G2
     - ff
     - 2093
     - 1944
     - 8.776
     - 8.775
     - 0.05305
     - 0.05305

The hand figure of the normal block is 4 % to 11 % above \|V/I\| and within 1.5 % of V/Re(I), so
the gap is the capacitance at Z. The shrunk figure is within 0.4 % of the testbench. The hand Z
offset is within 0.3 % (6 pA at ss) of the testbench on SKY130 and within 0.01 % on SG13G2. The
offset is set by the replica. Its cascodes have their drains on the replica's own diode rather than
on X, so its devices run at slightly different VDS from those of the output stage, and at tt its
copy carries 0.030 uA (SKY130) and 0.055 uA (SG13G2) more than the output stage's copy. The IAFCCMs
pass both copies on to within 0.001 uA. Every offset is far inside the 1 uA of the
``z_offset_plus`` and ``z_offset_minus`` rows.

In the shrunk copy the devices of the Z IAFCCMs below are out of saturation, and A, B, R and S stay
saturated everywhere.

.. list-table::
   :header-rows: 1
   :widths: 10 22 23 23 22

   * - kit
     - cell
     - tt
     - ss
     - ff
   * - SKY130
     - P IAFCCM, source
     - C, E, L and M in triode
     - C, E, L and M in triode
     - C, E and L in triode, M at the edge
   * - SKY130
     - N IAFCCM, sink
     - C and L in triode
     - C and L in triode, E at the edge
     - C in triode
   * - SG13G2
     - P IAFCCM, source
     - C, E, L and M in triode
     - C, E, L and M in triode
     - C, E and L in triode, M at the edge
   * - SG13G2
     - N IAFCCM, sink
     - C and L in triode
     - C and L in triode
     - C and L in triode

The shrunk P IAFCCM loses most of its loop gain (0.42 on SKY130 and 0.52 on SG13G2 at tt) and its E
is in triode on both kits, while the N IAFCCM keeps its E saturated and 588 Mohm (SKY130) or
921 Mohm (SG13G2) at tt. On SKY130 the P IAFCCM falls to 0.82 Mohm, and the shrunk Rz of 0.82 to
1.01 Mohm is under the 2 Mohm of the ``zout`` rows at every corner. On SG13G2 the P IAFCCM keeps
5.7 Mohm at tt, and the shrunk Rz of 5.7 to 8.8 Mohm stays above 2 Mohm at every corner. The
``zout`` rows therefore catch the iafccm_shrink fault on SKY130 only, and the fault must be planted
on that kit.

In the normal block every transistor keeps at least 0.1 V of VDS - VDSAT at tt, ss and ff on both
kits, the cascodes, the replicas and the bias diodes included. The least margin is that of C of the
Z source IAFCCMs on SKY130 (0.131 V at ff) and of C of the fold IAFCCMs on SG13G2 (0.118 V at ff).
Of the devices added with the cascodes, A of the replicas' arrays has the least margin at tt on
SKY130 (0.303 V) and the cascodes of the replicas' diodes on SG13G2 (0.265 V), read from the kept
runs of ``tests/cases``. The two Miller
capacitors are PMOS devices with drain, source and well on X. They are found as such from the
netlists and are left out of the check.

The same command gives the X outputs. A device that reaches X through a cascode presents
gds_c gds_m / (gm_c + gmb_c + gds_c + gds_m) there, with c the cascode and m the device under it,
which is the inverse of the cascode mirror's Rout with no loop gain, and the output cascode passes
(gm_c + gmb_c + gds_c) / (gm_c + gmb_c + gds_c + gds_m) of the output device's current on to X. The
open loop gain with X unloaded is 2.0e5 to 2.2e5 on both kits. With X unloaded the hand Rx is 22 to
24 ohm on SKY130 and 55 to 58 ohm on SG13G2, within 2 % of the ``dc`` bench, and the follower's loop
gain into 10 kohm is 414 to 444 on SKY130 and 173 to 182 on SG13G2. The ratio of the single devices gm(A of pair 1) / gm(B of
pair 2) puts Vx/Vy within 0.001 of the testbench. A and B of a pair carry slightly unequal
currents, and each pair's own transconductance, 2 gm_A gm_B / (gm_A + gm_B), gives Vx/Vy within
0.0001 of the testbench on both kits.

``test_rz_against_the_fdccii_op_bench_at_tt``, ``test_rx_against_the_dc_bench_at_tt``,
``test_z_offset_against_the_dc_bench_at_tt`` and
``test_shrunk_rz_goes_under_the_limit_on_sky130_alone`` hold these figures on the kept runs of both
kits at tt. ``test_margins_cover_every_other_device_of_the_block`` holds the devices of the margin
check, and ``test_capacitors_of_the_block_are_left_out_of_the_margins`` holds the choice of the
capacitors.

Review of Release 0.1 and the FDCCII schematic
----------------------------------------------

The project was run at commit 3b666b0 as a new user would run it, its views were read by outside
tools, and its schematic was run in a bench written outside the project with sign-off's models.
Four findings were repaired.

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - finding
     - fix
     - covered by
   * - ``make setup`` installed the package into the machine's own Python, so a second clone took
       over the one editable install, and a script run from ``studies/`` imported the other clone's
       package.
     - ``make setup`` makes ``.venv`` inside the clone and installs there, and every make target
       runs with its interpreter.
     - ``test_copy_with_another_clones_venv_sets_up_again_and_builds``
   * - ``make lvs-klayout KIT=sky130`` printed that SKY130 has no deck of its own and passed.
     - It fails with that message, and ``make`` runs the deck on SG13G2 alone.
     - ``test_kit_lvs_deck_on_sky130_fails`` and ``test_make_runs_the_kit_lvs_deck_on_sg13g2_alone``
   * - Sign-off's LVS passed an SG13G2 cell whose VSS text was deleted from the pin purpose, and
       every SKY130 cell, whose labels lay on the label purpose, although Magic made no port of
       that text.
     - SKY130 pin labels are on the pin purpose as well. The port label check of ``make
       check-layout`` stands in for sign-off's LVS, and ``tool:lvs:port-labels`` records the
       finding (``doc/layout_check.rst``).
     - the ``drop_port_label`` fault of both configurations, and ``tests/test_ports.py``
   * - A bench written outside the project found that with no input each Z carried a current of
       its own at tt (4.74 uA out of ZP on SKY130, 10.5 uA into ZP on SG13G2), because the current
       that Z sourced and the current that it sank came through different bias paths, and that
       Iz/Ix sat 0.7 % to 1.2 % high on SKY130 from the copy's VSD.
     - The output device and its copy sit under cascodes, as do the X sinks, and each Z sink is
       fed by a replica of its half's output stage on a replica of the X sink (Z outputs of the
       FDCCII).
     - the rows ``z_offset_plus``, ``z_offset_minus``, ``iz_plus_centred`` and ``iz_minus_centred``
       at tt, ss and ff, ``test_z_sink_scaled_by_five_percent_fails_the_offset_rows`` on both kits,
       and ``test_z_offset_against_the_dc_bench_at_tt``

Review of the laid-out FDCCII
-----------------------------

Commit faaf3d0 was run as a new user would run it, in a fresh clone, and its views were read by
outside tools. Six findings were repaired.

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - finding
     - fix
     - covered by
   * - ``make cells`` in a fresh clone stopped with "No rule to make target 'setup'", because the
       check of ``.venv`` ran ``cd /`` and then ``make setup`` in the same shell. CI passed only
       because it ran ``make setup`` first.
     - The check runs in a subshell. ``.ci/run`` runs ``make`` and ``make test`` with no set-up
       step and no ``PYTHON_EXE``, then ``make signoff``.
     - ``test_fresh_clone_builds_a_cell_with_make_cells_alone`` and
       ``test_copy_with_another_clones_venv_sets_up_again_and_builds``
   * - With ``PYTHON_EXE`` unset the kit's LVS deck failed on every SG13G2 cell.
     - The deck runs with ``PYTHON_EXE`` where it is set and otherwise with the interpreter of
       ``.venv``, whose klayout module comes from PyPI, and ``deck.log`` names the interpreter. A
       Python that cannot import klayout still fails.
     - ``test_without_python_exe_the_checks_own_python_runs_the_deck`` and
       ``test_python_without_klayout_fails``
   * - ``.venv`` was made with ``python3``, 3.13 on some machines, against the specification's
       Python 3.11.
     - ``make setup`` takes ``python3.11`` where the machine has it and ``python3`` otherwise, and
       prints the version.
     - ``test_setup_takes_the_specifications_python_where_there_is_one`` and
       ``test_setup_falls_back_to_python3``
   * - 20 pin rectangles of the block LEF on each kit lay under an OBS rectangle of their own
       layer.
     - Every OBS is cut back from the pin shapes of its layer.
     - ``test_no_obstruction_covers_a_pin_of_the_block`` and
       ``test_block_wires_are_exactly_their_pins_and_obstructions``
   * - The block is extracted with capacitance alone, so the resistance of its 200 um supply
       wires and trunks was judged nowhere.
     - ``"c"`` is kept, because ``"rc"`` is too slow for the benches, and
       ``python3 -m divvy_cells.analysis.wires`` works out the resistance of the metal 3 and metal
       4 wires, the supply drop and the RC of the X and Z wires (Timing, section Wire resistance
       left out of the extraction).
     - ``test_xp_against_magics_rc_extraction``, within 30 % of Magic's RC extraction on both kits
   * - A primitive could be built only at a size named in ``divvy_cells/sizes.toml``.
     - A size can be given in numbers, from Python and from the build command, and the cell is
       named from them. A size under a rule is refused with the rule's name and the least legal
       value. Tracks of two rings of a cell are joined in an order that keeps met2_space, which
       some numeric sizes broke.
     - ``test_numeric_cells_pass_drc_and_lvs`` on both kits and the refusals of
       ``tests/test_numeric_sizes.py``

Review of the block layout plan
-------------------------------

The plan of the block layout was reviewed before the block was drawn, and its findings D1 to D6
are held as below. D7 and D8 concern the SG13G2 extraction of the project's own, which is not built
yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - finding
     - what fails
     - rule for the part
     - covered by
   * - D1
     - A layout that takes its nets from the schematic follows a swap of ZP and ZN there, so LVS
       can never fail it.
     - ``divvy_cells/blocks/fdccii.py`` places its instances from a floorplan table and wires them
       from net tables of its own, and never reads ``fdccii.spice``.
     - the faults ``swap_z`` (caught by ``lvs:fdccii/port_order``, while the netlist comparison
       alone reports "620 devices and 11 ports match") and ``swap_z_wiring`` (caught by
       ``lvs:fdccii``, devices wired differently), and the table cases of
       ``tests/test_block_layout.py``
   * - D2
     - A modulator bench of 1,024 periods does not fit the CI plan.
     - The short form's period count is set from one timed period of the extracted blocks.
     - not built yet: ``release-0.3:modulator``
   * - D3
     - A mirrored route of Y1 meets its image, Y2, on the centre line.
     - Only the nets wholly inside the XP half are mirrored. Y1, Y2, the bias nets and the centre
       cells' nets are routed as they stand, and a mirrored route is checked on both sides before
       it is drawn.
     - ``lvs:fdccii`` and ``drc:fdccii``, and ``test_mirrored_half_matches_in_wire_length``
   * - D4
     - Strapping every ring to a supply shorts X to VDD through the Miller capacitors' wells.
     - Each ring lands on its own body net from the net table. The Miller capacitors' rings are on
       XP and XN, and the rings of their series resistors on GP and GN.
     - ``lvs:fdccii`` and ``test_every_pin_is_landed``
   * - D5
     - A via2 with its metal 2 enclosure is wider than a 0.26 um pin track at 0.40 um pitch.
     - A landing is one via2 cut, because the track is too narrow for two across it. Its pad lies
       at a track's end beyond its neighbours, or on a run of the track out past the cell's edge,
       and the router refuses any pad within the metal 2 spacing of another net.
     - ``drc:fdccii`` (the kit's KLayout deck and Magic's full rules), and the landing and spacing
       cases of ``tests/test_route.py``
   * - D6
     - The shrink fault's build remade the block but not the IAFCCM cells that it places.
     - ``make cells CELL=fdccii`` rebuilds every cell that the block places before the block.
     - the ``iafccm_shrink`` fault, caught by ``spec:zout_plus`` on the extracted block at 0.815 to
       1.01 Mohm over tt, ss and ff (``signoff run signoff/divvy_sky130.toml`` at commit a19ee23),
       where the hand analysis of the schematic's own operating point predicts 0.816 to 1.013 Mohm
       (``studies/fdccii_hand.csv``)

Review of the extracted block
-----------------------------

The first extraction of the SKY130 block met every row at tt, ss and ff except
``settle_i_x_rc``, the settling of XP after 10 uA into XP with 10 kohm and 2 pF on X, which took
230 ns at ss and 198 ns at tt. That step moves XP by only 0.23 mV (Rx times 10 uA), while the
follower first swings by about 20 mV and rings at about 15 MHz, so the 1 % band is reached only
when the ringing has decayed about 9,000-fold. The extracted netlist without any capacitor took
178 ns, against 169 ns for the schematic, so the parasitics cost about 50 ns of it, spread over many
nodes. The cases below were run on the extracted netlist of that block at ss by editing a copy of
it, each with one ngspice run of the ``settle`` bench.

.. list-table:: Cases on the extracted netlist at ss
   :header-rows: 1
   :widths: 60 20 20

   * - case
     - ``settle_i_x_rc`` (ns)
     - worst row (ns)
   * - as extracted
     - 230
     - 230
   * - no capacitance on XP and XN
     - 220
     -
   * - no capacitance on GP and GN
     - 211
     -
   * - no capacitance on LP and LN, the mirror nodes of the input stage
     - 193
     -
   * - no capacitance on XP, XN, GP and GN
     - 202
     -
   * - Miller capacitors at L = 8, 10, 14, 16 and 18 um (12 um drawn)
     - 274, 244, 217, 222, 207
     -
   * - an ideal resistor of 1, 2, 4, 6, 8 and 12 kohm between GP and the Miller capacitor's gate
     - 202, 198, 165, 138, 123, 117
     - 138 (6 kohm), 123 (8 kohm), 135 (12 kohm)
   * - a PMOS of 2 by 1 um, two fingers, gate on VSS and well on GP, in place of that resistor
     - 117 (ss), 119 (tt), 134 (ff)
     - 134 (ff)

A Miller capacitor from the gate of a common-source stage to its output leaves a right-half-plane
zero at gm_out / Cc, which takes phase from the follower's loop. A resistor in series with the
capacitor moves that zero into the left half-plane. At commit fb7bdda the schematic had, in each
half, a PMOS in triode of 2 by 1 um with two fingers between GP and the Miller capacitor's gate
(``xnull_p GP VSS MP GP guard_ring_p_null``), its gate on VSS and its well on GP, so that it carries
no DC current and has no body effect. The PMOS of 1 by 1 um and of 0.42 by 0.5 um left the follower
with X open oscillating at ss, because their resistance there is well above the 12 kohm that the
ideal resistor tolerated. With the series PMOS the extracted block settled within 139 ns on every
row at every corner (``signoff run signoff/divvy_sky130.toml`` at commit fb7bdda). The series
element is now that PMOS and an NMOS in parallel (section Crossing of slow devices, -40 C and
3.0 V).

The same PMOS on SG13G2 (``guard_ring_p_m`` there, 2 by 1 um with two fingers) took the SG13G2
schematic's ``settle_i_x_r`` to 211 to 215 ns at tt, ss and ff, where it had been met with the
Miller capacitor alone, and the crossing at ff, 125 C and 3.0 V to 230 ns. Its ideal stand-ins gave
203 to 215 ns at 4 kohm and 256 to 273 ns at 8 kohm, and a short gave 167 ns at worst, so the SG13G2
schematic settles best with little resistance. A PMOS of 4 by 1 um with four fingers gave 167 to
168 ns at worst on the SG13G2 schematic at tt, ss and ff, before the SG13G2 layout took the SKY130
sizes (section Review of the SG13G2 block). The hand analysis leaves the series devices out of the
margins and of the DC conductance at GP, as
``test_resistors_of_the_block_are_left_out_of_the_margins_and_of_the_gate_conductance`` holds.

Review of the SG13G2 block
--------------------------

The same generator draws the SG13G2 block from the same floorplan and net tables. The kit file adds
the rules that the block reads there: NW.b1, the 1.8 um of PWell between N-wells of different nets,
kept between every two cells as the 2.0 um of the SKY130 N-wells is; the wide-line rules, which the
router keeps beside every wider line whatever its parallel run; and M2.d, the least Metal2 area.

The first row's sizes are those that ``python3 -m divvy_cells.build --kit sg13g2 --cell fdccii``
printed, and the second row's count is that of ``signoff run CONFIG --only drc,lvs``, where CONFIG
listed the block and its 15 cells; both were run on the uncommitted working tree that followed
commit f967a12, and CONFIG was a scratch copy of the library table of ``signoff/divvy_sg13g2.toml``
that is not committed.

.. list-table:: Findings of the first SG13G2 runs
   :header-rows: 1
   :widths: 35 35 30

   * - what failed
     - the mend
     - held by
   * - With the SG13G2 Miller capacitor of 10 by 20 um with four fingers (84.1 um long), the row of
       the output stage was 118.9 um wide against 91.4 um for the next row, the estimate 24,584 um2
       and the first drawn block 266.7 by 100.7 um, 26,859 um2, over the 22,500 um2 of the area row.
     - The Miller capacitor and its series PMOS take the SKY130 sizes on SG13G2 as well (table
       below). The estimate is 18,667 um2 and the block 205.64 by 100.71 um, 20,710 um2.
     - ``spec:area``; the estimate over the plan's 18,000 um2 is the listed miss
       ``miss:block:sg13g2-estimate``
   * - The Metal2 pad of a landing on a ring's Metal1 side, 0.29 by 0.29 um, is under the
       0.144 um2 of M2.d (24 such pads in the first DRC run).
     - The pad grows along the ring's side to the kit's ``met2_area``. The SKY130 pad already holds
       its 0.0676 um2 (m2.6), and the SKY130 block keeps its geometry digest.
     - ``drc:fdccii``, ``test_metal1_landing_pad_has_the_least_metal2_area``
   * - The 1.0 um supply spines and trunks need 0.24 um beside them (Mn.e), more than the 0.21 um of
       Mn.b that the router kept.
     - Each plane of the router holds the kit's ``[[wide]]`` rules and keeps their space beside any
       shape wider than their width.
     - the rule script (least space 0.355 um), ``test_space_beside_a_wide_line``
   * - In its flat mode the kit's KLayout deck joins the labels of the placed cells into the block's
       net names and makes a top-level pin of each, so the block failed on its ports.
     - A block runs in the deck's hierarchical mode (``block_options`` of the kit file).
     - ``make lvs-klayout``, ``test_kit_deck_matches_the_block``
   * - The deck reads its outcome from the first of the logs that it appends in one folder, so a
       mismatch run after a match in the same folder was reported as a match.
     - Every run of the deck starts in an empty folder.
     - ``test_mismatch_after_a_match_in_the_same_folder_fails``
   * - The ``iafccm_shrink`` build narrows each IAFCCM by 8.3 um, and its SG13G2 block did not
       route: the VDD track of the fold IAFCCM could land only at its inner end, where the last
       landings of its VBIAS track were held, because no column of the pitch fell on the few hundred
       nm at the outer end where a pad clears the cell's other tracks.
     - Where no track takes a trunk with landings on the column pitch, the router tries the two
       ends of each track as well, on the track and off the pitch. Neither block uses such a landing;
       the faulted one does, and the SKY130 block keeps its geometry digest.
     - the fault's build in ``signoff run``, ``test_short_track_off_the_column_pitch_lands_at_its_end``

.. list-table:: The SG13G2 schematic's settle bench at tt, ss and ff, worst row of the 16
   :header-rows: 1
   :widths: 30 30 40

   * - Miller capacitor, 10 um wide, four fingers
     - series PMOS, L = 1 um
     - worst (ns)
   * - L = 20 um
     - 4 um, four fingers
     - 167.75, ``settle_i_x_r`` (signoff run of a19ee23)
   * - L = 12 um
     - 4 um, four fingers
     - 181.25, ``settle_i_x_rc`` at ss
   * - L = 14 um
     - 4 um, four fingers
     - 172.25, ``settle_i_x_rc`` at ss
   * - L = 12 um
     - 8 um, four fingers
     - 197.25, ``settle_i_x_rc`` at ss
   * - L = 12 um
     - 4 um, two fingers
     - 155.25, ``settle_i_x_rc`` at ss
   * - L = 12 um
     - 2 um, two fingers
     - 123.75, ``settle_i_x_rc`` at ff

Each line is one ``signoff sim signoff/divvy_sg13g2.toml settle --schematic --corner tt,ss,ff
--samples 0`` on a copy of commit f967a12 with the two sizes edited. With the smaller capacitor the
SG13G2 follower, like the extracted SKY130 one, settles best with more resistance, and the SKY130
sizes of both settle fastest. The 14 um capacitor would have made its row 95 um wide, wider than the
bottom row.

After extraction (``signoff run signoff/divvy_sg13g2.toml`` at commit 8bcc618, sign-off's Magic
extraction) the SG13G2 block meets every binding row at tt, ss and ff, with 136.75 ns of settling at
worst (``settle_i_x_rc`` at tt). The faults ``x_via_open``, ``swap_z`` and ``swap_z_wiring`` are
caught as on SKY130. ``iafccm_shrink`` escapes as the hand analysis predicts: the extracted block
with every regulating transistor at 0.3 um keeps Rz+ of 5.69, 5.96 and 8.77 Mohm at tt, ss and ff,
against 5.69, 5.96 and 8.78 Mohm predicted from the schematic's own operating point, as the section
on the Z outputs above works out for the shrunk P IAFCCM of SG13G2. The IAFCCM is not resized for
the fault, which stands as ``divvy_sg13g2:faults:iafccm_shrink``.

Crossing of slow devices, -40 C and 3.0 V
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 45 30 25

   * - finding
     - fix
     - covered by
   * - At ss, -40 C and 3.0 V the PMOS in series with the Miller capacitor had too much
       resistance, and the follower with X open oscillated.
     - An NMOS with its gate on VDD beside it (``guard_ring_n_null``).
     - rows ``settle_*_open_ss_m40_3v0`` and
       ``test_x_open_follower_at_ss_minus_40_c_and_3_v_needs_the_series_nmos``
