Run times
=========

Each landing that changes the run records here the wall time of ``.ci/run`` on a fresh clone with
an empty HOME, once on the whole machine (8 cores) and once restricted to two cores with
``taskset -c 0,1 .ci/run``, and the time of ``signoff run signoff/skv.toml`` alone on the tree that
the first run built. The budget of CI is 60 minutes on two cores.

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
