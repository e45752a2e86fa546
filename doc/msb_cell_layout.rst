msb_cell layout
===============

The drawn msb_cell is written by layout/msb_cell.tcl, a Magic script that places the kit's device
generators (``sky130::sky130_fd_pr__*``) and draws the wires with box and paint. ``make layout``
writes build/layout/msb_cell.gds and ``make layout_png`` draws doc/msb_cell_layout.png from it.
Its own configuration is signoff/msb_cell.toml, of kind analog, which includes the locked
signoff/msb_cell.limits.toml.

.. image:: msb_cell_layout.png

Floorplan
---------

The devices are placed mirror-symmetric about the cell's vertical axis, x = 0. The wiring of the
array, the cascode, the switch pair, GP and GN, and OUTP and OUTN is symmetric too; the latch's
tracks and the entries of the bias and supply lines are not. Every device has its own guard ring
from the generator. Coordinates below are the cell's own, in um.

The eight unit sources sit in a 2 x 4 group at the bottom of the cell, inside a ring of sixteen
dummies, on a pitch of 3.43 um by 6.66 um where neighbouring guard rings coincide. The group's
centroid is on the axis, every unit has the same orientation, and each unit's drain is its strip
nearer the axis, so that the drain and source lines are symmetric too. The dummies have gate,
source, drain and body on AVDD. The units' gates are joined by a metal1 bar between the two unit
rows, and all rings and the merged n-well are on AVDD.

The cascode lies across the axis just above the array, turned so that its 8 um width runs along
the array, in its own ring on AVDD, with its n-well joined to the array's. The switch pair sits
above it, two mirror images that share the ring side on the axis. Their n-well is separate from
the AVDD well (1.32 um away) and is tied by contacts on that shared ring side to the metal1 plate
that joins the two sources, so that the common-source node is the plate and a metal1 drop of
2.8 um to the cascode's drain. OUTP and OUTN leave the outer strips on metal3 at the same height, to the
left and right edges.

The driver's eight lvt nfets form a row above the switches, the pull-ups, pull-downs and assist
stacks for GP on the left and their mirror images for GN on the right. GP and GN run on one metal2
track, each half to its own switch gate, as mirror images. The two pfet pull-ups have their bodies
on VOFF in the schematic, so each sits in its own n-well on VOFF beside the switch pair. The latch
and the pulse inverters are on top: eight columns, each a pfet under the DVDD rail and an nfet over
the VSS rail, with the gate tracks (CK, CKB, D, data_b, Q, QB) between the two rows. Their pfets
share one n-well on DVDD, and every nfet's ring is a substrate tap on VSS.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - quantity
     - value
     - note
   * - width
     - 21.80 um
     - x from -10.90 to 10.90
   * - height
     - 57.89 um
     - y from -3.595 to 54.295
   * - area
     - 1262 um2
     - msb_cell.area_um2

Ports
-----

Each port is a label on metal in the top cell, at the cell's edge.

.. list-table::
   :header-rows: 1
   :widths: 15 15 20 50

   * - port
     - layer
     - label at
     - wire
   * - AVDD
     - metal1
     - (-10.70, 3.00)
     - stub to the left side of the array's ring
   * - DVDD
     - metal1
     - (-10.70, 54.00)
     - rail across the top of the cell
   * - VSS
     - metal1
     - (-10.70, 43.60)
     - rail across the cell between the latch and the driver
   * - CK
     - metal2
     - (-10.70, 49.60)
     - track from the left edge to the pass pfets
   * - CKB
     - metal2
     - (-10.70, 46.60)
     - track from the left edge to the pass nfets
   * - D
     - metal2
     - (10.70, 47.20)
     - track from the right edge to the data inverter
   * - VBP
     - metal2
     - (-10.70, 9.99)
     - line from the left edge to the unit gate bar
   * - VBC
     - metal1
     - (10.70, 25.20)
     - line from the right edge to the cascode's gate
   * - VLOW
     - metal2
     - (-10.70, 37.00)
     - track across the cell under the driver
   * - VOFF
     - metal2
     - (-10.70, 36.40)
     - track across the cell under the driver
   * - OUTP
     - metal3
     - (-10.65, 29.60)
     - line from the left switch's drain to the left edge
   * - OUTN
     - metal3
     - (10.65, 29.60)
     - line from the right switch's drain to the right edge

Checks
------

Run on 2026-12-21 with ``make layout`` and then
``signoff run signoff/msb_cell.toml --only lock,drc,lvs,pex,lef,rebuilt,goals,faults -v``, which
leaves out only the spec row, whose switching bench is not yet in the project. No corner bears on
these checks. The run took 21 s of CPU.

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
     - 37 devices and 12 ports match; the sixteen shorted dummies are dropped
   * - pex
     - pass
     - capacitance only, 181.2 fF of wiring (msb_cell.wiring_fF)
   * - faults
     - pass
     - tests/faults/switch_well_avdd.patch straps the switch well to AVDD; lvs fails on it
   * - lock
     - pass
     - signoff/msb_cell.limits.toml equals the locked file

``signoff extract signoff/msb_cell.toml msb_cell`` writes the same netlist to
build/extracted/msb_cell.spice. It holds the eight unit sources as eight devices of W = 5 um and
L = 2 um, and keeps the schematic's net names, so that benches probe xcell.common_source,
xcell.cascode_source, xcell.gp, xcell.gn, xcell.q and xcell.qb. Summed from its capacitors, the
wiring on GP is 4.54 fF and on GN 4.53 fF, on OUTP 3.03 fF and on OUTN 3.04 fF, and on the
common-source node 10.5 fF.

Layout failures
---------------

Each failure met while drawing the cell, with its cause and fix. The first two were met in trial
placements before the cell was drawn.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - block
     - failure and cause
     - fix
   * - msb_cell layout
     - A gate contact that nothing joins is a lone metal1 pad of 0.067 um2, under met1.6's
       0.083 um2.
     - Gate contacts on one side only (topc, botc) for every device but the unit sources, whose
       pads are larger.
   * - msb_cell layout
     - Guard rings 0.25 um apart broke difftap.3.
     - Rings either coincide, on the pitch of identical devices, or stand at least 0.65 um apart.
   * - msb_cell layout
     - The n-well that joins the array's well to the cascode's was 0.02 um narrower than the
       cascode's own, and its notches broke nwell.2a in both decks (and hvi.5 in Magic).
     - The joining well is exactly as wide as the cascode's, 9.84 um.
   * - msb_cell configuration
     - lvs and pex stopped because spice/msb_cell.sp has no cell_latch or switch_driver.
     - The configuration's schematic lists spice/msb_cell.sp, spice/cell_latch.sp and
       spice/switch_driver.sp.
   * - msb_cell layout
     - lvs found two unit sources with open drains, because every drain was on its right strip and
       the drain lines, drawn symmetric, missed the rightmost column.
     - Each unit's drain is its strip nearer the axis, so the lines are symmetric and reach all
       eight.
   * - msb_cell layout
     - lvs found VOFF shorted to GP and GN, because the well tie of each VOFF pull-up was taken at
       its ring's inner corner and crossed its GP strip.
     - The tie is taken at the outer corner, beside the VOFF strip.
