cell_array layout
=================

The 31 msb_cells and lsb_cells placed as one drawn block, written by layout/cell_array.tcl, a
Magic script that reads the two drawn blocks (build/layout/msb_cell.gds and lsb_cells.gds), places
them from layout/cell_array_places.txt and draws the lines between them with box and paint, with no
router. ``make layout`` writes build/layout/cell_array.gds and ``make layout_png`` draws
doc/cell_array_layout.png. Its schematic is spice/cell_array.sp and its own configuration
signoff/cell_array.toml, of kind analog, which includes the locked signoff/cell_array.limits.toml.
msb_cell and lsb_cells keep their own configurations.

.. image:: cell_array_layout.png

Floorplan
---------

Two rows of 19 places on msb_cell's pitch of 21.8 um that face each other. Row a, the lower,
is mirrored, so that the unit groups of both rows meet at y = 0 as one field of current sources,
and the latches and drivers lie outside, along the top and bottom edges. lsb_cells takes the middle
seven places of row b, so that its unit group sits at the array's centre. A cell's tracks join
its neighbours' by abutment along each row. Slot s lies at x = 21.8 s um, -9 to 9; the array spans
x = -207.1 to 207.1 um with its lines' ends out to -219.1 and 247.1 um, and y = -52.72 to
52.72 um: 466.2 um by 105.44 um, 49,156 um2 (cell_array.area_um2).

Order
-----

MSB cell k of the thermometer code in each place (lsbK: column K of lsb_cells). Cells 2m and
2m+1 mirror each other through the array's centre (b s and a -s), the pairs taken alternately
near the centre and far from it; the seven places of row a that face lsb_cells have no mirror
image and pair with each other about the axis (a -s and a s, cells 4 and 5, 14 and 15, 24 and
25), spread through the sequence, and cell 30 takes the centre place a 0.

.. list-table::
   :header-rows: 1

   * - row
     - -9
     - -8
     - -7
     - -6
     - -5
     - -4
     - -3
     - -2
     - -1
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
   * - b
     - 2
     - 12
     - 22
     - 26
     - 16
     - 6
     - lsb0
     - lsb1
     - lsb2
     - lsb_cells
     - lsb4
     - lsb5
     - lsb6
     - 0
     - 10
     - 20
     - 28
     - 18
     - 8
   * - a
     - 9
     - 19
     - 29
     - 21
     - 11
     - 1
     - 14
     - 24
     - 4
     - 30
     - 5
     - 25
     - 15
     - 7
     - 17
     - 27
     - 23
     - 13
     - 3

``make gradient`` (doc/model.rst, Gradients over the array; doc/gradient_table.rst) compares this
order with a row-by-row and a nearest-first order under a linear gradient of 1 % across the array
in x, the same in y, and a bowl of 1 % from centre to corner. The drawn order gives the least INL of
the three under every gradient: 0.051, 0.044 and 0.066 LSB, against 0.196, 0.170 and 0.168 LSB row by
row and 0.093, 0.071 and 0.291 LSB nearest first, whose bowl also lowers the 47.02 MHz SFDR to
61.80 dBc. A search over the order of the mirrored pairs found one with 0.047 LSB under the bowl
that puts cell 26 in the centre place, so that its later pairs are 2m+1 and 2m+2; it was not taken.

Lines
-----

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - line
     - drawn
   * - CK, CKB
     - each row's tracks (metal4, 0.3 um) along its latch edge, fed from one point at the array's
       left end, y = 0: a metal5 trunk 1.6 um wide for each, 9 um (CK) and 5 um (CKB) off the rows'
       ends, up and down to the two rows with equal lengths, and onto the tracks through a via4.
       No clock line runs beside OUTP, OUTN or VBP.
   * - D lines
     - each cell's own, from the array's outer edge (row b's top, row a's bottom) to its latch,
       labelled MSBk and LSBk there
   * - OUTP, OUTN
     - each row's tracks (metal3, 0.6 um, 2 um apart), joined between the rows at the array's
       centre by two metal5 lines 1.6 um wide, mirror images at x = -1.6 and 1.6 um, where the
       loads connect; the two have the same length, layer and neighbours
   * - VBP, VBC, VLOW, VOFF, VSS, DVDD
     - each row's tracks, run on at the right end to a metal3 line of their own that joins the
       two rows; the clock stays at the left end. The bias lines are the cells' tracks, 0.3 um
       of metal2 (0.4 um for VBP), not the wide lines of the plan: about 170 ohm from the far cell
       to the join (129 ohm for VBP), which carry no DC current; with each line's extracted
       capacitance that is a time constant of about 20 ps for VLOW's kick at the far end
   * - decoupling
     - a 10 x 10 um MIM capacitor (about 0.2 pF) on each of VBP and VBC to AVDD and VLOW and VOFF
       to VSS, beyond the right end; the array has no spare place
   * - AVDD
     - the two rows' metal4 bands over their bottom unit rows, joined into one band 12.99 um wide
       along the array's middle and run on past both ends, where it is fed

Ports
-----

Each port is a label on metal in the top cell: MSB0 to MSB30 and LSB0 to LSB6 on metal2 at their
cells' outer edges, CK and CKB on their metal5 trunks at (-216.1, 0) and (-212.1, 0), OUTP and
OUTN on metal5 at (-1.6, 0) and (1.6, 0), AVDD on metal4 at both ends of its band, and VBP, VBC,
VOFF, VLOW, DVDD and VSS on their metal3 lines at the right end, y = 0.

Hand calculations
-----------------

The extraction has capacitance only, so the AVDD drop and the clock's arrival are computed by
layout/array_calc.py from the drawn geometry and the kit's sheet and via resistances (the
extraction section of Magic's sky130A tech file: metal1 and metal2 125, metal3 and metal4 47,
metal5 29 mohm a square; via1 4.5, via2 and via3 3.41, via4 0.38 ohm a cut), run on 2026-12-22
on this layout and its extraction.

AVDD at full scale, 255 units of 8 uA, with the band fed at both ends: the band's drop at each
place by superposition of every place's current along a line held at AVDD at both ends, and the
drop inside a cell from the band through its six via stacks, its metal2 lines and metal1 ring
sides to its farthest unit. At most 0.763 mV, within the plan's 1 mV; the band alone varies by
0.34 mV along the array, a bowl of about 0.27 % of a unit's current (1 mV is about 0.8 %), which
the order does not accumulate.

.. list-table::
   :header-rows: 1

   * - row
     - slots
     - band, least to most
     - in the cell
     - total, most
   * - a
     - -9 to 9
     - 0.090 to 0.433
     - 0.330
     - 0.763
   * - b
     - -9 to 9
     - 0.090 to 0.433
     - 0.291, 0.330
     - 0.733

worst: row a slot 1, 0.763 mV

CK and CKB, Elmore delay from the feed point: each latch's load from its pass gates' area (8.4 fF
per um2 and 0.5 fF per um of width) and each row's half of the extracted wiring on the line, the
trunk and via as a lumped resistance, the row's track as a distributed line. The two rows are
alike by construction, equal lengths and 19 latches each, so they differ by nothing here. Along a
row the far cell's CK arrives 8.5 ps after the near cell's and its CKB 3.5 ps after, so at the far
end CK trails CKB by 5.2 ps. The benches, on the capacitance-only extraction, do not see these
delays (signoff/pending, array_line_resistance). Straps of metal5 over each row's tracks cut the far cell's
delay to 1.5 ps and 0.7 ps, but coupled 0.63 fF from CKB into OUTN and stepped the output 0.75 LSB
at every rising CK edge (doc/failures.rst); they were taken out.

.. list-table::
   :header-rows: 1

   * - line
     - latch load, fF
     - row's load, fF
     - feed, ohm
     - row track, ohm
     - near cell, ps
     - far cell, ps
   * - CK
     - 10.56
     - 260.7
     - 1.49
     - 64.9
     - 0.39
     - 8.85
   * - CKB
     - 2.11
     - 108.1
     - 1.30
     - 64.9
     - 0.14
     - 3.65

Wiring
------

``make build`` extracts the array with capacitance only (build/extracted/cell_array.spice, flat,
the children's nets named as xmsbK_NET and xlsb_NET) and writes
build/extracted/cell_array_active.spice without its 513 dummies, each msb cell's eight unit
sources as one instance of m = 8 (layout/active_netlist.py): 1,140 transistors and 11 MIM
capacitors. Sums of the extracted capacitors, run on 2026-12-22, for the lines that the core's
schematic used to estimate:

.. list-table::
   :header-rows: 1

   * - net
     - extracted, fF
     - estimate it replaces, fF
   * - OUTP, OUTN
     - 192.1, 190.4
     - 120 each
   * - CK, CKB
     - 120.1, 136.0
     - 200 each
   * - VBP, VBC
     - 678.7, 137.5
     - 100 each
   * - VLOW, VOFF
     - 253.0, 367.7
     - 100 each

CKB couples 0.042 fF into OUTN and 0.031 fF into OUTP, and 0.54 fF into the 38 common-source
nodes.

Checks
------

Run in the CI run of commit a3c7ce8 (2026-12-22, ``signoff run signoff/cell_array.toml`` within
``.ci/run``), which ended SIGNOFF PASS in about 4 minutes (11.4 CPU-minutes, the three corners side
by side).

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
     - the array against spice/cell_array.sp, with msb_cell, lsb_cells, cell_latch and
       switch_driver below it; the shorted dummies dropped
   * - pex
     - pass
     - capacitance only, 5.78 pF of wiring (cell_array.wiring_fF)
   * - spec
     - pass
     - feedthrough of the extracted array 0.0314 LSB ns at tt, 0.0225 at slow_cold and 0.0322 at
       fast_hot, at most 0.1 LSB ns (bench/feedthrough.sp: CK held high after the latches took
       code 248, every D line switched to code 7 and back every 5 ns through a buf_2)
   * - lock
     - pass
     - signoff/cell_array.limits.toml equals the locked file

On the schematic array the same bench read 0.0086, 0.0064 and 0.0129 LSB ns. What carries it is
DVDD: the 76 data inverters of the latches switch together through the supply's 0.5 ohm, DVDD dips
6.2 mV at tt and moves each off switch's gate by about 0.9 mV; with an ideal DVDD the schematic's
figure fell to 0.0008 LSB ns, and with an ideal CK and CKB it stayed. Cells that hold 1 and cells
that hold 0 push the output opposite ways, so a code of mixed ones and zeros in equal numbers
cancels (0.0006 LSB ns with code 132 and its complement) and all lines one way is the worst
(0.0107 LSB ns with 255 and 0, against 0.0088 with 248 and 7; schematic, tt, 2026-12-22, with a
window that started a little differently from the bench's).

Every whole-circuit bench of signoff/bhadac.toml runs this extraction less its dummies
(build/extracted/cell_array_active.spice). In the same CI run the step at a rising CK edge read
0.117, 0.112 and 0.192 LSB at tt, slow_cold and fast_hot, within the plan's 0.25 LSB, and settle
0.890, 0.943 and 0.897 ns.
