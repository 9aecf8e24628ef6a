Specification
=============

Every current in a system of Skarv cells is a multiple of the unit current, which ``skv_bias``
sets on the tail-bias rail VBN. The unit is the current of one unit tail device whose gate is on
VBN and whose drain is held at VDD/2. It is 10 uA at the typical corner. Every cell runs from one
supply, and the limits that bind are the rows of ``signoff/skv.limits.toml``.

The unit
--------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - item
     - value
   * - unit tail device
     - ``sg13_lv_nmos w=4u l=4u ng=1``, gate on VBN, source and bulk on VSS
   * - unit current
     - 10 uA at ``typ_1p20V_25C``, drain at VDD/2
   * - multiples of the unit
     - more fingers (``ng``) or more devices (``m``) of exactly 4 um by 4 um, never wider fingers
   * - half a unit
     - two unit devices in series, both gates on VBN
   * - yardstick in the testbenches
     - one unit device with ``mm_ok=0``, gate on VBN, drain at VDD/2

The kit's models carry a strong narrow-width effect, so a wide finger does not sink its width's
share of current (design review, R17). ``python -m skarv.schematic`` reads every
``cells/*.spice`` and lists each ``sg13_lv_nmos`` on VBN whose finger width (``w/ng``) or length
differs from the unit's by more than 1 ppm, which allows for rounding only. A port that a parent
ties to VBN counts as VBN. An unreadable schematic fails the check, and so does a kit device with
the wrong number of nodes.

Corners
-------

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 30

   * - corner
     - MOS
     - VDD
     - temperature
     - resistors and capacitors
   * - ``typ_1p20V_25C``
     - tt
     - 1.20 V
     - 25 C
     - typical
   * - ``slow_1p08V_125C``
     - ss
     - 1.08 V
     - 125 C
     - wcs
   * - ``fast_1p32V_m40C``
     - ff
     - 1.32 V
     - -40 C
     - bcs

The fast corner is that of the kit's fast Liberty. Every row holds at all three corners, and the
mismatch rows draw their 30 samples at each. The supply step of the line figure goes upward from
each corner's VDD, because 1.08 V is the lowest supply that the kit characterises.

The figures of the extracted cells at the fast corner, from ``signoff run signoff/skv.toml`` in the
two-core CI run of commit 675dee8 (the rows at the other corners are given in each cell's section):

.. list-table::
   :header-rows: 1
   :widths: 30 18 32 20

   * - row
     - ``fast_1p32V_m40C``
     - limit
     - state
   * - ``bias_unit``
     - 10.17 uA
     - 7 to 13 uA
     - met
   * - ``bias_line``, ``bias_power``
     - 4.00%, 38.1 uW
     - at most 5%, at most 60 uW
     - met
   * - ``bias_kick``, ``bias_settle_max``
     - 5.81%, 301.8 ns
     - at most 10%, at most 1000 ns
     - met
   * - ``thr_on``, ``thr_off``, ``thr_span``
     - 98.10%, 0.0010%, 191.5 mV
     - 95 to 105%, at most 1%, at most 300 mV
     - met
   * - ``thr_unit_error``, ``thr_on_n``
     - 1.90%, 94.20%
     - at most 3%, 90 to 110%
     - met
   * - ``thr_tail_move``
     - 3.91%
     - at most 3%
     - pending, as at the other corners
   * - ``i2v_trip1`` to ``i2v_trip3``
     - 48.44, 148.38, 248.27%
     - 40 to 60, 140 to 160, 240 to 260%
     - met
   * - ``i2v_trip1_centred`` to ``i2v_trip3_centred``
     - the same
     - 48 to 52, 148 to 152, 248 to 252%
     - met
   * - ``i2v_gap``, ``i2v_ref_fast``, ``i2v_input``
     - 494.0 mV, 664.3 mV, 482.3 mV
     - at least 300 mV, 460 to 830 mV, at most 550 mV
     - met
   * - ``i2v_chain_on``, ``i2v_chain_off``
     - 1.73%, 0.0005%
     - at most 5%, at most 1%
     - met
   * - ``mod4_level_error``, ``mod4_power``
     - 5.02%, 507.7 uW
     - at most 10%, at most 800 uW
     - met
   * - ``mod4_off_level``
     - 5.08%
     - at most 10%
     - met
   * - ``mod4_off_level_mismatch``
     - 8.68% (sample 2)
     - at most 15%
     - met
   * - ``mod4_start``
     - at most 0.005%
     - at most 1%
     - met

With REF at half VDD the trips hold within 1.8 points of their centres at the fast corner, where
they sat 2 to 5 points low with REF from a diode to ground, and every off-level row of the adder
is met there.

skv_bias
--------

``skv_bias`` is a gate-source over resistance reference. Its current is set by ``rppd``, the
resistor that the CML loads use, so that a CML swing is a resistor ratio times a gate-source
voltage.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - port
     - direction
     - function
   * - VDD
     - supply
     - 1.2 V
   * - VSS
     - ground
     -
   * - VBN
     - bias
     - gate voltage of every unit tail on the rail

The loop is the Wilson form of the plan's reference with the resistor in place of its diode.
XM1, a unit device, senses the voltage of node ``a`` across the resistor (XR1 to XR5 in series).
XM2, whose gate is XM1's drain ``b``, feeds the resistor from ``a``. The fourth device of the
improved Wilson mirror, a diode that matches the drain voltages of the mirror pair, has no pair to
match here, because the resistor takes the diode's place. At the typical corner the PMOS mirror
pair is matched by the loop itself (XM3 at 451 mV, XM4 at 434 mV). The PMOS mirror (XM3 as diode, XM4 as
copy) forces the current of XM1 to equal that of the resistor, so the loop settles where the
gate-source voltage of XM1 at the loop current equals that current times the resistor. XM1 is
the unit device itself, and at 10 uA it sits at its zero-temperature-coefficient point (table in
Temperature). Node ``b`` is the high-impedance node of the loop, and XC1, an NMOS capacitor,
loads it to VSS.

VBN is made outside the loop. XM5 copies the loop current into XM6, a diode-connected unit device,
so the load on VBN adds a pole at the output only and does not enter the loop. The resistor is
45 kOhm at the typical corner, in five series segments of 17.5 um by 0.5 um, so that the layout
can place them side by side with horizontal bodies in the 10.08 um row.

.. list-table::
   :header-rows: 1
   :widths: 10 16 22 22 30

   * - instance
     - device
     - size
     - d g s b (or 1 2 bn)
     - function
   * - XM1
     - sg13_lv_nmos
     - w=4u l=4u ng=1
     - b a VSS VSS
     - senses V(a), a unit device
   * - XM2
     - sg13_lv_nmos
     - w=12u l=1u ng=3
     - p b a VSS
     - follower into the resistor
   * - XM3
     - sg13_lv_pmos
     - w=16u l=1u ng=8
     - p p VDD VDD
     - mirror diode
   * - XM4
     - sg13_lv_pmos
     - w=16u l=1u ng=8
     - b p VDD VDD
     - mirror copy into ``b``
   * - XC1
     - sg13_lv_nmos
     - w=16u l=4u ng=4
     - VSS b VSS VSS
     - capacitor on ``b``
   * - XR1 to XR5
     - rppd
     - w=0.5u l=17.5u b=0
     - a, r1, r2, r3, r4, VSS in series, bn on VSS
     - current-setting resistor
   * - XM7
     - sg13_lv_nmos
     - w=1u l=1u ng=1
     - VDD p b VSS
     - start-up
   * - XM8
     - sg13_lv_pmos
     - w=0.15u l=2u ng=1
     - p b VDD VDD
     - off-state hold
   * - XM5
     - sg13_lv_pmos
     - w=16u l=1u ng=8
     - VBN p VDD VDD
     - output copy
   * - XM6
     - sg13_lv_nmos
     - w=4u l=4u ng=1
     - VBN VBN VSS VSS
     - VBN diode, a unit device

PMOS fingers are 2 um wide, so that they fit the NWell band, and NMOS fingers are at most 4 um.

Start-up
~~~~~~~~

The loop has a second operating point with no current. While ``b`` is low, ``p`` sits near VDD
and XM7 conducts from VDD into ``b``. Once the loop runs, ``b`` lies above ``p`` (by 156 mV at
the slow corner and 17 mV at the typical one) and XM7 is off. At 1.32 V and 25 C ``p`` rises
110 mV above ``b``, and XM7 still passes only 0.3 nA, because its source sits at V(b).

XM8 holds ``p`` at VDD while ``b`` is low, and XC1 keeps ``b`` from following the supply ramp
through the capacitances of XM2 and XM4. Together they make the zero-current state stable, so
that XM7 starts the loop at every corner and ramp rate. Without them the loop started on its own
from leakage and supply coupling, at a time set by the corner and the ramp. With XM7 and XM8 removed from a copy of
the schematic, ``bias_start`` read a start ratio of 0.998 at ``typ_1p20V_25C`` and 0.994 at
``slow_1p08V_125C``. With XM7 and XC1 removed it read 0.999 and 0.997.

In operation XM8 passes 42 nA at the typical corner and 2.3 nA at the slow corner. Its current
grows with VDD - V(b), to 189 nA at 1.32 V and 25 C, and lowers the loop's share of XM1. At the
typical corner this offsets the rise of the output copy with the supply, so ``bias_dc.line_pct``
reads 0.001% there. Without XM8 it read 2.04% at ``typ_1p20V_25C`` and 2.07% at
``slow_1p08V_125C``.

The planted fault ``tests/faults/bias_no_start.patch`` removes XM7. On a patched copy of the
project, ``signoff sim signoff/skv.toml bias_start --schematic`` read a start ratio of 0.00038
at ``typ_1p20V_25C`` and 0.0030 at ``slow_1p08V_125C``, against the row's 0.95 to 1.05. On the
extracted netlist the faults check of ``signoff run`` read 0.00039 and 0.705. The extracted
coupling from VDD to ``b`` (1.5 fF) and from ``b`` to ``p`` (2.8 fF) lets the loop partly start
during the ramp at the slow corner. With either capacitor taken out of that run's deck, ngspice
read about 0.003. The zero-current state is therefore weaker in the layout
than in the schematic at the slow corner, and only XM7 gives a full start within 2 us.

Branch budget at the slow corner
--------------------------------

The budget is taken at ss, 1.08 V and 125 C. Node voltages are those that ``bias_dc`` prints
(``a_mv``, ``b_mv``, ``p_mv``, ``vbn_mv``) with
``signoff sim signoff/skv.toml bias_dc --schematic --corner slow_1p08V_125C``. The saturation
voltage VDsat is the PSP model's ``vdss`` at the same operating point, printed by ngspice's
``show all`` on that run's deck::

    cd build/signoff/skv.sim.bias_dc/spec/bias_dc/slow_1p08V_125C
    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
    sed '/^\.endc/i show all' run.sp > show.sp && PDK=ihp-sg13g2 ngspice -b show.sp

The node voltages are V(a) = 464.8 mV, V(b) = 793.2 mV, V(p) = 637.1 mV and V(VBN) = 476.8 mV.
In gate-source terms, ``b`` sits at VGS(XM1) + VGS(XM2), so XM4 is left
VDD - VGS(XM1) - VGS(XM2), and XM2 is left VDD - VSG(XM3) - VGS(XM1).

.. list-table::
   :header-rows: 1
   :widths: 22 12 16 16 16 18

   * - branch, top to bottom
     - device
     - VGS or VSG (mV)
     - VDS or VSD (mV)
     - VDsat (mV)
     - margin (mV)
   * - copy into ``b``
     - XM4
     - 442.9
     - 286.8
     - 182.9
     - 104
   * -
     - XM1
     - 464.8
     - 793.2
     - 288.8
     - 504
   * - resistor branch
     - XM3
     - 442.9
     - 442.9
     - 182.9
     - 260
   * -
     - XM2
     - 328.4
     - 172.3
     - 165.5
     - 7
   * -
     - XR1 to XR5
     -
     - 464.8
     -
     -
   * - output
     - XM5
     - 442.9
     - 603.2
     - 182.9
     - 420
   * -
     - XM6
     - 476.8
     - 476.8
     - 296.3
     - 180

XM2 sits 7 mV above the edge of saturation at the slow corner. It is a follower inside the loop,
so a lower drain voltage only raises ``b``, which XM4 has 104 mV of room to absorb. At the
typical corner XM2 has 191 mV of margin and XM4 has 287 mV. XM2 is kept no wider than needed,
because its leakage at the zero-current state is what XM8 must supply.

Figures
-------

The schematic figures come from
``signoff sim signoff/skv.toml BENCH --schematic --corner CORNER``, run for each bench at both
corners before the layout was drawn. The extracted figures come from ``signoff run
signoff/skv.toml`` on the netlist that Magic extracts from ``build/gds/skv_bias.gds`` with its
wiring capacitance (60 fF in all, no wiring resistance), at commit 0f2fa93. ``start_ns`` was
added later, and its figures come from the same two commands at commits 79529ff (schematic) and
92e518a (extracted).

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 26

   * - figure
     - schematic, typ
     - schematic, slow
     - extracted, typ
     - extracted, slow
     - limit (row)
   * - ``bias_dc.unit_ua``
     - 10.055
     - 9.3955
     - 10.055
     - 9.3955
     - 7 to 13 (``bias_unit``)
   * - ``bias_dc.line_pct``
     - 0.0012
     - 1.802
     - 0.0012
     - 1.802
     - at most 5 (``bias_line``)
   * - ``bias_dc.power_uw``
     - 34.66
     - 29.75
     - 34.66
     - 29.75
     - at most 60 (``bias_power``)
   * - ``bias_start.start_ratio``
     - 0.99939
     - 0.99660
     - 0.99938
     - 0.99657
     - 0.95 to 1.05 (``bias_start``)
   * - ``bias_start.start_light_ratio``
     - 0.99997
     - 1.0002
     - 0.99998
     - 1.0002
     - 0.95 to 1.05 (``bias_start_light``)
   * - ``bias_start.start_ns``
     - 980.7
     - 1263.2
     - 982.0
     - 1265.3
     - none
   * - ``bias_load.settle_min_ns``
     - 29.2
     - 35.8
     - 29.77
     - 36.53
     - at most 1000 (``bias_settle_min``)
   * - ``bias_load.settle_max_ns``
     - 323.2
     - 367.9
     - 323.2
     - 368.0
     - at most 1000 (``bias_settle_max``)
   * - ``bias_load.excursion_max_pct``
     - 4.83
     - 3.77
     - 4.827
     - 3.771
     - at most 10 (``bias_kick``)
   * - ``bias_load.excursion_min_pct``
     - 93.9
     - 93.6
     - 93.37
     - 92.67
     - none

``bias_dc`` reads the unit from a yardstick at VDD and from a second instance with its own
yardstick at 1.1 x VDD. The supply power excludes the yardstick, whose drain has its own source.
``bias_start`` ramps VDD from 0 V in 100 ns with every node at 0 V, once with 128 unit tails on
VBN and once with one, and divides the unit current at 2 us by the operating point of a third
instance at full supply. It also prints ``start_ns``, the time from the start of the ramp after
which the unit with 128 tails stays above 95% of that operating point (2000 ns where it is still
below at 2 us). No row binds it. It shows the load, because the output copy charges the 128 tails
after the loop has started. A
``.nodeset`` on ``b``, ``p`` and ``a`` of that instance steers it to the conducting operating
point, so the layout must label these nets in the top cell.

Temperature
-----------

The unit current is the gate-source voltage of XM1 at the loop current over the resistor, copied
by XM5 into XM6 and read by the yardstick. XM1 runs at its zero-temperature-coefficient point, so
V(a) stays within 0.3% from -40 to 125 C. The unit current then follows the resistor, whose kit
model rises by 170 ppm/K (tc1), and the output copy, whose drain sits above its diode. It falls by
5.2% from -40 to 125 C, about -320 ppm/K. Because the CML loads are the same ``rppd``, the CML
swing follows V(a) and the output copy, not the resistor.

The typical rows come from
``signoff sim signoff/skv.toml bias_dc --schematic --corner typ_1p20V_25C --at temp=-40,0,25,85,125``
and the slow row from
``signoff sim signoff/skv.toml bias_dc --schematic --corner slow_1p08V_125C``.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - corner
     - temperature (C)
     - unit current (uA)
     - V(a) (mV)
   * - tt, 1.20 V
     - -40
     - 10.233
     - 432.5
   * - tt, 1.20 V
     - 0
     - 10.123
     - 432.4
   * - tt, 1.20 V
     - 25
     - 10.055
     - 432.6
   * - tt, 1.20 V
     - 85
     - 9.864
     - 432.5
   * - tt, 1.20 V
     - 125
     - 9.698
     - 431.3
   * - ss, 1.08 V, wcs
     - 125
     - 9.396
     - 464.8

At the slow corner V(a) is 7.5% higher than at the typical corner, and the resistor is about 12%
higher (sheet resistance 286 against 260 ohm per square, and its temperature coefficient). The
unit is 6.6% lower.

VBN load
--------

One ``skv_bias`` drives at least 1 and at most 128 unit tails on VBN, counted as unit gates in
the schematics (a device of ``ng=4`` counts four, and each of two unit devices in series counts
one). Counted in that way in ``cells/`` at commit 0a4e48b, the cells put these loads on VBN:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - cell
     - unit gates
     - devices
   * - ``skv_thr``
     - 3
     - XM3, XM5, XM6
   * - ``skv_i2v``
     - 10
     - XM5 to XM11, XM12 (2), XM13
   * - ``skv_mod4``
     - 32
     - its front 13 (XM4 (3), XM14, XM16, XM17, XM19 (4), XM23, XM43, XM44), its ``skv_i2v`` 10
       and three ``skv_thr`` 9

One ``skv_bias`` therefore serves at most four adders. Of the demo block's cells, the drawn ones
put 45 unit gates on VBN (one ``skv_mod4``, one ``skv_i2v`` and one ``skv_thr``). ``skv_qfa`` and
the CML cells are counted in the same way once their schematics exist, and so is each bias cell's
load in the block's check (case C4). With roughly 0.15 pF of gate capacitance per unit, the
greatest load is about 19 pF. Where rows join VBN, their bias cells work in parallel and the limit
applies to the tails per bias cell.

``bias_load`` holds two instances, one with 1 and one with 128 unit tails whose drains sit at
VDD/2, each with its own yardstick. A current of 10 uA for 10 ns is pushed into VBN at 1 us as a
stand-in for the coupling of switching tails. The bench prints the time from the kick until the
yardstick current last leaves a band of 1% around its value before the kick, and the largest
deviation. A run that ends outside the band reads 2000 ns.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 18 18

   * - load
     - settling, tt (ns)
     - settling, ss (ns)
     - excursion, tt (%)
     - excursion, ss (%)
   * - 1 unit tail
     - 29.2
     - 35.8
     - 93.9
     - 93.6
   * - 128 unit tails
     - 323.2
     - 367.9
     - 4.83
     - 3.77

The settling follows the time constant of the load and the diode XM6. The unit current returns
without undershoot, because the load is outside the loop. With a single tail, the 100 fC kick
lifts VBN by 95 mV at the typical corner and 124 mV at the slow one, and nearly doubles the unit
current at the end of the kick. That case is kept for its settling time only.

skv_thr
-------

``skv_thr`` is a threshold detector: an NMOS pair on a cascoded unit tail. It sinks one unit at
OUT while IN is above REF and at OUT_N otherwise. The outputs are current sinks for the input
diodes of other cells, and the inputs drive gates only. The cascode gate is made inside the cell
from VBN, so the cell needs no bias pin beyond VBN.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - port
     - direction
     - function
   * - IN
     - input
     - voltage from a converter, the gate of XM1
   * - REF
     - input
     - reference from the REF pin of ``skv_i2v``, the gate of XM2
   * - OUT
     - output
     - sinks one unit while IN is above REF
   * - OUT_N
     - output
     - sinks one unit while IN is below REF
   * - VDD
     - supply
     - the cascode bias branch and the NWell
   * - VSS
     - ground
     -
   * - VBN
     - bias
     - gate of the unit tail and of the bias branch

.. list-table::
   :header-rows: 1
   :widths: 10 16 22 22 30

   * - instance
     - device
     - size
     - d g s b
     - function
   * - XM1
     - sg13_lv_nmos
     - w=32u l=0.5u ng=8
     - OUT IN tail VSS
     - pair device on OUT
   * - XM2
     - sg13_lv_nmos
     - w=32u l=0.5u ng=8
     - OUT_N REF tail VSS
     - pair device on OUT_N
   * - XM4
     - sg13_lv_nmos
     - w=32u l=0.5u ng=8
     - tail cascode foot VSS
     - cascode of the tail
   * - XM3
     - sg13_lv_nmos
     - w=4u l=4u
     - foot VBN VSS VSS
     - unit tail
   * - XM5, XM6
     - sg13_lv_nmos
     - w=4u l=4u, in series
     - bias to VSS through ``half``
     - half a unit for the cascode bias
   * - XM7, XM8
     - sg13_lv_pmos
     - w=4u l=0.5u ng=2, w=8u l=0.5u ng=4
     - ``bias`` and ``cascode`` from VDD
     - mirror that doubles the half unit
   * - XM9
     - sg13_lv_nmos
     - w=1u l=0.5u
     - cascode cascode stack VSS
     - diode, a thirty-second of the cascode
   * - XM10
     - sg13_lv_nmos
     - w=4u l=4u
     - stack stack VSS VSS
     - diode of the unit's size

At one unit the pair runs in weak inversion, where the share at OUT goes from 5% to 95% over
about 2 n kT/q ln 19 of input. The span is 280 mV at the slow corner with eight 4 um fingers a
side, and it was 296 mV with four.

The cascode gate is set for the OUT side, because OUT is what the adder sums. XM7 and XM8 double
the half unit of XM5 and XM6 into the stack of XM9 over XM10. XM10 sits at a unit's gate-source
voltage, and XM9 carries one unit at 32 times the current density of the cascode, so the gate
lies one unit's gate-source voltage plus more than the cascode's own above ground. Once the
cascode saturates, the foot (the drain of the unit device XM3) is held near the unit's
gate-source voltage plus the difference of the two, about 0.6 to 0.65 V. XM9 was first a
sixteenth of the cascode (w=2u), which held the foot near 0.5 V. The unit is defined with its drain
at VDD/2, so at 1.32 V and -40 C each pair then sank 2% under the unit, and in a mismatch sample
5.3% (finding F1 of the review of this design, in the design review). With XM9 at 1 um the
cascode gate rose by 62 mV at the typical corner, and the whole-sweep figure of ``i2v_dc`` at tt,
1.32 V and -40 C fell from 2.00 to 1.07% (``signoff sim signoff/skv.toml i2v_dc --schematic
--corner typ_1p20V_25C --at vdd=1.32 --at temp=-40``, before and after the change). The gate tracks the
unit device and the cascode over process and temperature. A gate taken from a PMOS diode on VDD
would fall at -40 C, where the cascode needs more gate-source voltage. The branch draws 1.5 units,
and the cell puts three unit gates on VBN (XM3, XM5 and XM6), so it counts as three unit tails
against the 128 that one ``skv_bias`` may drive.

REF
~~~

REF is the output of the generator in ``skv_i2v``, whose value at each corner is stated once in
the table of section REF of ``skv_i2v``. ``thr_dc``, ``thr_steer`` and ``thr_budget`` hold REF at
that value with an ideal source, from ``benches/ref.inc``. Every other bench and the adder take REF
from the REF pin of an ``skv_i2v``, and a placed ``skv_thr`` must do the same.

Receivers
~~~~~~~~~

Every quaternary input of the library is a diode-connected PMOS from VDD. The benches load each
output with the library's input diode, ``sg13_lv_pmos w=32u l=0.5u ng=16`` (sixteen 2 um fingers,
which fit the NWell band). At the slow corner its source-gate voltage is 359 mV at one unit,
434 mV at three units and 511 mV at seven, within the 550 mV that the plan allows at seven. It
is the input diode from which the budgets of ``skv_i2v`` and ``skv_mod4`` start. Their own input
diodes have since grown for their mismatch, at the same width over length: 48 um by 0.75 um in
``skv_i2v`` and 64 um by 1 um in ``skv_mod4``. They need less voltage than the receiver of the
benches (``input7_mv`` of ``i2v_dc`` 514 mV against 525 mV at the slow corner), so the DC benches
keep it, and ``mod4_levels`` and ``mod4_start`` load OUT with the input stage of ``skv_mod4`` as
drawn.

Budget of the tail
~~~~~~~~~~~~~~~~~~

The budget is taken at the OUT side, with IN 300 mV above REF and REF at its lowest, from
``benches/thr_budget.sp``, an operating point of the cell with the receiver of ``thr_dc`` that
prints ngspice's ``vgs``, ``vds`` and ``vdss`` of each device. The lowest REF of each corner's
process and supply is its value at 125 C (section REF of ``skv_i2v``): 560 mV for tt at 1.2 V and
579 mV at the slow corner. The figures come from ``signoff sim signoff/skv.toml thr_budget
--schematic``, and the column at the typical corner's own REF of 597 mV from the same command with
``--corner typ_1p20V_25C --at lowest=0.597``, at commit 6156c7e of the cell. No row holds them, so
``signoff run`` does not run the bench.

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - figure
     - typ, REF 560 mV
     - typ, REF 597 mV
     - slow, REF 579 mV
   * - IN (mV)
     - 860
     - 897
     - 879
   * - XM1 VGS, VDS, VDsat (mV)
     - 311, 264, 113
     - 317, 232, 114
     - 293, 135, 147
   * - tail (mV)
     - 549
     - 580
     - 586
   * - cascode gate (mV)
     - 949
     - 949
     - 966
   * - XM4 VGS, VDS, VDsat (mV)
     - 408, 8, 137
     - 381, 13, 127
     - 392, 11, 170
   * - foot, the drain of XM3 (mV)
     - 541
     - 567
     - 575
   * - XM3 VGS, VDsat (mV)
     - 443, 226
     - 443, 226
     - 477, 296
   * - XM8 VSD, VDsat (mV)
     - 251, 152
     - 251, 152
     - 114, 186
   * - OUT (% of a unit)
     - 98.98
     - 99.44
     - 100.39

With IN 300 mV above REF the cascode is in its linear region and acts as a closed switch, so the
unit device sits a few mV under the tail, at 541 to 575 mV, where it sinks within 1.1% of the unit
that ``skv_bias`` defines at VDD/2 (600 and 540 mV). As IN rises further the tail rises with it,
the cascode takes up the rise, and the foot stays near 0.6 V. With IN at 1.08 V (the same bench
with ``--at lowest=0.78``) the foot sat at 619 mV at the typical corner, where the cascode was
saturated, and 648 mV at the slow corner, and OUT read 100.30 and 101.00%. A converter drives IN
up to about VDD, and over every input at least 0.3 unit above a trip each pair of ``i2v_dc`` sank
within 0.38% (typical) and 1.52% (slow) of a unit on the schematic (``whole_on_error_pct``,
section Figures of ``skv_i2v``). With plain tails it was 2 to 3% (finding R27), because the tail
kept rising with IN. At the slow corner XM8 has 114 mV against 186 mV of saturation voltage, so it
passes less than one unit and the gate sits lower than the stack alone would set it. OUT does not
depend on this at REF + 300 mV, where the cascode is a switch.

The tail
~~~~~~~~

With IN 300 mV below REF the tail sits at REF less the gate-source voltage of XM2, 323 mV at the
typical corner and 337 mV at the slow corner. The cascode is then deep in its linear region and
the unit device sits lower still, so OUT_N sinks 94.5% (typical) and 96.1% (slow) of a unit,
within the level tolerance (``thr_on_n``). The tail current moves by 4.88% of a unit at the
typical corner and 4.25% at the slow corner between the two sides, against 3% for
``thr_tail_move``. A cascode gate set for the OUT side cannot hold both, because the REF side
leaves the tail about 0.3 V, and the move and the error at OUT trade against each other through
the gate voltage (finding R29 of the design review). OUT_N feeds VDD in the adder, so the gate is
set for OUT, and ``thr_tail_move`` stays in ``signoff/pending``. The attempts are recorded in
``signoff/attempts/thr_tail_move_*.txt``. Attempt 4 met the row with a gate held at 0.71 V by an
ideal source, which leaves OUT 2.9% low at the typical corner, and attempt 5 is this cell.

Rows of the project
~~~~~~~~~~~~~~~~~~~

Besides the locked rows ``thr_on``, ``thr_off`` and ``thr_span``, ``signoff/skv.toml`` holds
these rows on the same bench.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - row
     - limit
     - figure
   * - ``thr_unit_error``
     - at most 3%
     - ``on_error_pct``, the distance of OUT from one unit with IN 300 mV above REF
   * - ``thr_tail_move``
     - at most 3%
     - ``tail_move_pct``, the change of OUT plus OUT_N from IN 300 mV below to 300 mV above REF
   * - ``thr_on_n``
     - 90 to 110%
     - ``on_n_pct``, OUT_N with IN 300 mV below REF
   * - ``thr_off_n``
     - at most 1%
     - ``off_n_pct``, OUT_N with IN 300 mV above REF
   * - ``thr_on_three``
     - 95 to 105%
     - ``on3_pct``, OUT with IN 300 mV above REF and three units in its receiver
   * - ``thr_on_summing``
     - 95 to 105%
     - ``on7_pct``, OUT with IN 300 mV above REF and seven units in its receiver
   * - ``thr_on_mismatch``
     - 95 to 105%
     - ``thr_steer.on_pct`` in each of 30 mismatch samples at every corner
   * - ``thr_off_mismatch``
     - at most 1%
     - ``thr_steer.off_pct`` in each of 30 mismatch samples at every corner

``thr_dc`` sweeps IN - REF from -450 to 450 mV in 1 mV steps and reads the unit from a
yardstick at every point. The mismatch rows run on ``thr_steer``, which holds one pair and its two
receivers and sweeps IN - REF from -300 to 300 mV in 10 mV steps, and prints ``on_pct`` and
``off_pct`` at the ends. ``tests/test_sample_benches.py`` runs it on the schematic at every corner
and fails where either figure lies more than 0.1% of a unit from that of ``thr_dc`` in
``tests/fixtures/thr_dc_schematic.txt``. A 5% or 95% crossing that the sweep does not reach leaves its end of
the sweep in place, so the span then reads at least 450 mV and the row fails. The bench's entry
lets only those two measures fail (``may_fail``). ``tests/test_thr_measure.py`` runs the
bench's control block on stand-in curves: spans of 299 and 301 mV, OUT at 94.9, 95.1, 104.9 and
105.1% and leaks of 0.99 and 1.01% either side of their limits, a tail whose least and greatest
lie either way round, a sweep that misses a crossing, and a garbled block or circuit, which
must fail. The stand-in receivers move with IN - REF, so that a budget voltage read at the wrong
operating point shows, and the sweep's ends and step are held by a test. ``tail_low_mv`` and
``tail_high_mv`` are the common source of the pair (``tail``), above the cascode.

Figures
~~~~~~~

The schematic figures come from ``signoff sim signoff/skv.toml thr_dc --schematic --samples 0`` at
commit ba54092 (``tests/fixtures/thr_dc_schematic.txt``) and the extracted figures from ``signoff
run signoff/skv.toml`` in the two-core CI run of commit 675dee8, both with REF at the value of each
corner, half VDD since the redesign of the converter. Magic extracts 45.5 fF of wiring capacitance
from the layout, and the cell is 41.76 um wide (420.9 um2), against 21.6 um with the plain tail.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 26

   * - figure
     - schematic, typ
     - schematic, slow
     - extracted, typ
     - extracted, slow
     - limit (row)
   * - ``thr_dc.on_pct``
     - 99.58
     - 100.09
     - 99.58
     - 100.09
     - 95 to 105 (``thr_on``)
   * - ``thr_dc.off_pct``
     - 0.0104
     - 0.0991
     - 0.0104
     - 0.0991
     - at most 1 (``thr_off``)
   * - ``thr_dc.span_mv``
     - 228.0
     - 283.2
     - 228.0
     - 283.3
     - at most 300 (``thr_span``)
   * - ``thr_dc.on_error_pct``
     - 0.4165
     - 0.0926
     - 0.4165
     - 0.0926
     - at most 3 (``thr_unit_error``)
   * - ``thr_dc.tail_move_pct``
     - 4.766
     - 4.654
     - 4.765
     - 4.654
     - at most 3 (``thr_tail_move``), not met
   * - ``thr_dc.on_n_pct``
     - 94.81
     - 95.45
     - 94.81
     - 95.45
     - 90 to 110 (``thr_on_n``)
   * - ``thr_dc.off_n_pct``
     - 0.0125
     - 0.1214
     - 0.0125
     - 0.1214
     - at most 1 (``thr_off_n``)
   * - ``thr_dc.on3_pct``
     - 99.54
     - 99.96
     - 99.54
     - 99.96
     - 95 to 105 (``thr_on_three``)
   * - ``thr_dc.on7_pct``
     - 99.48
     - 99.51
     - 99.48
     - 99.51
     - 95 to 105 (``thr_on_summing``)
   * - ``thr_dc.tail_low_mv``
     - 334.1
     - 313.4
     - 334.0
     - 313.4
     - none
   * - ``thr_dc.tail_high_mv``
     - 591.2
     - 563.1
     - 591.2
     - 563.1
     - none

On ``thr_steer`` over 30 mismatch samples at each corner, in the two-core CI run of commit 675dee8
with REF at half VDD, OUT read 98.36 to 101.36% (typ), 99.09 to 101.50% (slow) and 96.67 to
100.41% (fast) of a unit (``thr_on_mismatch``), and the leak at most 0.0117, 0.1079 and 0.0012%
(``thr_off_mismatch``).

The planted fault ``tests/faults/thr_swapped.patch`` swaps IN and REF on the pair, in the
schematic and in the layout. In the faults check of ``signoff run`` at commit 6ad674c the
extracted netlist read ``on_pct`` 0.0124 at ``typ_1p20V_25C`` and 0.125 at
``slow_1p08V_125C``, against the row's 95 to 105.

skv_i2v
-------

``skv_i2v`` turns a quaternary input current into three thermometer levels. IN is sourced by
the input diode XM1, and three replicas (XM2 to XM4) copy its current into the nodes T1 to T3.
Each node meets an NMOS sink on VBN of 0.5, 1.5 or 2.5 units, so Tk rises towards VDD once the
input exceeds k - 0.5 units and falls towards VSS below it. The diode and every replica sit under
a cascode whose gate is the mirror node of the REF generator, so that each replica's drain is held
where the diode's is. The cell also makes REF, the reference of the pairs that the T outputs
drive, so that the levels and the reference that judges them come from one cell and track each
other. The trip points and the gap are measured from the cell's own REF, so REF for an
``skv_thr`` must come from an ``skv_i2v``.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - port
     - direction
     - function
   * - IN
     - input
     - current input, 0 to 7 units, sourced by the input diode from VDD
   * - T1, T2, T3
     - output
     - level above REF while IN exceeds 0.5, 1.5 or 2.5 units and below it otherwise, into gates only
   * - REF
     - output
     - reference for the pairs driven by T1 to T3, into the gates of at most eight pairs
   * - VDD
     - supply
     -
   * - VSS
     - ground
     -
   * - VBN
     - bias
     - gate of the sinks and of the unit that feeds the REF generator

.. list-table::
   :header-rows: 1
   :widths: 10 16 22 22 30

   * - instance
     - device
     - size
     - d g s b
     - function
   * - XM1
     - sg13_lv_pmos
     - w=48u l=0.75u ng=24
     - ``drain0`` IN VDD VDD
     - input diode, closed through XM17
   * - XM17
     - sg13_lv_pmos
     - w=16u l=0.5u ng=8
     - IN ``mirror`` ``drain0`` VDD
     - cascode of the input diode
   * - XM2, XM3, XM4
     - sg13_lv_pmos
     - w=48u l=0.75u ng=24
     - ``drain1`` to ``drain3``, IN, VDD, VDD
     - replicas of the input
   * - XM18, XM19, XM20
     - sg13_lv_pmos
     - w=16u l=0.5u ng=8
     - Tk ``mirror`` ``drain1`` to ``drain3`` VDD
     - cascodes of the replicas
   * - XM5, XM6
     - sg13_lv_nmos
     - w=4u l=4u, in series
     - T1 to VSS through ``half1``
     - half a unit on T1
   * - XM7, XM8, XM9
     - sg13_lv_nmos
     - w=4u l=4u
     - T2 to VSS
     - 1.5 units on T2, half a unit in series beside one unit
   * - XM10, XM11, XM12
     - sg13_lv_nmos
     - w=4u l=4u, XM12 w=8u ng=2
     - T3 to VSS
     - 2.5 units on T3
   * - XM13
     - sg13_lv_nmos
     - w=4u l=4u
     - ``mirror`` VBN VSS VSS
     - one unit into the cascode gate
   * - XM14
     - sg13_lv_pmos
     - w=2u l=1.5u
     - ``mirror`` ``mirror`` VDD VDD
     - diode that sets ``mirror``, the cascode gate
   * - XM15
     - sg13_lv_pmos
     - w=2u l=2u
     - REF REF VDD VDD
     - upper diode of REF
   * - XM16
     - sg13_lv_pmos
     - w=4u l=2u ng=2
     - VSS VSS REF VDD
     - lower diode of REF, twice as wide against its body effect

Half a unit is two unit devices in series, which keeps the unit's finger and length, so the rule
of the unit holds. The input diode is the library's receiver, and the replicas copy it at the
same size.

The replicas
~~~~~~~~~~~~

With plain replicas each replica's drain sat at T, near REF + 300 mV at the trip, while the
diode's sat at its gate, about 0.4 V below VDD. The replicas then copied high, most at the least
current and more as VDD rose, so the trips sat low (47.7, 145.4 and 244.0% at the typical corner
at commit 927be45, and trip3 238% at tt and 1.32 V in finding R28). Under the cascodes every replica's drain sits at the mirror node plus the cascode's
source-gate voltage, as the diode's does, so they differ only by the cascode's own output
conductance. The cascodes and XM14 are sized so that XM1 still needs no more than 550 mV at
7 units. At half a unit the diode has the least source-gate voltage to share with its cascode, so
the copy is least exact there.

The copy error is read by ``benches/i2v_copy.sp``, which holds T3 at REF with a controlled source
and prints the drain current of XM4 over that of XM1, with ``signoff sim signoff/skv.toml i2v_copy
--schematic --corner typ_1p20V_25C --at vdd=1.08,1.2,1.32`` and ``--corner slow_1p08V_125C --at
units=0.5,2.5`` at commit 6156c7e. No row holds it. At tt, 25 C and 2.5 units it is 0.06, 0.12 and
0.17% at 1.08, 1.2 and 1.32 V, which is 0.05% of the current per 100 mV of supply. At the slow
corner it is 0.12% at 2.5 units and 0.85% at half a unit, where the input cascode XM17 has the
least room. With REF near 580 to 600 mV at every supply the trips fell as VDD rose (trip3 250.6,
248.6 and 246.7% at 1.08, 1.2 and 1.32 V, tt and 25 C), because the unit is defined with its drain
at VDD/2 while the sinks' drains sat at REF: 2.5 units of sink read 0.30% over, 0.44% under and
1.15% under the unit at those supplies. REF now follows half VDD (section REF), and the replicas
are 48 um by 0.75 um, with twice the gate area of those measured here. With both, trip3 reads
249.2% (typ), 249.6% (slow) and 248.3% (fast) in ``i2v_dc`` on the schematic at commit 1a9cde0.

REF
~~~

REF is half of VDD. Two PMOS diodes carry the same current from VDD to ground: XM15 from VDD to
REF and XM16 from REF to ground, both in the NWell at VDD. XM16 sees a body bias of VDD less REF,
so it is twice as wide as XM15, which puts REF 4 to 11 mV above half VDD at the three corners and
5 mV under to 22 mV over it at -40 and 125 C (the table below). A
trip is where a replica meets a sink of k + 0.5 units, and at the trip the sink's drain sits at
REF. The unit is defined with its drain at VDD/2, where a unit device passes 20% more per volt of
drain (``sg13_lv_nmos`` w=4u l=4u, 0.4 to 0.6 V), so REF at half VDD makes each trip a ratio of
currents at every supply and process. The subtraction node of ``skv_mod4`` is held at REF, so the
4-unit tail there sits at VDD/2 too. The earlier generator, one unit copied into a PMOS diode to
ground, held REF near 580 to 600 mV at every supply. At the fast corner it left the sinks 80 mV
under VDD/2, and trip3 read 244.6%. The stack draws 2.7 uA at the typical corner, 1.4 uA at the
slow and 6.1 uA at the fast one, in place of the unit of the earlier generator. Its output
resistance is 19, 34 and 11 kOhm there (XM15 and XM16 alone, with 0.1 uA drawn from REF), so REF
moves more than before when the pairs switch, which the delay bench is to show.

The window for REF is where it keeps ``i2v_gap`` (300 mV) from every T level at 0.3 unit or
more from that output's trip. ``i2v_dc`` prints its edges as ``window_low_mv`` (the highest low
level plus 300 mV) and ``window_high_mv`` (the lowest high level less 300 mV).

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 16 18 22

   * - corner
     - VDD (V)
     - REF (mV)
     - REF at 125 C (mV)
     - window (mV)
     - row
   * - ``typ_1p20V_25C``
     - 1.20
     - 610
     - 604
     - 483 to 740
     - ``i2v_ref_typ``, 517 to 663
   * - ``slow_1p08V_125C``
     - 1.08
     - 551
     - 551
     - 519 to 608
     - ``i2v_ref_slow``, 541 to 603
   * - ``fast_1p32V_m40C``
     - 1.32
     - 664
     - 655
     - 470 to 861
     - ``i2v_ref_fast``, 460 to 830

These are the values of REF in the library, stated here once. The typical and slow ones come from
the schematic at commit 6156c7e, and the fast ones from ``signoff sim signoff/skv.toml i2v_dc
--schematic --samples 0 --corner fast_1p32V_m40C`` at commit 7027618, which read 582.8 mV, 541.5 mV
at 125 C and a window of 455.9 to 832.2 mV. ``python -m skarv.ref`` writes them into
``benches/ref.inc``, which every bench that holds REF from a source includes, and the test
``tests/test_ref.py`` fails when the include differs from this table. The decks tell the corners
apart by their supply. The rows of the typical and slow corners keep the windows of the earlier
converter, which lie inside the new ones, and the row of the fast corner keeps its window less 4 mV
at each edge. The window is narrowest at the slow corner, where it is set by T3 at both ends, and
REF sits 57 mV from its low edge and 23 mV from its high edge.

REF over temperature, from ``signoff sim signoff/skv.toml i2v_dc --schematic --samples 0`` with the
rows at -40 and 125 C at commit 1a9cde0, in mV:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - process and supply
     - -40 C
     - 25 C
     - 125 C
   * - tt, 1.2 V
     - 613.6
     - 610.4
     - 603.6
   * - ss, 1.08 V
     - 561.9
     -
     - 551.4
   * - ff, 1.32 V
     - 664.3
     -
     - 654.7

Budget at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~

At 7 units the input diode XM1 needs 514 mV of source-gate voltage at the slow corner
(``i2v_input``, at most 550 mV, ``signoff sim signoff/skv.toml i2v_dc --schematic --samples 0`` at
commit 1a9cde0). A converter node sits between a replica stack and its sink, and
only one of them is saturated at a time away from the trip. Below the trip the sink is forced
into its linear region, so the low level is the drain voltage at which the sink passes the
replica's current. Above the trip the replica and its cascode are forced into their linear
regions, and the high level is VDD less their drain-source voltages. The levels at 0.3 unit from
each trip, from the same run at the slow corner, are 66 and 1028 mV (T1), 179 and 959 mV (T2) and
222 and 903 mV (T3). T3 sets both edges of the window, because its sink is the largest against the
smallest distance in the input (0.3 of 2.5 units). The unit sinks reach 88% of their current
only at about 0.23 V (finding R20), so the low level of T3 cannot fall much further with plain
unit sinks.

Nodes
~~~~~

The adder's delay budget adds up the mirror and detector nodes. ``i2v_nodes`` reads each node
with a 1 A probe at 1 MHz, from the admittance 1/v: the real part is its conductance and the
imaginary part over the angular frequency its capacitance. IN is read on a second copy of the
cell whose T nodes are held by 1 uF, so that the Miller gain of a T node near its trip does not
enter it. A T node is read at its trip, with the input at 0.5, 1.5 or 2.5 units and its
``skv_thr`` load in place. The time to move a T node by 300 mV (from REF to the edge of the gap)
on one unit of current is C times 300 mV over the unit. The replica that drives a T node has
the transconductance of the input diode at the same current, which is the conductance of IN.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure of ``i2v_nodes``
     - schematic, typ
     - schematic, slow
     - extracted, typ
     - extracted, slow
   * - ``in_c_ff``
     - 380
     - 402
     - 382
     - 408
   * - ``in_g_us``, at one unit
     - 207.5
     - 157.4
     - 207.5
     - 157.4
   * - ``in_tau_ns``, at one unit
     - 1.83
     - 2.55
     - 1.84
     - 2.59
   * - ``in_half_g_us``, at half a unit
     - 122.4
     - 90.2
     - 122.4
     - 90.2
   * - ``in_half_tau_ns``, at half a unit
     - 2.92
     - 4.28
     - 2.97
     - 4.41
   * - ``t1_c_ff``
     - 59.9
     - 101.4
     - 68.5
     - 112.0
   * - ``t1_g_us``
     - 0.56
     - 0.70
     - 0.56
     - 0.70
   * - ``t1_300mv_ns``
     - 1.79
     - 3.24
     - 2.04
     - 3.58
   * - ``t2_c_ff``
     - 59.6
     - 71.1
     - 70.8
     - 84.1
   * - ``t2_g_us``
     - 2.18
     - 1.92
     - 2.18
     - 1.92
   * - ``t2_300mv_ns``
     - 1.78
     - 2.27
     - 2.11
     - 2.69
   * - ``t3_c_ff``
     - 64.7
     - 74.1
     - 79.2
     - 90.6
   * - ``t3_g_us``
     - 3.91
     - 3.41
     - 3.91
     - 3.41
   * - ``t3_300mv_ns``
     - 1.93
     - 2.37
     - 2.36
     - 2.89

The schematic columns come from ``signoff sim signoff/skv.toml i2v_nodes --schematic`` at commit
6156c7e and the extracted ones from ``signoff sim signoff/skv.toml i2v_nodes`` at commit 6e1d3ce.
No row holds these figures, so ``signoff run`` does not run the bench. At the slow corner on the
extracted netlist the input node settles with 4.4 ns at half a unit, and a T node needs 3.6 ns
to cross 300 mV on one unit. Near a trip, where only 0.3 unit drives it, the same move takes about
11.9 ns. The converter therefore adds about 8.0 ns to a full-unit step and up to 16 ns to an input
that ends 0.3 unit from a trip, against 6.6 and 14 ns with plain replicas. The cascodes add the
drain nodes between each replica and its cascode, and the T nodes carry the cascodes' drains in
place of the replicas'. A T node's conductance at its trip is now about half, because the
cascodes raise the replicas' output resistance.

The budget holds VBN still. In a step from 0 to 2.8 units (finding F3 of the review of the
cascoded cells, on the schematics at commit 53b573c) VBN rose from 442.5 to 480.3 mV, and REF
overshot by 52 mV and settled in 74 to 104 ns. T3 crossed REF 104 ns after the step, against
18.6 ns with VBN from an ideal source.

Rows of the project
~~~~~~~~~~~~~~~~~~~

Besides the locked rows ``i2v_trip1`` to ``i2v_trip3`` and ``i2v_gap``, ``signoff/skv.toml``
holds these rows on ``i2v_dc``. The temperature rows run at -40 and 125 C at each corner's process
and supply. The mismatch rows run over 30 samples at every corner on ``i2v_trips`` (section
Measurement).

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - row
     - limit
     - figure
   * - ``i2v_input``
     - at most 550 mV
     - ``input7_mv``, the source-gate voltage of the input diode at 7 units
   * - ``i2v_ref_typ``, ``i2v_ref_slow``, ``i2v_ref_fast``
     - the window at each corner
     - ``ref_mv``, REF at IN = 0, each row at its own corner only
   * - ``i2v_chain_on``
     - at most 5%
     - ``chain_on_error_pct``, the worst distance from one unit of the current that an
       ``skv_thr`` on Tk and REF sinks at OUT with the input 0.3 unit above Tk's trip (the
       ``thr_on`` limits)
   * - ``i2v_chain_off``
     - at most 1%
     - ``chain_off_pct``, the greatest current of those pairs at OUT with the input 0.3 unit
       below the trip (the ``thr_off`` limit)
   * - ``i2v_chain_on_whole``
     - at most 3%
     - ``whole_on_error_pct``, the greatest distance from one unit of those currents over every
       input at least 0.3 unit above the trip (the error budget of a unit in the adder's levels)
   * - ``i2v_chain_off_whole``
     - at most 1%
     - ``whole_off_pct``, the greatest of those currents over every input at least 0.3 unit below
       the trip
   * - ``i2v_trip1_centred`` to ``i2v_trip3_centred``
     - 48 to 52, 148 to 152, 248 to 252%
     - ``trip1_pct`` to ``trip3_pct`` within 2 points of their levels
   * - ``i2v_trip1_temperature`` to ``i2v_trip3_temperature``
     - the locked trip limits
     - the trips at -40 and 125 C
   * - ``i2v_chain_on_temperature``, ``i2v_chain_off_temperature``
     - at most 5%, at most 1%
     - the chain at -40 and 125 C
   * - ``i2v_trip1_mismatch`` to ``i2v_trip3_mismatch``, ``i2v_gap_mismatch``
     - the locked limits
     - the trips and the gap in each mismatch sample
   * - ``i2v_chain_on_mismatch``, ``i2v_chain_off_mismatch``
     - at most 5%, at most 1%
     - the chain in each mismatch sample
   * - ``i2v_chain_on_high_supply``, ``i2v_trip3_high_supply``
     - at most 5%, 240 to 260%
     - ``chain_on_error_pct`` and ``trip3_pct`` in each of 30 mismatch samples at tt, 1.32 V and
       -40 C, the cases of findings F1 and F2 of the review of this design

The chain rows are the case that a placed ``skv_thr`` with a floating REF would fail. The gap is
held at the locked corners only. It comes from kT/q at 125 C, and at -40 C a pair steers to 1% on
about 180 mV, so there the converter is held by its trips and its chain.

Measurement
~~~~~~~~~~~

``i2v_dc`` sweeps the input from 0 to 7.3 units in steps of 0.01 unit, with the input current a
multiple of the yardstick's at every point. Each Tk drives IN of an ``skv_thr`` whose REF is the
cell's own REF pin, and the pairs' outputs go into the library's input diode. The deck writes the
curves of T1 to T3, REF and the three OUT currents to ``i2v_dc.txt``, and ``python3 -m
skarv.measure i2v_dc``, the bench's ``post`` command, reads them in the run's folder.

A trip is the input at which Tk rises through REF, read linearly between the two points around
it. An output that starts above REF, never reaches it or crosses it more than once fails the
run, as does a missing, short or garbled curve. The gap is the least distance of any Tk from
REF, on the correct side, over every point 0.3 unit or more from that output's trip, with both
edges read between points. ``low1_mv`` to ``high3_mv`` are the greatest level below and the
least level above each trip over the same ranges. The chain figures are read at exactly 0.3 unit
above and below each trip. The whole figures take the same pairs over the same ranges as the gap,
every point and both edges, so a dip of an OUT current far from its trip shows in them.

The first column must be the sweep's scale (``v-sweep``), and a sweep that steps by more than 0.01
unit anywhere fails.

The mismatch rows run on ``i2v_trips``, the same circuit swept down from 2.9 units, about 0.4 unit
past trip3, to 0.1 unit in steps of 0.02 unit. The 30 samples at each corner put trip3 at most
0.04 unit above its centre and trip1 at most 0.03 unit below it, so each reading 0.3 unit from a
trip lies at least 0.06 unit inside the sweep. A sweep up from zero input needs one more convergence from
zero, which took half of each run. It is measured by the same code, which here allows steps of up
to 0.02 unit, and prints the same figures less ``whole_on_error_pct`` and ``whole_off_pct``, which
need the whole sweep, and ``input7_mv`` and ``ref_mv``. The curves of ``signoff sim
signoff/skv.toml i2v_dc --schematic --samples 0`` at commit d7237bc, read at every point and at every
other point, gave trips at most 0.07 point of a unit apart at the three corners and at -40 and
125 C, except 0.12 point for trip1 at the fast corner and 125 C, and gaps at most 0.14 mV apart. ``tests/test_sample_benches.py`` runs it on the schematic at every corner and
fails where a trip or a chain figure lies more than 0.1% of a unit, or the gap more than 0.5 mV,
from ``i2v_dc`` in ``tests/fixtures/i2v_dc_schematic.txt``.

``tests/test_i2v_measure.py`` runs the measurement on stand-in curves in ``tests/cases``, made by
``tests/cases/make_i2v_curves.py``. Their trips lie between points. Each level leaves REF at
2.5 V a unit near its trip and keeps moving away at 0.08 V a unit beyond a knee, and each OUT
current keeps creeping for 0.5 unit beyond its edge, so that a figure read at the wrong point,
from the wrong end of a range or 0.01 unit off shows. The cases are trip1 at 41 and 39% (one step
inside and outside its row), T2 crossing REF twice, unequal gaps, levels and chain currents with
the worst on T1 in one curve and on T3 in the other, a bump of T1 toward REF far below its trip
and a dip of T3 far above its trip, and a trip whose upper edge lies past the sweep. For the whole
figures, OUT currents are pulled far from their trips with the worst on T1 in one curve and on T3
in the other, single points just outside T2's ranges (which enter only through the edges read
between points) and one step further out (which do not enter), and whole figures of 2.99 and
3.01% and of 0.99 and 1.01% either side of their rows. The failing cases are an output that
starts above REF, a garbled value, a NaN, an infinity, a short row, a scale that falls or repeats,
a missing column, a wrong name of the scale, an empty file and one of comments only, a curve of
nine points (the reader takes ten or more), a step of 0.01001 unit and a single missing row, an
unreadable and a missing curve. Every failing case must fail, with a ``measure:`` line and exit
code 1 from the command. A test holds the bench's sweep to 0 to 7.3 units in steps of 0.01.

Figures
~~~~~~~

The schematic figures come from ``signoff sim signoff/skv.toml i2v_dc --schematic --samples 0`` at
commit ba54092 (``tests/fixtures/i2v_dc_schematic.txt``) and the extracted figures from ``signoff
run signoff/skv.toml`` in the two-core CI run of commit 675dee8, with the replicas of 48 um by
0.75 um and REF at half VDD. Magic extracts 162.8 fF of wiring capacitance from the layout, and the
cell is 154.08 um wide (1553.1 um2), against 98.88 um (996.7 um2) with the replicas of 32 um by
0.5 um and 71.04 um with plain replicas.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 26

   * - figure
     - schematic, typ
     - schematic, slow
     - extracted, typ
     - extracted, slow
     - limit (row)
   * - ``i2v_dc.trip1_pct``
     - 48.99
     - 49.27
     - 48.99
     - 49.27
     - 40 to 60 (``i2v_trip1``), 48 to 52 (``i2v_trip1_centred``)
   * - ``i2v_dc.trip2_pct``
     - 149.11
     - 149.41
     - 149.11
     - 149.41
     - 140 to 160 (``i2v_trip2``), 148 to 152 (``i2v_trip2_centred``)
   * - ``i2v_dc.trip3_pct``
     - 249.2
     - 249.6
     - 249.2
     - 249.6
     - 240 to 260 (``i2v_trip3``), 248 to 252 (``i2v_trip3_centred``)
   * - ``i2v_dc.gap_mv``
     - 427.6
     - 331.9
     - 427.6
     - 331.9
     - at least 300 (``i2v_gap``)
   * - ``i2v_dc.input7_mv``
     - 515.4
     - 514.0
     - 515.4
     - 514.0
     - at most 550 (``i2v_input``)
   * - ``i2v_dc.ref_mv``
     - 610.4
     - 551.4
     - 610.4
     - 551.4
     - 517 to 663 at typ, 541 to 603 at slow (``i2v_ref_typ``, ``i2v_ref_slow``)
   * - ``i2v_dc.window_low_mv``
     - 482.7
     - 519.5
     - 482.7
     - 519.5
     - none
   * - ``i2v_dc.window_high_mv``
     - 739.9
     - 607.5
     - 739.9
     - 607.5
     - none
   * - ``i2v_dc.low1_mv``
     - 49.91
     - 65.66
     - 49.91
     - 65.66
     - none
   * - ``i2v_dc.high1_mv``
     - 1157.7
     - 1029.2
     - 1157.7
     - 1029.2
     - none
   * - ``i2v_dc.low2_mv``
     - 141.56
     - 177.47
     - 141.56
     - 177.47
     - none
   * - ``i2v_dc.high2_mv``
     - 1096.4
     - 963.0
     - 1096.4
     - 963.0
     - none
   * - ``i2v_dc.low3_mv``
     - 182.70
     - 219.5
     - 182.70
     - 219.5
     - none
   * - ``i2v_dc.high3_mv``
     - 1039.9
     - 907.5
     - 1039.9
     - 907.5
     - none
   * - ``i2v_dc.chain_on_error_pct``
     - 0.3669
     - 1.457
     - 0.3669
     - 1.457
     - at most 5 (``i2v_chain_on``)
   * - ``i2v_dc.chain_off_pct``
     - 0.00036
     - 0.0464
     - 0.0003
     - 0.0464
     - at most 1 (``i2v_chain_off``)
   * - ``i2v_dc.whole_on_error_pct``
     - 0.3777
     - 1.520
     - 0.3777
     - 1.520
     - at most 3 (``i2v_chain_on_whole``)
   * - ``i2v_dc.whole_off_pct``
     - 0.00036
     - 0.0464
     - 0.0003
     - 0.0464
     - at most 1 (``i2v_chain_off_whole``)

In the same run at -40 and 125 C at each corner, the trips read 48.32 to 49.27%, 147.33 to
149.52% and 246.96 to 249.97%, and each pair sank within 1.73% of a unit 0.3 unit above its trip
and at most 0.05% 0.3 unit below it. Over 30 mismatch samples on ``i2v_trips`` at each of the three
corners the trips read 47.40 to 50.06%, 144.96 to 152.06% and 243.86 to 253.51%, lowest at the
fast corner, the gap at least 330.2 mV (slow) and the chain within 4.44% (fast) and at most
0.05%. At tt, 1.32 V and -40 C over 30 samples the chain held within 3.66%
(``i2v_chain_on_high_supply``), and trip3 read 244.39 to 253.79% (``i2v_trip3_high_supply``).
Before REF followed half VDD, the CI run of commit e134841 had put trip2 at 138.14% and trip3 at
235.92% in one sample each at the fast corner, and trip3 at 238.23% at tt and 1.32 V. The trips
spread about 3 points of a unit per sigma, which leaves 240 to 260% about 3 sigma from the centre
at every corner now that the centres hold within 1.8 points.

The draw of finding R28 had put trip3 at 239.14% (seed 20261235) and 238.94% (seed 20261242) at
the slow corner. ``signoff sim signoff/skv.toml i2v_dc --corner slow_1p08V_125C --samples 2 --seed
S`` on the extracted cells at commit 6ad674c read trip3 at 250.64 and 252.81% with seed 20261235
and at 250.65 and 246.35% with seed 20261242, and every mismatch row of ``i2v_dc`` met its limit in
those four samples.

The planted fault ``tests/faults/i2v_replica_half.patch`` halves the W of XM2, the replica on
T1, in the schematic and in the layout. In the faults check of ``signoff run`` at commit
6ad674c the extracted netlist read ``trip1_pct`` 97.24 at ``typ_1p20V_25C`` and 98.51 at
``slow_1p08V_125C``, against the row's 40 to 60.

Second methods
--------------

Every kind of bias figure is compared at one corner with a hand calculation or with a second
simulation that is written apart from the bench, in ``tests/test_bias_second.py``. The test runs
each bench with ``signoff sim signoff/skv.toml BENCH --schematic --corner CORNER`` and its own
decks in ``benches/second/`` with ngspice on the kit's models, both on ``cells/skv_bias.spice`` as
it stands, so that a change to the cell or to a bench shows. The hand values are these.

- The unit is the loop current V(a)/R, with R the hand value of the five ``rppd`` segments from
  the kit's sheet resistance, width offset, end resistance and temperature coefficients
  (45.66 kOhm at the typical corner). The mirror and the yardstick copy it one to one.
- The supply power is three branches (XM3, XM4 and XM5) of the loop current at VDD.
- The kick of 10 uA for 10 ns puts 100 fC on VBN, much faster than VBN's time constant, so VBN
  steps by Q/C and the unit by gm Q/C. The error then decays with C/g into the 1% band, counted
  from the middle of the kick. C, g and gm are read by an AC analysis of VBN with 128 unit tails.

.. list-table::
   :header-rows: 1
   :widths: 24 10 36 10 10 10

   * - figure
     - corner
     - second method
     - bench
     - second
     - tolerance
   * - yardstick of ``bias_small_signal`` (in the bench column)
     - typ
     - V(a)/R, by hand
     - 10.055
     - 9.474
     - 10%
   * - ``bias_dc.unit_ua``
     - typ
     - operating point of the cell with its yardstick at VDD/2
     - 10.055
     - 10.055
     - 0.2%
   * - ``bias_dc.line_pct``
     - slow
     - DC sweep of the supply from VDD to 1.1 x VDD, the drain following at half
     - 1.8022
     - 1.8031
     - 5%
   * - ``bias_dc.power_uw``
     - typ
     - three branches of V(a)/R at VDD, by hand
     - 34.662
     - 34.106
     - 10%
   * - ``bias_start.start_ratio`` and ``start_light_ratio``
     - typ
     - V(a) 2 us after the ramp over its operating point, 128 tails and one
     - 0.99939, 0.99997
     - 1.0000, 1.0000
     - 2%
   * - ``bias_start.unit_dc_ua``
     - typ
     - operating point with 128 tails
     - 10.056
     - 10.053
     - 0.2%
   * - ``bias_start.start_ns``
     - typ
     - the mean current of the 129 tails of a ramped cell against its value at 2 us
     - 980.7
     - 978.3
     - 5%
   * - ``bias_load.before_max``
     - typ
     - operating point with 128 tails
     - 10.053
     - 10.053
     - 0.2%
   * - ``bias_load.excursion_max_pct``
     - typ
     - 100 gm Q / (C I) with C = 16.16 pF, gm = 79.5 uS, by hand
     - 4.830
     - 4.895
     - 10%
   * - ``bias_load.settle_max_ns``
     - typ
     - 5 ns + (C/g) ln(excursion / 1%) with g = 80.6 uS, by hand
     - 323.2
     - 323.4
     - 10%

The values are those of ``tests/test_bias_second.py`` at commit 79529ff. Each tolerance
fails a bench figure that is half or twice its value, because ``skarv.benchtest.agrees`` refuses
any tolerance of a third or more.

``thr_dc.on_pct`` is compared at both corners in ``tests/test_thr_second.py``. The second method
reads the drain current of the unit tail device XM3 itself, under its cascode, in an operating
point of ``benches/second/thr_tail.sp`` with IN 300 mV above REF and both outputs in receivers,
and divides it by ``bias_dc.unit_ua``. The bench value and the unit come from the committed
outputs of ``signoff sim`` in ``tests/fixtures/``.

.. list-table::
   :header-rows: 1
   :widths: 24 10 36 10 10 10

   * - figure
     - corner
     - second method
     - bench
     - second
     - tolerance
   * - ``thr_dc.on_pct``
     - typ
     - 100 x tail current (10.000 uA) / ``bias_dc.unit_ua`` (10.055 uA)
     - 99.44
     - 99.46
     - 2%
   * - ``thr_dc.on_pct``
     - slow
     - 100 x tail current (9.443 uA) / ``bias_dc.unit_ua`` (9.3955 uA)
     - 100.39
     - 100.51
     - 2%

The tail current also holds the leak into OUT_N, which is 0.12% of a unit at the slow corner.
The tolerance fails a bench figure that is half or twice its value, and a bench whose OUT and
OUT_N were swapped, which would read OUT_N's leak of 0.012% and 0.125%. The values are those of
the cells at commit 6ad674c.

The figures of ``i2v_dc`` are compared in ``tests/test_i2v_measure.py`` and
``tests/test_i2v_second.py`` against the committed output of ``signoff sim`` at commit 6ad674c in
``tests/fixtures/i2v_dc_schematic.txt``, each kind of figure at one corner. ``trip3_pct`` is
compared with a reading of the two rows of the committed curve ``tests/cases/i2v_dc_typ_trip3.txt``
around the crossing, interpolated between 2.48 and 2.49 units. The other kinds are compared with
decks in ``benches/second/``, run with ngspice on the kit's models and on the cells as they stand.

- ``i2v_point.sp`` is an operating point of the bench's circuit at one input, which reads T1 to
  T3 less REF and the three OUT currents directly. ``gap_mv`` lies on the low side of T3 at the
  typical corner, so it is compared with REF less T3 at trip3 - 0.3 unit. Each of the trips of T1
  and T2 is bracketed: its output must lie below REF at 0.98 times the fixture's trip and above
  REF at 1.02 times. The whole figures are compared at both corners with the greatest distance
  from one unit, and the greatest current, of each pair at the edges of its ranges and at the
  ends of the sweep (0 and 7.3 units).
- ``i2v_chain.sp`` holds IN of three ``skv_thr`` at the fixture's levels of T1 to T3 and their REF
  at its ``ref_mv``, all from ideal sources, and loads each OUT with the bench's receiver. The on
  currents are read at ``high1_mv`` to ``high3_mv`` at the typical corner and the off currents at
  ``low1_mv`` to ``low3_mv`` at the slow corner, where the off row's figure is greatest. OUT's
  current is divided by ``bias_dc.unit_ua`` from ``tests/fixtures/bias_dc_schematic.txt``, so that
  the bench's own unit is not used again.
- ``i2v_input.sp`` is the input diode alone under its cascode, as XM1 and XM17 of the cell, with
  the cascode gate from a diode of XM14's size fed with one ``bias_dc.unit_ua``, sourcing 7 times
  that current.

Tests check that the circuit of ``i2v_point.sp`` is the bench's, that the pairs and receivers of
``i2v_chain.sp`` are the bench's, and that the devices of ``i2v_input.sp`` are those of the cell.

.. list-table::
   :header-rows: 1
   :widths: 24 10 36 10 10 10

   * - figure
     - corner
     - second method
     - bench
     - second
     - tolerance
   * - ``i2v_dc.trip3_pct``
     - typ
     - the crossing of T3 and REF between the rows at 2.48 and 2.49 units, by hand
     - 248.6
     - 248.60
     - 0.01% of a unit
   * - ``i2v_dc.gap_mv``
     - typ
     - ``i2v_point.sp`` at 2.186 units, REF less T3
     - 415.27
     - 415.23
     - 1%
   * - ``i2v_dc.trip1_pct``
     - typ
     - ``i2v_point.sp`` at 0.4791 and 0.4987 units, T1 less REF in mV
     - 48.891
     - -158.7, +183.0
     - 2% of the trip
   * - ``i2v_dc.trip2_pct``
     - typ
     - ``i2v_point.sp`` at 1.4580 and 1.5176 units, T2 less REF in mV
     - 148.78
     - -123.0, +138.3
     - 2% of the trip
   * - ``i2v_dc.chain_on1_pct`` to ``chain_on3_pct``
     - typ
     - ``i2v_chain.sp``, IN at 1156.0, 1089.3 and 1027.9 mV, REF at 596.59 mV, OUT's current over 10.055 uA
     - 100.37, 100.32, 100.25
     - 100.369, 100.326, 100.255
     - 1%
   * - ``i2v_dc.chain_on_error_pct``
     - typ
     - the greatest distance of those three from 100
     - 0.36621
     - 0.369
     - 1%
   * - ``i2v_dc.chain_off1_pct`` to ``chain_off3_pct``
     - slow
     - ``i2v_chain.sp``, IN at 66.252, 179.21 and 222.37 mV, REF at 579.37 mV, OUT's current over 9.3955 uA
     - 0.00084032, 0.009291, 0.025934
     - 0.00084221, 0.0092887, 0.025917
     - 1%
   * - ``i2v_dc.chain_off_pct``
     - slow
     - the greatest of those three
     - 0.025934
     - 0.025917
     - 1%
   * - ``i2v_dc.whole_on_error_pct``
     - typ, slow
     - ``i2v_point.sp`` at the edges and ends, the greatest distance from 100
     - 0.37769, 1.5171
     - 0.37852, 1.5146
     - 1%
   * - ``i2v_dc.whole_off_pct``
     - typ, slow
     - ``i2v_point.sp`` at the edges and ends, the greatest current
     - 0.00044666, 0.025934
     - 0.00044770, 0.025913
     - 1%
   * - ``i2v_dc.input7_mv``
     - typ
     - ``i2v_input.sp`` at 70.385 uA
     - 527.96
     - 526.99
     - 1%

At both corners the greatest distance from one unit lies at the end of the sweep (7.3 units, on
T1's pair), beyond the edge of its range. Each tolerance fails a bench figure that is half or
twice its value. The tests also show that the comparisons fail a gap read on the wrong side of
the trip (T3 less REF at trip3 + 0.3 unit, 431.3 mV), an on current read 0.3 unit below the trip
and an off current read 0.3 unit above it, T2's off current taken for the greatest (0.009291%),
whole figures taken from the other side of the trips, an input voltage read at 3 units
(452.46 mV), and a trip of T2 taken for T1's or the reverse. A second deck runs on the cell as it
stands, so with the planted fault ``tests/faults/i2v_replica_half.patch`` in the cell it follows
the fault. The fault is caught by the row ``i2v_trip1`` in the faults check (section Figures).
The values are those of the cells at commit 6ad674c.

The committed outputs of ``bias_dc``, ``thr_dc`` and ``i2v_dc`` are themselves held by
``tests/test_fixtures.py``. It runs each bench again with ``signoff sim --schematic --samples 0``
at both corners and at the temperatures of the rows, and fails when a run is missing or added or
any figure differs from the fixture by more than 2 parts in 10,000, so the comparisons above read
the figures that the current schematics print.

skv_mod4
--------

``skv_mod4`` sinks IN mod 4 units at OUT: inputs of 0 to 7 units give 0, 1, 2, 3, 0, 1, 2 and 3
units. It follows the signal path of the 1986 paper (Zhou and Mavretic, section "Circuit design
and operation"), with the paper's device names where they apply. IN is sourced by the input diode
XM1 (M1), and two replicas copy it. The first (XM2, M2) meets a sink of 3.5 units (XM4, M4), so
the detector node ``detect`` rises towards VDD once the input exceeds 3.5 units. A pair (XM18 and
XM36, the paper's Q1 and Q2) compares ``detect`` with REF and steers a 4-unit tail (XM19) either
onto the subtraction node ``subtract`` or into VDD. The second replica (XM3, M3) sources the input
into ``subtract``, so the current that leaves it through the common gate XM20 is IN less 4 units
whenever the tail is steered there. That remainder flows into M5 (XM5), whose cascoded copy XM6
drives the input of an ``skv_i2v``. The converter's T1 to T3 drive three ``skv_thr`` (the paper's
Q3 to Q8) on the converter's own REF, and their OUT pins are joined into OUT, so OUT carries one,
two or three units. OUT_N of each pair goes to VDD.

The subtraction node is held at REF by a regulated common gate. An amplifier (XM21 to XM29)
compares ``subtract`` with REF and drives ``gate``, the gate of the PMOS common gate XM20. The
node stays between 588 and 626 mV at both corners over the whole sweep, where a plain common gate
moved it 130 to 200 mV (finding R26). Half a unit stands in XM20 at every input, so that its loop
stays closed while no remainder flows.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - port
     - direction
     - function
   * - IN
     - input
     - current input, 0 to 7 units, sourced by the input diode from VDD
   * - OUT
     - output
     - IN mod 4 units, sunk from the input of the next cell
   * - VDD
     - supply
     -
   * - VSS
     - ground
     -
   * - VBN
     - bias
     - gate of the unit sinks of the cell and of its converter and pairs

.. list-table::
   :header-rows: 1
   :widths: 14 16 24 46

   * - instance
     - device
     - size
     - function
   * - XM1, XM11
     - sg13_lv_pmos
     - w=64u l=1u ng=32, cascode w=32u l=1u ng=16
     - input diode M1 under its cascode
   * - XM2, XM12
     - sg13_lv_pmos
     - as XM1 and XM11
     - replica M2 into ``detect``
   * - XM3, XM13
     - sg13_lv_pmos
     - as XM1 and XM11
     - replica M3 into ``subtract``
   * - XM14, XM15
     - sg13_lv_nmos, sg13_lv_pmos
     - w=4u l=4u, w=2u l=1.5u
     - one unit into the PMOS diode ``bias``, the gate of the three cascodes
   * - XM4, XM16, XM17
     - sg13_lv_nmos
     - w=4u l=4u fingers
     - 3.5-unit detector sink M4, half a unit as two units in series
   * - XM18, XM36
     - sg13_lv_nmos
     - w=32u l=0.5u ng=8
     - pair Q1 and Q2 on ``detect`` and REF
   * - XM19
     - sg13_lv_nmos
     - w=16u l=4u ng=4
     - 4-unit tail of the pair
   * - XM20
     - sg13_lv_pmos
     - w=32u l=0.5u ng=16
     - common gate from ``subtract`` into M5
   * - XM21 to XM29
     - both
     - pair w=8u l=1u, the rest w=2u l=1u
     - amplifier: pair on ``subtract`` and REF with a unit tail, PMOS diodes and copies, NMOS
       turn-round
   * - XM30
     - sg13_lv_pmos
     - w=16u l=4u ng=8
     - compensation, gate capacitance on ``gate``
   * - XM37
     - sg13_lv_pmos
     - w=2u l=1u
     - clamp, a PMOS diode from ``gate`` to ground
   * - XM42, XM43, XM44
     - sg13_lv_nmos
     - cascode w=4u l=1u, w=4u l=4u in series
     - half a unit under a cascode on ``cascode``, into the PMOS diode XM38
   * - XM38, XM39, XM40
     - sg13_lv_pmos
     - w=2u l=1.5u
     - diode on ``stand`` and its two copies, half a unit into ``subtract`` (XM39), standing in
       XM20, and half a unit into ``into`` (XM40)
   * - XM5, XM31
     - sg13_lv_nmos
     - w=16u l=4u ng=4, cascode w=32u l=2u ng=8
     - M5, a cascoded diode on ``remainder``
   * - XM6, XM32
     - sg13_lv_nmos
     - as XM5 and XM31
     - copy of M5 into ``into``, the converter's input
   * - XM33, XM34
     - sg13_lv_pmos, sg13_lv_nmos
     - w=2u l=1.5u, w=2u l=4u
     - one unit into a diode of half the unit's width, the gate ``cascode`` of XM31, XM32 and XM42
   * - Xconverter
     - ``skv_i2v``
     -
     - T1 to T3 and REF from the remainder
   * - Xpair1 to Xpair3
     - ``skv_thr``
     -
     - one unit each at OUT while Tk is above REF

The front
~~~~~~~~~

The input diode and both replicas sit under cascodes on ``bias``, as in ``skv_i2v``, so M3 copies
the input within 0.5% from 0.3 to 7 units at both corners and M2 sets the detector's threshold.
Below 3.5 units the detector sink is forced into its linear region and ``detect`` sits at the drain
voltage at which it passes the replica's current. The unit sinks reach 94% of their current only at
about 0.3 V, so ``detect`` is 315 mV (typ), 284 mV (slow) and 396 mV (fast) at 3.3 units, too
high to keep a switch in series with the tail open. A first schematic with such a switch sank 1.3
units of the tail at 3.3 units at the typical corner. The pair compares ``detect`` with REF
instead. At 3.7 units ``detect`` is 943, 825 and 1042 mV, so with REF at half VDD it lies 267 to
378 mV from REF on either side of the threshold (``mod4_dc`` on the schematic at commit ba54092).
At 3.3 units the pair let 0.003 unit of the tail onto ``subtract`` at the slow corner, and at 3.7
units the tail took all that M3 gave (``python -m skarv.meter front`` at commit 450721c, before
the standing half unit). While the tail is steered into VDD, its drain sits at REF less a
gate-source voltage (296, 266 and 350 mV) and it passes 93 to 94% of 4 units, which does not reach
OUT.

The subtraction node
~~~~~~~~~~~~~~~~~~~~

XM20 is a PMOS whose source is ``subtract`` and whose drain is M5, so the node sees the low
impedance of its source. Its gate must fall to about 59 mV (typ) and 70 mV (slow) with 3.8 units
through it, which a five-transistor amplifier cannot reach because its output stops at its own
tail node (about 0.3 V). The amplifier therefore mirrors both halves of its pair to the output, one
half through the NMOS turn-round XM28 and XM29, so that ``gate`` can swing from near ground to
near VDD. The amplifier's only high-impedance node is ``gate``, which carries XM30 (about 0.8 pF),
so the loop has one dominant pole there and ``subtract`` follows it as a source. The loop gain,
read with a 1 V AC source in series with the gate of XM21 (``python -m skarv.meter loop CORNER
UNITS``, at commit b801169), is 23.4 dB (typ) and 20.2 dB (slow) with no remainder, 19.9 and 16.4 dB
at 0.3 unit and 13.2 and 10.4 dB at 1 unit, with a unity-gain frequency of 8 to 14 MHz and a phase
margin of 85 to 102 degrees. Without XM30 the margin fell to 20 degrees at 0.3 unit. Above about 3
units the gain falls to about 1 (2.1 dB at 3.3 units at the typical corner, 0.06 dB at 3 units
and below 0 dB at 3.3 units at the slow corner), because ``gate`` then nears ground and the output
device of the turn-round leaves saturation. The node then rises as a plain common gate would, to
623 mV (slow) and 626 mV (typ), still inside its window.

With no remainder (IN below 0.5 unit, or 3.5 to 4 units, where the tail takes more than M3 gives) a
plain common gate would carry nothing, its loop would open and the amplifier would drive ``gate``
up. XM39 therefore sources half a unit into ``subtract``, so XM20, M5 and its copy carry the
remainder and half a unit. XM40, a copy of the same PMOS diode, sources half a unit into the
converter's input, so the converter receives the copy less half a unit, which is the remainder. The
two halves are one matched pair of copies, so their systematic difference is that of their drain
voltages alone (REF against the converter's input, 0.003 to 0.007 unit at the three corners), and
their diode XM38 is fed by a cascoded half unit. Before the redesign XM38 and XM39 sourced the
half unit from ``bias`` and a separate NMOS half unit took it out again at ``remainder``. That sink
had its drain on ``remainder``, 0.1 to 0.3 V at small remainders, so it took less than it was given:
the standing half unit added 0.028 unit at the fast corner, and at the fast process, 1.32 V and
125 C an input of 4.3 units read one unit. M5 now never runs dry, so ``remainder`` stays above the
cascode's knee. Without the standing half unit, at commit 450721c, ``subtract`` fell to 574 mV and
``gate`` rose to 430 to 750 mV with no remainder. XM37, a PMOS
diode from ``gate`` to ground, no longer conducts in DC. It is there to bound ``gate`` in a step
that starves the common gate for longer than the standing half unit covers, which no transient
bench has run yet (``mod4_tr`` comes with the next step). The amplifier is bounded by the
rails in every bench, and no ideal source stands in for it.

The window of ``subtract`` was read with a source in series with the amplifier's REF input that
moves the node above or below REF (``python -m skarv.meter front CORNER UNITS --shift V``, on the
schematic at commit b801169). The tail passes within 1% of 4 units from 510 mV (slow) and 555 mV
(typ) upwards, and up to 695 mV at the typical corner, where it reads 1% high. M3 copies 7 units
within 1% up to 680 mV at the slow corner. The common gate can pull the node no lower than about
575 mV with 3.5 units through it, because its gate then reaches ground. The node therefore has a
window of 575 to 680 mV at the slow corner and 575 to 695 mV at the typical corner, and it sits at
588 to 623 mV and 604 to 626 mV.

M5 and the copy
~~~~~~~~~~~~~~~

M5 is a diode under a cascode whose gate ``cascode`` is one unit in a diode of half the unit's
width, and XM6 copies it through an equal cascode into the converter's input, which sits about
300 mV higher. A unit device passes about 45% more per volt of drain near 0.2 V and 20% near
0.5 V, so the copy is exact only where M5's drain (``foot``) and XM6's (``copy``) are equal and
both devices are well above their knee. With the cascode gate at VBN, as before, ``foot`` sat at
0.12 to 0.19 V and ``copy`` 10 mV higher, and the copy read 2.4% high at the typical corner and
3.2% at the fast one (0.052 and 0.076 unit at 2.3 units). The narrower diode raises the cascode
gate by about 110 mV, so ``foot`` sits at 0.17 to 0.28 V, and cascodes of 2 um hold the two drains
within 10 mV. The copy then reads 0.4 to 0.7% high at the three corners (section Mismatch budget).
M5 and XM6 are 16 um by 4 um, four times the gate area of 8 um by 2 um, for their mismatch.

Mismatch budget
~~~~~~~~~~~~~~~

An off-level input gives its own level as long as the current into the converter (``into``) stays
on its side of trip3, where OUT crosses 250% of a unit and the third pair takes over. An input 0.3
unit off its level leaves 0.2 unit between ``into`` and trip3 when every part is exact. The distance
is trip3 less ``into`` at 2.3 and 6.3 units of input, and ``into`` less trip3 at 2.7 and 6.7 units,
in units of ``into``. ``benches/second/mod4_budget.sp`` sweeps the input from 2 to 3 and from 6 to 7
units in steps of 0.01 unit, in units of a yardstick device without mismatch, with OUT loaded by a
receiver input drawn as XM1, XM11, XM14 and XM15 of ``skv_mod4``. ``skarv/budget.py`` runs it on a
copy of the schematic with 0 V sources at the drains of XM13, XM18, XM20, XM31, XM32, XM39 and XM40
(``skarv/meter.py``). The deck reads ``into`` as the current of XM32 less the half unit that XM40
sources into the converter's input, trip3 where OUT crosses 250%, and the edge of
``mod4_off_level_mismatch``, where OUT lies 15% of a unit off its level.

Mismatch is turned on in one group of devices at a time, with mm_ok=0 on every other device of the
kit, including those of ``skv_bias``, the receiver and the yardstick. The run with every device
draws each sample as ``signoff`` does, with mismatch on every device but the yardstick. Each run
has 30 samples, seeds 1 to 30 of the kit's mismatch sections at the three corners. A device with
mm_ok=0 takes no number from the generator, so a group alone draws other numbers than the same seed
draws with every device on. The runs are therefore independent samples and are compared only in
variance.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - group
     - instances
   * - input diode and replicas
     - XM1, XM11, XM2, XM12, XM3 and XM13, and the cascode bias XM14 and XM15
   * - detector, pair and tail
     - XM4, XM16, XM17, XM18, XM36 and XM19
   * - common gate and amplifier
     - XM20, XM21 to XM29, XM30 and XM37
   * - standing half unit
     - XM38, XM39, XM40 and XM42 to XM44
   * - M5 and its copy
     - XM5, XM31, XM6, XM32, XM33 and XM34
   * - converter
     - every device of Xconverter (``skv_i2v``), its REF generator included
   * - pairs
     - every device of Xpair1 to Xpair3 (``skv_thr``)

The tables below are generated by ``python -m skarv.budget run build/budget/c5468b2`` on the
schematics of commit c5468b2, those of the redesigned front, and pasted here. The command prints two
more tables, the sigma of ``into`` and the mean distance by group. For each group of the front the
sigma of ``into`` is that of the distance. For the converter and the pairs it is at most 0.001 unit,
so their rows below are sigmas of trip3 alone. The mean distance of every group lies within 0.012
unit of the distance without mismatch.

.. list-table:: Sigma of the distance to trip3 (unit)
   :header-rows: 1

   * - group
     - typ 2.3
     - typ 2.7
     - typ 6.3
     - typ 6.7
     - slow 2.3
     - slow 2.7
     - slow 6.3
     - slow 6.7
     - fast 2.3
     - fast 2.7
     - fast 6.3
     - fast 6.7
   * - input diode and replicas
     - 0.020
     - 0.023
     - 0.037
     - 0.038
     - 0.017
     - 0.019
     - 0.031
     - 0.032
     - 0.024
     - 0.027
     - 0.042
     - 0.044
   * - detector, pair and tail
     - 0.000
     - 0.000
     - 0.014
     - 0.015
     - 0.000
     - 0.000
     - 0.011
     - 0.011
     - 0.000
     - 0.000
     - 0.018
     - 0.018
   * - common gate and amplifier
     - 0.000
     - 0.000
     - 0.002
     - 0.002
     - 0.000
     - 0.000
     - 0.001
     - 0.001
     - 0.000
     - 0.000
     - 0.003
     - 0.003
   * - standing half unit
     - 0.006
     - 0.006
     - 0.006
     - 0.006
     - 0.005
     - 0.005
     - 0.005
     - 0.005
     - 0.006
     - 0.006
     - 0.006
     - 0.006
   * - M5 and its copy
     - 0.018
     - 0.019
     - 0.018
     - 0.019
     - 0.013
     - 0.014
     - 0.013
     - 0.014
     - 0.022
     - 0.024
     - 0.023
     - 0.024
   * - converter
     - 0.023
     - 0.023
     - 0.023
     - 0.023
     - 0.020
     - 0.020
     - 0.020
     - 0.020
     - 0.027
     - 0.027
     - 0.027
     - 0.027
   * - pairs
     - 0.001
     - 0.001
     - 0.001
     - 0.001
     - 0.001
     - 0.001
     - 0.001
     - 0.001
     - 0.001
     - 0.001
     - 0.001
     - 0.001
   * - every device
     - 0.035
     - 0.037
     - 0.043
     - 0.044
     - 0.029
     - 0.030
     - 0.036
     - 0.037
     - 0.042
     - 0.043
     - 0.050
     - 0.051
   * - root of the sum of the groups' variances
     - 0.036
     - 0.038
     - 0.049
     - 0.051
     - 0.030
     - 0.031
     - 0.041
     - 0.042
     - 0.043
     - 0.045
     - 0.058
     - 0.060
   * - sum of the groups' variances over the variance with every device
     - 1.04
     - 1.09
     - 1.35
     - 1.35
     - 1.03
     - 1.09
     - 1.31
     - 1.31
     - 1.05
     - 1.10
     - 1.37
     - 1.38

With every device on, the sigma is 0.043 unit at 6.3 units at the typical corner, 0.036 at the slow
corner and 0.050 at the fast one, against 0.072 and 0.061 at the typical and slow corners before
the redesign (``python -m skarv.budget run build/budget/7027618`` at commit e22101c). The input
mirror gives 53 to 57% of the variance at 6.3 and 6.7 units, and the converter 35 to 44% at 2.3
units. The sum of the groups' variances is 1.03 to 1.38 times the variance with every device.
Thirty samples give a sigma to about 13% (one standard deviation), and the share of a group
accordingly.

The parts without mismatch are given at 2.3 and 6.3 units as the shift that each gives ``into``:
M3's copy is XM13's current less the input, the 4-unit tail is what XM18 should pass (4 units at
6.3 and none at 2.3) less what it passes, the standing half unit is what XM39 sources into
``subtract`` less what XM40 sources into ``into``, and M5's copy is the current of XM32 less that of
XM31. The four add up to ``into`` less the remainder ("front in all"), and the command fails when
they differ by more than 0.001 unit. "trip3 of the converter" is ``into`` where T3 crosses REF, less
2.5 units, and "trip3 at OUT" is ``into`` where OUT crosses 250%, less 2.5 units.

.. list-table:: Parts without mismatch (unit)
   :header-rows: 1

   * - part
     - typ 2.3
     - typ 6.3
     - slow 2.3
     - slow 6.3
     - fast 2.3
     - fast 6.3
   * - M3's copy
     - +0.001
     - +0.005
     - +0.003
     - -0.001
     - +0.002
     - +0.011
   * - 4-unit tail
     - -0.000
     - -0.008
     - -0.000
     - -0.008
     - -0.000
     - -0.003
   * - standing half unit
     - +0.005
     - +0.005
     - +0.003
     - +0.003
     - +0.008
     - +0.008
   * - M5's copy
     - +0.013
     - +0.013
     - +0.013
     - +0.012
     - +0.017
     - +0.017
   * - front in all
     - +0.019
     - +0.014
     - +0.019
     - +0.008
     - +0.027
     - +0.032
   * - trip3 of the converter
     - -0.008
     - -0.008
     - -0.004
     - -0.004
     - -0.017
     - -0.017
   * - trip3 at OUT
     - -0.002
     - -0.001
     - +0.003
     - +0.003
     - -0.010
     - -0.010
   * - trip3 less the row's edge
     - +0.025
     - +0.024
     - +0.031
     - +0.031
     - +0.020
     - +0.020
   * - distance to trip3
     - +0.179
     - +0.184
     - +0.184
     - +0.195
     - +0.163
     - +0.158

The front now adds 0.008 to 0.032 unit, against 0.057 to 0.184 before the redesign, and trip3 lies
within 0.017 unit of 2.5 units at the converter, against 0.054 unit low at the fast corner before.

.. list-table:: Distance over sigma
   :header-rows: 1

   * - corner and input (units)
     - distance without mismatch
     - sigma with every device
     - distance over sigma
     - largest share of the groups' variances
     - distance to the row's edge over sigma
     - samples past trip3
     - samples with OUT more than 15% off
   * - typ 2.3
     - 0.179
     - 0.035
     - 5.1
     - converter, 41%
     - 4.4
     - 0
     - 0
   * - typ 2.7
     - 0.226
     - 0.037
     - 6.2
     - converter, 36%
     - 5.5
     - 0
     - 0
   * - typ 6.3
     - 0.184
     - 0.043
     - 4.3
     - input diode and replicas, 55%
     - 3.8
     - 0
     - 0
   * - typ 6.7
     - 0.220
     - 0.044
     - 5.0
     - input diode and replicas, 55%
     - 4.5
     - 0
     - 0
   * - slow 2.3
     - 0.184
     - 0.029
     - 6.3
     - converter, 44%
     - 5.3
     - 0
     - 0
   * - slow 2.7
     - 0.218
     - 0.030
     - 7.2
     - converter, 40%
     - 6.3
     - 0
     - 0
   * - slow 6.3
     - 0.195
     - 0.036
     - 5.5
     - input diode and replicas, 57%
     - 4.6
     - 0
     - 0
   * - slow 6.7
     - 0.201
     - 0.037
     - 5.5
     - input diode and replicas, 58%
     - 4.7
     - 0
     - 0
   * - fast 2.3
     - 0.163
     - 0.042
     - 3.9
     - converter, 39%
     - 3.4
     - 0
     - 0
   * - fast 2.7
     - 0.243
     - 0.043
     - 5.6
     - input diode and replicas, 35%
     - 5.0
     - 0
     - 0
   * - fast 6.3
     - 0.158
     - 0.050
     - 3.2
     - input diode and replicas, 53%
     - 2.8
     - 0
     - 0
   * - fast 6.7
     - 0.250
     - 0.051
     - 4.9
     - input diode and replicas, 53%
     - 4.4
     - 0
     - 0

Systematic error plus three sigma lies inside 0.2 unit at every input and corner: the least
distance is 3.2 sigma, at 6.3 units at the fast corner (2.8 sigma to the row's edge), and the
typical corner's least is 4.3 sigma, against 1.8 before. No sample of the budget deck lies past
trip3 or puts OUT more than 15% of a unit off its level.

Besides the 30 samples of the rows, a second draw of 30 samples at the typical corner ran on the
extracted cells with ``signoff sim signoff/skv.toml mod4_levels --corner typ_1p20V_25C --seed 2027``
at commit 247d535. It is a score and gates nothing. None of its 30 samples put OUT more than 15% of
a unit off its level: the worst off-level reading was 3.06% of a unit (``mod4_off_level_mismatch``,
sample 20270021) and the worst level 3.05% (``mod4_mismatch``, the same sample). The 30 samples of
the rows reached 8.68% at the fast corner (sample 2) in ``signoff sim signoff/skv.toml mod4_levels`` at
commit 7891469, whose cells are the same.

Redesign
~~~~~~~~

The front was redesigned on this budget, systematic errors first. Each step below was run on the
schematic with the budget deck and no mismatch (``skarv.budget`` nominal runs, on edited copies of
the schematics of commit ac22899, in this order), and a step was kept only where it moved the
distance to trip3 towards 0.2 unit at every corner. The columns give that distance at 2.3 and
6.3 units in units.

.. list-table:: Distance to trip3 without mismatch, step by step (unit)
   :header-rows: 1
   :widths: 46 9 9 9 9 9 9

   * - step
     - typ 2.3
     - typ 6.3
     - slow 2.3
     - slow 6.3
     - fast 2.3
     - fast 6.3
   * - cell at commit ac22899
     - 0.136
     - 0.131
     - 0.197
     - 0.222
     - 0.050
     - -0.030
   * - cascode gate from a diode of half the unit's width (XM34), kept; M5's copy +0.013, +0.011
       and +0.017 unit at 2.3 units from +0.052, +0.037 and +0.070. A quarter width gave +0.096
       at typ, and M5 at 16 um by 2 um alone +0.035
     - 0.175
     - 0.170
     - 0.222
     - 0.246
     - 0.103
     - 0.027
   * - cascodes XM31 and XM32 at 2 um, kept
     - 0.176
     - 0.172
     - 0.223
     - 0.247
     - 0.105
     - 0.029
   * - standing half unit as two matched NMOS half units under cascodes, one into a PMOS diode
       whose copy feeds ``subtract``, one at ``remainder``; +0.001, -0.004 and +0.006 unit. Not
       kept: at the fast process, 1.32 V and 125 C ``mod4_levels`` read 4.3 units as one unit,
       because the sink at ``remainder`` starves at small remainders
     - 0.179
     - 0.174
     - 0.205
     - 0.229
     - 0.127
     - 0.052
   * - 4-unit tail under a cascode, not kept: with its gate on ``cascode`` trip3 was never
       reached at the fast corner, and with an ideal gate at 0.7, 0.8 and 0.9 V the tail passed
       0.190, 0.119 and 0.057 unit too little at typ 6.3. A pair twice as wide left the fast
       corner's tail at +0.047
     -
     -
     -
     -
     -
     -
   * - input diode and replicas 64 um by 1 um, cascodes 32 um by 1 um, kept; M3's copy at
       fast 6.3 +0.013 from +0.032 (+0.029 with the cascodes at 0.5 um)
     - 0.180
     - 0.178
     - 0.205
     - 0.223
     - 0.130
     - 0.071
   * - converter replicas 64 um by 1 um: trip3 of the converter at fast -0.051 from -0.054, so
       the replicas do not set it
     - 0.181
     - 0.179
     - 0.205
     - 0.223
     - 0.133
     - 0.074
   * - REF from an ideal source at VDD/2 (a probe): trip3 of the converter -0.013, -0.008 and
       -0.020, and the fast corner's tail exact, since ``subtract`` is held at REF
     - 0.181
     - 0.181
     - 0.190
     - 0.198
     - 0.166
     - 0.157
   * - REF from two PMOS diodes in series (XM15 and XM16), kept
     - 0.184
     - 0.187
     - 0.192
     - 0.201
     - 0.169
     - 0.167
   * - standing half unit as two copies of one PMOS diode, into ``subtract`` and into the
       converter's input, kept; +0.004, +0.003 and +0.007 unit, and at 125 C and the fast
       process 4.3 units read level 0
     - 0.177
     - 0.180
     - 0.184
     - 0.194
     - 0.163
     - 0.160
   * - M5 and its copy 16 um by 4 um, kept; sigma of the group 0.018 from 0.035 unit at typ 6.3
     - 0.178
     - 0.181
     - 0.183
     - 0.192
     - 0.165
     - 0.162
   * - converter replicas 48 um by 0.75 um and the lower REF diode in the NWell at VDD, kept;
       sigma of the converter 0.023 from 0.032 unit at typ 6.3
     - 0.179
     - 0.184
     - 0.184
     - 0.195
     - 0.163
     - 0.158

The tail stays a plain 4-unit device. Its drain sits at ``subtract`` less a little, because the
steering device runs near its linear region, and ``subtract`` is held at REF, which is now half
VDD, where the unit is defined. A cascode would need its foot at VDD/2 and its drain above it,
which ``subtract`` leaves no room for. The input mirror and the converter's replicas stop at four
and three times their old gate area. The input node's capacitance grows with them (section Nodes),
and 128 um by 2 um replicas, which a probe found to give 0.021 unit at 6.3 units, would have made
IN about 4 pF.

Budget at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~

The stacks at 1.08 V and 125 C, from ``signoff sim signoff/skv.toml mod4_dc --schematic --samples 0``
at commit ba54092 and operating points of the same schematics at 0.3, 2.3, 3.3, 3.7, 4.3, 6.3 and
7 units:

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - stack
     - voltages at the slow corner
   * - input diode and its cascode
     - 507 mV of source-gate voltage at 7 units (``input7_mv``), at most 550 mV
   * - replica, cascode and detector sink
     - ``detect`` at 284 mV at 3.3 units and 825 mV at 3.7 units, REF 551 mV
   * - pair and 4-unit tail
     - tail drain 509 to 564 mV while steered onto ``subtract`` (4 to 7 units), 265 mV while
       steered into VDD
   * - replica, cascode and common gate
     - ``subtract`` 559 to 607 mV, ``gate`` 55 to 180 mV
   * - M5 and its cascode
     - ``remainder`` 197 to 481 mV, M5's drain 194 to 269 mV
   * - copy into the converter
     - the copy's drain 255 to 416 mV, the converter's input 644 to 785 mV, and 979 mV at 3.7
       units, where the remainder is negative and XM40 lifts the input until it leaves saturation
   * - converter and pairs
     - as in ``skv_i2v`` and ``skv_thr``

With REF at half VDD the subtraction node sits 11 to 56 mV above REF at the slow corner, because
the common gate XM20 has only REF less M5's gate voltage across it and its gate reaches the bottom
of its range above about 2 units. It sat 9 to 44 mV above REF before the redesign, when REF was
579 mV. The loop gain at the slow corner (``python -m skarv.meter loop slow_1p08V_125C UNITS`` at
commit 6687df4) is 15.6 dB with no remainder, 11.5 dB at 0.3 unit and 6.1 dB at 1 unit, against
20.2, 16.4 and 10.4 dB before, with a phase margin of 91 to 114 degrees. At 3.3 units it stays
below 0 dB. At the typical corner it is 25.2, 22.8, 16.7 and 4.9 dB at 0, 0.3, 1 and 3.3 units,
with 84 to 120 degrees.

The level error at level 3 comes from the three pairs, because the converter only decides. Each
part before it moves the remainder, which matters only near a trip. Before the redesign, at 7 units
and the slow corner, M3 copied 6.978 units (0.3% low), the tail passed 4.019 units (0.5% high),
3.426 units flowed through the common gate with the standing half unit, and 2.981 units reached the
converter (0.6% low). The three pairs then sank 302.7% of a unit, 0.9% over each. These are figures
of ``benches/second/mod4_front.sp`` through ``python -m skarv.meter front``, at commit b801169. The
redesigned front's parts are in the Mismatch budget above.

Nodes
~~~~~

``mod4_nodes`` reads each inner node with a 1 A probe, its capacitance at 1 GHz, where the
capacitance dominates the admittance, and its conductance at 1 kHz, with every loop of the cell
closed. OUT is loaded by a second ``skv_mod4``. The time to move a node by 300 mV on one unit is C
times 300 mV over the unit. The table gives the cell before the redesign of the front (``signoff
sim signoff/skv.toml mod4_nodes --schematic`` at commit b801169) and after it (the same command at
commit 6687df4, whose schematics are those of 62a24fe), on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 10 20 16 16 24

   * - node
     - input (units)
     - C (fF), typ / slow, old and new
     - g (uS), slow, old and new
     - C/g (ns), slow, old and new
     - 300 mV on one unit (ns), slow, old and new
   * - IN
     - 1
     - 287 / 271, 1059 / 981
     - 157.4, 159.8
     - 1.7, 6.1
     - 8.7, 31.3
   * - ``detect``
     - 3.5
     - 74 / 74, 83 / 84
     - 5.0, 4.8
     - 14.8, 17.6
     - 2.3, 2.7
   * - ``sink``
     - 4
     - 155 / 98, 181 / 125
     - 687.0, 593.3
     - 0.14, 0.21
     - 3.1, 4.0
   * - ``subtract``
     - 1
     - 117 / 116, 125 / 126
     - 1043, 732
     - 0.11, 0.17
     - 3.7, 4.0
   * - ``gate``
     - 1
     - 853 / 815, 856 / 820
     - 57.6, 61.3
     - 14.2, 13.4
     - 26.0, 26.2
   * - ``remainder``
     - 1
     - 245 / 246, 924 / 875
     - 94.3, 123.0
     - 2.6, 7.1
     - 7.9, 28.0
   * - ``into``
     - 1
     - 416 / 388, 818 / 759
     - 157.7, 163.5
     - 2.5, 4.6
     - 12.4, 24.2
   * - OUT
     - 1
     - 378 / 355, 1142 / 1063
     - 159.5, 161.9
     - 2.2, 6.6
     - 11.3, 33.9

The mirrors grew where the mismatch budget put their variance. IN carries the input diode and two
replicas of 64 um by 1 um in place of 32 um by 0.5 um, four times the gate area, so its capacitance
rose 3.6 times, and so did OUT's, which is the next adder's IN. ``remainder`` carries M5 and its
copy at 16 um by 4 um (four times the area of 8 um by 2 um) and ``into`` the converter's input diode
and replicas of 48 um by 0.75 um. The conductances stay, because each diode carries the same
current at about the same width over length.

``detect`` is the high-impedance node of the detector. It slews on the difference between the
replica and the sink, 0.2 unit at 3.3 or 3.7 units, and must cross about 500 mV, which takes about
22 ns at the slow corner. ``gate`` slews on the amplifier's output current, at most one unit. It
moves at most 135 mV over the sweep, 12 ns. The T nodes of the converter add 3.6 ns each on one
unit and up to 12 ns on 0.3 unit (section skv_i2v, Nodes). The worst step crosses the detector's
threshold and ends 0.3 unit from a trip, as 3 to 4.3 units does. Its delay adds up to about 22
(``detect``) + 12 (``gate``) + 7.1 (``remainder``) + 4.6 (``into``) + 12 (a T node on 0.3 unit) +
6.6 (OUT), about 64 ns at the slow corner, against about 51 ns before. That sum is an upper
estimate, because the nodes move partly at once, but ``detect`` alone takes about 22 ns, so the
drawn adder does not meet the 5 ns of ``mod4_delay`` (the paper gives 290 ns). ``mod4_tr``, which
will give the measured figure, is not written yet.

Start-up
~~~~~~~~

A regulated node can settle at a false operating point (finding R31). ``mod4_start`` ramps the
supply from 0 V to the corner's VDD in 100 ns with IN held at 0, 3 or 7 units of the yardstick,
which rises with the bias, and compares OUT 4 us later with its DC level from an operating point
of the same circuit. The bias cell's zero-current point is kept out of that operating point by a
nodeset, as in ``bias_start``. The deck integrates with gear, because the trapezoidal method rang
on the receiver's input current by a few percent of a unit at twice the time step. The step is
at most 10 ns, so the ramp takes ten steps. On the extracted cells at 3 units and the typical
corner, steps of 2, 10 and 20 ns gave the same distance to seven digits, and 10 ns took half the
time of 2 ns. On the schematic at commit b801169 the distance was at most 0.004% of a unit.

Layout
~~~~~~

``layout/skv_mod4.py`` draws the front (570 sites) and places the drawn ``skv_i2v`` (321 sites) and
three ``skv_thr`` (87 sites each) beside it in the same row, so the cell is 1152 sites (552.96 um)
wide and its rails, taps, wells and VBN join by abutment. The widths of the converter and the pairs
are read from their built layouts. The converter and the pairs are placed as they are drawn, with
their own REF generator and cascode bias. IN is on column 2 at the left end, and OUT on column 569,
the last column of the front. The PMOS row sets the front's width: the input mirror is one device
of 96 fingers, 1 um long, with XM1 to XM3 by groups of 32, and its three cascodes have 16 fingers
each. M5 and its copy share one device of eight 4 um fingers under the mirror, M5 on the outer
strips and the copy on the inner ones, so that both have about the same centre. The nets between
the sections run on Metal3 tracks:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - net
     - track (y = k x 0.42 um)
     - span
   * - ``cascode``
     - 10
     - within the front
   * - REF
     - 12
     - the whole cell: XM36, XM22, the converter and the three pairs
   * - ``into``, T1
     - 14
     - the front and XM40 to the converter's IN, and T1 to the first pair
   * - ``remainder``, T2
     - 15
     - within the front, and the converter to the second pair
   * - ``subtract``, T3
     - 17
     - within the front, and T3 to the third pair
   * - ``gate``
     - 18
     - within the front
   * - OUT
     - 20
     - the OUT pin to the three pairs' OUT

``detect`` runs on Metal2 only. No wire runs on the tracks either side of REF or OUT. Tracks 0, 1,
3 to 9, 11, 13, 16, 19 and 21 to 24 are free over the whole cell. OUT_N of each pair goes to the
VDD rail. The extraction of ``signoff run`` at commit b64aade gives 800.7 fF of wiring in all,
against 531.4 fF at commit d32e23b before the redesign. Summed over every capacitance that touches
the net, coupling included, ``into`` carries 97.4 fF, IN 92.0 fF, ``remainder`` 65.4 fF, REF
53.5 fF, ``cascode`` 38.2 fF and OUT 34.4 fF. The largest coupling between two signal nets is
25.7 fF, between ``drain1`` and ``drain2`` of the input mirror, and 18.5 fF between T1 and T2.

The area is 5573.8 um2 (``skv_mod4.area_um2`` of ``signoff run``), against 3628.8 um2 before the
redesign, and that of ``skv_i2v`` 1553.1 um2 against 996.7 um2.

Device count
~~~~~~~~~~~~

``skarv/count.py`` reads ``cells/skv_mod4.spice`` and the schematics that it instantiates, and
counts the kit's devices by kind. A device with fingers is one device. The table below is
generated by ``python -m skarv.count skv_mod4`` and pasted here. ``tests/test_count.py`` fails
when this document does not hold the table that the command prints from the schematics as they
stand, and runs a case whose schematic has one device more.

.. list-table::
   :header-rows: 1

   * - design
     - PMOS
     - NMOS
     - NPN
     - resistor
     - capacitor
     - total
   * - skv_mod4
     - 35
     - 53
     - 0
     - 0
     - 0
     - 88
   * - skv_mod4 and one skv_bias
     - 39
     - 58
     - 0
     - 5
     - 0
     - 102
   * - the 1986 paper, Wilson source included
     - 12
     - 15
     - 12
     - 1
     - 0
     - 40

The paper needs 40 devices with its Wilson source, because an NPN pair steers a unit in two
devices and a diode stack gives its reference. The port needs 100, most of them for the cascodes
that hold the copies within 1 to 3% at 1.08 V, the amplifier of the subtraction node, and the unit
tails and cascode bias of each ``skv_thr``.

Rows of the project
~~~~~~~~~~~~~~~~~~~

Besides the locked rows ``mod4_level_error``, ``mod4_off_level`` and ``mod4_power`` on ``mod4_dc``
and ``mod4_mismatch`` and ``mod4_off_level_mismatch`` on ``mod4_levels``, ``signoff/skv.toml``
holds these rows.

.. list-table::
   :header-rows: 1
   :widths: 30 16 54

   * - row
     - limit
     - figure
   * - ``mod4_start``
     - at most 1%
     - ``mod4_start.start_error_pct`` at 0, 3 and 7 units at every corner
   * - ``mod4_level_error_temperature``
     - at most 10%
     - ``mod4_levels.err_max_pct`` at -40 and 125 C at each corner's process and supply
   * - ``mod4_off_level_temperature``
     - at most 10%
     - ``mod4_levels.off_err_max_pct`` at -40 and 125 C at each corner's process and supply

Measurement
~~~~~~~~~~~

``mod4_dc`` sweeps the input from 0 to 7.3 units in steps of 0.01 unit, with the input current a
multiple of the yardstick's at every point, and loads OUT with the input of a second
``skv_mod4``, whose own OUT goes into an input diode. The adder has its own supply source, so
``power_uw`` is the greatest power that it draws from VDD over the sweep, the input current
included and the bias cell and the load left out. The deck writes OUT in % of a unit to
``mod4_dc.txt``, and ``python3 -m skarv.measure mod4_dc`` reads it. ``level0_pct`` to
``level7_pct`` are OUT at the eight centres, ``err_max_pct`` their greatest distance from 100 x
(IN mod 4), and ``off_err_max_pct`` the greatest distance 0.3 unit above and below each centre
(above only at 0), each read linearly between points. The deck also prints ``subtract*_mv``,
``sink*_pct`` and ``drain*_mv`` at each centre and at 4.3 units (``4p3``). The tail's current is
read from a 4-unit device without mismatch whose drain is held at the tail's drain voltage,
in % of 4 units of the yardstick.

The sample and temperature rows run on ``mod4_levels``, in which OUT is loaded by the input stage
of a receiving ``skv_mod4`` (the input diode XM1 under its cascode XM11, and the cascode's bias XM14
and XM15, as drawn) in place of a whole second adder. The same input stage takes OUT, so OUT's
current is the same, and the receiver's own switching, which sets most of the time of ``mod4_dc``,
is left out. The deck sweeps an index, which a table in a B source maps to the input, in two
windows that both come down: from 7.4 to 3.6 units and from 3.4 to 0. Each switch of the detector
near 3.5 units sends ngspice back to a convergence from zero, and no judged input lies between 3.4
and 3.6 units. The input steps by 0.1 unit where OUT is flat and by 0.01 unit within 0.1 unit of
each trip (4.5, 5.5 and 6.5, and 0.5, 1.5 and 2.5 units). A step of 0.1 unit across a trip sends
ngspice back to a convergence from zero, and so did 0.02 unit at trip1 and at the fast corner. No
judged input is the first point of a window: the point that followed a convergence from zero read
312.9% at 7.3 units at tt and -40 C, where the sweep reads 299.5% on either side of it. The high
window converges from zero on ngspice's dynamic gmin stepping, which took 383 iterations where
source stepping took 1489, and the low window on source stepping from the end of the high window,
which took about half the iterations of gmin stepping there. In two of the six temperature runs a
point of the low window converged only on ngspice's transient fallback, which ``signoff`` notes.
The 182 points replaced 527 points in steps of 0.01 and 0.02 unit, and a sample took 12.9 s of one
core on average on the extracted cells, against about 32 s (96 runs in 20.6 minutes of CPU with
``signoff sim signoff/skv.toml mod4_levels -j 6`` at commit 00d30d5, against 51 minutes at commit
7891469). The readings at the 23 judged inputs moved by at most 0.01% of a unit at the six
temperature points, and the rows' worst figures were the same to four digits. The node that
carries the input settles only to the solver's tolerance (4.4000020 units in one sample), so the
deck writes the input rounded to 0.01 unit as the scale (``input``). ``python3 -m skarv.measure
mod4_levels`` reads both pieces (``mod4_levels_low_down.txt`` and ``mod4_levels_high_down.txt``),
each input on the piece that holds it, in steps of at most 0.1 unit. It fails where a judged input
is no point of the sweep within 1e-6 unit, so that no reading is interpolated. Both benches print OUT at every judged input: ``level0_pct``
to ``level7_pct`` at the centres, and ``below1_pct`` to ``below7_pct`` and ``above0_pct`` to
``above7_pct`` 0.3 unit below and above them. ``tests/test_mod4_levels.py`` runs ``mod4_levels``
on the schematic at every corner and fails where any of these 23 readings lies more than 0.1% of a
unit from that of ``mod4_dc`` in ``tests/fixtures/mod4_dc_schematic.txt``, and its unit tests hold
that a reading 0.2% apart, in either direction, or a missing reading fails the comparison, and
that an input in the gap between the pieces fails the measurement.

``mod4_start`` loads OUT with the same input stage, because the row is about the adder's own
start-up, and the receiver's took most of each run.

``tests/test_mod4_measure.py`` runs the measurement on stand-in curves made by
``tests/cases/make_mod4_curves.py``: unequal centre errors with the worst on level 2 in one curve
and on level 7 in the other, off-level errors with the worst below level 3 in one and above
level 5 in the other, a point 0.3 unit above level 0, errors of 9.99 and 10.01% either side of
both rows, and a sweep that steps by 0.02 unit, one that ends at 7.2 units, a garbled value, a
missing column and a missing curve, which must fail. It also reads level 7 of a committed typical
curve (``tests/fixtures/mod4_dc_typ_curve.txt``) against its row, read by hand.
``tests/test_mod4_second.py`` compares ``level7_pct`` at both corners, ``sink4p3_pct`` and
``subtract4p3_mv`` with operating points of ``benches/second/mod4_front.sp`` on a copy of the
schematic whose tail, replica, common gate and copy carry 0 V sources (``skarv/meter.py``).

Figures
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 18 18

   * - figure
     - schematic, typ
     - schematic, slow
     - extracted, typ
     - extracted, slow
   * - ``err_max_pct``
     - 0.97
     - 3.11
     - 0.97
     - 3.11
   * - ``off_err_max_pct``
     - 0.98
     - 3.22
     - 0.98
     - 3.22
   * - ``power_uw``
     - 448.8
     - 370.8
     - 448.8
     - 370.8
   * - ``input7_mv``
     - 507.3
     - 506.7
     - 507.3
     - 506.7
   * - ``subtract4p3_mv``
     - 618.3
     - 567.1
     - 618.3
     - 567.1
   * - ``sink4p3_pct``
     - 99.99
     - 99.73
     - 99.99
     - 99.73
   * - ``drain4p3_mv``
     - 599.2
     - 522.2
     - 599.2
     - 522.2

The schematic columns come from ``signoff sim signoff/skv.toml mod4_dc --schematic --samples 0`` at
commit ba54092, whose schematics are those of 62a24fe (``tests/fixtures/mod4_dc_schematic.txt``),
and the extracted ones from the two-core CI run of commit 675dee8, the layout of 1152 sites
(552.96 um). A DC sweep does not see the wiring's capacitance, and the extraction holds no
resistance, so the two agree. In the same run ``mod4_start`` read at most 0.009% of a unit, and at
the fast corner ``mod4_level_error`` read 5.02%, ``mod4_off_level`` 5.08% and ``mod4_power``
507.7 uW. The power meets ``mod4_power`` (800 uW) but not the goal of 400 uW at the typical
corner (448.8 uW, against 447.3 uW before the redesign).

The sample and temperature rows on ``mod4_levels``, from ``signoff run signoff/skv.toml`` in the
two-core CI run of commit 675dee8:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - row
     - ``typ_1p20V_25C``
     - ``slow_1p08V_125C``
     - ``fast_1p32V_m40C``
   * - ``mod4_mismatch``, worst of 30
     - 4.36%
     - 5.69%
     - 8.56%
   * - ``mod4_off_level_mismatch``, worst of 30
     - 4.37% (sample 23)
     - 5.79% (sample 23)
     - 8.68% (sample 2)
   * - samples outside 15%
     - none
     - none
     - none
   * - ``mod4_level_error_temperature``, -40 and 125 C
     - 0.49, 2.80%
     - 0.81, 3.11%
     - 5.02, 0.56%
   * - ``mod4_off_level_temperature``, -40 and 125 C
     - 0.61, 2.82%
     - 0.94, 3.22%
     - 5.08, 2.37%

Before the redesign, at commit d8f9ea0, 4 of 30 samples at the typical corner and 22 at the fast
corner put OUT more than 15% of a unit off its level (82.30% and 99.62% at worst), and at the fast
process, 1.32 V and 125 C an input of 4.3 units read one unit. Every row of ``mod4_levels`` is now
met at the three corners. ``mod4_margin`` and ``mod4_deviation``, beside the
paper's claim of about 40% input margin with under 5% output deviation, are stretch rows that
are not measured yet. They gate nothing, and they come with ``mod4_tr``.

The planted fault ``tests/faults/mod4_subtraction_cut.patch`` ties the drain of XM18 to VDD in the
schematic and in the layout, so the 4-unit tail never reaches ``subtract`` and inputs of 4 to 7
units read three units. The fault was remade on the redrawn layout, where XM18's drain lane runs
to the VDD riser of XM36, and the patched copy matches in LVS. In the two-core CI run of commit
675dee8 the faults check held it to ``mod4_level_error_temperature`` on the extracted cells, which
read 303.3% of a unit at the slow corner and 125 C (all six runs outside). That took the six runs
of ``mod4_levels`` on a rebuilt and extracted copy at the end of the sign-off, and with them the
two-core run of CI was 20 s over its 30 minutes at commit 6dfdd13. The check now runs
``tests/test_mod4_levels.py`` on the patched schematic at the slow corner, where ``level4_pct``
reads 303.3% against 0.0015% in the ``mod4_dc`` fixture, so the test fails. The layout half of
the patch is built but not simulated there. ``i2v_replica_half`` put trip1 at 98.4% at the slow
corner in the run of 675dee8.

Rules for cells not drawn yet
-----------------------------

These rules come from the second review of the plan (design review, cases C1 to C3)
and bind the cells when they are drawn.

- A two-level CML cell draws no DC current through its signal pins. Its lower inputs use the
  triple-tail form or a level shift fed from inside the cell, never a shift whose current flows
  in the driver's load. Every CML bench prints the driver's absolute high and low levels with the
  greatest fanout of lower-level inputs that the datasheet states.
- ``skv_qfa`` has binding rows of its own, at both corners and over mismatch: every output lies
  within 10% of a unit of its level with every input 0.1 unit above its level, and with every
  nonzero input 0.1 unit below it and zero inputs at 0.
- REF for a placed ``skv_thr`` comes from the REF pin of ``skv_i2v``, whose generator is also the
  one inside ``skv_mod4``, and the demo block connects it.
