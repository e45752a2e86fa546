Design failures
===============

Each failure met while designing, with its cause and fix. Runs are schematic simulations.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - block
     - failure and cause
     - fix
   * - switch_driver
     - Delaying the pull-up's turn-on left the outgoing gate floating; the QB edge pulled it 0.1 V
       below VLOW and the common-source node dipped 145 mV.
     - The pull-up is driven straight from Q and QB, and the asymmetry comes from device strength
       alone.
   * - switch_driver
     - An assist pulse formed by a NOR of QB and delayed Q arrived after the edge and vanished with
       the Q to QB skew.
     - The pulse is formed in a stack of two nfets, one on Q and one on the delayed chain.
   * - switch_driver
     - With the Q-gated nfet on top of the assist stack, the QB edge kicked the gate node by
       -0.17 V.
     - The Q-gated nfet sits next to VLOW.
   * - switch_driver
     - A strong pfet pull-up turned the outgoing switch off early at fast_hot and raised the
       common-source node 83 mV.
     - Pull-up pfet 1 um, nfet 2 um.
   * - cell_latch
     - Q and QB were 90 ps apart because the pfet stack was slow.
     - Input stages with pfet 2.5 um and nfet 0.6 um.
   * - clock_buffer
     - With a 2:1 pfet to nfet ratio, CKB fell 64 to 85 ps before CK rose.
     - 3:1 ratio and a stronger cross-coupled pair.
   * - dac_bias
     - DC loop gain at fast_hot was 34 dB, because the input pair's output resistance falls at
       125 C.
     - Input pair from L = 1 um to 3 um, loads from 2 um to 6 um.
   * - dac_bias
     - Cascode margin at fast_hot was 26 mV, because the node above the on switch sat too high.
     - VLOW reference drop from 0.75 V to 0.83 V, VBC drop from 0.375 V to 0.39 V.
   * - dac_bias
     - The start-up released at 34 % of the replica current instead of 10 %, because its long sink
       was too strong.
     - Two nfets of L = 17.5 um in series (a single L = 35 um device is outside the model bins).
   * - dac_bias
     - Every MIM capacitor was 1.8 pF whatever its count, because mult= on cap_mim_m3_1 scales only
       its mismatch. ngspice gives no warning.
     - Parallel capacitors are given with m=.
   * - dac_bias
     - VLOW and VOFF were resistor drops followed by a diode-connected switch replica, 6 to 10 kohm
       at the output; 65 uA of gate current moved VLOW from 0.29 V to 0.72 V at tt.
     - See the entry below on the buffered levels.
