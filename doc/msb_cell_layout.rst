msb_cell layout
===============

The drawn msb_cell is written by layout/msb_cell.tcl, a Magic script that places the kit's device
generators (``sky130::sky130_fd_pr__*``) and draws the wires with box and paint. It shares its
parts with lsb_cells (doc/lsb_cells_layout.rst): layout/paint.tcl (the painting procedures),
layout/bottom.tcl (the tracks under the cell's top), layout/unit_group.tcl (the unit group in its
ring of dummies) and layout/column.tcl (cascode, switch pair, driver and latch, and their
tracks). ``make layout`` writes build/layout/msb_cell.gds and ``make layout_png`` draws
doc/msb_cell_layout.png from it.
Its own configuration is signoff/msb_cell.toml, of kind analog, which includes the locked
signoff/msb_cell.limits.toml.

.. image:: msb_cell_layout.png

Abutment
--------

Cells are placed edge to edge in the array, so every line that crosses the cell is a track from
its left edge to its right edge at its own height, and two cells side by side join like to like:
CK, CKB, DVDD, VSS, VLOW, VOFF, VBP, VBC, AVDD, and OUTP and OUTN on two heights. The unit
group's n-well and the VOFF pull-ups' wells run out to the edges, where a neighbour's join them.
Only D ends at the top edge, one for each cell.

``make pair`` places two cells edge to edge with layout/pair.py, into build/layout only, and runs
``signoff run tests/cases/msb_cell_pair.toml --only drc,lvs`` on the pair against two msb_cell
instances that share every port but D (tests/cases/msb_cell_pair.sp). Run on 2026-12-22: no DRC
error, and LVS matches 60 transistors and 13 ports uniquely. The cell as first drawn (commit
5202504) failed it: LVS found 41 nets in the layout against 37, one cell's OUTN joined to the
next one's OUTP, and DRC found the n-wells of neighbours 0.69 um and 1.14 um apart.

Floorplan
---------

The devices are placed mirror-symmetric about the cell's vertical axis, x = 0. The wiring of the
array, the cascode, the switch pair, GP and GN, and OUTP and OUTN is symmetric too, and so is the
latch's wiring next to the axis, but for the metal of one keeper's gate line and the two output
lines named below; the entries of D and of the bias and supply lines are not. Every device has
its own guard ring from the generator. Coordinates below are the cell's own, in um.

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
2.8 um to the cascode's drain. Each outer strip is a metal2 line the height of the switch, which
reaches its output track through one via2 1 um from the pair's centre, OUTP's below and OUTN's
above, so that both paths are equal and each track crosses both strips. The two tracks are
metal3, 0.6 um wide and 2 um apart, with nothing else on metal3 within 4 um.

Under the top, the cell's place holds four AVDD lines on metal2, one on each row of the unit
pitch, joined at the group's ring sides by metal1 and by a 6.1 um metal4 band over the bottom
row; VBP runs on metal2 between the two unit rows and VBC on metal2 just above the cascode, which
it reaches through a via beside the cascode's ring.

The latch and the driver stand on columns on a 1.58 um pitch, where the rings of neighbouring
devices coincide and only the device nearer the axis draws contacts on the shared side. From the
axis outward, the left half holds the keeper, the pass gates, the data inverter and the pulse
inverter of Q, and the right half those of QB, pfets in a row under the DVDD rail and nfets in a
row over the VSS rail, with a channel of 0.6 um between them. The two keepers meet on the axis,
so that Q and QB cross each other only there, each through the other keeper's gate line. The
driver's row lies under the VSS rail, from the axis the nmos pull-up of the gate line, the
pull-down and the two assist devices, the order in which neighbouring devices share a strip.
Each keeper's gate line goes on down to the nmos pull-up under it, which takes the same signal,
and each pulse inverter drives the outer assist device straight below it. The VOFF pull-ups sit
beside the pulse inverters, whose gate they share, each in its own n-well on VOFF 1.27 um from
the pfets' well.

Each output line runs on metal2 from the jumper of its pfets' drains down to the driver's gates,
and steps outward below the nfets' jumper, away from the other keeper's gate line. Q runs along
the pfets' gate contacts on metal2 to its pulse inverter and to the gate of the right keeper, and
QB along the nfets' gate contacts on metal3 to its pulse inverter and to the gate of the left
keeper. The left keeper's gate
line is on metal3 above the CKB line and the right one on metal2, so that the two face each other
on different metals; both cross the CKB line on metal2. Data_b crosses the channel on metal4
between the two output lines, and D comes in from the top edge. CK and CKB run across the cell on metal4, which no other wire of the
latch uses, CK over the tops of the pass pfets and CKB along the feet of the pass nfets.

The source and drain strips on Q, QB, GP and GN are local interconnect without the generator's
metal1, which halves their capacitance; every other strip keeps its metal1. The
capacitance-only extraction does not see the strips' resistance. A what-if that adds it, 12.8
ohm per square over a third of each bare strip, to the extracted netlist raises the slow_cold
delay of ``dvdd_step`` by 0.7 ps and leaves its sensitivity at 30.6 ps.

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
     - 52.72 um
     - y from -3.595 to 49.125
   * - area
     - 1149 um2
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
     - metal4
     - (-10.70, -0.15)
     - band over the bottom row, to four metal2 lines across the cell
   * - DVDD
     - metal1
     - (-10.70, 48.825)
     - track across the top of the cell
   * - VSS
     - metal1
     - (-10.70, 40.855)
     - track across the cell between the latch and the driver
   * - CK
     - metal4
     - (-10.70, 47.81)
     - track across the cell over the pass pfets
   * - CKB
     - metal4
     - (-10.70, 41.365)
     - track across the cell along the feet of the pass nfets
   * - D
     - metal2
     - (4.74, 49.075)
     - line from the top edge to the data_b inverter's gate
   * - VBP
     - metal2
     - (-10.70, 9.99)
     - track across the cell over the unit gate bar
   * - VBC
     - metal2
     - (-10.70, 25.75)
     - track across the cell above the cascode
   * - VLOW
     - metal2
     - (-10.70, 36.995)
     - track across the cell under the driver
   * - VOFF
     - metal2
     - (-10.70, 36.395)
     - track across the cell under the driver
   * - OUTP
     - metal3
     - (-10.70, 30.595)
     - track across the cell 1 um under the switch pair's centre
   * - OUTN
     - metal3
     - (-10.70, 32.595)
     - track across the cell 1 um over the switch pair's centre

Wiring
------

``signoff extract signoff/msb_cell.toml msb_cell`` writes build/extracted/msb_cell.spice, with
the eight unit sources as eight devices of W = 5 um and L = 2 um and the schematic's net names,
so that benches probe xcell.common_source, xcell.cascode_source, xcell.gp, xcell.gn, xcell.q and
xcell.qb. The table sums its capacitors for each net, run on 2026-12-21 on the first layout
(layout/msb_cell.tcl of commit 1899e97) and on the layout before the redraw for abutment (commit
5202504), and on 2026-12-22 on this one. The redraw moved no wire of the latch or the driver. The sums include the devices' own strips
and gate contacts, about 2.7 fF on Q as estimated from extractions of the single devices, which
the schematic does not have. The aim was about 6 fF on Q and QB and about 2 fF on data, data_b and
the pulse nodes.

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 18 12

   * - net
     - first layout, fF
     - before the redraw, fF
     - redrawn for abutment, fF
     - aim, fF
   * - q
     - 16.28
     - 6.66
     - 6.67
     - about 6
   * - qb
     - 15.68
     - 6.90
     - 6.91
     - about 6
   * - xlatch_data
     - 4.26
     - 3.04
     - 3.04
     - about 2
   * - xlatch_data_b
     - 5.87
     - 4.72
     - 4.72
     - about 2
   * - xdriver_gp_pulse_b
     - 4.13
     - 1.66
     - 1.66
     - about 2
   * - xdriver_gn_pulse_b
     - 4.14
     - 1.69
     - 1.69
     - about 2
   * - gp
     - 4.54
     - 4.14
     - 4.19
     -
   * - gn
     - 4.53
     - 4.15
     - 4.19
     -
   * - common_source
     - 10.51
     - 10.49
     - 11.24
     -
   * - q to qb
     - 3.37
     - 0.68
     - 0.68
     -
   * - CK to q, to qb
     - 1.34, 0.14
     - 0.09, 0.08
     - 0.09, 0.08
     - equal
   * - CKB to q, to qb
     - 0.27, 0.44
     - 0.25, 0.32
     - 0.25, 0.32
     - equal
   * - all wiring of the cell
     - 181.2
     - 158.1
     - 165.6
     - msb_cell.wiring_fF
   * - OUTP, OUTN
     - not summed
     - not summed
     - 4.66, 4.63
     - equal

Data_b stays above its aim because it crosses the cell, 7.1 um on metal4 from the data_b
inverter to the data inverter's gate, and because its four strips and two gates bring about
1.7 fF of their own. CKB still sees 0.07 fF more on QB than on Q; the parts of that difference
were not separated.

Timing
------

The design-time runs of bench/design.toml simulate this cell's extraction. Each was run on
2026-12-21 with ``signoff sim bench/design.toml dvdd_step --corner CORNER`` or ``... glitch
--corner CORNER``, on the layout before the redraw for abutment, which moved no wire of the latch
or the driver; dvdd_step was not rerun after it, and glitch was (doc/design_review.rst). The first
layout was run at slow_cold with ``dvdd_step`` only; its other corners and ``glitch`` were not
rerun here.

.. list-table::
   :header-rows: 1
   :widths: 28 16 14 14 14 14

   * - figure
     - budget
     - slow_cold
     - tt
     - fast_hot
     - first layout, slow_cold
   * - dvdd_step delay_ps
     - at most 300
     - 228.9
     - 171.8
     - 147.4
     - 307.5
   * - dvdd_step dvdd_sensitivity_ps
     - at most 30
     - 30.6
     - 18.3
     - 17.4
     - 50.8
   * - glitch msb_delay_rise_ps
     -
     - 238.5
     - 183.9
     - 146.8
     - not run
   * - glitch msb_delay_fall_ps
     -
     - 238.0
     - 184.2
     - 147.8
     - not run
   * - rise less fall
     - within 5
     - 0.5
     - -0.3
     - -1.0
     - not run

The sensitivity at slow_cold is 0.6 ps over its budget; this is open. What-ifs on copies of this
slow_cold run's netlist, with the capacitors named set to zero and the rest unchanged, show where
it comes from. From 30.6 ps, all capacitors on Q and QB at zero give 19.9 ps, the Q to QB
coupling alone 28.1 ps, Q and QB to CK and CKB 29.8 ps and Q and QB to VOFF 30.1 ps. All
capacitors on data, data_b and the pulse nodes at zero give 29.9 ps, and all on GP and GN
29.5 ps. The remaining Q to QB coupling comes from the two crossings of the keeper loop, the
keepers' gate lines facing each other across the axis, and the devices' own strips and gates.

Checks
------

Run in the CI run of commit a3c7ce8 (2026-12-22, ``signoff run signoff/msb_cell.toml`` within
``.ci/run``), which ended SIGNOFF PASS; the cell's own run takes about 25 s of CPU.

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
     - 42 devices and 24 nets match uniquely: the 30 transistors left once the eight unit sources
       merge and the sixteen shorted dummies are dropped, and the 12 ports
   * - pex
     - pass
     - capacitance only, 165.6 fF of wiring (msb_cell.wiring_fF); 158.1 fF before the redraw
   * - spec
     - pass
     - cs_excursion of the extracted cell 17.02 mV at tt, 16.85 mV at slow_cold and 19.26 mV at
       fast_hot, at most 50 mV
   * - faults
     - pass
     - tests/faults/switch_well_avdd.patch straps the switch well to AVDD; lvs fails on it
   * - lock
     - pass
     - signoff/msb_cell.limits.toml equals the locked file

Layout failures
---------------

The failures met while drawing the cell are in doc/failures.rst with their causes and fixes, among
those of the circuits.
