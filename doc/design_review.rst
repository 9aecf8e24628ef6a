Design review
=============

The tables hold the faults that the design reviews and the probes between them found, each with
its failing case, its severity, the fix or the reason for none, and the run or test that covers
it. A part not built yet is covered by its step of the order of work (Skarv architecture, section
"Order of work") and its row in ``signoff/pending``.

Findings of the plan's review
-----------------------------

Findings R1 to R17 of "Design review of the plan" came from the review made before any design
work and from the schematic probe of the adder path that followed it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - The adder's converters fell above threshold, so every unit reached OUT through the
       REF-gated device. At ss with REF 0.54 V level 3 read 1.6 to 2.8 units.
     - high
     - Converters rise above threshold, and OUT is taken from the converter-driven side. Unit
       tails are 4 um long, with at most 3% a unit over their drain range.
     - ``signoff run`` at ab79522: ``mod4_level_error`` 0.93% (typ), 2.71% (slow). The 3% of
       the tail is pending (R5).
   * - R2
     - One pair cannot steer to 1% at 150 mV and 125 C. The off share was 3.8% at 150 mV and
       0.10% at 300 mV.
     - high
     - The converter-to-pair overdrive is at least 300 mV (``i2v_gap``), and the thr rows are
       taken at 300 mV.
     - ``signoff run`` at 6ad674c: ``thr_off`` 0.0104% (typ), 0.1007% (slow), ``i2v_gap``
       415.3 and 323.2 mV
   * - R3
     - A W 8u input diode needed 0.72 V at 7 units at 1.08 V, which left the driving pair about
       50 mV, and the 4-unit detector needed REF above VDD.
     - high
     - Every stack is budgeted at ss before layout. Input diodes need at most 0.55 V at
       7 units, pairs run near weak inversion, and REF is stated once.
     - the budgets at ss of every drawn cell in the specification. ``signoff run`` at ab79522:
       ``input7_mv`` of ``skv_mod4`` 524.8 mV (slow)
   * - R4
     - Two-level CML with NMOS source followers collapsed its tail at ss (10.6 uA of 40 uA and
       a 0.09 V swing in ``skv_cmlnand2``).
     - high
     - No source followers. Lower inputs are shifted by at most 0.25 V with an ``rppd`` drop or
       use a triple tail, and the cell is 10.08 um high from the start.
     - not built yet: step 7, ``cmllat_tr`` at ss. The height is in "Row template".
   * - R5
     - The unit was defined at a drain of VDD/2 while tails run at 0.30 to 0.45 V. A W 2u L 1u
       unit lost 8% at 0.30 V, up to 23% of a unit at level 3.
     - high
     - The unit tail device is 4 um long, with a per-unit error budget of 3% over its drain
       range. The tail of ``skv_thr`` is cascoded (R27, R29).
     - ``signoff run`` at 6ad674c: ``thr_on`` 99.44% (typ), 100.39% (slow). ``thr_tail_move``
       pending at 4.88% and 4.25% against 3%, attempts 1 to 5 in ``signoff/attempts``
   * - R6
     - Judging each mismatch sample against a yardstick with mismatch of its own fails
       ``mod4_mismatch`` with about 87% probability for a perfect cell.
     - high
     - Every yardstick device has ``mm_ok=0``, in every bench.
     - the yardstick of every bench. ``signoff run`` at ab79522: ``mod4_mismatch`` at most
       3.66% over 30 samples (typ)
   * - R7
     - The CI budget of 60 minutes had been set for 8 cores, characterisation was left out, and
       work slows about four times on 2 cores.
     - high
     - Characterisation runs in CI on 5 x 5 tables, one ngspice process per cell, arc group and
       corner. Each landing records its CI time on this machine and on two cores.
     - the landings in "Run times"
   * - R8
     - ``make`` and ``make test`` both ended in ``signoff run``, and faults rebuilt through
       ``make``, so signoff ran inside its own fault copies.
     - high
     - Split targets (``cells``, ``lib``, ``views``), one ``signoff run`` in ``make test``,
       and a fault's build remakes only the files that its patch touches.
     - the ``Makefile`` and the ``faults`` check of ``signoff run``
   * - R9
     - LEF and Liberty were written straight into the committed folders, so ``rebuilt`` compared
       a file with itself.
     - high
     - Views are built into ``build/lef`` and ``build/lib`` and copied by ``make views``.
     - the ``rebuilt`` check of ``signoff run``
   * - R10
     - VBN 0.30 um wide left 0.17 um to the next Metal3 tracks and blocked three. The stock ORFS
       tracks put Metal2 at 0.42 um, off the 0.48 um site.
     - high
     - VBN is 0.20 um wide, pins cross at least three free Metal3 tracks, and the library ships
       its own track file (``block/skv_tracks.tcl``).
     - the template test (``tests/test_template.py``). Not built yet: step 6, the pin access
       test and the stock-track study
   * - R11
     - The bias could not keep its branches in saturation at 0.9 x 1.08 V, and a weak-inversion
       reference raised the unit 1.31 times from 25 to 125 C.
     - medium
     - The supply step goes upward from the corner's VDD. ``skv_bias`` is a V/R reference on the
       loads' ``rppd``, with a branch budget at 1.08 V and 125 C and a stated temperature law.
     - ``bias_unit`` and ``bias_line`` at every corner, the budget and the law in the
       specification. Not built yet: the ``*_swing`` rows at ss (steps 7 and 9)
   * - R12
     - The ``skv_thr`` bench would have printed ``split_mv`` where the locked row reads
       ``span_mv``.
     - medium
     - Benches print the locked names and are run once with ``signoff sim`` before layout.
     - ``bias_dc``, ``bias_start`` and ``thr_dc`` ran with ``signoff sim`` before their layout,
       and ``thr_dc`` prints ``span_mv`` (commit 49c4945)
   * - R13
     - The planted faults of the requirements were missing from the plan.
     - medium
     - Every fault is a ``[[fault]]`` entry, added with the part that it tests.
     - ``bias_no_start``, ``rail_off_template``, ``thr_swapped``, ``i2v_replica_half`` and
       ``mod4_subtraction_cut``. The latch's fault comes with ``skv_cmllat``.
   * - R14
     - A delay limit of 2 ns for the adder was below an estimate of three 55 fF nodes at 10 uA.
     - medium
     - The binding limit is 5 ns and the goal 1 ns.
     - not built yet: step 4, ``mod4_tr``, pending ``skv:spec:mod4_delay``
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
     - Unit multiples drawn as wider fingers do not scale. At ss and 125 C one W 16u L 4u finger
       sank 49.5 uA where four W 4u fingers sank 40.3 uA.
     - high
     - Multiples keep the unit's finger width and length. Replicas that feed the subtraction
       node are long or cascoded.
     - the schematic test (``tests/test_schematic.py``). ``signoff run`` at ab79522: levels
       4 to 7 of ``skv_mod4`` within 0.93% (typ), 2.71% (slow)

Cases of the second review
--------------------------

Cases C1 to C4 came from a second reading of the plan and the specification, and C5 from a reading
of the specification against the schematics. The rules that they set for cells not drawn yet are
in the specification, section "Rules for cells not drawn yet".

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - C1
     - Each ``rppd`` shift on a 10 uA sink lowers the driver's levels by 88 mV (8.75 kOhm load),
       so a buffer on four ``skv_cmlmux2`` loses 350 mV, leaving each lower tail 60 mV.
     - high
     - Signal pins of two-level cells drive gates only. Every CML bench prints the driver's
       absolute levels at the stated maximum fanout of lower-level inputs.
     - not built yet: steps 7 and 9 (``skv_cmllat``, then nand2, xor2, mux2)
   * - C2
     - Two level-2 outputs 0.1 unit low give 3.8 units, which must read as 4. A threshold copied
       to 3.9 units passes ``mod4_level_error`` at the centres and reads 3.8 as 3.
     - high
     - ``skv_mod4`` and ``skv_qfa`` get binding rows with the input 0.3 unit above and below
       every level, at both corners and over mismatch.
     - ``signoff run`` at ab79522: ``mod4_off_level`` 0.94% (typ), 2.83% (slow). Pending at
       the fast corner (R32), ``mod4_off_level_mismatch`` (R33), ``skv_qfa`` (step 5)
   * - C3
     - A separate ``skv_thr`` with a floating REF still routes and passes LVS. A REF of 0.65 V
       against an i2v high of 0.84 V leaves 190 mV of the 300 mV needed.
     - high
     - REF leaves ``skv_i2v`` on a pin, made by the generator that ``skv_mod4`` uses, and the
       demo block connects it. The second review of the plan gave R18 to R25 on this change.
     - ``i2v_chain_on`` and ``i2v_chain_off`` on the REF pin, in ``signoff run`` at 6ad674c.
       Not built yet: step 6, the block that connects it
   * - C4
     - No greatest VBN load was stated. About 10 pF in the demo block, on a node inside the Wilson
       loop, would leave a phase margin near 8 degrees.
     - medium
     - VBN is made by an output branch outside the loop (XM5 into XM6). One ``skv_bias`` drives
       1 to 128 unit tails.
     - ``bias_settle_min``, ``bias_settle_max``, ``bias_kick`` and ``bias_start_light``. Not
       built yet: the block's total load (step 6)
   * - C5
     - The specification gave an adder about 15 units on VBN, where its schematics hold 32 unit
       gates, and called ``mod4_delay`` unwritten rather than missed.
     - medium
     - Both statements are corrected.
     - the specification, section VBN load and the node budget of ``skv_mod4``

Findings of the plan's second review and probes
-----------------------------------------------

Findings R18 to R22 came from the review of the plan as changed for C1 to C4 (section "Second
review: REF, the CML level shift and the off-level rows"), R23 from a speed probe of the adder
and R24 and R25 from a routing probe of the template.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R18
     - The subtraction node fed M5's diode directly, so at 0.3 unit the 4-unit sink gave 3.88
       units (ss), and IN = 4.3 read 0.35 unit (ss) and 0.95 (tt) against 0.1.
     - high
     - A common-gate device holds the subtraction node at a fixed voltage between it and M5.
     - ``signoff run`` at ab79522: IN = 4.3 at most 0.003% of a unit, ``mod4_off_level`` 0.94%
       (typ), 2.83% (slow)
   * - R19
     - With L = 0.5 um mirrors and input diodes of seven 4 um fingers, OUT settled in 40 to
       147 ns against ``mod4_delay`` at 5 ns.
     - high
     - Every mirror node is budgeted as C over gm and as slew on one unit before layout, with
       the shortest mirrors that hold the copy. The limit stays.
     - the node budgets of ``skv_i2v`` and ``skv_mod4`` in the specification. Not built yet:
       ``mod4_tr`` at ss, pending ``skv:spec:mod4_delay``
   * - R20
     - The unit sinks reach 88% only at 0.23 V, so ``i2v_gap`` needs REF within 0.533 to
       0.607 V at ss. A PMOS diode from VDD gave 0.46 V, and REF = VBN missed both corners.
     - medium
     - REF comes from a ground-referenced generator inside ``skv_i2v`` (a PMOS diode to ground
       since R28), with its window at each corner in the specification.
     - ``signoff run`` at 6ad674c: REF 596.6 mV in 481 to 728 mV (typ), 579.4 mV in 522 to
       603 mV (slow)
   * - R21
     - The latch's shift stage worked at ss only with a 250 to 300 mV swing. At 150 and 350 mV
       it leaked 6%, and at 250 mV the latch tail sat at 0.33 V (96% of a unit).
     - medium
     - The stage swing is 250 to 300 mV, and the tail under the lower pair is longer than the
       unit. The latch bench prints that tail's drain voltage and the stage's leak.
     - not built yet: step 7, ``cmllat_swing`` and ``cmllat_tail`` at ss with 250 mV inputs,
       pending ``skv:spec:cml*``
   * - R22
     - The no-DC-current rule also covered IN, A, B and CI. ``skv_qfa`` had no off-level row over
       mismatch, and its low case never tested totals 1 and 2 below their level.
     - low
     - The rule names CML pins only, ``qfa_off_level_mismatch`` is a locked row, and the low
       case sets zero inputs to 0.
     - the locked rows ``qfa_off_level`` and ``qfa_off_level_mismatch``. Not built yet: step 5,
       pending ``skv:spec:qfa_*``
   * - R23
     - The speed probe showed that 5 ns, 0.8 mW and the 15% mismatch row cannot all hold at a
       10 uA unit. The fastest sizing settled in 7.3 ns at ss with 4 to 12% copy mismatch.
     - high
     - Levels, off-levels, mismatch and power come first. The delay row keeps its limit, is
       measured on every design and stands pending with the attempts made.
     - the node budget of ``skv_mod4`` (R19). Not built yet: ``mod4_tr`` on every design,
       pending ``skv:spec:mod4_delay``
   * - R24
     - A 0.20 um pin with other Metal2 0.21 um from its side had no access point (DRT-0073),
       because the router's Via2 pad is 0.21 um wide. At 0.22 um each pin had three.
     - high
     - Other Metal2 of a cell keeps at least 0.22 um from a pin's long sides, a rule of the
       template and of its check.
     - the template test, at 0.22 um and 5 nm inside it. Not built yet: the demo block's pin
       access test (step 6)
   * - R25
     - ``initialize_floorplan`` refused ``skv_cml`` rows beside CoreSite rows (IFP-0054), and a
       count that took off-track access points could not tell three free tracks from two.
     - medium
     - The block script creates the rows through ODB, and the pin access test counts only
       points on a Metal2 and a Metal3 track.
     - not built yet: step 6, the demo block and the pin access test with its fault, pending
       ``skv:routed:run``

Findings of the probes after ``skv_thr`` and ``skv_i2v``
--------------------------------------------------------

The extracted ``skv_thr`` and ``skv_i2v`` were probed off the locked corners and over 40 fresh
mismatch samples, and the adder's front was built from them at schematic level (R26 to R28).
R29 to R31 came from the review of the plan as changed for those findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R26
     - With a plain common gate the subtraction node moved from 483 to 616 mV over the remainder,
       against about 0.56 to 0.62 V at ss, and the front missed by 21 to 35%.
     - high
     - The node is held at REF by a regulated common gate, and M5 is copied through a cascode.
       The copy still reads up to 2.8% high (tt) and 11% at 0.3 unit (ss).
     - ``signoff run`` at ab79522: ``subtract`` 604 to 626 mV (typ), 588 to 623 mV (slow),
       ``mod4_level_error`` 0.93% and 2.71%
   * - R27
     - With plain tails each ``skv_thr`` sank 102.1 to 103.0% of a unit at tt and up to 104.7% at
       ff, 1.32 V and -40 C, so level 3 read 8 to 9% high.
     - high
     - The tail of ``skv_thr`` is cascoded, with the cascode gate made in the cell from VBN.
     - ``signoff run`` at 6ad674c: ``i2v_chain_on_whole`` 0.38% (typ), 1.52% (slow). At ab79522
       level 3 of ``skv_mod4`` read 300.93% and 302.71%.
   * - R28
     - At tt the gap fell to 283 mV at -40 C and 275 mV at 125 C, trip3 read 238% at 1.32 V, and
       two of 40 fresh samples at ss put trip3 below 240%.
     - medium
     - The replicas and the input diode are cascoded, and REF is a PMOS diode to ground. Rows
       hold the trips centred, at -40 and 125 C and over 30 samples.
     - ``i2v_trip*_centred``, ``i2v_*_temperature`` and ``i2v_*_mismatch`` in ``signoff run`` at
       6ad674c, and the review's two samples rerun on the extracted cells
   * - R29
     - A cascoded tail cannot hold the unit within 1% and ``thr_tail_move`` within 3% together,
       because the REF side leaves the tail about 0.3 V, where the cascode is in triode.
     - high
     - The cascode gate is set for OUT. ``thr_tail_move`` is not eased and stays pending with
       its attempts, and OUT_N is held by ``thr_on_n``.
     - ``signoff run`` at 6ad674c: ``thr_unit_error`` 0.56% (typ), 0.39% (slow), ``thr_on_n``
       94.5% and 96.1%, ``thr_tail_move`` pending at 4.88% and 4.25%
   * - R30
     - At ss, 1.08 V and -40 C no REF kept a 300 mV gap, while the pairs' tails needed REF above
       about 638 mV.
     - high
     - Between the locked corners the converter is held by its trips and chain rows, not by the
       gap. REF over temperature is stated in the specification.
     - ``i2v_trip*_temperature`` and ``i2v_chain_*_temperature``. ``signoff run`` at 6ad674c:
       chain within 1.45% of a unit at -40 and 125 C
   * - R31
     - An uncompensated amplifier on the subtraction node wound its gate down to 0.17 V when the
       sink switched on, and an unbounded ideal amplifier converged to a false point.
     - medium
     - The loop is compensated (85 to 102 degrees of phase margin), a half unit stands in the
       common gate, XM37 clamps its gate, and benches bound the amplifier by the rails.
     - ``signoff run`` at ab79522: ``mod4_start`` within 0.008% of a unit. The clamp is not run
       in a step yet (``mod4_tr``, pending ``skv:spec:mod4_delay``).

Review of the cascoded cells
----------------------------

One reviewer with no part in the change read the requirements, the specification of ``skv_thr``
and ``skv_i2v`` at commit 53b573c, the schematics and the rows. It ran decks of its own at tt, ss,
ff, sf and fs from 1.08 to 1.32 V and -40 to 125 C, and over 30 mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - F1
     - The cascode held the unit's drain near 0.5 V, not VDD/2. At tt, 1.32 V and -40 C each pair
       sank 97.66%, and over 30 samples the chain reached 5.29%. Two samples passed 5% at ff.
     - high
     - XM9 of ``skv_thr`` is narrowed from 2 to 1 um, which raises the cascode gate by 62 mV
       (typ), so the drain sits near 0.6 V.
     - ``signoff run`` at 6ad674c: ``i2v_chain_on_high_supply`` at most 3.56% over 30 samples.
       At e134841 ``i2v_chain_on_mismatch`` at most 4.29% at ff, 1.32 V, -40 C (R32), and
       4.44% there at 675dee8, with REF at half VDD
   * - F2
     - In mismatch samples between the locked corners trip3 left 240 to 260%, down to 237.84% at
       tt and 234.15% at ff. The trips spread 2.8 to 3.8 points per sigma.
     - high
     - REF follows half VDD, where the unit is defined, and the replicas are 48 um by 0.75 um
       (R37).
     - ``signoff run`` at b64aade: ``i2v_trip3_high_supply`` at least 244.39% and
       ``i2v_trip3_mismatch`` at least 243.86% (fast), both met
   * - F3
     - A step from 0 to 2.8 units lifted VBN from 442.5 to 480.3 mV, and T3 crossed REF after
       104 ns, against 18.6 ns with VBN from an ideal source.
     - medium
     - Not fixed in this step. The converter's node budget is small-signal and holds VBN still.
       VBN must be stiff where the adder switches.
     - not built yet: ``mod4_tr`` at ss with the real ``skv_bias`` (step 4), pending
       ``skv:spec:mod4_delay``
   * - F4
     - REF follows the PMOS corner. At ff, 1.08 V and 125 C it read 499.9 mV, under the window's
       513.3 mV, and the gap was 286.6 mV, while the chain still held.
     - medium
     - Not fixed. The specification states the dependence (section REF of ``skv_i2v``).
     - the chain rows at every corner (``fast_1p32V_m40C`` since R32), none at ff, 1.08 V and
       125 C
   * - F5
     - ``input7_mv`` passed 550 mV below 125 C at ss (572.6 mV at 25 C, 590.2 mV at -40 C). A
       pair driving that IN with six more units still sank 98.56%.
     - low
     - None. The input budget is stated at the slow corner, where it is least.
     - ``i2v_input`` at the locked corners
   * - F6
     - OUT_N sank 91.51% at sf, 1.32 V and -40 C, and the tail moved by 6.37% at sf, 1.08 V and
       -40 C.
     - low
     - None beyond R29. OUT_N feeds VDD in the adder.
     - ``thr_on_n``, and ``thr_tail_move`` pending
   * - F7
     - ``thr_dc`` picks REF by the supply alone, so a temperature or supply row on it would judge
       the pair at a REF that ``skv_i2v`` does not make.
     - low
     - ``thr_dc`` has no such rows. Off the locked corners the pairs are judged in ``i2v_dc`` on
       the converter's own REF.
     - the chain rows of ``i2v_dc``, and REF by corner (R36)
   * - F8
     - Each ``skv_thr`` puts three unit gates on VBN, so 128 unit tails are about 43 pairs.
       Start-up was reasoned (no loop of its own, so no second point), not run.
     - low
     - The load is stated in the specification (section ``skv_thr``).
     - not built yet: the demo block's check of each bias cell's load (step 6)

Findings of the probes after ``skv_mod4``
-----------------------------------------

After ``skv_mod4`` met its levels at both locked corners, the extracted cells were run at the fast
corner and over temperature, with a fresh mismatch draw, a mismatch budget by device group, a
cascade of two adders and a first input step. R32 to R36 came from those probes and from the
review of the changed plan (section "Probes after ``skv_mod4``").

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R32
     - At ff and 1.32 V with no mismatch ``mod4_off_level`` missed by 86% at -40 C and 100% at
       125 C. At -40 C the converter received 2.484 units for 2.3.
     - high
     - The fast corner ``fast_1p32V_m40C`` joins the specification. The front is redesigned
       (specification, ``skv_mod4``, Redesign): REF at half VDD, a standing half unit of two
       matched copies, M5's foot raised, more gate area.
     - ``signoff run`` at b64aade and ``signoff sim signoff/skv.toml mod4_levels`` at 7891469:
       ``mod4_off_level`` 5.08% (fast), ``mod4_off_level_temperature`` at most 5.08%, both met
   * - R33
     - Over 30 samples at tt, 4 put a third unit on OUT at 6.3 units (82% off). Trip3 lay
       1.5 to 1.7 sigma away, and the input mirror gave 68 to 71% of the sigma.
     - high
     - The mismatch is budgeted by device group. The redesign removes the copy error first, then
       adds gate area where the budget says.
     - the budget at c5468b2: 4.3 sigma at 6.3 units (typ), 3.2 (fast).
       ``mod4_off_level_mismatch`` at most 8.68% over 90 samples at b64aade, met
   * - R34
     - An adder whose input came from off VBN left its 10% band at a unit move of -1.6%, while a
       step from 3 to 4.3 units moved the unit by -12% and +23% for about 500 ns.
     - high
     - The delay bench places a quiet neighbour, with 128 units on VBN, whose OUT a row holds
       within 10% of a unit. Charge at ``detect`` and the T nodes is cut, and VBN made stiff.
     - not written yet: ``mod4_tr`` and its neighbour row, pending ``skv:spec:mod4_delay``
   * - R35
     - Sample rows on operating points save nothing, because the time goes into the switching of
       two adders. Sixty extracted samples need 40 to 58 minutes on two cores.
     - high
     - Sample and temperature rows run on a bench whose OUT is loaded by the receiver's input
       stage. The two-adder bench runs once a corner.
     - ``mod4_levels`` within 0.1% of ``mod4_dc`` at 23 inputs (``tests/test_mod4_levels.py``),
       about 15 s a sample against about 180 s (extracted, "Run times")
   * - R36
     - The least distance from an off-level input to its trip is 0.126 unit at tt and below zero
       at ff, and ``thr_dc`` judged the pair at ff at 597 mV where ``skv_i2v`` makes 582.8 mV.
     - medium
     - The mismatch rows run at all three corners. REF is stated once a corner in the
       specification, and the centred trips hold at every corner or stand pending.
     - ``benches/ref.inc`` from the REF table (``tests/test_ref.py``), 664 mV at the fast corner.
       ``i2v_trip*_centred`` 48.44, 148.38, 248.27% (fast) at b64aade, met

Findings of the review of the redesigned front
----------------------------------------------

The redesign of ``skv_mod4`` and ``skv_i2v`` on the mismatch budget changed the plan: REF at half
VDD from two PMOS diodes, the standing half unit as two matched PMOS copies, M5's foot raised by its
cascode gate, and more gate area in the mirrors. A helper that had no part in the redesign was given
the changed plan and the statement of work only, read both in full against each other, and checked
claims with decks of isolated devices of its own sizes. R37 to R46 are its findings, each answered
on the cells as drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R37
     - With REF at half VDD the subtraction node sits under its former window at ss, and a
       4-unit sink behind a switch lost 0.036 unit at 125 C and 0.109 at -40 C.
     - medium
     - None needed in the pair form that the cell uses: its tail's drain sits at 509 to 564 mV
       at the slow corner, and the tail passes 4.008 units at 6.3 units (Mismatch budget).
     - ``mod4_off_level_temperature`` at 7891469: 0.94% at ss and -40 C, 3.22% at 125 C
   * - R38
     - PMOS copies with their drains at REF copy 0.8 to 1.9% high against a diode at its gate,
       and trip3 read 2.42 units at ff in a deck without cascodes.
     - medium
     - The replicas of both cells sit under cascodes, which the plan's item 1 names only for the
       adder. M3 copies 0.011 unit high at ff and 6.3 units, and trip3 of the converter lies
       0.017 unit low there.
     - the budget at c5468b2, ``i2v_trip*_centred`` at b64aade (met at three corners)
   * - R39
     - The common gate has only REF less M5's gate voltage across it at ss, 34 to 61 mV in the
       reviewer's deck, so its gate runs to the bottom of its range.
     - medium
     - Not fixed. ``subtract`` sits 11 to 56 mV above REF at the slow corner, and the loop gain
       there is 15.6, 11.5 and 6.1 dB at 0, 0.3 and 1 unit and below 0 dB at 3.3 units, against
       20.2, 16.4 and 10.4 dB before, with 91 to 114 degrees of margin.
     - ``mod4_level_error`` at b64aade, 3.11% at the slow corner (specification, Budget at the
       slow corner)
   * - R40
     - The pairs' REF-side tails sit lower at ss with REF at half VDD, 196 mV at -40 C in the
       reviewer's deck with plain tails.
     - medium
     - Not fixed. With the cascoded tails the REF side sits at 313 mV (ss), 334 mV (tt) and
       382 mV (ff), against 337 mV at ss before.
     - ``thr_tail_move`` pending (4.65% at the slow corner); the quiet neighbour of ``mod4_tr``
       at ss and -40 C comes with the delay step
   * - R41
     - REF falls only about 0.08 mV/K, where the plan asked about 0.5 mV/K, and lies from 11 mV
       under to 21 mV over half VDD over temperature in the reviewer's deck.
     - low
     - REF is meant to follow VDD/2, not a fall with temperature. As drawn it lies 5 mV under
       (ff, 125 C) to 22 mV over (ss, -40 C) half VDD, inside the window at the seven points that
       ``i2v_dc`` runs.
     - ``i2v_dc`` temperature rows at b64aade; the REF table of the specification
   * - R42
     - "M5 never carries less than half a unit" is false from 3.5 to 4 units, where the converter's
       input is cut off and its node rises to VDD.
     - medium
     - The text is corrected. The input sits at 979 mV at 3.7 units at the slow corner, and
       OUT reads level 0 there. The recovery from that state is a step of the delay bench.
     - ``below4`` of ``mod4_levels`` (3.7 units); ``mod4_tr`` pending with ``mod4_delay``
   * - R43
     - REF's source impedance and its excursion when pairs switch are not stated; the reviewer's
       stack moved 9 to 90 mV with three to eight pairs on 10 ns and 1 ns edges.
     - medium
     - The impedance is stated: 19, 34 and 11 kOhm (typ, slow, fast), on 2.7, 1.4 and 6.1 uA.
       The excursion is a step of the delay bench.
     - not built yet: ``mod4_tr``, pending ``skv:spec:mod4_delay``
   * - R44
     - The budget's groups leave out the REF generator, and ``thr_dc`` holds REF from a source.
     - low
     - The converter group holds every device of ``skv_i2v``, REF's diodes included. ``thr_dc``
       takes REF per corner from the REF table (R36, F7).
     - the budget at c5468b2
   * - R45
     - The larger mirrors slow every node, and M5 sits inside the regulation loop.
     - medium
     - The node table is redone (about 64 ns at the slow corner against 51 ns), and the loop's
       margin is read again (R39).
     - not built yet: ``mod4_tr``, pending ``skv:spec:mod4_delay``
   * - R46
     - The input diode needs 565 mV at 7 units at ss and -40 C, and no bench ramps the supply
       with REF from it before VBN is up.
     - low
     - The input budget is stated at the slow corner (F5). ``mod4_start`` ramps the supply with
       ``skv_bias`` at 0, 3 and 7 units at three corners.
     - ``i2v_input`` (515 mV at most at the locked corners), ``mod4_start`` at b64aade (0.009%)
