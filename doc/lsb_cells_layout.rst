lsb_cells layout
================

The seven LSB cells as one drawn block, written by layout/lsb_cells.tcl, a Magic script that
places the kit's device generators and draws the wires with box and paint, from the parts that it
shares with msb_cell (doc/msb_cell_layout.rst): layout/paint.tcl, layout/bottom.tcl,
layout/unit_group.tcl and layout/column.tcl. ``make layout`` writes build/layout/lsb_cells.gds and
``make layout_png`` draws doc/lsb_cells_layout.png from it. Its schematic is spice/lsb_cells.sp and
its own configuration signoff/lsb_cells.toml, of kind analog, which includes the locked
signoff/lsb_cells.limits.toml.

.. image:: lsb_cells_layout.png

Floorplan
---------

Seven columns on msb_cell's pitch of 21.8 um, column k for LSB cell k and its D line, from the
left. Each column is the top of msb_cell, with the same tracks at the same heights, so that the
columns abut each other and msb_cells as msb_cells do: latch, driver, switch pair and a cascode of
W = 1 um in place of msb_cell's 8 um, at the same current density. Left of each cascode lies the
cell's 35 fF hold capacitor (cap_mim_m3_1, 4 x 4 um), turned so that the strip of its bottom
plate, on VSS, lies outward; its top plate reaches the common-source line on metal4, and the
strip climbs to the VSS track on metal4. The capacitor's metal3 keeps 1.34 um from the OUTP track.

Under the middle column lies one unit group, msb_cell's: 4 x 6 places of its unit device (pfet
W = 5 um, L = 2 um) on its pitch of 3.43 um by 6.66 um, in the same ring of dummies, with the
seven LSB units in seven of the middle eight places and a dummy in the eighth. The units keep
msb_cell's device, pitch, orientation and neighbours. Each unit's drain leaves through a metal2
stub at its foot and a metal3 line up to a metal4 level of its own over the top row, which runs
to its column; a metal3 line climbs from there to the cascode's source. The lines of row 2 rise
from the drain strips and those of row 1 0.8 um further out, past row 2's strips. The other six
places under the columns carry only the tracks (AVDD, VBP) and the routes; they are free for the
array's decoupling.

The VBP gate bar covers only the units' gate contacts: the column of the eighth place keeps the
bar's lower half, under row 1's contacts, so that the dummy's contact stays on AVDD.

Order
-----

LSB cell k's unit takes place k of the list in layout/lsb_cells.tcl; places are (row, column) of
the 4 x 6 group, rows 1 and 2 and columns 1 to 4 being the unit places. Pairs through the group's
centre are taken one near and one far: cells 0 and 1 near, 2 and 3 far, 4 and 5 near, then cell 6
far with the dummy at its mirror image.

.. list-table::
   :header-rows: 1

   * - cell
     - place (row, column)
   * - 0
     - (1, 2)
   * - 1
     - (2, 3)
   * - 2
     - (2, 1)
   * - 3
     - (1, 4)
   * - 4
     - (2, 2)
   * - 5
     - (1, 3)
   * - 6
     - (1, 1)
   * - dummy
     - (2, 4)

``make centroid`` (layout/centroid.py) reads the order back from the drawn layout: Magic extracts
build/layout/lsb_cells.gds, each cascode gives its column and its source net, and the unit whose
drain is on that net is that cell's unit. It fails unless the units of cells 0 to k-1 have their
centroid on the group's centre for even k and within half a pitch of it in each direction for odd
k; it runs in ``make test``. The table is its output, run on 2026-12-22 on layout/lsb_cells.tcl of
commit 0a1cd2f; the group's centre is at (0, 9.99) um in the block's coordinates.

.. list-table::
   :header-rows: 1

   * - k
     - unit of cell k-1 from the centre, um
     - centroid of units 0 to k-1, um
     - in pitches (3.43, 6.66 um)
     - within bound
   * - 1
     - -1.715, -3.330
     - -1.715, -3.330
     - -0.500, -0.500
     - yes
   * - 2
     - 1.715, 3.330
     - 0.000, 0.000
     - 0.000, 0.000
     - yes
   * - 3
     - -5.145, 3.330
     - -1.715, 1.110
     - -0.500, 0.167
     - yes
   * - 4
     - 5.145, -3.330
     - 0.000, 0.000
     - 0.000, 0.000
     - yes
   * - 5
     - -1.715, 3.330
     - -0.343, 0.666
     - -0.100, 0.100
     - yes
   * - 6
     - 1.715, -3.330
     - 0.000, 0.000
     - 0.000, 0.000
     - yes
   * - 7
     - -5.145, -3.330
     - -0.735, -0.476
     - -0.214, -0.071
     - yes

tests/faults/lsb_order_row_by_row.patch puts the units in reading order; the configuration's
fault check applies it and ``make centroid`` fails (k = 1 to 6 out of bound).

Ports
-----

Each port is a label on metal in the top cell: the tracks at the block's left edge, the D lines at
the top edge of their columns.

.. list-table::
   :header-rows: 1
   :widths: 15 15 25 45

   * - port
     - layer
     - label at
     - wire
   * - AVDD
     - metal4
     - (-76.10, -0.15)
     - band over the bottom row, four metal2 lines across the block
   * - DVDD
     - metal1
     - (-76.10, 48.825)
     - track across the top
   * - VSS
     - metal1
     - (-76.10, 40.855)
     - track between the latches and the drivers
   * - CK, CKB
     - metal4
     - (-76.10, 47.81), (-76.10, 41.365)
     - tracks across the latches
   * - D0 to D6
     - metal2
     - (21.8 k - 60.66, 49.075)
     - each from the top edge of column k to its data_b inverter
   * - VBP
     - metal2
     - (-76.10, 9.99)
     - track over the unit gate bar
   * - VBC
     - metal2
     - (-76.10, 25.75)
     - track above the cascodes
   * - VLOW, VOFF
     - metal2
     - (-76.10, 36.995), (-76.10, 36.395)
     - tracks under the drivers
   * - OUTP, OUTN
     - metal3
     - (-76.10, 30.595), (-76.10, 32.595)
     - tracks 1 um under and over the switch pairs' centre

Size: 152.6 um by 52.72 um, 8045 um2 (lsb_cells.area_um2).

Wiring
------

``make build`` extracts the block with capacitance only (build/extracted/lsb_cells.spice) and
writes build/extracted/lsb_cells_active.spice without its 17 dummies (layout/active_netlist.py):
217 devices, 31 for each cell. Sums of the extracted capacitors for each net, run on 2026-12-22:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - net
     - fF, cells 0 to 6
   * - common_source (with the devices' own strips, not the 35 fF capacitor)
     - 11.74, 11.72, 11.72, 11.74, 11.72, 11.72, 11.72
   * - cascode_source
     - 13.05, 11.62, 6.83, 6.07, 7.70, 12.78, 14.72
   * - q, qb
     - 6.67, 6.91 in every cell
   * - gp, gn
     - 4.26, 4.20 in every cell
   * - OUTP, OUTN
     - 33.83, 33.11 for the block
   * - CKB to each common source
     - 0.0142, as in msb_cell
   * - all wiring of the block
     - 730.2

The cascode sources' routes differ in length with their columns' distance from the group; each
is a node of one unit's drain, where a few fF more do not move the cell's current.

Checks
------

Run on 2026-12-22 with ``make layout`` and then ``signoff run signoff/lsb_cells.toml`` on commit
0a1cd2f, which ended SIGNOFF PASS in 58 s (155 s of CPU, the three corners side by side).

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - check
     - result
     - detail
   * - drc
     - pass
     - no violation in the kit's KLayout deck or in Magic's full rules; antenna and density rules
       are not run
   * - lvs
     - pass
     - the 217 devices and 18 ports match; the 17 shorted dummies are dropped
   * - pex
     - pass
     - capacitance only
   * - spec
     - pass
     - lsb_cs_excursion of the extracted block 25.95 mV at tt, 24.28 mV at slow_cold and
       27.46 mV at fast_hot, at most 50 mV (bench/lsb_switching.sp: the seven cells in
       thermometer order, 0 to 7 and back, at 200 MS/s)
   * - faults
     - pass
     - tests/faults/lsb_order_row_by_row.patch; make centroid fails on it
   * - lock
     - pass
     - signoff/lsb_cells.limits.toml equals the locked file

On the schematic, without the wiring, the same bench read 30.56, 27.16 and 30.73 mV: the
routes' capacitance on each common-source node holds it a little more.
