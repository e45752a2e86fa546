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
extracted, made by bench/model.py through the netlist that signoff gives it. Nothing is fitted to a
transistor figure of the whole circuit.

.. list-table::
   :header-rows: 1
   :widths: 28 44 28

   * - parameter
     - block run
     - taken as
   * - current of each cell type, output conductance on each side
     - bench/model_dc.sp: one msb_cell and one lsb_cell held on, each output swept from 0 to
       0.25 V by a source
     - a line fitted from 0 to 0.21 V: its current at 0 V and its slope
   * - load
     - bench/model_dc.sp: one load of four res_high_po strips at 0.1 V
     - voltage over current
   * - edge of each type and direction
     - bench/glitch.sp: one msb_cell and one lsb_cell toggled at 200 MS/s between dac_bias and
       clock_buffer, each into 100 ohm loads through a current sense
     - each side's current scaled to 0 off and 1 on, from the falling CK edge, averaged over
       the edges after the first; its average and its slope over each step
   * - spread of the unit current
     - 256 pfet_01v8 units of 5 um by 2 um with the kit's mismatch, gates on VBP from dac_bias,
       drains at the LSB cell's unit drain voltage
     - standard deviation over the mean
   * - spread of the latch and driver delay
     - 30 lsb_cells with the kit's mismatch, clocked and toggled together through 10 and 20 ohm,
       their outputs held at 0.1 V by sources rather than by the loads, which would move them by
       24 mV
     - standard deviation of the delay from the falling CK edge to the outp switch gate crossing
       halfway between VLOW and VOFF, for each direction

The model bench draws 100 sets of cells from a fixed seed. Each of the 255 units takes its own
current from the unit spread, so an MSB cell sums eight draws, and each cell takes an on skew and an
off skew from the delay spreads. The model then plays the coherent 4096-sample tone of 963 cycles
(47.0215 MHz) through the RTL decoder in Icarus for each draw, and the bench prints the worst SFDR as
model.sfdr_dbc, with the median and the SFDR of the nominal cells.

What the model leaves out: the clock's feedthrough into cells that do not move, the mismatch of the
cascodes and switches, any tie between a cell's on and off skews (drawn apart), disturbances of the
bias lines and supplies, and the output node's own pole, which the measured edges take before the
node (100 ohm with about 0.5 pF, 0.004 dB at 100 MHz).

Agreement
---------

bench/agree.py plays the 128-sample 23.44 MHz tone at tt on the whole circuit with the drawn
msb_cell extracted (bench/tone.sp) and on the model with the nominal parameters of the same corner,
with no mismatch draw since the transistor tone has none. It prints the two SFDR figures, their
absolute difference as agree.gap_db, and the largest spur bin of each spectrum.

The transistor tone runs as four runs side by side, each playing a quarter of the record after the
same eight periods of lead-in as the whole tone, and the quarters are joined into one record
(dacmeas.spectrum.joined). The bench starts late in a sign-off, because signoff starts the rows'
benches in the order of the rows, and a whole run of 16.5 minutes set the end of CI. On 2026-12-21
at tt the joined record read 60.50 dBc, where one whole run (the CI run of commit cc855a9) read
60.67 dBc; the first quarter matched the whole run exactly, and the others differed on the edges by
up to 4.7 LSB and by 0.015 to 0.034 LSB on average, as the time steps of the runs differ.

Results
-------

From the CI run of 2026-12-21 on a clean clone of commit dfe1506 (``signoff run
signoff/bhadac.toml`` within ``.ci/run``), bench model at each corner; the run of commit 191fb1e,
before the unit sources of the drawn cell were merged in the benches, printed the same figures. Currents are per cell at 0 V,
conductances per cell, delays from the falling CK edge at the cell to the differential output
current crossing halfway, averaged over both directions, and the SFDR figures are of the 47.02 MHz
tone.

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
   * - lsb cell current (uA)
     - 7.9866
     - 7.2369
     - 8.8062
   * - msb cell conductance on and off (nS)
     - 62.99 and 0.887
     - 43.05 and 0.071
     - 131.3 and 8.87
   * - lsb cell conductance on and off (nS)
     - 3.605 and 0.0019
     - 2.916 and 0.0011
     - 4.948 and 0.0141
   * - load (ohm)
     - 99.90
     - 110.55
     - 90.11
   * - msb and lsb delay (ps)
     - 184.1 and 193.1
     - 238.3 and 240.8
     - 147.3 and 153.9
   * - steps until every edge has settled
     - 5
     - 5
     - 4
   * - unit current spread (%)
     - 1.225
     - 1.455
     - 1.017
   * - latch and driver delay spread, on and off (ps)
     - 2.89 and 2.48
     - 4.21 and 3.66
     - 2.35 and 2.17
   * - SFDR with nominal cells (dBc)
     - 68.53
     - 68.53
     - 68.52
   * - SFDR, median of 100 draws (dBc)
     - 68.51
     - 68.49
     - 68.51
   * - SFDR, worst of 100 draws, model_sfdr_47 (dBc)
     - 60.69
     - 59.64
     - 62.04

The worst draw at tt, run again from its parameter file in the model testbench, read 61.27 dBc with
its skews set to zero and 68.53 dBc with nominal currents and its own skews, so its unit currents
set it. The LSB cell carries 0.15 to 0.54 % more than an eighth of an MSB cell, within the unit
spread.
