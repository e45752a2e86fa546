Real-number model
=================

model/bhadac_model.sv models bhadac_core from CK and the decoder's outputs to the two load voltages.
Each of the 38 cells carries its own current and its own skew. When the latches open on the falling
edge of CK, every cell whose input has changed follows the measured edge of its type and direction,
delayed by its skew, and every other cell holds its current on its side. Each side's voltage is its
current over the load conductance plus the output conductance of every cell in its present state:

.. code-block:: text

   i_side(t) = sum of the currents of the settled cells on that side
             + sum over the moving cells of current * (shape(t) - skew * slope(t))
   v_side(t) = i_side(t) / (1 / load + sum over the cells of the conductance of their state)

The skew enters to first order, because it is a few picoseconds against an edge of about 100 ps.
The output is held as its average over each eighth of a period, which scales the spectrum up to half
the clock frequency by sinc(1/16) at most, 0.06 dB. A thermometer code moves one run of cells in each
segment, and the model sums such a run from running sums of the currents and skews; any other
pattern of inputs is summed cell by cell. tests/test_model.py holds the model to the same equations
written in numpy, for thermometer and scattered inputs.

Parameters
----------

Every parameter comes from a block run at the corner of the sign-off run, with the drawn msb_cell
and lsb_cells extracted, made by bench/model.py through the netlist that signoff gives it. Nothing is fitted to a
transistor figure of the whole circuit.

.. list-table::
   :header-rows: 1
   :widths: 28 44 28

   * - parameter
     - block run
     - taken as
   * - current of each cell type, output conductance on each side
     - bench/model_dc.sp: one msb_cell and the seven cells of one lsb_cells held on, each output
       swept from 0 to 0.25 V by a source
     - a line fitted from 0 to 0.21 V: its current at 0 V and its slope; the LSB cell's a
       seventh of the block's, the mean cell, since with one cell on each output would also
       carry six cells in the other state
   * - load
     - bench/model_dc.sp: one load of four res_high_po strips at 0.1 V
     - voltage over current
   * - edge of each type and direction
     - bench/glitch.sp: one msb_cell and cell 0 of one lsb_cells toggled at 200 MS/s between
       dac_bias and clock_buffer, each into 100 ohm loads through a current sense; the block's
       other six cells held on OUTN
     - each side's current scaled to 0 off and 1 on, from the falling CK edge, averaged over
       the edges after the first; its average and its slope over each step
   * - spread of the unit current
     - 256 pfet_01v8 units of 5 um by 2 um with the kit's mismatch, gates on VBP from dac_bias,
       drains at the LSB cell's unit drain voltage
     - standard deviation over the mean
   * - spread of the latch and driver delay
     - 35 LSB cells, five lsb_cells blocks, with the kit's mismatch, clocked and toggled together
       through 10 and 20 ohm,
       their outputs held at 0.1 V by sources rather than by the loads, which would move them by
       24 mV
     - standard deviation of the delay from the falling CK edge to the outp switch gate crossing
       halfway between VLOW and VOFF, for each direction

The model bench draws 100 sets of cells from a fixed seed. Each of the 255 units takes its own
current from the unit spread, so an MSB cell sums eight draws, and each cell takes an on skew and an
off skew from the delay spreads. The model then plays the coherent 4096-sample tone of 963 cycles
(47.0215 MHz) through the RTL decoder in Icarus for each draw, and the bench prints the worst SFDR as
model.sfdr_dbc, with the median and the SFDR of the nominal cells.

The six held cells of the edge run answer each update through the kick on VLOW and VOFF, from
OUTN, and that reaction lands in the LSB cell's OUTN edge table: a few hundredths of the cell's
current in the first steps after the edge (schematic block at tt, 2026-12-22).

What the model leaves out: the clock's feedthrough into cells that do not move, the mismatch of the
cascodes and switches, any tie between a cell's on and off skews (drawn apart), disturbances of the
bias lines and supplies, and the output node's own pole, which the measured edges take before the
node (100 ohm with about 0.5 pF, 0.004 dB at 100 MHz).

The largest of these in the tone's own error are measured under Own error below.

Agreement
---------

The tone bench (bench/tone.py) plays the 128-sample 23.44 MHz tone on the whole circuit with the
drawn msb_cell extracted, twice side by side (DVDD quiet, and with the square wave of the supply
row), and runs the block runs of the model beside them. The model then plays the same 128 codes with
the nominal parameters of the same corner, with no mismatch draw, since the transistor tone has
none. The bench prints the SFDR of the quiet record and of the model, their absolute difference as
tone.gap_db, and the largest spur bin of each spectrum.

Beside the SFDR, which quantization sets at 8 bits, the bench prints the circuit's own error of
each record, which no row judges: the output is averaged over each period, the averages are fitted
by least squares to the code and the code before (an offset, a gain and a fixed delay, and with
them the quantization, since the fit is on the codes), and the largest bin of what is left is given
in dBc of the tone, with its bin (dacmeas.spectrum.own_error). A model that left out nothing would
read the same as the transistors there.

Own error
---------

The figures of this section come from the tone bench at tt, run with ``signoff sim`` on
2026-12-21 (commit 868edd5), whose quiet record was run again with the bias lines, the supplies,
every common-source node and the channel current of every switch saved; the output matched the
first run's to the last digit. The transistors' own error read -68.63 dBc at bin 45, the third
harmonic, and the model's, with the nominal parameters of the same run, -90.39 dBc at bin 49. The
model leaves out about 22 dB of the circuit's own error, which quantization hides at 8 bits and
would not hide at 10.

With the drawn lsb_cells extracted in place of the LSB cells' schematic (CI run of commit 4acf814,
2026-12-22) the transistors read -69.30, -72.04 and -67.10 dBc at bin 45 at tt, slow_cold and
fast_hot, and the model -81.80, -82.29 and -81.70 dBc at bin 49: the model's own error rose by
about 8 dB, as its block runs now give the LSB cells an edge 14 to 18 ps after the MSB cells' and
the held cells' small reaction in the LSB edge table. The terms below were measured before that
change and were not measured again.

The model writes its output once in each eighth of a period and the spectrum reads it by linear
interpolation, so each period's average takes in 6/512 of the next period's first eighth. The
model therefore plays the record's first four codes again after it. Without them the last period
took in a code that the repeated tone does not play and stood 0.73 LSB off the fit, which read
-78.65 dBc, flat over the spectrum. With 64 samples a period the model reads -92.00 dBc at bin 17.
That error follows the code's three low bits: the LSB cell carries 0.27 % more than an eighth of an
MSB cell (the transistors' static levels without mismatch read -91.4 dBc at bin 17 for the same
reason). With the LSB current set to an eighth the model reads -94.58 dBc (bin 30), and with each
off edge the mirror of the on edge -101.86 dBc. The output conductances move it by 0.17 dB.

The transistors' residual was split by the saved switch currents. Each cell's differential current
was averaged over each period, and the residual was split into the cells that held their side in
that period, the cells that switched, and the output node (the output less the load times the
summed switch currents). A part's share is the projection of its bin-45 phasor on the transistors'
bin-45 phasor, so that the shares add up to 1. Of bin 45, 0.96 arises from 0.6 to 1.2 ns after
the start of the period, while the cells switch; the half period that holds the rising CK edge
carries -85.5 dBc.

.. list-table::
   :header-rows: 1

   * - part of the transistors' residual
     - bin 45 alone (dBc)
     - share of bin 45
   * - cells that held their side
     - -76.03
     - 0.43
   * - cells that switched
     - -76.60
     - 0.39
   * - output node
     - -81.15
     - 0.13
   * - terms that the model has
     - -87.29
     - 0.05

Three terms that the model leaves out account for these parts. Each is the charge of a node that
moves within a period, which the output pays in that period.

The kick of VLOW. The falling gates of the switching cells drain their charge into VLOW, which
rises by 0.57 mV per switching cell within 1.5 ns of an update (up to 8.7 mV in the record, where
at most 18 cells switch at once), while VOFF falls by 1.07 mV per switching cell. From one period
to the next VLOW keeps 16 % of its excess and gains 0.35 mV per switching cell, which follows the
measured change with a correlation of 0.977. Every common-source node follows VLOW, by 0.91 in the
MSB cells and 1.02 in the LSB cells, and the charge for its move comes from the side that the cell
is on. The two sides pay with opposite signs, so the differential error is the code times the
number of cells that switch, whose third harmonic falls in bin 45.

The level of the common-source node. The on switch's source-gate voltage grows with its drain
voltage, so the node sits higher by kappa times the voltage of the side that the cell is on. A
switching cell's node moves by kappa times the step from the side it leaves to the side it joins,
and the side it joins supplies the charge. This error too is the code times the number of cells
that switch. ``make common_source_charge`` (bench/common_source_charge.py) runs the glitch bench
with the outputs held at the levels of codes 0, 128 and 255 and gives kappa and the node's
capacitance; in the tone the switching MSB cells fall by 0.90 nA per LSB of the code when turning
on and 0.83 nA when turning off, against 0.96 nA from that bench.

The output node. The output less the load times the switch currents settles with a mean time
constant of 48.7 ps (the load with 0.49 pF), which grows by 2.4 ps, about 24 fF, from mid-scale to
either end of the scale, as the junction capacitance of the switch drains does. A capacitance
symmetric about mid-scale does not cancel between the outputs and leaves the square of the code
times its change, again in bin 45.

.. list-table::
   :header-rows: 1

   * - term left out
     - built from
     - bin 45 alone (dBc)
     - share of bin 45
   * - kick of VLOW through the common-source nodes
     - VLOW and the follow factors of the tone run, capacitances from make common_source_charge
     - -74.95
     - 0.35
   * - level of the common-source node
     - kappa and capacitances from make common_source_charge
     - -74.88
     - 0.45
   * - output node's time constant against its voltage
     - 2.4 ps at either end of the scale, from the tone run
     - -81.14
     - 0.13

.. list-table::
   :header-rows: 1

   * - own error at tt (dBc)
     - bin 45
     - bin 19
     - bin 11
     - bin 53
   * - transistors
     - -68.63
     - -76.67
     - -77.19
     - -79.64
   * - model, 64 samples a period
     - -100.01
     - -97.11
     - -99.29
     - -100.38
   * - model with the three terms, VLOW as measured
     - -69.29
     - -77.64
     - -77.64
     - -82.14
   * - model with the three terms, VLOW from its first-order fit
     - -69.25
     - -77.37
     - -77.71
     - -81.61

With the three terms the model comes within 0.7 dB of the transistors at bin 45 and within 2.5 dB
at the next three bins. These rows are a reconstruction, since the VLOW kick, its follow factors
and the output node's 2.4 ps were taken from the same tone run; kappa and the capacitances come
from a separate block run and agree with the tone run's own regression. The transistors less the
three terms keep -88.7 dBc at bin 45, and the residual falls from 0.045 to 0.023 LSB rms. The
other candidates each leave at most a tenth of the amplitude of bin 45: VOFF's fall (-94.2 dBc),
VBP (AVDD less VBP moves by 0.12 uV per switching cell, -93.7 dBc), VBC and AVDD together
(-88.3 dBc), the rising CK edge (its spike is proportional to the code, 0.26 LSB at code 0 and
-0.26 LSB at code 255, but its area in a period's average is a gain, -92.2 dBc), the output
conductance (below -91 dBc) and edges that depend on how many cells switch (-94.2 dBc).

The array is now drawn and the model does not yet take the three terms in (signoff/pending,
model_own_error_terms); when it does, each cell gets a common-source node with
its capacitance, its follow factor for VLOW and its kappa, whose change in each period is charged
to the side that the cell ends on, spread as the cell's edge for a switching cell. VLOW gets a
state of its own, with a kick per switching cell at each update and its recovery, from a block run
of dac_bias on the drawn VLOW line; that line has resistance along the row, so each cell takes its
own share. Each output gets a settling time constant that depends on its voltage, from the
extracted output wiring and switch drains of the array.

.. list-table::
   :header-rows: 1

   * - make common_source_charge
     - MSB kappa
     - MSB capacitance (fF)
     - LSB kappa
     - LSB capacitance (fF)
   * - tt
     - 0.0789, 0.0789
     - 38.1, 38.9
     - 0.0737, 0.0738
     - 61.4, 63.7
   * - slow_cold
     - 0.0724, 0.0725
     - 36.5, 37.2
     - 0.0648, 0.0649
     - 66.6, 69.2
   * - fast_hot
     - 0.0916, 0.0915
     - 46.6, 44.3
     - 0.0895, 0.0892
     - 56.7, 58.8

Each cell gives the run of commit 8653f5d (2026-12-21, the LSB cell's schematic with estimated wire
loads), then the run of 2026-12-22 on the tree of commit 4acf814 with both drawn blocks extracted,
the LSB cell being cell 0 of lsb_cells with the other six held on OUTN, their current taken out.

In the CI run of commit 0521f66 (2026-12-21), with the clock buffer's supply filter and the CKB
cancellation capacitor in the core, the tone bench printed the following.

.. list-table::
   :header-rows: 1

   * - own error of the 23.44 MHz tone (dBc, bin)
     - tt
     - slow_cold
     - fast_hot
   * - transistors, CI run of commit 0521f66
     - -68.20, 45
     - -71.88, 45
     - -67.82, 45
   * - model, nominal parameters of the corner, same run
     - -90.41, 49
     - -92.33, 49
     - -85.97, 17
   * - transistors, CI run of commit 4acf814, drawn lsb_cells
     - -69.30, 45
     - -72.04, 45
     - -67.10, 45
   * - model, same run
     - -81.80, 49
     - -82.29, 49
     - -81.70, 49

Results
-------

From the CI run of 2026-12-22 on a clean clone of commit 4acf814 (``signoff run
signoff/bhadac.toml`` within ``.ci/run``), bench model at each corner, with the drawn msb_cell and
lsb_cells extracted. Currents are per cell at 0 V, conductances per cell, delays from the falling
CK edge at the cell to the differential output current crossing halfway, and the SFDR figures are
of the 47.02 MHz tone.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - msb cell current (uA)
     - 63.719
     - 57.807
     - 70.070
   * - lsb cell current (uA), a seventh of the block's
     - 7.9866
     - 7.2369
     - 8.8062
   * - msb cell conductance on and off (nS)
     - 62.99 and 0.888
     - 43.05 and 0.071
     - 131.3 and 8.87
   * - lsb cell conductance on and off (nS)
     - 3.608 and 0.0019
     - 2.911 and 0.0011
     - 4.948 and 0.0143
   * - load (ohm)
     - 99.90
     - 110.55
     - 90.11
   * - msb delay, on and off (ps)
     - 186.3 and 186.8
     - 243.5 and 243.1
     - 150.1 and 151.2
   * - lsb delay, on and off (ps)
     - 200.5 and 204.5
     - 257.2 and 258.3
     - 167.1 and 168.9
   * - steps until every edge has settled
     - 8
     - 8
     - 8
   * - unit current spread (%)
     - 1.225
     - 1.455
     - 1.017
   * - latch and driver delay spread, on and off (ps)
     - 3.085 and 3.163
     - 4.684 and 4.356
     - 2.722 and 2.625
   * - SFDR with nominal cells (dBc)
     - 68.63
     - 68.62
     - 68.63
   * - SFDR, median of 100 draws (dBc)
     - 68.61
     - 68.57
     - 68.62
   * - SFDR, worst of 100 draws, model_sfdr_47 (dBc)
     - 60.53
     - 59.44
     - 61.87

Against the CI run of commit 0521f66 (2026-12-21), before the drawn lsb_cells: the LSB delay
was 193.5, 241.5 and 154.1 ps and the MSB delay 184.3, 238.8 and 147.5 ps, so the drawn LSB cells
now trail the MSB cells by 14 to 18 ps in place of 2 to 9 ps; the edges took 5, 5 and 4 steps to
settle, where the six held cells of the edge run now add a small late tail to the LSB cell's OUTN
table; the delay spreads were 2.89 and 2.48, 4.21 and 3.66, and 2.35 and 2.17 ps from 30 cells, and
the worst draws 60.67, 59.60 and 62.03 dBc.

The worst draw at tt of an earlier run (commit dfe1506), played again from its parameter file in
the model testbench, read 61.27 dBc with its skews set to zero and 68.53 dBc with nominal currents
and its own skews, so its unit currents set it. The LSB cell carries 0.27 % more than an eighth of
an MSB cell at tt, within the unit spread. The nominal figure is 0.10 dB above that run's, because
the model now plays the record's first codes after it (Own error, above).

Gradients over the array
------------------------

``make gradient`` (bench/gradient.py, a design-time bench of bench/design.toml, outside signoff and
CI) runs the model bench's two nominal block runs at tt and then the model with no mismatch and no
skew, each unit's current changed by a gradient over the cell array. python/dacmeas/places.py reads
each cell's place from layout/cell_array_places.txt, the file that the array is drawn from, and
gives the positions of its units: an msb cell's eight in a 2 x 4 group at x = 21.8 s um and
y = 13.585 um in row b or -13.585 um in row a, which is mirrored, and the seven LSB units in the one
group of lsb_cells under row b's slot 0, in the centroid order of its layout. The array spans
x = -207 to 207 um and y = -52.7 to 52.7 um about its centre. python/dacmeas/gradients.py gives each
unit its error and each cell the sum of its units:

.. code-block:: text

   x:     e = 0.01 * x / 414 um                          +-0.5 % at the ends of the array's width
   y:     e = 0.01 * y / 105.4 um
   bowl:  e = 0.01 * (x^2 + y^2) / (207^2 + 52.7^2) um^2  0 at the centre, 1 % at a corner
   level(c) = sum of msb cells 0 .. c // 8 - 1 + sum of lsb cells 0 .. c % 8 - 1

Beside the drawn order the bench puts the same 31 msb places in two other orders, lsb_cells staying
where it is: row by row (row a from the left, then row b's twelve msb places from the left) and
nearest first (by the distance of the group's centre from the array's centre, then x, then y). INL
is static, against the endpoint line; the SFDR is of the 47.02 MHz tone. The run of 2026-12-22 on
the drawn msb_cell and lsb_cells extracted (the nominal cells of the Results above, 63.719 and
7.9866 uA) wrote doc/gradient_table.rst, which also gives the second and third harmonics, the INL
with each LSB cell an eighth of an MSB cell, and the second harmonic of the static levels of the
same codes, sampled once a code and held for each period. The bench took 22 s of CPU, its block runs
included, and the whole ``make gradient`` 26 s after ``make build``.

.. list-table:: INL (LSB) and SFDR (dBc) with a 1 % gradient; no gradient: 0.019 LSB and 68.63 dBc
   :header-rows: 1

   * - order
     - x
     - y
     - bowl
   * - drawn
     - 0.051, 68.64
     - 0.044, 68.63
     - 0.066, 68.64
   * - row by row
     - 0.196, 68.08
     - 0.170, 68.63
     - 0.168, 68.61
   * - nearest first
     - 0.093, 68.62
     - 0.071, 68.63
     - 0.291, 61.80

The drawn order gives the lowest INL of the three for each gradient. It pairs msb cells 2m and
2m + 1 through the array's centre, so that a linear gradient cancels at every even cell and leaves
half a pair: the cell at b -9, first of its pair, leaves 8 x 0.474 % = 0.038 LSB in x (code 27),
with equal units. In y half a pair leaves 0.010 LSB; the seven places of row a under lsb_cells pair
with each other, not across the rows, and tilt the endpoint line by their 0.129 % each, which with
the LSB cells in row b gives 0.027 LSB at code 31. Row by row cancels nothing: in y it takes row a's
cells first and row b's last, and in x each row is a ramp from left to right, 0.16 to 0.19 LSB; the
two ramps in x give a fourth harmonic (bin 244, 4 x 963 folded) that sets its SFDR at 68.08 dBc.
Nearest first puts the light cells first and the heavy ones last, so that the bowl becomes one bow of
0.29 LSB whose second harmonic, -61.80 dBc in bin 1926, sets the SFDR.

The figures expected for the 1 % bowl were about 0.29 LSB of INL and -59 dBc of HD2 for nearest
first, about 0.17 LSB for row by row and about 0.06 LSB for near-far pairs. Nearest first reads
0.291 LSB (0.300 with equal units) and row by row 0.168 (0.178). The static levels of nearest first
sampled once a code give -58.6 dBc of HD2, as expected; the model holds each level for its period,
whose sinc lowers 94.0 MHz by 2.6 dB more than 47.0 MHz, which gives -61.2 dBc for the held static
levels, and the model's own second harmonic from its edges, -87.6 dBc without a gradient, falls
nearly against that and takes it to -61.80 dBc. The drawn order reads 0.080 LSB with equal units,
above the 0.06 of an even near-far alternation. Its pairs run through the slots 4, 9, a 1, 4, 9, 5,
8, a 3, 5, 8, 6, 7, a 2, 6, 7 and a 0; the mean error of the msb cells lies at the pair of slot 6,
so that the pairs at 9 and 8 (0.038 and 0.023 LSB a cell above it) outweigh those at 4 and 5 (0.017
and 0.009 below), and msb18 to msb23, at slots 8, 6 and 7, all lie at or above it: the sum climbs to
0.080 LSB at code 192. The model's LSB cells, 0.27 % above an eighth of an MSB cell, take it down to
0.066. With the drawn order every gradient leaves the SFDR at the 68.63 dBc of quantization, its
largest spur in bin 367 as without a gradient.