Run times
=========

Each landing that changes the run records here the wall time of ``.ci/run`` on a fresh clone with
an empty HOME, once on the whole machine (8 cores) and once restricted to two cores with
``taskset -c 0,1 .ci/run``, and the time of ``signoff run signoff/skv.toml`` alone on the tree that
the first run built. The budget of CI is 30 minutes on two cores while the central cells grow, so
that the full adder, the characterisation and the block fit in the 60 minutes of the whole.

.. list-table::
   :header-rows: 1
   :widths: 16 34 17 17 16

   * - commit
     - contents of the run
     - ``.ci/run``, 8 cores
     - ``.ci/run``, 2 cores
     - ``signoff run`` alone
   * - 44a0fce
     - venv, 116 tests, ``skv_bias`` and both fillers built and extracted, sign-off with two
       faults, ending in SIGNOFF OPEN
     - 56 s
     - 76 s
     - 34 s
   * - af6c3ac
     - venv, 265 tests (the bias benches through ``signoff sim`` against their second methods), the
       same three cells built and extracted, sign-off with two faults, ending in SIGNOFF OPEN
     - 37 s
     - 44 s
     - 16 s
   * - d28b510
     - venv, 308 tests (with ``thr_dc`` through ``signoff sim`` and its control block on stand-in
       curves), ``skv_bias``, ``skv_thr`` and both fillers built and extracted, sign-off with three
       faults, ending in SIGNOFF OPEN
     - 35 s
     - 56 s
     - 14 s
   * - 22d58d1
     - venv, 339 tests (with ``i2v_dc`` through ``signoff sim`` and its measurement on stand-in
       curves), ``skv_bias``, ``skv_i2v``, ``skv_thr`` and both fillers built and extracted,
       sign-off with four faults, ending in SIGNOFF OPEN
     - 68 s
     - 105 s
     - 31 s
   * - f2aa73d
     - venv, 385 tests (every committed ``signoff sim`` output run again at both corners, and the
       second methods of the ``i2v_dc`` figures), the same five cells built and extracted,
       sign-off with four faults, ending in SIGNOFF OPEN
     - 103 s
     - 137 s
     - 44 s
   * - f934cb4
     - venv, 403 tests, the same five cells built and extracted (``skv_thr`` and ``skv_i2v``
       cascoded), sign-off with four faults and the new rows of ``i2v_dc`` and ``thr_dc``: 30
       mismatch samples at both corners, -40 and 125 C at both corners, and 30 samples at tt,
       1.32 V and -40 C, ending in SIGNOFF OPEN
     - 338 s
     - 1157 s
     - 287 s
   * - 447cdfe
     - venv, 451 tests (with ``mod4_dc`` through ``signoff sim`` and its second methods), the same
       cells and ``skv_mod4`` built and extracted, sign-off with five faults and the rows of
       ``mod4_dc`` (30 mismatch samples at the typical corner) and ``mod4_start``, ending in
       SIGNOFF OPEN; the 8-core run was of 2cb5b03, which differs from 447cdfe in documents only
     - 713 s
     - 2226 s
     - 637 s
   * - 5aeab7c
     - venv, 581 tests (with ``mod4_levels``, ``i2v_trips`` and ``thr_steer`` against the full
       benches at three corners), the same cells built and extracted, sign-off at three corners
       with the sample rows on the light benches, ending in SIGNOFF OPEN
     -
     - 2086 s
     -
   * - d8f9ea0
     - as 5aeab7c with 583 tests on two pytest workers, the subtraction fault held to
       ``mod4_levels``, ``mod4_start`` on the receiver's input stage and ``mod4_levels`` coming
       down in steps of 0.02, ending in SIGNOFF OPEN
     -
     - 1761 s
     -
   * - e134841
     - as d8f9ea0 with 584 tests and ``i2v_trips`` coming down in steps of 0.02, ending in
       SIGNOFF OPEN; the 8-core run was of 000eff4, which differs from e134841 in documents only
     - 652 s
     - 1752 s
     - 485 s
   * - 675dee8
     - 586 tests, the redesigned ``skv_mod4`` (1152 sites) and ``skv_i2v`` (321 sites) built and
       extracted, ``mod4_levels`` in two windows of 0.1 and 0.02 unit, ending in SIGNOFF OPEN
     -
     - 1910 s
     -
   * - 00d30d5
     - as 675dee8 with 0.01 unit across the trips of ``mod4_levels``, ending in SIGNOFF OPEN;
       other runs shared the machine's other cores
     -
     - 1953 s
     -
   * - 6dfdd13
     - as 00d30d5 with ``i2v_trips`` from 2.9 to 0.1 units and the rail fault on the template check
       alone, ending in SIGNOFF OPEN
     -
     - 1820 s
     -

The sign-off runs its checks side by side. In the two-core run of 44a0fce the longest were spec
(29 s), logic (26 s), drc (24 s), abutment (23 s) and faults (21 s), and pytest took 13 s. In the
two-core run of af6c3ac they were logic (21 s), spec (20 s), drc (16 s) and abutment (16 s), faults
took 5 s and pytest 8 s. In the two-core run of d28b510 they were logic (26 s),
spec (26 s), drc (22 s) and abutment (17 s), faults took 8 s and pytest 13 s. In the two-core run of
22d58d1 they were spec (47 s), logic (42 s), abutment (39 s) and drc (28 s), faults took 21 s and
pytest 22 s. In the two-core run of f2aa73d they were spec (60 s), logic (56 s), abutment
(50 s) and drc (23 s), faults took 25 s and pytest 35 s. In the two-core run of f934cb4 spec and logic, which share their runs, took
1036 s, abutment 49 s, faults 49 s and drc 35 s, and pytest 55 s. The mismatch and temperature rows
run ``i2v_dc`` and ``thr_dc`` about 160 times on the extracted netlists, and they set the time.

In the two-core run of 447cdfe spec and logic took 2053 s, abutment 62 s, faults 68 s and drc 36 s,
and pytest 93 s. The 32 runs of ``mod4_dc`` on the extracted ``skv_mod4`` and its receiver set most
of the time. In a sign-off on six cores at ab79522 they took 76 to 137 s each, where they had taken
up to 264 s on eight cores at a190efb, before half a unit stood in the common gate and dynamic gmin
stepping was turned off in the deck. A two-core run of CI took 3362 s at a7b9221, which had neither.

With the fast corner, every sample row runs at three corners. In the two-core run of e134841 spec
and logic took 1484 s, faults 125 s, abutment 74 s and drc 49 s, and pytest 125 s. On eight
cores at 000eff4 spec took 455 s, abutment 107 s and faults 86 s, and pytest 94 s. The 96 runs of
``mod4_levels`` set most of the time, and those of the fast corner take about twice as long as the
others (about 28 s against 14 s on one core), because their sweep up crosses trips that send
ngspice back to a convergence from zero. The three runs of ``mod4_dc`` come next. The same CI took
2086 s at 5aeab7c, before the pytest workers, the lighter faults and start-up runs and the coarser
falling sweeps, so the two-core budget of 30 minutes is met with about 48 s to spare and leaves no
room for the next cells without a cheaper sample bench.

The redesign of the front made every extracted run slower: Magic extracts each finger as a device,
and ``skv_mod4`` holds 486 of them, with 96 fingers in its input mirror and 96 in the converter's
replicas. A run of ``mod4_levels`` in its earlier form took about 32 s of one core on average, and
the two-core CI would have taken about 45 minutes. The bench now steps by 0.1 unit where OUT is
flat and 0.01 unit across the trips, converges the high window on dynamic gmin stepping and takes
12.9 s a sample on average (specification, ``skv_mod4``, Measurement). In the two-core run of
6dfdd13 spec took 1523 s, logic 635 s, abutment 175 s, faults 122 s and drc 37 s, and pytest
155 s. The faults check ran last and rebuilt, extracted and ran ``mod4_levels`` six times for the
subtraction fault, which the next commit moved to a test on the schematic.

Runs of each bench
------------------

The time of one extracted run of each bench at ``typ_1p20V_25C``, from ``signoff sim
signoff/skv.toml BENCH --corner typ_1p20V_25C --samples 0 -j 1`` on one core while CI ran on two
others (at 5aeab7c, at d8f9ea0 for ``mod4_levels`` and ``mod4_start``, and with the sweep of the
next commit for ``i2v_trips``), read from the run
folder, with the number of runs that ``signoff run`` makes of it, the faults check included.

.. list-table::
   :header-rows: 1
   :widths: 16 38 12 14 20

   * - bench
     - what it runs
     - one run (s)
     - runs
     - CPU time (s)
   * - ``mod4_levels``
     - the adder into a receiver's input stage, two pieces of the sweep
     - 14.1
     - 90 + 6 + 6
     - 1440
   * - ``i2v_trips``
     - the converter and three pairs, 3 units down to 0
     - 2.6
     - 90 + 30
     - 310
   * - ``mod4_dc``
     - two adders, 0 to 7.3 units
     - 189
     - 3
     - 570
   * - ``i2v_dc``
     - the converter and three pairs, 0 to 7.3 units
     - 10.8
     - 9 + 3
     - 130
   * - ``mod4_start``
     - a 4 us start-up of the adder at one input
     - 10.1
     - 9
     - 90
   * - ``thr_steer``
     - one pair, IN - REF from -300 to 300 mV
     - 0.9
     - 90
     - 80
   * - ``thr_dc``
     - three pairs, IN - REF from -450 to 450 mV
     - 4.1
     - 3 + 3
     - 25
   * - ``bias_load``, ``bias_start``, ``bias_dc``
     - the bias cell
     - 5.7, 2.0, 0.7
     - 3, 3 + 3, 3
     - 35
   * - ``mod4_nodes``, ``i2v_nodes``, ``i2v_copy``
     - budgets, read by hand
     - 172, 12.5, 1.4
     - none
     -

After the redesign of the front, the same command at commit 675dee8 (one core, while CI ran on two
others, run folders) gave 144 s for ``mod4_dc``, 21, 9 and 10 s for the three runs of ``i2v_dc``
at the typical corner, 17 s for ``mod4_start`` at 3 units, 3 s for ``i2v_trips`` and 3 s for
``thr_dc``. ``ngspice`` on one sample of ``i2v_trips`` alone took 4.4 s, of which 1.9 s went into
reading the extracted netlists. ``mod4_levels`` took 12.9 s of CPU a sample on average over its
96 runs at commit 00d30d5 (section above).

The sample rows set the time. Before this landing the sample and temperature rows of the adder ran
on ``mod4_dc`` (about 180 s a run on the extracted cells), those of the converter on ``i2v_dc``
with seven operating points after its sweep (17 s), and the start-up with a second adder as the
load (22 s). ``mod4_levels`` loads OUT with the receiver's input stage, which left 24 s for the whole
sweep, and leaves out the detector's switch, which took a third of that. ``i2v_trips`` sweeps down,
because a sweep up from zero input needs one more convergence from zero, and in steps of 0.02
unit, which took it from 5.5 to 2.6 s. ``i2v_dc`` no longer runs
the operating points, which printed nothing. ``mod4_start`` takes the receiver's input stage and
steps of 10 ns. The faults check holds the subtraction fault to the six runs of ``mod4_levels``
over temperature in place of three runs of ``mod4_dc``.

