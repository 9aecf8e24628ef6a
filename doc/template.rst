Row template
============

Every Skarv cell is one row high and a whole number of sites wide. Cells abut side by side in
any flip, and rows are flipped about their shared rails, so the bottom edge of one row is the
bottom edge of the next. VSS runs along the bottom edge and VDD along the top edge, both on
Metal1, centred on the edge so that the rows above and below share them. A substrate tap row lies
under VSS and a well tap row under VDD. Both run across the whole cell, so a row needs no tap
cells. NMOS devices sit in the p-substrate between the substrate taps and the NWell, and PMOS
devices sit in a pSD band inside the NWell, which runs along the top edge.

The bias line VBN runs on Metal3 across every cell just above VSS, so that a row carries the
bias from the bias cell to every tail by abutment. Signal pins are vertical Metal2 wires on the
site pitch, and the router reaches them from horizontal Metal3 tracks. VBN takes exactly one of
those tracks.

The numbers below are held in ``skarv/template.py``. Lengths are in um from the lower left corner
of the cell, and W is the width of the cell.

Site and supplies
-----------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - item
     - where
     - value
   * - site ``skv_cml``, CLASS CORE, SYMMETRY X Y
     - ``lef/skv_site.lef``
     - 0.48 wide, 10.08 high
   * - cell boundary
     - prBoundary (189/4)
     - 0, 0 to W, 10.08
   * - VSS rail, full width
     - Metal1
     - y -0.24 to 0.24
   * - VDD rail, full width
     - Metal1
     - y 9.84 to 10.32
   * - VBN line, full width
     - Metal3
     - y 0.74 to 0.94 (0.20 wide, centred on 0.84)

Routing grid
------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - item
     - value
   * - signal pins
     - Metal2, vertical, centred on x = k * 0.48 with 1 <= k <= W / 0.48 - 1
   * - Metal3 tracks
     - y = k * 0.42, wire 0.20 wide
   * - Metal3 spacing that blocks a track
     - 0.21 from the track wire (M3.b)
   * - free Metal3 tracks that each signal pin crosses
     - at least 3
   * - gap from each long side of a signal pin to other Metal2
     - at least 0.22, over the whole height of the pin

A pin crosses a track when it covers the whole width of the track wire. A track is free when no
Metal3 of the cell, on any net, comes within the spacing of its wire anywhere across the cell,
because the wire must come in from a side. VBN blocks only the track at 0.84.

Other Metal2 is any Metal2 of the cell that is not part of the pin's own merged shape. The gap is
wider than the Metal2 spacing because OpenROAD's detailed router lands a 0.21 wide Via2 pad on the
0.20 wide pin. With other Metal2 0.21 from a long side the router found no access point on the pin,
and at 0.22 it routed.

The block uses ``block/skv_tracks.tcl``, which puts Metal2 and Metal4 on x = k * 0.48 and Metal1,
Metal3 and Metal5 on y = k * 0.42, both from the die origin. The core origin must lie on that grid
(x a multiple of 0.48, y a multiple of 0.42) for the pins to land on tracks. The row height is 24
track pitches, so every row lands on the grid.

Taps, wells and implants
------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - item
     - where
     - extent
   * - substrate tap row
     - Activ
     - x 0 to W, y -0.15 to 0.15
   * - substrate tap implant
     - pSD
     - x -0.07 to W + 0.07, y -0.30 to 0.30
   * - well tap row, 1.0 wide for NBL.a
     - Activ
     - x 0 to W, y 9.58 to 10.58
   * - tap contacts, both rows
     - Cont
     - 0.16 square, centred on x = 0.24 + k * 0.48, on y = 0 and y = 10.08
   * - NWell band
     - NWell
     - x -0.24 to W + 0.24, y 6.30 to 10.82
   * - PMOS implant band
     - pSD
     - x -0.07 to W + 0.07, y 6.60 to 9.30

The well and implant edges reach past the sides, so abutted cells merge them, and a lone cell
still encloses its taps. Because every cell has the same edges at the same heights, cells abut in
every flip with straight edges.

Device regions
--------------

Activ outside the tap rows must lie in one of these regions and keep the side keep-out from both
sides. The keep-out leaves room for a mirrored copy of the same cell beside it (Act.b). Each limit
comes from a rule of the kit, as listed.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - region
     - y range
     - set by
   * - NMOS Activ
     - 0.60 to 5.99
     - pSD.j from the substrate tap implant, NW.d from the NWell
   * - PMOS Activ
     - 6.90 to 9.00
     - pSD.i inside the PMOS implant band, which also covers NW.c and pSD.c
   * - keep-out from the left and right sides, Activ and GatPoly
     - 0.12
     - Act.b and Gat.b against a mirrored neighbour

Other rules follow from these but are left to each layout, because they depend on the devices.
A gate contact at the bottom of an NMOS must clear the VSS rail (M1.b), a resistor's pSD and
EXTBlock must keep clear of the two implant bands (EXTB.c), and an inner wire must never touch a
left or right side, where it would short to the mirrored neighbour. A via on a rail is centred on
the edge, where the flipped row puts its mirror image on the same spot, or keeps away from the
edge by half the via spacing (V1.b).

Drawing a cell
--------------

A layout script ``layout/CELL.py`` draws the cell with ``skarv/draw.py`` and writes
``build/gds/CELL.gds``. Scripts run from the root of the repository (``make`` does so).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - call
     - draws
   * - ``Cell(name, sites)``
     - an empty cell, W = sites * 0.48
   * - ``cell.frame()``
     - rails, VBN, tap rows with contacts, NWell, pSD bands and prBoundary, with the supply and
       bias pins
   * - ``cell.place(device, x, y, rotation, mirror)``
     - ``build/devices/DEVICE.gds`` with its origin at (x, y), mirrored about the x axis if asked
       and turned counterclockwise by 0, 90, 180 or 270 degrees; returns the device, whose
       ``terminal(name)`` and ``centre(name)`` give the Metal1 of S, D, G, R1 or R2 in cell
       coordinates
   * - ``cell.rect(layer, left, bottom, right, top)``
     - one rectangle on a layer of the kit, such as ``Metal1`` or ``Metal2.pin``
   * - ``cell.wire(layer, points, width)``
     - a Manhattan wire through the points, with square ends and bends
   * - ``cell.via(cut, x, y)``
     - one ``Via1`` or ``Via2`` with 0.05 of metal around it on both metals
   * - ``cell.stack(x, y, bottom, top)``
     - vias from one metal up to another, with a landing pad of legal area between them
   * - ``cell.signal_pin(net, column, bottom, top)``
     - a Metal2 pin on x = column * 0.48
   * - ``cell.pin(net, layer, left, bottom, right, top)``
     - any other pin
   * - ``cell.label(net, layer, x, y)``
     - the name of an inner net, which is no port, on a metal's drawing purpose
   * - ``outline(device, layer)`` and ``unplaced(device)``
     - a device's extent on one layer and its terminals about its own origin, before it is placed
   * - ``cell.instance(name, x, y)``
     - another Skarv cell as drawn, from ``build/gds/NAME.gds``, with its pins in the cell's
       coordinates
   * - ``cell.write()``
     - ``build/gds/CELL.gds``

Layer numbers are read from the kit's ``sg13g2.lyp``. A pin is drawn three times: the metal on
its drawing purpose (for example 10/0), the same rectangle on the pin purpose (10/2), and the
net's name as a text on the text purpose (10/25) inside it. Magic makes a port only where a text
lies on a pin shape, and the sign-off reads the text on the metal's layer. An inner net that a
testbench probes (such as ``a`` in ``skv_bias``) is named by a text on the metal's drawing purpose,
because the template test takes every text on the text purpose for a pin. Texts are read from the
top cell only, so the labels that Magic puts into a device are removed when it is placed.

Devices
-------

``python -m skarv.magic devices`` draws every device of the table in ``skarv/magic.py`` with the
kit's Magic generators and writes ``build/devices/NAME.gds``. A cell that needs another device adds
a row to the table.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - name
     - generator
     - parameters
   * - ``nmos_unit``
     - ``sg13_lv_nmos``
     - w 4, l 4, nf 1 (the unit tail device)
   * - ``pmos_w2_l1``
     - ``sg13_lv_pmos``
     - w 2, l 1, nf 1
   * - ``rppd_w05_l4``
     - ``rppd``
     - w 0.5, l 4, bar 0 (CntB.h1)
   * - ``nmos_w4_l1_nf3``
     - ``sg13_lv_nmos``
     - w 4, l 1, nf 3, gate contacts above (``skv_bias`` XM2)
   * - ``nmos_w4_l4_nf4``
     - ``sg13_lv_nmos``
     - w 4, l 4, nf 4, gate contacts above (``skv_bias`` XC1, ``skv_i2v`` XM10 to XM12)
   * - ``nmos_w1_l1``
     - ``sg13_lv_nmos``
     - w 1, l 1, gate contacts above (``skv_bias`` XM7)
   * - ``pmos_w2_l1_nf8``
     - ``sg13_lv_pmos``
     - w 2, l 1, nf 8, gate contacts below (``skv_bias`` XM3 to XM5)
   * - ``pmos_w015_l2``
     - ``sg13_lv_pmos``
     - w 0.15, l 2, gate contacts below (``skv_bias`` XM8)
   * - ``rppd_w05_l17p5``
     - ``rppd``
     - w 0.5, l 17.5, bar 0 (``skv_bias`` XR1 to XR5)
   * - ``nmos_w4_l05_nf24``
     - ``sg13_lv_nmos``
     - w 4, l 0.5, nf 24, gate contacts above (``skv_thr`` XM1, XM4 and XM2, eight fingers each)
   * - ``nmos_w2_l05``
     - ``sg13_lv_nmos``
     - w 2, l 0.5, gate contacts above (``skv_thr`` XM9)
   * - ``pmos_w2_l05_nf2``
     - ``sg13_lv_pmos``
     - w 2, l 0.5, nf 2, gate contacts below (``skv_thr`` XM7)
   * - ``nmos_w4_l4_nf3``
     - ``sg13_lv_nmos``
     - w 4, l 4, nf 3, gate contacts above (``skv_i2v`` XM5, XM6 and XM13, and XM7 to XM9;
       ``skv_thr`` XM3, XM5 and XM6; ``skv_mod4`` XM23, XM40 and XM41)
   * - ``pmos_w2_l05_nf8``
     - ``sg13_lv_pmos``
     - w 2, l 0.5, nf 8, gate contacts below (``skv_i2v`` XM1 to XM4, two for each)
   * - ``pmos_w2_l05_nf8_gate_above``
     - ``sg13_lv_pmos``
     - w 2, l 0.5, nf 8, gate contacts above (``skv_i2v`` XM17 to XM20, the cascodes; ``skv_mod4`` XM11 to
       XM13)
   * - ``pmos_w2_l05_nf4``
     - ``sg13_lv_pmos``
     - w 2, l 0.5, nf 4, gate contacts below (``skv_thr`` XM8)
   * - ``pmos_w2_l15``
     - ``sg13_lv_pmos``
     - w 2, l 1.5, gate contacts below (``skv_i2v`` XM14, XM15; ``skv_mod4`` XM15, XM33, XM38,
       XM39)
   * - ``pmos_w2_l06_nf3``
     - ``sg13_lv_pmos``
     - w 2, l 0.6, nf 3, gate contacts below (``skv_i2v`` XM16)
   * - ``pmos_w2_l05_nf48``
     - ``sg13_lv_pmos``
     - w 2, l 0.5, nf 48, gate contacts below (``skv_mod4`` XM1 to XM3, sixteen fingers each)
   * - ``pmos_w2_l05_nf16``
     - ``sg13_lv_pmos``
     - w 2, l 0.5, nf 16, gate contacts below (``skv_mod4`` XM20)
   * - ``pmos_w2_l4_nf8``
     - ``sg13_lv_pmos``
     - w 2, l 4, nf 8, gate contacts below (``skv_mod4`` XM30)
   * - ``pmos_w2_l1_nf2``
     - ``sg13_lv_pmos``
     - w 2, l 1, nf 2, gate contacts below (``skv_mod4`` XM24 and XM26)
   * - ``pmos_w2_l1_nf3``
     - ``sg13_lv_pmos``
     - w 2, l 1, nf 3, gate contacts below (``skv_mod4`` XM25, XM27 and XM37)
   * - ``nmos_w4_l4_nf9``
     - ``sg13_lv_nmos``
     - w 4, l 4, nf 9, gate contacts above (``skv_mod4`` XM4, XM16, XM17 and XM19)
   * - ``nmos_w4_l4_nf2``
     - ``sg13_lv_nmos``
     - w 4, l 4, nf 2, gate contacts above (``skv_mod4`` XM14 and XM34)
   * - ``nmos_w4_l05_nf16``
     - ``sg13_lv_nmos``
     - w 4, l 0.5, nf 16, gate contacts above (``skv_mod4`` XM18 and XM36, eight fingers each)
   * - ``nmos_w4_l1_nf8``
     - ``sg13_lv_nmos``
     - w 4, l 1, nf 8, gate contacts above (``skv_mod4`` XM31, XM32)
   * - ``nmos_w4_l2_nf4``
     - ``sg13_lv_nmos``
     - w 4, l 2, nf 4, gate contacts above (``skv_mod4`` XM5 and XM6, two fingers each)
   * - ``nmos_w4_l1_nf2``
     - ``sg13_lv_nmos``
     - w 4, l 1, nf 2, gate contacts above (``skv_mod4`` XM21, XM22)
   * - ``nmos_w2_l1_nf2``
     - ``sg13_lv_nmos``
     - w 2, l 1, nf 2, gate contacts above (``skv_mod4`` XM28 and XM29)

Guard rings are off, because the tap rows tie the wells. Vias are off, so a device brings only
Metal1 and leaves Metal2 to the pins and the wiring of the cell. The generators draw a device
centred on its origin over its whole outline, with source and drain to the left and right and the
gate contacts at top and bottom, or on one side only where the table says so. NMOS gates are then
contacted above the channel and PMOS gates below it, so that sources reach their rails on Metal1.
Because the outline is then lopsided, a layout reads ``outline`` before placing such a device. A
rotation of 90 or 270 degrees turns the source and drain to the top and bottom. The strips of a
multi-finger device need not alternate between two nets: two fingers about a strip that nothing
else touches are two devices in series, as in the half units of ``skv_i2v``.
Magic leaves EXTBlock (111/0) out of an ``rppd``, so ``place`` draws it over the resistor's pSD.
A PMOS brings its own NWell and pSD, which merge with the bands of the frame.

Abstracts
---------

``python -m skarv.magic lef CELL`` reads ``build/gds/CELL.gds`` into Magic and writes
``build/lef/CELL.lef`` with CLASS CORE, SITE ``skv_cml`` and SYMMETRY X Y. The size comes from
prBoundary. The pins follow the order of the ``.subckt`` line of ``cells/CELL.spice``, which puts
the signal pins first and then VDD, VSS and VBN. VDD and VSS have USE POWER and USE GROUND and
every other pin USE SIGNAL. A ``*.PININFO`` line (for example ``*.PININFO A:I Y:O``) sets the
directions, and without one VDD and VSS are INOUT and VBN is an INPUT. Only the labelled pin
shapes become PORT geometry, and all other metal becomes OBS. ``make views`` copies the abstracts
into ``lef/``.

Template test
-------------

``skarv/template_check.py`` reads the GDS and the LEF of a cell and lists each way in which they
leave this template. In the GDS it judges the size and origin, the rails and VBN (cover across the
cell and meet the sides at the heights above, with no other Metal1, Metal2 or Metal3 at the
sides), the VDD, VSS and VBN labels and every pin shape, every signal pin (column, direction, edges,
free tracks and the gap to other Metal2), the tap rows and their contacts, the NWell and pSD edges
at the sides, and the device regions with their side keep-out. In the LEF it judges the class,
site and symmetry, and a size that is a whole number of sites wide and one row high. A file that is
missing or cannot be read, or a LEF that does not end with END LIBRARY, is reported as a fault.

The LEF is not compared with the GDS here, because the lef check of the sign-off does that (size,
pin shapes, labels, USE, and all metal under a PIN or OBS). ``tests/test_template.py`` runs the
template test on every cell that has a layout script, and on cases made from ``skv_fill_2`` one
5 nm grid step past each limit and, where a limit allows it, exactly at the limit.

Fillers
-------

``skv_fill_1`` and ``skv_fill_2`` hold the frame alone. Their schematics have the ports VDD, VSS
and VBN and no device. Note that ``skv_fill_1`` standing alone breaks M3.d, because its piece of
VBN is under the least Metal3 area. The drc check of the sign-off lays a filler between cells that
have gates, where VBN is continuous, and the filler is clean there, as it is in any row.
