Design review
=============

This is the project's own table of the faults found in the plan. The first table holds findings
R1 to R17 of "Design review of the plan", which was made before any design work. The second
holds the cases of a second review of the plan, made by reading the plan and the specification.
The third holds findings R18 to R25, which the plan's review (section "Second review: REF, the
CML level shift and the off-level rows") found in the plan as changed for those cases, together
with the speed probe and the routing probe that followed it. The fourth holds findings R26 to R31
(section "Probes after ``skv_thr`` and ``skv_i2v``" of the plan's review), and the fifth the
findings of a review of the cells as redrawn for them. Each row names the run or test that
covers it, or, where the part is not built yet, the step of the order of work (architecture,
section "Order of work") that will cover it and its row in ``signoff/pending``.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - The converters of the adder fell above threshold, so every unit reached OUT through the
       REF-gated device, whose tail sat one gate-source voltage under REF. At ss with REF 0.54 V a
       pair passed 0.54 to 0.94 of a unit, and level 3 read 1.6 to 2.8 units.
     - high
     - Converters rise above threshold (a PMOS copy against an NMOS sink) and OUT is taken from
       the converter-driven side. Unit tails are long (L = 4 um) with at most 3% per unit over
       their drain range.
     - the cell-level part: ``skv_thr`` takes OUT from XM1, whose gate is IN, on a 4 um unit
       tail, and ``thr_dc`` loads OUT with a receiver diode. In ``signoff run`` at commit 1f3ab04
       the extracted cell read ``thr_on`` 99.87% at ``typ_1p20V_25C`` and 100.46% at
       ``slow_1p08V_125C``, and ``thr_unit_error`` 0.13% and 0.46%. The 3% move of the tail over
       its drain range is not met yet (R5). The converter part: ``skv_i2v`` drives each Tk above
       REF with a PMOS replica against an NMOS sink, and in the same run an ``skv_thr`` on each Tk
       and the cell's REF sank at OUT within 2.81% of a unit at 0.3 unit above its trip
       (``i2v_chain_on``) and at most 0.048% at 0.3 unit below (``i2v_chain_off``). The adder: in
       ``signoff run`` at commit ab79522 the extracted ``skv_mod4``, loaded by a second one, read its eight
       levels within 0.93% (typ) and 2.71% (slow) of a unit (``mod4_level_error``), with OUT taken
       from the converter-driven side of each pair
   * - R2
     - One pair cannot steer to 1% at 150 mV and 125 C. The off share was 3.8% at 150 mV and 0.10%
       at 300 mV.
     - high
     - The converter-to-pair overdrive is at least 300 mV (``i2v_gap``) and the thr rows are taken
       at 300 mV.
     - ``thr_dc`` at 300 mV either side of REF, in ``signoff run`` at commit 1f3ab04: ``thr_off``
       0.0105% (typ) and 0.100% (slow), ``thr_span`` 227.0 and 280.4 mV. ``i2v_dc`` in the same
       run: ``i2v_gap`` 351.9 mV (typ) and 330.9 mV (slow) from the cell's own REF, with every Tk
       loaded by an ``skv_thr``
   * - R3
     - A W 8u input diode needed 0.72 V at 7 units at 1.08 V, which left the driving pair about
       50 mV, and the 4-unit detector needed REF above VDD.
     - high
     - A gate-source budget of every stack at ss, written in ``doc/spec.rst`` before layout. Input
       diodes at or below 0.55 V at 7 units, pairs near weak inversion, one stated REF.
     - ``doc/spec.rst`` holds the budgets of ``skv_bias``, of the ``skv_thr`` stack and of the
       ``skv_i2v`` stacks (sections "Budget at the slow corner"), written from ``signoff sim``
       runs before each layout. REF is stated once (612 mV at typ, 571 mV at slow), the receiver
       diode sits at 359, 434 and 511 mV for 1, 3 and 7 units at ss, and ``i2v_input`` holds the
       input diode of ``skv_i2v`` at 510.6 mV at 7 units at ss in ``signoff run`` at commit 1f3ab04.
       The stacks of ``skv_mod4`` are budgeted at ss in its section "Budget at the slow corner",
       written before its layout, and its input diode needs 524.8 mV at 7 units at ss in
       ``signoff run`` at commit ab79522. ``mod4_dc`` drives its input from the yardstick and loads OUT with a second
       ``skv_mod4``, whose converter and pairs are real cells
   * - R4
     - Two-level CML with NMOS source followers collapsed its tail at ss (10.6 uA of 40 uA and a
       0.09 V swing in ``skv_cmlnand2``).
     - high
     - No source followers. Lower inputs are shifted by at most 0.25 V with an ``rppd`` drop, or
       a triple-tail form is used. The cell height is 10.08 um from the start.
     - not built yet: step 7, ``cmllat_tr`` at ss; the 10.08 um height is in ``doc/template.rst``
   * - R5
     - The unit was defined at a drain of VDD/2 while tails run at 0.30 to 0.45 V. A W 2u L 1u
       unit lost 8% at 0.30 V, up to 23% of a unit at level 3.
     - high
     - The unit tail device is 4 um long, with a per-unit error budget of 3% over its drain range.
     - ``thr_dc`` in ``signoff run`` at commit 1f3ab04: OUT reads 99.87% (typ) and 100.46%
       (slow) of a unit with the tail at 593 and 579 mV. Over its whole drain range, down to
       336 and 330 mV with IN below REF, the tail moves by 4.97% and 4.45%, against 3%. That
       row (``thr_tail_move``) stands in ``signoff/pending``. Of four attempts (wider pairs and
       three cascoded tails), the last meets it at both corners with a cascode gate held at
       0.71 V by an ideal source. Attempt 5, the cell since commit 6ad674c, cascodes the tail
       with a gate made in the cell and set for OUT (R27, R29): OUT reads 99.44% (typ) and
       100.39% (slow), and the move 4.88% and 4.25%. In ``signoff run`` at commit ab79522 level 3 of
       ``skv_mod4``, three such units, read 300.93% (typ) and 302.71% (slow), and the 4-unit tail
       of the adder passed 99.79% and 99.86% of 4 units at 4.3 units with its drain at 587 and
       531 mV (``sink4p3_pct``, ``drain4p3_mv``)
   * - R6
     - Judging each mismatch sample against a yardstick that has mismatch itself fails
       ``mod4_mismatch`` with about 87% probability for a perfect cell.
     - high
     - Every yardstick device has ``mm_ok=0``, in every bench.
     - ``bias_dc``, ``bias_start`` and ``thr_dc`` read the unit from such a device;
       ``mod4_mismatch`` in step 4
   * - R7
     - The CI budget of 60 minutes had been set for 8 cores, characterisation was left out, and
       work slows about four times on 2 cores.
     - high
     - Characterisation runs in CI on 5 x 5 tables, one ngspice process per cell, arc group and
       corner. Each landing records its CI time on this machine and on two cores.
     - ``doc/runs.rst``
   * - R8
     - ``make`` and ``make test`` both ended in ``signoff run``, and faults rebuilt through
       ``make``, so signoff ran inside its own fault copies.
     - high
     - Split targets (``cells``, ``lib``, ``views``), exactly one ``signoff run`` in ``make test``,
       and a fault's build remakes only the files that its patch touches.
     - the ``Makefile``; the ``faults`` check of ``signoff run``
   * - R9
     - LEF and Liberty were written straight into the committed folders, so ``rebuilt`` compared a
       file with itself.
     - high
     - Views are built into ``build/lef`` and ``build/lib`` and copied by ``make views``.
     - the ``rebuilt`` check of ``signoff run``
   * - R10
     - VBN 0.30 um wide left 0.17 um to the next Metal3 tracks and blocked three of them. The stock
       ORFS tracks put Metal2 at 0.42 um, off the 0.48 um site.
     - high
     - VBN is 0.20 um wide, pins cross at least three free Metal3 tracks, and the library ships its
       own track file (``block/skv_tracks.tcl``).
     - the template test (``tests/test_template.py``); the pin access test and the stock-track
       study come with the demo block in step 6
   * - R11
     - The bias could not keep its branches in saturation at 0.9 x 1.08 V, and a weak-inversion
       reference raised the unit 1.31 times from 25 to 125 C.
     - medium
     - The supply step is taken upward from the corner's VDD. ``skv_bias`` is a V/R reference
       with the same ``rppd`` as the CML loads, with a branch budget at 1.08 V and 125 C and a
       stated temperature law.
     - ``bias_dc`` (``bias_unit``, ``bias_line``) at both corners; the budget and the law in
       ``doc/spec.rst``; the ``*_swing`` rows at ss in steps 7 and 9
   * - R12
     - The ``skv_thr`` bench would have printed ``split_mv`` where the locked row reads
       ``span_mv``.
     - medium
     - Benches print the locked names and are run once with ``signoff sim`` before layout.
     - ``bias_dc`` and ``bias_start`` were run with ``signoff sim`` before the layout, and so
       was ``thr_dc``, which prints ``span_mv`` (commit 49c4945)
   * - R13
     - The planted faults of the requirements were missing from the plan.
     - medium
     - Every fault is a ``[[fault]]`` entry, added with the part that it tests.
     - ``bias_no_start``, ``rail_off_template``, ``thr_swapped`` (signal and reference swapped,
       caught by ``spec:thr_on``), ``i2v_replica_half`` (caught by ``spec:i2v_trip1``) and
       ``mod4_subtraction_cut`` (caught by ``spec:mod4_level_error``); the fault of the latch
       comes with ``skv_cmllat``
   * - R14
     - A delay limit of 2 ns for the adder was below an estimate of three 55 fF nodes at 10 uA.
     - medium
     - The binding limit is 5 ns and the goal 1 ns.
     - not built yet: step 4, ``mod4_tr``
   * - R15
     - The first step held two cells, the template, the tools and CI.
     - medium
     - The first step is the template, the tools, ``skv_bias`` and CI.
     - the order of work
   * - R16
     - The CML Liberty kept its slew thresholds at 20% and 80% of VDD, outside the CML swing.
     - low
     - Input, output and slew thresholds sit inside the CML swing.
     - not built yet: step 7, ``liberty`` and ``arcs``
   * - R17
     - Unit multiples drawn as wider fingers do not scale. One W 16u L 4u finger sank 49.5 uA at ss
       and 125 C where four W 4u fingers sank 40.3 uA. Short replicas far from their diode's
       voltage copied several percent off.
     - high
     - Multiples keep the unit's finger width and length. Replicas that feed the subtraction node
       are long or cascoded.
     - the schematic test (``tests/test_schematic.py``), which reads ``cells/skv_mod4.spice`` too:
       its detector sink and 4-unit tail are unit fingers. The replicas of ``skv_mod4`` are
       cascoded, and M3 copies 4.3 and 7 units within 0.3% (``python -m skarv.meter front`` at
       commit b801169). Levels 4 to 7 read as 0 to 3 within 0.93% (typ) and 2.71% (slow) in
       ``signoff run`` at commit ab79522

Cases of the second review
--------------------------

Each case below was worked through against the plan as it stood. A case whose part is drawn was
run at one corner or both. The others are kept as rules for their cells in ``doc/spec.rst``
(section "Rules for cells not drawn yet") and in the reasons of their rows in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - C1
     - A lower input shifted by an ``rppd`` drop on a VBN sink takes its shift current through the
       driver's load. With an 8.75 kOhm load, each 10 uA sink lowers both driver levels by 88 mV,
       so ``skv_cmlbuf_x1`` driving S and S_N of four ``skv_cmlmux2`` loses 350 mV, and the lower
       tail of each mux keeps about 60 mV at 1.08 V. The swing rows still pass, because swing is a
       difference and a bench loads an output with one cell.
     - high
     - Two-level cells use only forms whose signal pins drive gates alone (the triple-tail form or
       a shift fed from inside the cell), and every CML bench prints the driver's absolute high
       and low levels at the stated maximum fanout of lower-level inputs.
     - not built yet: steps 7 and 9 (``skv_cmllat``, then nand2, xor2, mux2)
   * - C2
     - Outputs may each be 10% of a unit off and may be wired together, so two level-2 outputs
       0.1 unit low give 3.8 units, which must read as 4. A copy error that puts the M2/M4
       threshold at 3.9 units passes ``mod4_level_error`` at the level centres and reads 3.8 as 3.
       Only the stretch row ``mod4_margin`` reaches this, and ``skv_qfa`` is tested with exact
       inputs only.
     - high
     - Own binding rows for ``skv_mod4`` and ``skv_qfa``: every output stays within the tolerance
       with the total input 0.3 unit above and below every level, at both corners and over
       mismatch.
     - ``mod4_off_level`` and ``mod4_off_level_mismatch``. In ``signoff run`` at commit ab79522 the first held
       within 0.94% (typ) and 2.83% (slow), and the second failed in 4 of 30 samples at the
       typical corner (up to 82.3% at 6.3 units, seed 14), which stands in ``signoff/pending``. Not built
       yet: step 5, ``skv_qfa``
   * - C3
     - ``skv_thr`` has a REF input, but only ``skv_mod4`` makes REF inside. In the demo block
       ``skv_i2v`` drives a separate ``skv_thr`` whose REF nothing drives, which still routes and
       passes LVS. REF tied to VDD/2 instead gives a different threshold, and an i2v high of
       0.84 V against a REF of 0.65 V leaves 190 mV of the 300 mV needed.
     - high
     - REF comes from a library cell pin made by the same generator as inside ``skv_mod4``, and
       the demo block connects it. ``skv_i2v`` is benched driving ``skv_thr`` with that
       generator, and its gap is also measured from REF. This adds a pin or a cell to the plan,
       so the changed plan goes to a design review before ``skv_thr`` is drawn.
     - ``skv_thr`` takes REF on a pin, ``skv_i2v`` makes REF on its pin REF, and ``doc/spec.rst``
       states it once. ``i2v_dc`` drives three ``skv_thr`` from that pin, and the rows
       ``i2v_chain_on`` and ``i2v_chain_off`` pass at both corners in ``signoff run`` at commit
       1f3ab04. Not built yet: step 6, the block that connects it
   * - C4
     - No greatest VBN load was stated. About 70 units of 0.15 pF in the demo block give 10 pF,
       and a VBN node inside the Wilson loop would leave a phase margin near 8 degrees, so each
       switching kick would ring through every tail.
     - medium
     - VBN is made by an output branch outside the loop (XM5 into the diode XM6), so the load
       adds a pole at the output only. One ``skv_bias`` drives 1 to 128 unit tails.
       ``bias_load`` kicks VBN with 10 uA for 10 ns at both loads, and ``bias_start`` starts the
       cell with 128 tails and with one. The rows ``bias_settle_min``, ``bias_settle_max``
       (1 us), ``bias_kick`` (10% of a unit at 128 tails) and ``bias_start_light`` hold them at
       both corners. The block's total against the
       greatest load is checked with the demo block.
     - ``bias_load`` and ``bias_start`` in ``signoff run``; the demo block in step 6

Findings of the plan's second review and probes
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R18
     - The subtraction node fed M5's diode directly. At 0.3 unit that diode sits at 0.38 V (ss)
       and 0.37 V (tt), so the 4-unit sink gave 3.88 and 3.82 units, and IN = 4.3 read 0.35 unit
       at ss and 0.95 at tt against a limit of 0.1.
     - high
     - A common-gate device holds the subtraction node at a fixed voltage between it and M5.
     - ``mod4_dc`` prints the subtraction node, the tail's current and its drain voltage at
       each centre and at 4.3 units. In ``signoff run`` at commit ab79522 IN = 4.3 read at most
       0.003% of a unit, the node sat at 606 (typ) and 590 mV (slow), and every point 0.3 unit
       from a centre lay within 0.94% and 2.83% (``mod4_off_level``)
   * - R19
     - With L = 0.5 um mirrors and input diodes of seven 4 um fingers, OUT settled in 40 ns
       (0 to 1 unit) to 147 ns (3 to 4 units) against ``mod4_delay`` at 5 ns. A 0.65 pF
       converter input needs 13 ns to move 0.2 V on one unit.
     - high
     - Every mirror node is budgeted as C over gm and as slew at one unit before layout. Mirrors
       take the shortest length that holds the copy within budget, with cascodes where drain
       voltages differ. The limit stays.
     - the node budget of ``skv_i2v`` in ``doc/spec.rst`` (section "Nodes"), from ``i2v_nodes``
       on the schematic and on the extracted netlist at commit 1f3ab04: the input node settles
       with 3.5 ns at half a unit and a T node crosses 300 mV in 3.2 ns on one unit at ss,
       extracted. The node budget of ``skv_mod4`` (section Nodes of ``doc/spec.rst``, from
       ``mod4_nodes`` on the schematic at commit b801169) adds up to about 51 ns at ss for a step
       that crosses the detector and ends 0.3 unit from a trip, most of it the slew of ``detect``
       on 0.2 unit, of a T node on 0.3 unit and of ``gate``. Not built yet: ``mod4_tr`` at ss for the 0 to
       1 and 3 to 4 unit steps (``mod4_delay``); pending row ``skv:spec:mod4_delay``
   * - R20
     - The unit sinks reach 88% of their current only at 0.23 V, so ``i2v_gap`` needs REF within
       0.533 to 0.607 V at ss. A PMOS diode from VDD gave 0.46 V at ss, and REF = VBN missed both
       corners.
     - medium
     - REF comes from a ground-referenced stack (two NMOS diodes fed from a unit mirror) inside
       ``skv_i2v``, near 0.57 V at both corners, with the window at each corner in
       ``doc/spec.rst``.
     - ``i2v_dc`` in ``signoff run`` at commit 1f3ab04 prints the levels of T1 to T3 at 0.3 unit
       either side of each trip, REF and the window that the levels leave it. REF read 612.1 mV
       in a window of 516 to 664 mV at typ and 571.1 mV in 540 to 604 mV at slow
       (``i2v_ref_typ``, ``i2v_ref_slow``), and ``i2v_gap`` 351.9 and 330.9 mV. Since commit
       6156c7e REF is a PMOS diode from REF to ground (R28), 596.6 mV in a window of 481 to
       728 mV at typ and 579.4 mV in 522 to 603 mV at slow, with ``i2v_gap`` 415.3 and 323.2 mV
   * - R21
     - The latch's shift stage worked at ss only with a swing of 250 to 300 mV. At 150 mV the
       lower pair leaked 6% of the tail, at 350 mV the stage leaked 6% itself, and at 250 mV the
       latch tail sat at 0.33 V, where a unit gives 96% of its current.
     - medium
     - The stage swing is 250 to 300 mV, and the tail under the lower pair is longer than the
       unit. The latch bench prints that tail's drain voltage and the stage's leak.
     - not built yet: step 7, ``cmllat_tr`` at ss with 250 mV inputs (``cmllat_swing``,
       ``cmllat_tail``); pending row ``skv:spec:cml*``
   * - R22
     - The rule that signal inputs take no DC current also covered IN, A, B and CI, which take 0
       to 7 units. ``skv_qfa`` had no off-level row over mismatch, and the low case never tested
       totals 1 and 2 below their level.
     - low
     - The rule names CML pins only. ``qfa_off_level_mismatch`` is a locked row, and the low
       case sets zero inputs to 0.
     - the locked rows ``qfa_off_level`` and ``qfa_off_level_mismatch``; not built yet: step 5,
       ``qfa_truth``; pending row ``skv:spec:qfa_*``
   * - R23
     - A speed probe (schematic, ideal bias) showed that 5 ns, 0.8 mW and the 15% mismatch row
       cannot all hold at a 10 uA unit. The fastest sizing settled in 7.3 ns at ss and 6.5 ns at
       tt, with 4 to 12% copy mismatch per mirror.
     - high
     - The levels, off-levels, mismatch and power rows come first. The delay row keeps its limit,
       is measured on every design and stands pending with the attempts made.
     - the node budget of ``skv_mod4`` in ``doc/spec.rst`` (R19). Not built yet: ``mod4_tr`` on
       every design with its value in the pending row ``skv:spec:mod4_delay``
   * - R24
     - A routing probe found no access point on a 0.20 um pin with other Metal2 0.21 um from its
       side (DRT-0073), because the router's Via2 pad is 0.21 um wide. At 0.22 um each pin had
       three points.
     - high
     - Other Metal2 of a cell keeps at least 0.22 um from a pin's long sides, a rule of the
       template (``doc/template.rst``) and of the template check.
     - the template test (``tests/test_template.py``), with Metal2 at 0.22 um and 5 nm inside
       it on either side of a pin; the pin access test of the demo block in step 6
   * - R25
     - In the same probe ``initialize_floorplan`` refused ``skv_cml`` rows beside CoreSite rows
       (IFP-0054), and a count of access points included off-track points, so it could not tell
       three free tracks from two.
     - medium
     - The block script creates the rows through ODB, and the pin access test counts only points
       on a Metal2 and a Metal3 track.
     - not built yet: step 6, the demo block and the pin access test with its fault; pending row
       ``skv:routed:run``

Findings of the probes after ``skv_thr`` and ``skv_i2v``
--------------------------------------------------------

After ``skv_thr`` and ``skv_i2v`` passed their rows, the extracted cells were probed at other
temperatures, supplies and process corners and over 40 fresh mismatch samples, and the adder's
front was built from the drawn cells at schematic level. Findings R26 to R28 came from those
probes and R29 to R31 from one reviewer of the changed plan. R26 and R31 belong to ``skv_mod4``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R26
     - A plain common-gate device between the subtraction node and M5 let the node move from 483
       to 616 mV as the remainder went from 0 to 3.3 units, against a window of about 0.56 to
       0.62 V at ss. The front missed the level row by 21 to 35% at ss in three sizings.
     - high
     - The subtraction node is held at REF by a regulated common-gate device, and M5 is copied
       into the converter through a cascode biased from a replica stack.
     - ``mod4_dc`` prints the subtraction node and the tail's current and drain voltage at
       each centre and at 4.3 units. A PMOS common gate into M5 is driven by an amplifier that
       compares the node with REF, with an NMOS turn-round so that its gate can near ground. In
       ``signoff run`` at commit ab79522 the node sat at 588 to 623 mV (slow) and 604 to 626 mV (typ), inside
       windows of 575 to 680 and 575 to 695 mV, and the front read 2.71% and 0.93% at its worst
       centre. Half a unit stands in the common gate, so its loop stays closed with no
       remainder. The loop gain falls to about 1 above 3 units at ss, where the node rises as
       with a plain common gate (section "The subtraction node" of ``skv_mod4``). The converter
       receives up to 2.8% more than the remainder from 1 to 3.3 units at tt, and 11% more at 0.3
       unit at ss, not the planned 3%
   * - R27
     - With plain tails each ``skv_thr`` sank 102.1 to 103.0% of a unit along the whole sweep at
       tt and up to 104.7% at ff, 1.32 V and -40 C, so the adder's level 3 read 8 to 9% high.
     - high
     - The tail of ``skv_thr`` is cascoded, with the cascode gate made in the cell from VBN
       (half a unit doubled into a diode of a thirty-second of the cascode over a unit-size
       diode).
     - ``thr_unit_error`` at both corners, and the whole-sweep row ``i2v_chain_on_whole``:
       each pair of ``i2v_dc`` within 0.38% (typ) and 1.52% (slow) of a unit over every input
       at least 0.3 unit above its trip, on the schematic and on the extracted cells in
       ``signoff run`` at commit 6ad674c (``tests/fixtures/i2v_dc_schematic.txt``). ``thr_tail_move`` stays pending (R29). In ``signoff run`` at commit a190efb level 3 of ``skv_mod4`` read
       300.93% (typ) and 302.71% (slow), within ``mod4_level_error``
   * - R28
     - At tt the gap fell to 283 mV at -40 C and 275 mV at 125 C, trip3 read 238% at 1.32 V, and
       over 40 fresh samples at ss trip3 spread 3.0% per sigma with two samples below 240%.
     - medium
     - The replicas and the input diode are cascoded from the mirror node of the REF generator,
       and REF is a PMOS diode to ground that falls 0.3 mV/K. Rows hold the trips centred, the
       trips and the chain at -40 and 125 C, and the trips, gap and chain over 30 samples.
     - the rows ``i2v_trip*_centred``, ``i2v_*_temperature`` and ``i2v_*_mismatch`` in
       ``signoff run`` at commit 6ad674c. On the schematic at commit 6156c7e trip3 read
       248.6% (typ) and 250.6% (slow), 246.7% at tt and 1.32 V, and 247.0 to 253.2% at -40 and
       125 C. The review's draw had found trip3 at 239.14% and 238.94% with the seeds 20261235 and
       20261242 at the slow corner. ``signoff sim signoff/skv.toml i2v_dc --corner
       slow_1p08V_125C --samples 2 --seed S`` on the extracted cells at commit 6ad674c read
       trip3 250.64 and 252.81% (seed 20261235) and 250.65 and 246.35% (seed 20261242), and
       every mismatch row of ``i2v_dc`` met its limit in those four samples
   * - R29
     - A cascoded tail cannot hold the unit within 1% and ``thr_tail_move`` within 3% together,
       because the REF side leaves the tail about 0.3 V, where the cascode is in triode.
     - high
     - The cascode gate is set for the OUT side. ``thr_tail_move`` is not eased and stays
       pending with its attempts, and OUT_N is held by ``thr_on_n``.
     - ``thr_unit_error`` (0.56% typ, 0.39% slow in ``signoff run`` at commit 6ad674c),
       ``thr_on_n`` (94.5% and 96.1%), ``thr_tail_move`` pending at 4.88% and 4.25% with
       attempt 5 in ``signoff/attempts``
   * - R30
     - At ss, 1.08 V and -40 C no REF kept a 300 mV gap, while the pairs' tails needed REF above
       about 638 mV.
     - high
     - Between the locked corners the converter is held by its trips and its chain rows, not
       by the gap. REF over temperature is stated in ``doc/spec.rst``.
     - ``i2v_trip*_temperature``, ``i2v_chain_on_temperature`` and
       ``i2v_chain_off_temperature`` at both corners; REF 628 mV at ss and -40 C and 609.5 mV
       at tt and -40 C on the schematic (section REF of ``skv_i2v`` in ``doc/spec.rst``). REF
       falls 0.3 mV/K in place of the plan's 0.5, which holds the trips closer over
       temperature, and with the cascoded tails the chain held within 1.45% of a unit at -40
       and 125 C in ``signoff run`` at commit 6ad674c
   * - R31
     - An uncompensated amplifier holding the subtraction node wound its gate down to 0.17 V
       when the sink switched on, and an unbounded ideal amplifier converged to a false point.
     - medium
     - The loop is compensated, its gate is clamped or keeps a standing current, and benches
       bound the amplifier by the rails.
     - the loop has a phase margin of 85 to 102 degrees (20 without its compensation, at
       commit b801169), half a unit stands in the common gate so that ``gate`` stays between 59
       and 204 mV over the sweep, the clamp XM37 is there for a step that starves the common gate
       (no transient has run it yet), and every bench bounds the amplifier by the rails. The row ``mod4_start`` ramps the supply from 0 V with IN at 0, 3
       and 7 units at both corners, and OUT lay within 0.008% of a unit of its DC level in
       ``signoff run`` at commit ab79522. Not built yet: ``mod4_tr`` with the 3 to 4.3, 4.3 to 3 and 0 to 1 steps;
       pending row ``skv:spec:mod4_delay``

Review of the cascoded cells
----------------------------

One reviewer who had no part in the change read the requirements, the sections ``skv_thr`` and
``skv_i2v`` of ``doc/spec.rst`` as they stood at commit 53b573c, the schematics and the rows, and
ran its own decks on the schematics at corners between the locked ones (tt, ss, ff, sf and fs at
1.08, 1.2 and 1.32 V and -40, 25 and 125 C) and over 30 mismatch samples. Its findings and what was
done with them:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - F1
     - The cascode held the unit device's drain near 0.5 V while the unit is defined at VDD/2.
       At tt, 1.32 V and -40 C each pair sank 97.66% of a unit, and over 30 samples
       ``chain_on_error_pct`` reached 5.29% with one pair at 94.71%. At ff, 1.32 V and -40 C two
       of 30 samples passed 5%.
     - high
     - XM9 of ``skv_thr`` is narrowed from 2 to 1 um, which raises the cascode gate by 62 mV at
       the typical corner, so the drain sits near 0.6 V. The whole-sweep figure at tt, 1.32 V and
       -40 C fell from 2.00 to 1.07% (``signoff sim signoff/skv.toml i2v_dc --schematic --corner
       typ_1p20V_25C --at vdd=1.32 --at temp=-40``, before and after).
     - ``i2v_chain_on_high_supply``, 30 samples at tt, 1.32 V and -40 C: at most 3.56% in
       ``signoff run`` at commit 6ad674c. Corners of other processes (ff) have no row
   * - F2
     - trip3 left 240 to 260% in mismatch samples between the locked corners: 237.84% at tt,
       1.32 V and 125 C, 236.42% at tt, 1.32 V and -40 C, and down to 234.15% at ff. The trips
       spread 2.8 to 3.8 points per sigma, and a row over 30 samples reaches only about 2 sigma.
     - high
     - Not fixed. The trips fall 1.9 points from 1.2 to 1.32 V, because the sinks' drains sit at
       REF while the unit's is at VDD/2, and the spread is that of the mirror and the sinks. A
       smaller spread needs larger mirror devices, and the PMOS row already sets the cell's width.
     - ``i2v_trip3_high_supply``, 30 samples at tt, 1.32 V and -40 C: 238.23% in one sample in
       ``signoff run`` at commit 6ad674c, pending row ``skv:spec:i2v_trip3_high_supply``
   * - F3
     - An input step from 0 to 2.8 units lifted VBN from 442.5 to 480.3 mV, and T3 crossed REF
       104 ns after the step, against 18.6 ns with VBN held by an ideal source. REF overshot by
       52 mV and settled in 74 to 104 ns.
     - medium
     - Not fixed in this step. The converter's node budget (section Nodes of ``skv_i2v``) is
       small-signal and holds VBN still. VBN must be stiff where the adder switches.
     - not built yet: ``mod4_tr`` at ss with the real ``skv_bias`` (step 4), with the bias kick
       rows; pending row ``skv:spec:mod4_delay``
   * - F4
     - REF follows the PMOS corner: at ff, 1.08 V and 125 C it read 499.9 mV, under the window's
       low edge of 513.3 mV, and the gap was 286.6 mV (283 to 289 mV over 30 samples). The chain
       still held (at most 0.16% off).
     - medium
     - Not fixed. A row can move temperature and supply but not the process, so no row holds the
       ff or sf corner. ``doc/spec.rst`` (section REF of ``skv_i2v``) states the dependence.
     - none; the chain rows at the locked corners
   * - F5
     - ``input7_mv`` passed 550 mV below 125 C at ss: 572.6 mV at 25 C and 590.2 mV at -40 C. A
       pair driving that IN with six more units still sank 98.56%.
     - low
     - None. The input budget is stated at the slow corner, where it is least.
     - ``i2v_input`` at the locked corners
   * - F6
     - OUT_N sank 91.51% at sf, 1.32 V and -40 C, and the tail moved by 6.37% at sf, 1.08 V and
       -40 C.
     - low
     - None beyond R29. OUT_N feeds VDD in the adder.
     - ``thr_on_n``; ``thr_tail_move`` pending
   * - F7
     - ``thr_dc`` picks REF by the supply alone, so a temperature or supply row on it would judge
       the pair at a REF that ``skv_i2v`` does not make.
     - low
     - ``thr_dc`` has no such rows. Off the locked corners the pairs are judged in ``i2v_dc``,
       whose REF is the converter's own.
     - the chain rows of ``i2v_dc``
   * - F8
     - Each ``skv_thr`` now puts three unit gates on VBN, so 128 unit tails are reached with about
       43 pairs. Start-up was reasoned, not run: the bias branch and the cascoded mirror follow
       VBN and have no loop of their own, so no second operating point.
     - low
     - The load is stated in ``doc/spec.rst`` (section ``skv_thr``).
     - not built yet: the demo block's check of each bias cell's load (step 6)
