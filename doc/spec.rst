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

The supply step of the line figure goes upward from each corner's VDD, because 1.08 V is the
lowest supply that the kit characterises.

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

One ``skv_bias`` drives at least 1 and at most 128 unit tails on VBN, counted in units (a tail
of ``ng=4`` counts four). One adder holds about 15 units and the demo block about 70. With
roughly 0.15 pF of gate capacitance per unit, the greatest load is about 19 pF. Where rows join
VBN, their bias cells work in parallel and the limit applies to the tails per bias cell.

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

``skv_thr`` is a threshold detector: an NMOS pair on a unit tail. It sinks one unit at OUT while
IN is above REF and at OUT_N otherwise. The outputs are current sinks for the input diodes of
other cells, and the inputs drive gates only.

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
     - the NWell tap row only
   * - VSS
     - ground
     -
   * - VBN
     - bias
     - gate of the unit tail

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
   * - XM3
     - sg13_lv_nmos
     - w=4u l=4u ng=1
     - tail VBN VSS VSS
     - unit tail

At one unit the pair runs in weak inversion, where the share at OUT goes from 5% to 95% over
about 2 n kT/q ln 19 of input. The span is 280 mV at the slow corner with eight 4 um fingers a
side, and it was 296 mV with four. In the layout the two pair devices stand either side of the
tail, each with its five outer strips on the tail and its four inner strips on its output.

REF
~~~

REF is the output of the generator in ``skv_i2v``, 612 mV at the typical corner and 571 mV at the
slow corner (section REF of ``skv_i2v``). ``thr_dc`` holds REF at these values with an ideal
source, which tells the corners apart by the supply. Every other bench and the adder take REF from
the REF pin of an ``skv_i2v``, and a placed ``skv_thr`` must do the same. With IN below REF the
tail sits at REF less the gate-source voltage of XM2, which is 336 mV at the typical corner and
330 mV at the slow corner. That is above the 250 mV that the plan sets for a tail, and 34 mV above
the model's saturation voltage of the tail at the slow corner.

Receivers
~~~~~~~~~

Every quaternary input of the library is a diode-connected PMOS from VDD. The benches load each
output with the library's input diode, ``sg13_lv_pmos w=32u l=0.5u ng=16`` (sixteen 2 um fingers,
which fit the NWell band). At the slow corner its source-gate voltage is 359 mV at one unit,
434 mV at three units and 511 mV at seven, within the 550 mV that the plan allows at seven. It
is the input diode from which the budgets of ``skv_i2v`` and ``skv_mod4`` start.

Budget at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~

The budget is taken at ss, 1.08 V and 125 C from
``signoff sim signoff/skv.toml thr_dc --schematic --corner slow_1p08V_125C``. Its deck ends on two
operating points, IN 300 mV below REF and then 300 mV above it, with the OUT receiver carrying
one, three and seven units in three instances. Gate-source and drain-source voltages and the
PSP model's ``vdss`` come from ngspice's ``show`` inserted after each operating point, here after
the last one::

    cd build/signoff/skv.sim.thr_dc/spec/thr_dc/slow_1p08V_125C
    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
    sed '/^\.endc/i show n.xthr7.xm1.nsg13_lv_nmos n.xthr7.xm3.nsg13_lv_nmos' run.sp > show.sp
    PDK=ihp-sg13g2 ngspice -b show.sp

In the conducting stack VDD is the receiver's source-gate voltage, the pair device's drain-source
voltage and the tail's drain voltage. The receiver's current sets its source-gate voltage, and
the tail's drain is IN less the pair device's gate-source voltage, so the pair device takes what
is left between them.

.. list-table::
   :header-rows: 1
   :widths: 26 12 15 15 14 18

   * - stack, top to bottom
     - device
     - VGS or VSG (mV)
     - VDS or VSD (mV)
     - VDsat (mV)
     - margin (mV)
   * - IN 871 mV, receiver at 1 unit
     - receiver
     - 359
     - 359
     - 153
     - 206
   * -
     - XM1
     - 292
     - 142
     - 147
     - -5
   * -
     - XM3
     - 477
     - 579
     - 296
     - 283
   * - IN 871 mV, receiver at 3 units
     - receiver
     - 434
     - 434
     - 177
     - 257
   * -
     - XM1
     - 301
     - 76
     - 148
     - linear
   * -
     - XM3
     - 477
     - 570
     - 296
     - 274
   * - IN 871 mV, receiver at 7 units
     - receiver
     - 511
     - 511
     - 212
     - 299
   * -
     - XM1
     - 330
     - 28
     - 153
     - linear
   * -
     - XM3
     - 477
     - 541
     - 296
     - 245
   * - IN 271 mV, REF side
     - receiver
     - 356
     - 356
     - 152
     - 204
   * -
     - XM2
     - 241
     - 394
     - 145
     - 249
   * -
     - XM3
     - 477
     - 330
     - 296
     - 34

With three or seven units in the receiver, XM1 is in its linear region and acts as a switch.
The tail still sets the current, so OUT reads 100.3% and 99.7% of a unit there. The tail is
lowest with IN below REF, where it keeps 34 mV above ``vdss``.

The tail
~~~~~~~~

The tail is the unit device itself, 4 um long, with no cascode. In the kit's models its current
rises with the drain voltage by about 20% per volt between 0.3 and 0.6 V. The tail sits at 330 to
336 mV with IN 300 mV below REF and at 579 to 593 mV with IN 300 mV above it, so the unit that
reaches OUT is within 0.5% of the unit of ``skv_bias`` (defined at VDD/2), while the unit at
OUT_N is 4 to 5% low. The tail current moves by 4.97% of a unit at the typical corner and 4.45%
at the slow corner between the two, against the plan's 3%.

That row, ``thr_tail_move``, is not met and stays in ``signoff/pending``. The attempts are
recorded in ``signoff/attempts/thr_tail_move_*.txt``. Wider pairs raise the low end by only 20 to
30 mV a doubling. A cascoded tail holds its unit device below the tail, where the device sinks
less than a unit, so the move and the error at OUT (``thr_unit_error``) trade against each other
through the cascode's gate voltage. With REF at 570 mV at both corners (attempts 2 and 3) no gate
voltage kept both within 3% at the typical corner. With REF at each corner's value (attempt 4) a
gate held at 0.71 V by an ideal source keeps both within 3% at both corners, by 0.06 and 0.08% of
a unit. No cell makes that bias yet, so the cell keeps the plain tail, which gives the smallest
error at OUT, and OUT_N stays within the level tolerance (``thr_on_n``).

With IN further above REF the tail rises with it. A run of the ``thr_dc`` deck on the schematic
with its sweep taken on to IN = VDD read OUT at 103.0% of a unit there at the typical corner and
102.2% at the slow corner (at commit 160bfcf with REF at both corners' values), so the high level of the converter that drives IN counts in the
adder's level budget.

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

``thr_dc`` sweeps IN - REF from -450 to 450 mV in 1 mV steps and reads the unit from a
yardstick at every point. A 5% or 95% crossing that the sweep does not reach leaves its end of
the sweep in place, so the span then reads at least 450 mV and the row fails. The bench's entry
lets only those two measures fail (``may_fail``). ``tests/test_thr_measure.py`` runs the
bench's control block on stand-in curves: spans of 299 and 301 mV, OUT at 94.9, 95.1, 104.9 and
105.1% and leaks of 0.99 and 1.01% either side of their limits, a tail whose least and greatest
lie either way round, a sweep that misses a crossing, and a garbled block or circuit, which
must fail. The stand-in receivers move with IN - REF, so that a budget voltage read at the wrong
operating point shows, and the sweep's ends and step are held by a test.

Figures
~~~~~~~

The schematic figures come from ``signoff sim signoff/skv.toml thr_dc --schematic`` and the
extracted figures from ``signoff run signoff/skv.toml``, both at commit 1f3ab04, with REF at the
value of each corner. Magic extracts 22.6 fF of wiring capacitance from the layout. The locked
figures were first printed on the schematic at commit 49c4945, before the layout was drawn, with
REF at 570 mV at both corners.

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
     - 99.87
     - 100.46
     - 99.87
     - 100.46
     - 95 to 105 (``thr_on``)
   * - ``thr_dc.off_pct``
     - 0.0105
     - 0.1003
     - 0.0104
     - 0.1003
     - at most 1 (``thr_off``)
   * - ``thr_dc.span_mv``
     - 227.0
     - 280.4
     - 227.0
     - 280.4
     - at most 300 (``thr_span``)
   * - ``thr_dc.on_error_pct``
     - 0.132
     - 0.457
     - 0.132
     - 0.457
     - at most 3 (``thr_unit_error``)
   * - ``thr_dc.tail_move_pct``
     - 4.971
     - 4.445
     - 4.971
     - 4.445
     - at most 3 (``thr_tail_move``), not met
   * - ``thr_dc.on_n_pct``
     - 94.88
     - 96.02
     - 94.88
     - 96.02
     - 90 to 110 (``thr_on_n``)
   * - ``thr_dc.off_n_pct``
     - 0.0126
     - 0.1240
     - 0.0126
     - 0.1240
     - at most 1 (``thr_off_n``)
   * - ``thr_dc.on3_pct``
     - 99.81
     - 100.29
     - 99.81
     - 100.29
     - 95 to 105 (``thr_on_three``)
   * - ``thr_dc.on7_pct``
     - 99.73
     - 99.66
     - 99.73
     - 99.66
     - 95 to 105 (``thr_on_summing``)
   * - ``thr_dc.tail_low_mv``
     - 335.8
     - 330.1
     - 335.8
     - 330.1
     - none
   * - ``thr_dc.tail_high_mv``
     - 592.8
     - 579.4
     - 592.8
     - 579.4
     - none

The planted fault ``tests/faults/thr_swapped.patch`` swaps IN and REF on the pair, in the
schematic and in the layout. In the faults check of ``signoff run`` at commit 1f3ab04 the
extracted netlist read ``on_pct`` 0.0126 at ``typ_1p20V_25C`` and 0.124 at
``slow_1p08V_125C``, against the row's 95 to 105.

skv_i2v
-------

``skv_i2v`` turns a quaternary input current into three thermometer levels. IN is sourced by
the input diode XM1, and three replicas (XM2 to XM4) copy its current into the nodes T1 to T3.
Each node meets an NMOS sink on VBN of 0.5, 1.5 or 2.5 units, so Tk rises towards VDD once the
input exceeds k - 0.5 units and falls towards VSS below it. The cell also makes REF, the
reference of the pairs that the T outputs drive, so that the levels and the reference that judges
them come from one cell and track each other. The trip points and the gap are measured from the
cell's own REF, so REF for an ``skv_thr`` must come from an ``skv_i2v``.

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
     - w=32u l=0.5u ng=16
     - IN IN VDD VDD
     - input diode
   * - XM2, XM3, XM4
     - sg13_lv_pmos
     - w=32u l=0.5u ng=16
     - Tk IN VDD VDD
     - replicas of the input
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
     - one unit for the REF generator
   * - XM14, XM15
     - sg13_lv_pmos
     - w=8u l=0.5u ng=4
     - ``mirror`` and REF from VDD
     - mirror that copies the unit into the stack
   * - XM16, XM17
     - sg13_lv_nmos
     - w=16u l=2u ng=4
     - REF to VSS through ``stack``
     - two diodes in series, which set REF

Half a unit is two unit devices in series, which keeps the unit's finger and length, so the rule
of the unit holds. The input diode is the library's receiver, and the replicas copy it at the
same size. In the layout every half-unit pair is two fingers of one device about a shared
strip, the sinks of T1 and the unit of XM13 share one device, and each replica is drawn as two
eight-finger devices.

REF
~~~

XM13 sinks one unit from the PMOS diode XM14, and XM15 copies it into the stack of XM16 and
XM17, whose top is REF. A stack of two diodes referred to ground tracks the NMOS levels of the
converter, where a PMOS diode from VDD gave 460 mV at the slow corner and VBN itself missed both
corners (finding R20 of the design review). REF does not depend on IN.

The window for REF is where it keeps ``i2v_gap`` (300 mV) from every T level at 0.3 unit or
more from that output's trip. ``i2v_dc`` prints its edges as ``window_low_mv`` (the highest low
level plus 300 mV) and ``window_high_mv`` (the lowest high level less 300 mV).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - corner
     - REF (mV)
     - window (mV)
     - row
   * - ``typ_1p20V_25C``
     - 612
     - 516 to 664
     - ``i2v_ref_typ``, 517 to 663
   * - ``slow_1p08V_125C``
     - 571
     - 540 to 604
     - ``i2v_ref_slow``, 541 to 603

These are the values of REF in the library, stated here once. The review found about 533 to
607 mV at the slow corner for plain unit sinks. The window is narrowest at the slow corner, where
it is set by T3 at both ends, and REF sits 31 mV from its low edge and 33 mV from its high edge.

Budget at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~

The budget is taken at ss, 1.08 V and 125 C from
``signoff sim signoff/skv.toml i2v_dc --schematic --corner slow_1p08V_125C`` at commit 160bfcf.
The deck ends on operating points at 7 units and at 0.3 unit either side of each nominal trip,
and ``show`` gives the device voltages after each::

    cd build/signoff/skv.sim.i2v_dc/spec/i2v_dc/slow_1p08V_125C
    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
    sed '/^op$/a show n.xi2v.xm4.nsg13_lv_pmos n.xi2v.xm12.nsg13_lv_nmos : vgs vds vdss ids' run.sp > show.sp
    PDK=ihp-sg13g2 ngspice -b show.sp

At 7 units the input diode XM1 needs 511 mV of source-gate voltage (``i2v_input``, at most
550 mV), with 212 mV of saturation voltage. A converter node sits between a replica and its sink,
and only one of them is saturated at a time away from the trip. Below the trip the sink is
forced into its linear region, so the low level is the drain voltage at which the sink passes
the replica's current. Above the trip the replica is forced into its linear region, and the high
level is VDD less its drain-source voltage.

.. list-table::
   :header-rows: 1
   :widths: 16 14 18 16 18 18

   * - node
     - input (units)
     - level (mV)
     - device in its linear region
     - VDS or VSD (mV)
     - VDsat (mV)
   * - T1
     - 0.2
     - 71
     - XM5 and XM6
     - 39 and 33
     - 274 and 296
   * - T1
     - 0.8
     - 1034
     - XM2
     - 46
     - 150
   * - T2
     - 1.2
     - 195
     - XM9
     - 195
     - 296
   * - T2
     - 1.8
     - 973
     - XM3
     - 107
     - 163
   * - T3
     - 2.2
     - 248
     - XM12
     - 248
     - 296
   * - T3
     - 2.8
     - 913
     - XM4
     - 167
     - 175

T3 sets both edges of the window, because its sink is the largest against the smallest
distance in the input (0.3 of 2.5 units). The unit sinks reach 88% of their current only at
about 0.23 V (finding R20), so the low level of T3 cannot fall much further with plain unit
sinks. At 2.2 units the replica XM4 passes 4.2% more than the input diode, because its
source-drain voltage is 832 mV against the diode's 410 mV. That puts every trip a little below
its nominal value, most at T3 and at the typical corner (``trip3_pct`` 244.0%).

In the REF generator every device is saturated with room to spare. XM13 has 622 mV across it
against 296 mV of saturation voltage, XM15 has 509 mV against 187 mV, and the diodes XM16 and
XM17 sit at 303 and 268 mV, which add up to REF (571 mV).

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
     - 394
     - 362
     - 400
     - 372
   * - ``in_g_us``, at one unit
     - 213.7
     - 159.9
     - 213.7
     - 159.9
   * - ``in_tau_ns``, at one unit
     - 1.84
     - 2.27
     - 1.87
     - 2.33
   * - ``in_half_g_us``, at half a unit
     - 124.2
     - 90.7
     - 124.2
     - 90.7
   * - ``in_half_tau_ns``, at half a unit
     - 2.63
     - 3.32
     - 2.70
     - 3.46
   * - ``t1_c_ff``
     - 67.9
     - 70.3
     - 78.7
     - 82.3
   * - ``t1_g_us``
     - 1.20
     - 0.93
     - 1.20
     - 0.93
   * - ``t1_300mv_ns``
     - 2.03
     - 2.24
     - 2.35
     - 2.63
   * - ``t2_c_ff``
     - 73.1
     - 80.2
     - 82.2
     - 91.0
   * - ``t2_g_us``
     - 4.27
     - 3.44
     - 4.27
     - 3.44
   * - ``t2_300mv_ns``
     - 2.18
     - 2.56
     - 2.45
     - 2.90
   * - ``t3_c_ff``
     - 77.0
     - 85.1
     - 89.0
     - 99.3
   * - ``t3_g_us``
     - 7.30
     - 5.99
     - 7.30
     - 5.99
   * - ``t3_300mv_ns``
     - 2.30
     - 2.72
     - 2.66
     - 3.17

The schematic columns come from ``signoff sim signoff/skv.toml i2v_nodes --schematic`` and the
extracted ones from ``signoff sim signoff/skv.toml i2v_nodes``, at commit 1f3ab04. No row holds
these figures, so ``signoff run`` does not run the bench. At the slow corner on the extracted
netlist the input node settles with 3.5 ns at half a unit, and a T node needs 3.2 ns to cross
300 mV on one unit. Near a trip, where only 0.3 unit drives it, the same move takes about
10.6 ns. The converter therefore adds about 6.6 ns to a full-unit step and up to 14 ns to an
input that ends 0.3 unit from a trip.

Rows of the project
~~~~~~~~~~~~~~~~~~~

Besides the locked rows ``i2v_trip1`` to ``i2v_trip3`` and ``i2v_gap``, ``signoff/skv.toml``
holds these rows on ``i2v_dc``.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - row
     - limit
     - figure
   * - ``i2v_input``
     - at most 550 mV
     - ``input7_mv``, the source-gate voltage of the input diode at 7 units
   * - ``i2v_ref_typ``, ``i2v_ref_slow``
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

The chain rows are the case that a placed ``skv_thr`` with a floating REF would fail.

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
above and below each trip, and a dip of an OUT current further from the trip would not be seen
by them.

The first column must be the sweep's scale (``v-sweep``), and a sweep that steps by more than 0.01
unit anywhere fails.

``tests/test_i2v_measure.py`` runs the measurement on stand-in curves in ``tests/cases``, made by
``tests/cases/make_i2v_curves.py``. Their trips lie between points. Each level leaves REF at
2.5 V a unit near its trip and keeps moving away at 0.08 V a unit beyond a knee, and each OUT
current keeps creeping beyond its ramp, so that a figure read at the wrong point, from the wrong
end of a range or 0.01 unit off shows. The cases are trip1 at 41 and 39% (one step inside and
outside its row), T2 crossing REF twice, unequal gaps, levels and chain currents with the worst
on T1 in one curve and on T3 in the other, a bump of T1 toward REF far below its trip and a dip
of T3 far above its trip, and a trip whose upper edge lies past the sweep. The failing cases are
an output that starts above REF, a garbled value, a NaN, an infinity, a short row, a scale that
falls or repeats, a missing column, a wrong name of the scale, an empty file and one of comments
only, a curve of nine points (the reader takes ten or more), a step of 0.01001 unit and a single
missing row, an unreadable and a missing curve. Every failing case must fail, with a
``measure:`` line and exit code 1 from the command. A test holds the bench's sweep to 0 to 7.3
units in steps of 0.01.

Figures
~~~~~~~

The schematic figures come from ``signoff sim signoff/skv.toml i2v_dc --schematic`` at commit
927be45, before the layout was drawn, and the extracted figures from ``signoff run
signoff/skv.toml`` at commit 1f3ab04. Magic extracts 90.9 fF of wiring capacitance from
the layout, and the cell is 71.04 um wide (716.1 um2).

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
     - 47.74
     - 48.77
     - 47.74
     - 48.77
     - 40 to 60 (``i2v_trip1``)
   * - ``i2v_dc.trip2_pct``
     - 145.41
     - 147.88
     - 145.41
     - 147.88
     - 140 to 160 (``i2v_trip2``)
   * - ``i2v_dc.trip3_pct``
     - 244.00
     - 247.80
     - 244.00
     - 247.80
     - 240 to 260 (``i2v_trip3``)
   * - ``i2v_dc.gap_mv``
     - 351.9
     - 330.9
     - 351.9
     - 330.9
     - at least 300 (``i2v_gap``)
   * - ``i2v_dc.input7_mv``
     - 513.9
     - 510.6
     - 513.9
     - 510.6
     - at most 550 (``i2v_input``)
   * - ``i2v_dc.ref_mv``
     - 612.1
     - 571.1
     - 612.1
     - 571.1
     - 517 to 663 at typ, 541 to 603 at slow (``i2v_ref_typ``, ``i2v_ref_slow``)
   * - ``i2v_dc.window_low_mv``
     - 516.3
     - 540.3
     - 516.3
     - 540.3
     - none
   * - ``i2v_dc.window_high_mv``
     - 664.0
     - 603.9
     - 664.0
     - 603.9
     - none
   * - ``i2v_dc.low1_mv``
     - 49.0
     - 66.2
     - 49.0
     - 66.2
     - none
   * - ``i2v_dc.high1_mv``
     - 1159.0
     - 1032.7
     - 1159.0
     - 1032.7
     - none
   * - ``i2v_dc.low2_mv``
     - 153.4
     - 188.3
     - 153.4
     - 188.3
     - none
   * - ``i2v_dc.high2_mv``
     - 1080.0
     - 968.9
     - 1080.0
     - 968.9
     - none
   * - ``i2v_dc.low3_mv``
     - 216.3
     - 240.3
     - 216.3
     - 240.3
     - none
   * - ``i2v_dc.high3_mv``
     - 964.0
     - 903.9
     - 964.0
     - 903.9
     - none
   * - ``i2v_dc.chain_on_error_pct``
     - 2.811
     - 2.063
     - 2.811
     - 2.063
     - at most 5 (``i2v_chain_on``)
   * - ``i2v_dc.chain_off_pct``
     - 0.0007
     - 0.0482
     - 0.0006
     - 0.0482
     - at most 1 (``i2v_chain_off``)

The planted fault ``tests/faults/i2v_replica_half.patch`` halves the W of XM2, the replica on
T1, in the schematic and in the layout. In the faults check of ``signoff run`` at commit
1f3ab04 the extracted netlist read ``trip1_pct`` 95.48 at ``typ_1p20V_25C`` and
97.70 at ``slow_1p08V_125C``, against the row's 40 to 60.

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
reads the drain current of the tail device XM3 itself, in an operating point of
``benches/second/thr_tail.sp`` with IN 300 mV above REF and both outputs in receivers, and
divides it by ``bias_dc.unit_ua``. The bench value and the unit come from the committed outputs
of ``signoff sim`` in ``tests/fixtures/``.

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
     - 100 x tail current (10.043 uA) / ``bias_dc.unit_ua`` (10.055 uA)
     - 99.87
     - 99.88
     - 2%
   * - ``thr_dc.on_pct``
     - slow
     - 100 x tail current (9.450 uA) / ``bias_dc.unit_ua`` (9.3955 uA)
     - 100.46
     - 100.58
     - 2%

The tail current also holds the leak into OUT_N, which is 0.12% of a unit at the slow corner.
The tolerance fails a bench figure that is half or twice its value, and a bench whose OUT and
OUT_N were swapped, which would read OUT_N's leak of 0.013% and 0.124%. The values are those of
the test at commit 1f3ab04.

The figures of ``i2v_dc`` are compared in ``tests/test_i2v_measure.py`` and
``tests/test_i2v_second.py`` against the committed output of ``signoff sim`` at commit 927be45 in
``tests/fixtures/i2v_dc_schematic.txt``, each kind of figure at one corner. ``trip3_pct`` is
compared with a reading of the two rows of the committed curve ``tests/cases/i2v_dc_typ_trip3.txt``
around the crossing, interpolated between 2.43 and 2.44 units. The other kinds are compared with
decks in ``benches/second/``, run with ngspice on the kit's models and on the cells as they stand.

- ``i2v_point.sp`` is an operating point of the bench's circuit at one input, which reads T1 to
  T3 less REF directly. ``gap_mv`` lies on the high side of T3 at the typical corner, so it is
  compared with T3 less REF at trip3 + 0.3 unit. Each of the trips of T1 and T2 is bracketed: its
  output must lie below REF at 0.98 times the fixture's trip and above REF at 1.02 times.
- ``i2v_chain.sp`` holds IN of three ``skv_thr`` at the fixture's levels of T1 to T3 and their REF
  at its ``ref_mv``, all from ideal sources, and loads each OUT with the bench's receiver. The on
  currents are read at ``high1_mv`` to ``high3_mv`` at the typical corner, where the on row's
  figure is greatest, and the off currents at ``low1_mv`` to ``low3_mv`` at the slow corner, where
  the off row's figure is greatest. OUT's current is divided by ``bias_dc.unit_ua`` from
  ``tests/fixtures/bias_dc_schematic.txt``, so that the bench's own unit is not used again.
- ``i2v_input.sp`` is the input diode alone, an ``sg13_lv_pmos`` of w=32u l=0.5u ng=16 as XM1,
  sourcing 7 times ``bias_dc.unit_ua``.

Tests check that the circuit of ``i2v_point.sp`` is the bench's, that the pairs and receivers of
``i2v_chain.sp`` are the bench's, and that the diode of ``i2v_input.sp`` is XM1 of the cell.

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
     - the crossing of T3 and REF between the rows at 2.43 and 2.44 units, by hand
     - 244.0
     - 243.995
     - 0.01% of a unit
   * - ``i2v_dc.gap_mv``
     - typ
     - ``i2v_point.sp`` at 2.74 units, T3 less REF
     - 351.94
     - 351.83
     - 1%
   * - ``i2v_dc.trip1_pct``
     - typ
     - ``i2v_point.sp`` at 0.4678 and 0.4869 units, T1 less REF in mV
     - 47.737
     - -95.2, +92.9
     - 2% of the trip
   * - ``i2v_dc.trip2_pct``
     - typ
     - ``i2v_point.sp`` at 1.4250 and 1.4832 units, T2 less REF in mV
     - 145.41
     - -74.6, +72.4
     - 2% of the trip
   * - ``i2v_dc.chain_on1_pct`` to ``chain_on3_pct``
     - typ
     - ``i2v_chain.sp``, IN at 1159.0, 1080.0 and 964.01 mV, REF at 612.07 mV, OUT's current over 10.055 uA
     - 102.81, 102.09, 100.6
     - 102.82, 102.09, 100.60
     - 1%
   * - ``i2v_dc.chain_on_error_pct``
     - typ
     - the greatest distance of those three from 100
     - 2.8111
     - 2.8151
     - 1%
   * - ``i2v_dc.chain_off1_pct`` to ``chain_off3_pct``
     - slow
     - ``i2v_chain.sp``, IN at 66.188, 188.29 and 240.28 mV, REF at 571.14 mV, OUT's current over 9.3955 uA
     - 0.00096745, 0.013955, 0.048204
     - 0.00097017, 0.013953, 0.048178
     - 1%
   * - ``i2v_dc.chain_off_pct``
     - slow
     - the greatest of those three
     - 0.048204
     - 0.048178
     - 1%
   * - ``i2v_dc.input7_mv``
     - typ
     - ``i2v_input.sp`` at 70.385 uA
     - 513.92
     - 513.92
     - 1%

Each tolerance fails a bench figure that is half or twice its value. The tests also show that the
comparisons fail a gap read on the wrong side of the trip (REF less T3 at trip3 - 0.3 unit,
395.7 mV), an on current read 0.3 unit below the trip and an off current read 0.3 unit above it,
T2's off current taken for the greatest (0.013955%), an input voltage read at 3 units
(448.59 mV), and a trip of T2 taken for T1's or the reverse. A fixture printed by a cell with the
planted fault ``tests/faults/i2v_replica_half.patch`` reads ``trip1_pct`` 95.48, and the cell as
it stands lies above REF at both ends of that bracket. With the fault in the cell as well, the
second deck follows the cell and agrees, and the fault is caught by the fixture test below and by
the row ``i2v_trip1``. The values of the first two rows are those of the tests at commit 1f3ab04,
and the others those of the cells at commit f6262e1.

The committed outputs of ``bias_dc``, ``thr_dc`` and ``i2v_dc`` are themselves held by
``tests/test_fixtures.py``. It runs each bench again with ``signoff sim --schematic`` at both
corners and fails when any figure differs from the fixture by more than 2 parts in 10,000, so the
comparisons above read the figures that the current schematics print.

Rules for cells not drawn yet
-----------------------------

These rules come from the second review of the plan (``doc/design_review.rst``, cases C1 to C3)
and bind the cells when they are drawn.

- A two-level CML cell draws no DC current through its signal pins. Its lower inputs use the
  triple-tail form or a level shift fed from inside the cell, never a shift whose current flows
  in the driver's load. Every CML bench prints the driver's absolute high and low levels with the
  greatest fanout of lower-level inputs that the datasheet states.
- ``skv_mod4`` and ``skv_qfa`` have binding rows of their own, at both corners and over mismatch:
  every output lies within 10% of a unit of its level with the total input 0.3 unit above and
  below every level.
- REF for a placed ``skv_thr`` comes from the REF pin of ``skv_i2v``, whose generator is also the
  one inside ``skv_mod4``, and the demo block connects it.
