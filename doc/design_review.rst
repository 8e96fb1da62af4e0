.. ---------------------------------------------------------------------------
.. design_review.rst : findings of the plan reviews and their coverage
.. ---------------------------------------------------------------------------

=====================
Design review table
=====================

1 Scope
=======

This table tracks the findings of the design review of the plan, DR-1 to
DR-11, the cases of the second plan review, R2-1 and R2-2, the findings of
the review of the clock network revision, DR-12 to DR-16, and the findings
of the review of the bank's sign-off and the clock-to-Q repair, DR-17 to
DR-21. Each row gives the failing case, its severity, the fix taken into the
plan, and the test or run that covers it. A row is covered only when that
test or run exists and passes in CI. An open row names the issue step that
will cover it, and the parts it waits for stand in ``signoff/pending``.

2 Findings of the design review
===============================

The findings are listed in the order of the review, most serious first.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 26 8

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run that covers it
     - State
   * - DR-1
     - High
     - Bisecting every constraint of every bit on a 5 by 5 grid needs tens of
       thousands of ngspice sessions, hours against a 15 minute budget.
     - One session per cell, corner and constraint kind, every bit bisected in
       the same transient with 8 ``alterparam`` steps on a 2 by 2 grid. The
       characteriser prints its planned session count and stops above 1,000.
     - The test char/budget/one_over of ``tests/test_char.tcl``, whose plan
       of 1,001 sessions must stop the characteriser, and the timed
       characterisation of cu_dff4_mb at both corners.
     - Open, characterisation time. In the clean-clone CI run of issue 8
       the budget test passes and the library, cu_dff4_mb included, is
       characterised at both corners in 86 sessions, 3 per clocked cell and
       corner for its constraints, but in 16.7 minutes on two cores against
       15, and in up to 19.8 minutes in the later CI runs of specification
       section 10. The miss stands in ``signoff/pending``.
   * - DR-2
     - High
     - The VDDC decoupling did not fit the area split, so the droop or the
       bank area failed.
     - VDDC decoupling is sized from the clock charge budget of DR-3, with two
       tapdecap slices of at least 0.4 pF each and an area split of 554 um2.
     - The decap bench at ss, the vddc_droop row at every corner and the goal
       on cu_bank16.area_um2.
     - Open. The decap rows pass in the clean-clone CI run of issue 8, and
       ``signoff sim`` of the decap bench gives 0.444 pF per slice at ss.
       The area split of specification section 4.6 sums to 741.8 um2
       against 589 um2, and the droop waits for the edge bench. Both stand
       in ``signoff/pending``.
   * - DR-3
     - High
     - A 90 fC edge charge fails energy_ratio_rise at ss against the extracted
       kit flip-flops and their buffer.
     - A rising-edge charge budget of 70 fC at ss for the bank, 17.5 fC per
       4-bit group, and at most 20 fF on the bank's CK pin.
     - The group charge bench with its hand calculation from extracted
       clock-net capacitance, then the edge bench at ss.
     - Open. In the clean-clone ``.ci/run`` of issue 7 the group charge
       bench gives 64.1 fC at ss for the drawn cu_dff4_mb, against the 17.5
       fC budget, within 15% of its hand calculation. The miss stands in
       ``signoff/pending``.
   * - DR-4
     - High
     - With every D held no Q moves, the clock-to-Q measure finds nothing and
       the run that carries every edge row is void.
     - Energy in cycle 4, every D inverted while the clock is high in cycle 5,
       clock to Q at the rising edge of cycle 6.
     - ``signoff sim`` of the edge bench at ss, and the project's bench timing
       check.
     - Open, edge bench of group 2
   * - DR-5
     - High
     - Minimum-width shared clock inverters give late and skewed internal
       phases, so clk_to_q_ratio fails and master and slave conduct together.
     - Minimum width only for the clocked transmission-gate devices. The
       shared pair and the driver's output stage are sized to a phase slew of
       at most 150 ps at ss.
     - The LCK slew bench of cu_clkdrv_x4, the phase bench of cu_dff2_mb and
       the edge bench at ss.
     - Open, edge bench of group 2. The row lck_slew of the clean-clone
       ``.ci/run`` of issue 5 covers the driver, and the rows phase_slew and
       phase_skew of the clean-clone ``.ci/run`` of issue 6 cover the phases
       of cu_dff2_mb at every corner.
   * - DR-6
     - High
     - A fault planted in the layout alone stops extraction with an LVS
       mismatch, so the function check never runs and catches nothing.
     - Every planted fault patches the layout and the CDL together.
     - The ``[[fault]]`` entries of cu_dff2_mb, cu_dff4_mb, cu_tapdecap_slice
       and cu_dffe4_mb. Each stands as a ``plan:fault`` row of
       ``signoff/pending`` until its cell exists.
     - Open, group 2. The faults d_clock_swapped of cu_dff2_mb and
       master_slave_cut of cu_dff4_mb are caught by the function check, and
       decap_halved of cu_tapdecap_slice by the row decap_cap, in the
       clean-clone CI run of issue 8. The fault of cu_dffe4_mb comes with
       that cell.
   * - DR-7
     - Medium
     - The routed check needs a block as soon as a row cell exists, but the
       block was planned around the group 2 bank.
     - The group 1 block holds cu_inv_x1 among kit glue logic, and the bank
       macro is added when it exists.
     - The routed check with no pending row.
     - Covered by the clean-clone ``.ci/run`` of issue 4, in which routed
       passed uses/cu_inv_x1, lvs and drc on the capture-control block.
   * - DR-8
     - Medium
     - VDDC droop was sized at ss, but the clock charge is larger and the
       edges faster at tt.
     - The droop is sized at tt, and at ff once that corner is added.
     - The vddc_droop row at every corner, with a hand calculation of charge
       over capacitance at each.
     - Open. The hand calculation of specification section 6.6, from
       ``signoff sim`` of the group charge and decap benches at tt and ss,
       gives 332 mV at tt and 305 mV at ss on the falling edge, against
       100 mV. The row waits for the edge bench of group 2.
   * - DR-9
     - Medium
     - A 0.5 ns filter time constant doubled the series PMOS, while recovery
       within half a period allows 0.8 ns.
     - The time constant lies from 0.25 ns to 0.8 ns, and the series PMOS is
       sized from its measured resistance at ss.
     - The decap_tau row at every corner, and the recovery seen in the edge
       bench at ss.
     - Partly covered. decap_tau passes at tt and ss in the clean-clone CI
       run of issue 8, at 0.357 ns and 0.507 ns, and the test
       decap/resistance of ``tests/test_decap.tcl`` finds the series
       resistance within 1% of 2.86 kOhm um over the drawn width at ss. The
       recovery waits for the edge bench of group 2.
   * - DR-10
     - Medium
     - Cells with no logic had no binding bench rows, so nothing stood in for
       the logic and arcs checks.
     - Decap rows bind the VDDC capacitance and time constant. The fill and
       end slices get a continuity bench with binding rows.
     - ``signoff run --only logic,spec``, and the planted fault that halves
       the decap gate.
     - Partly covered. cu_tapdecap_slice names the decap bench as its
       ``bench`` in ``signoff/cutclock.toml``, and the fault decap_halved
       fails spec:decap_cap in the clean-clone CI run of issue 8. The
       continuity bench of the fill and end slices comes with group 2.
   * - DR-11
     - Medium
     - The flow's track script puts Metal2 tracks at 0.42 um, so the bank's
       pins on the 0.48 um grid would be off the router's tracks.
     - The block defines its own tracks from the technology LEF.
     - The routed check with no off-track pin access reported by the router.
     - Covered by the clean-clone ``.ci/run`` of issue 4. The block's Metal2
       tracks lie at a 0.48 um pitch, routed passed, and the detailed router
       reported no pin without an access point. The macro's place on the
       0.48 um grid comes with cu_bank16.

3 Cases of the second plan review
=================================

Both cases were tried on the kit side of the edge bench, which is the only
side that exists. ``benches/review_kit.sp`` clocks extracted
``sg13g2_dfrbp_1`` through ``sg13g2_buf_4`` at 200 MHz and was run with
``signoff sim signoff/cutclock.toml review_kit --corner tt``. Both cases held
for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 26 8

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run that covers it
     - State
   * - R2-1
     - High
     - The peak rows read only the fourth cycle, where no Q moves. On the kit
       side, sixteen flip-flops whose Q rise into 10 fF drew a peak of
       4.02 mA at the capturing edge, 1.71 times the 2.35 mA of the
       clock-only edge, so the rows miss most of the spike of a bus change.
     - The present rows stay. The row peak_ratio_capture compares both
       sides' peak supply current at the rising edge where every Q rises
       into 30 fF, and requires the bank's peak to be no larger than the
       kit's. It was first a project row. Commit 92fd7c2 took it into the
       locked limits of ``signoff/cutclock.limits.toml``, at most 1.0 with
       a stretch row at 0.60, and deleted the project's row of that name
       from ``signoff/cutclock.toml``.
     - The locked row peak_ratio_capture of the edge bench at every corner.
     - Open, edge bench of group 2. The row stands as
       ``cutclock:spec:peak_ratio_capture`` in ``signoff/pending``.
   * - R2-2
     - High
     - clk_to_q_ratio had no Q load, bit or output edge. One kit flip-flop
       went from 225 ps to 313 ps of clock to Q when 30 fF was put on Q, so a
       bank with a weaker output stage can pass unloaded and fail in use, and
       one early bit can hide a late group.
     - The edge bench puts 30 fF on every Q of both sides and takes the
       largest ratio over all sixteen bits and both Q edges, as section 6.2
       of the specification states.
     - The row clk_to_q_ratio of the edge bench at every corner.
     - Open, edge bench of group 2, listed as
       ``plan:edge:clk_to_q_all_bits``

4 Findings of the clock network review
======================================

The first drawing of the 4-bit group drew 64.1 fC at ss against its 17.5 fC
budget, and the plan was revised around a clock study that chooses one clock
network for every flip-flop slice. A review of the revised plan found the
cases below. The study of specification section 11 covers those that can be
settled before the redraw, from its run of ``make study``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 26 8

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run that covers it
     - State
   * - DR-12
     - High
     - A grounded neighbour 0.22 um from CK couples 0.215 fF/um by the
       Metal3 sidewall rule, as much as LCK did, so a supply track between
       CK and LCK left CK near 0.27 fF/um and the bank's CK pin near 40 fF.
     - CK takes an edge Metal3 track with the two tracks inward empty and no
       Metal4 or Metal5 above it. The study measures it on a test line and
       fits its track plan in the slice.
     - The test line ck_edge of the clock study, with its hand calculation in
       ``tests/test_clock_study_wiring.tcl``. The CK capacitance row on every
       slice that carries CK comes with the redraw of the slices.
     - Partly covered. The study's test line gives 0.085 fF/um for CK on
       the track at y = 0.42 um, against 0.079 fF/um by hand, and the track
       plan of specification section 11.6 keeps tracks 2 and 3 empty. The
       redrawn cu_dff2_mb, cu_dff4_mb and cu_tapdecap_slice meet their CK
       rows with 0.087, 0.088 and 0.074 fF/um. cu_clkdrv_x4 misses its row
       with 0.278 fF/um beyond its devices, which stands in
       ``signoff/pending``.
   * - DR-13
     - High
     - The bank cannot reach 589 um2 with a 4-bit cell of 60 tracks, since the
       decoupling cannot shrink.
     - cu_dff4_mb with its shared inverters is at most 53 Metal2 tracks, and
       the study chooses among candidates that meet it.
     - The study's width column, and a goal on cu_dff4_mb.area_um2 when the
       cell is redrawn.
     - Covered for the cell. The study estimated 51 tracks for the chosen
       network, and the redrawn cu_dff4_mb takes 53 tracks, 96.16 um2 by its
       LEF. ``check/cell_area.tcl`` holds it to the goal in ``make check``,
       as ``signoff`` reads the goal's figure from the GDS box and that item
       stands in ``signoff/pending`` as a fault of the tool. With the drawn
       tapdecap slices the bank sums to 632.9 um2, specification section 4.6.
   * - DR-14
     - High
     - Setup and hold of the 4-bit cells alone would take about 17 minutes of
       characterisation on two workers, past the budget.
     - Constraint transients start from a stored state, bisections start
       from a neighbour's bracket, and the characteriser stops above the
       transient count that fits its budget.
     - The characterisation cost repair, with its profile, two-core CI run
       and projection.
     - Open, characterisation cost repair. ``plan:budget:characterisation``
       stands in ``signoff/pending``.
   * - DR-15
     - Medium
     - LCK ran over all four bits to the next driver and drove nothing there,
       4.5 fC per group and rising edge.
     - LCK ends at the shared inverters of the cell after each driver, and the
       track over the bits is left empty.
     - The group charge bench on the redrawn group, with its wiring split.
     - Covered by the group charge bench on the redrawn group and the split
       of its hand calculation in ``tests/test_group.tcl``, with another
       action than the fix. In the chosen network LCK is itself the slaves'
       phase, so it runs over the bits to the slave stack of the last bit
       and ends 2.58 um short of the right edge of cu_dff4_mb, with no
       length beyond its last gate. Its wiring is charged at each rising
       edge and lies in the 10.8 fC of wiring at ss.
   * - DR-16
     - Medium
     - A series PMOS of about 4 um in each tapdecap slice gives 0.21 ns at tt,
       under the 0.25 ns bound, with a VDD current after an edge of 0.37 mA.
     - Each slice holds about 2.5 um of series PMOS with its own 0.4 pF.
     - The decap_tau row at every corner.
     - Covered by the clean-clone CI run of issue 8. The drawn slice holds
       2.48 um and gives 0.357 ns at tt and 0.507 ns at ss.

5 Findings of the bank sign-off review
======================================

A run of the extracted group cells tiled as a bank missed the binding
clock-to-Q row on the edge where Q falls. The plan was revised so that the
bit is repaired before group 2 copies it, the bank's timing model is derived
from the slices, and the edge bench stands in for the bank's logic and arcs.
A review of that revision found the cases below. DR-21 is covered by the
repair of issue 28, and each other row names the issue and item that will
cover it. Rows I-42 and I-43 are faults found later, in issues 42 and
43.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 26 8

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run that covers it
     - State
   * - DR-17
     - High
     - The budget lines of the CI run filled all 60 minutes. A 30 ns edge
       bench takes at least 11 minutes per corner, as the bank side costs 8 s
       and the kit side 14 s of one core per simulated ns at ss. A check of
       the bank's timing model by bisection on the flat bank would add about
       7.7 minutes per corner with no line of its own, and group 1 ran 1.8 to
       2.2 times slower on a shared machine.
     - Energy is taken in the second cycle once a comparison run finds its
       charge within 0.5% of the fourth cycle's on both sides, which brings
       the deck to about 24 ns. The model check simulates capture at the
       model's setup and hold and failure 30% short of each, about six
       transients per corner, under a line of 3 minutes. The lines sum to 55
       minutes, and a run on a shared machine is recorded beside the idle
       one.
     - The edge bench's time per corner and its cycle comparison in
       specification section 10, from issue 37 item 2, and the model check's
       time in the CI log, from issue 35 item 2.
     - Open, issues 35 and 37. Neither the edge bench nor the model check
       exists yet. The budget table of specification section 10.3 still
       holds the earlier lines, 30 minutes for ``signoff run`` and 3 for the
       project tests, and no issue sets its lines to the 55 minute split or
       records a shared-machine run beside an idle one.
   * - DR-18
     - Medium
     - In the chosen network LCK drives half of the clocked gates of every
       bit directly, the master PMOS and the slave NMOS. A bypass fault that
       only drives the shared inverter from LCK leaves the gated clock on
       the other half, and so breaks the cell in another way than a bypassed
       clock gate does.
     - The patch disconnects the clock gate's output and ties the
       gated-clock track to LCK in layout and CDL, so that the bits and the
       shared inverter are clocked exactly as in cu_dff4_mb.
     - The fault clock_gate_bypassed of cu_dffe4_mb, which must fail
       gated_energy_ratio, from issue 31 item 5.
     - Open, issue 31. The fault stands as
       ``plan:fault:clock_gate_bypassed`` in ``signoff/pending``.
   * - DR-19
     - Medium
     - On a small design of kit cells, OpenSTA's ``write_timing_model`` gave
       the sum of the instances' Liberty areas as the area, no ``ff`` group
       or function on Q, scalar constraints and delay tables indexed by load
       alone. The bank's model would give 632.9 um2 against a LEF SIZE of
       about 735 um2, which the liberty check refuses as a disagreement of
       views, and Q could not be judged against a function.
     - The project's Liberty writer writes the bank's cell from the model's
       tables, with an ``ff`` group and a function for each bit and the area
       of the LEF SIZE.
     - The liberty check of ``signoff`` on cu_bank16 at tt and ss, from
       issue 35 item 1.
     - Open, issue 35. The rows ``cutclock:liberty:cu_bank16/*`` stand in
       ``signoff/pending``.
   * - DR-20
     - Medium
     - The plan listed the bank's arcs that are not simulated again under a
       ``tool:`` row. Their cause is the project's CI budget and not a fault
       of ``signoff``, and with the edge bench standing in, no item of
       ``signoff`` fails under such a row, so it would say too little.
     - The project row ``plan:bank:arcs_not_resimulated`` gives the choice
       and its measured cost and blocks a release. The check of the bank's
       timing model is a project check of ``make check`` and fails CI when
       the model is off.
     - ``check/pending_rows.tcl``, which reads a ``plan:`` row as the
       project's own and judges it against no item of the report, and the
       tests of the model check, among them a model shifted by 10% that must
       fail, from issue 35 items 2 and 3.
     - Open, issue 35, which adds the row with the time of the bank's logic
       and arcs measured once in ``signoff run``, and the model check with
       its tests.
   * - DR-21
     - Medium
     - The repair's energy target of 0.65 lay below the present projection
       of 0.656 at ss, and a larger shared inverter, the only lever
       measured, cannot close the clock-to-Q gap alone. Doubled in a probe,
       it moved Q falling by 46 ps at ss and 26 ps at tt, to ratios near
       1.245 and 1.27 against the kit flip-flop, for 1.6 fC more per group.
     - The repair may not raise the projected ratio above 0.656 at ss. The
       preferred lever takes clocked load off LCK_N, most of it the four
       slave PMOS of 0.9 um, with a slave whose rising write does not wait
       for LCK_N. The setup of a rising D, a master write ratioed against
       the keeper, is given at the six corners of the clock study, since
       D rising reached MB in 210 ps at ss and in 441 ps at fs and -40 C.
     - The row clk_to_q_group of ``benches/clk_to_q.sp`` at tt and ss in
       ``signoff/cutclock.toml``, the race bench at the six corners in
       ``signoff/corners.toml`` with ``benches/setup_hold.sp`` for the
       setup, and the projection of ``check/energy_projection.tcl`` of
       specification section 6.9, from issue 28 items 1 to 3.
     - Covered by the clean-clone CI run of issue 28 at commit 4faf8cc.
       In that run clk_to_q_group held at 1.205 at tt and 1.189 at ss, the
       race bench held every case at the six corners, which ``make check``
       runs, and the projection gave 0.655 at ss. The repair took 0.2 um
       of slave PMOS off LCK_N but kept a slave whose rising write waits
       for LCK_N, as the probed slaves without that PMOS did not write a
       one or held S up against a zero, section 6.10.1. The setup of a
       rising D at the six corners was 41 ps to 171 ps at the group's CK
       pin.
   * - I-42
     - High
     - Four D pins on one sg13g2_buf_1 were not written, as each open
       master's always-on keeper drew current from D.
     - Master keeper clocked by LCK and LCK_N.
     - d_fanout_wrong_bits, ``benches/d_fanout.sp``.
     - Covered at commit c1c72d9. Projection 0.720 misses 0.70.
   * - I-43
     - High
     - With every bit falling together, a setup of cu_dff4_mb exceeded its
       Liberty by 7.5 ps.
     - Each constraint is the worst over the data patterns.
     - together_dff2 and together_dff4.
     - Covered at commit 2fb3674.
