Gradients over the cell array
=============================

Written by ``make gradient`` (bench/gradient.py, doc/model.rst, Gradients over the array): the
real-number model at tt with the nominal cells of its block runs, no mismatch and no skew, each
unit's current changed by a gradient of 1 % across the array in x or in y, or by a bowl of 1 % from
the centre to a corner, with the msb cells in their drawn places, row by row, or nearest first.
INL is static, the cells summed per code, against the endpoint line; equal units puts each lsb
cell at an eighth of an msb cell. SFDR, HD2 and HD3 are of the 47.02 MHz tone in Icarus; the
static levels' HD2 is that of the same codes without the model's edges, sampled once a code or
held for each period.

.. list-table::
   :header-rows: 1

   * - order
     - gradient
     - INL (LSB)
     - INL, equal units (LSB)
     - SFDR (dBc)
     - HD2 (dBc)
     - HD3 (dBc)
     - largest spur bin
     - HD2, static levels sampled (dBc)
     - HD2, static levels held (dBc)
   * - none
     - none
     - 0.019
     - 0.000
     - 68.63
     - -87.57
     - -83.53
     - 367
     - -311.79
     - -283.81
   * - drawn
     - x
     - 0.051
     - 0.038
     - 68.64
     - -89.37
     - -83.56
     - 367
     - -99.24
     - -101.86
   * - drawn
     - y
     - 0.044
     - 0.027
     - 68.63
     - -84.66
     - -84.09
     - 367
     - -92.79
     - -95.42
   * - drawn
     - bowl
     - 0.066
     - 0.080
     - 68.64
     - -79.73
     - -82.76
     - 367
     - -81.47
     - -84.10
   * - row_by_row
     - x
     - 0.196
     - 0.190
     - 68.08
     - -69.69
     - -76.69
     - 244
     - -65.91
     - -68.53
   * - row_by_row
     - y
     - 0.170
     - 0.158
     - 68.63
     - -69.78
     - -75.76
     - 367
     - -65.98
     - -68.60
   * - row_by_row
     - bowl
     - 0.168
     - 0.178
     - 68.61
     - -71.52
     - -75.55
     - 367
     - -67.51
     - -70.14
   * - nearest_first
     - x
     - 0.093
     - 0.076
     - 68.62
     - -97.99
     - -79.41
     - 367
     - -82.74
     - -85.36
   * - nearest_first
     - y
     - 0.071
     - 0.067
     - 68.63
     - -80.89
     - -84.87
     - 367
     - -74.86
     - -77.49
   * - nearest_first
     - bowl
     - 0.291
     - 0.300
     - 61.80
     - -61.80
     - -77.55
     - 1926
     - -58.62
     - -61.24

Nominal cells: msb 63.719 uA, lsb 7.9866 uA. Tone of 963 cycles in 4096 samples, its second harmonic
in bin 1926 and its third in bin 1207. The bench took 22 s of CPU, its block runs included.
