Decoder timing
==============

The decoder's registers are clocked by CK, the output of clock_buffer, through a clock tree of
their own. Its outputs launch on the rising edge of CK and reach the 38 cell latches, which open
when CK falls and close when it rises again. Each output must therefore arrive within half a
period of the rising edge, less the latch's setup and CK's duty error, and must hold until the
latches have closed. CODE is launched by the host on the rising edge of CLK, ahead of
clock_buffer, and is registered at CK plus the decoder's clock tree. flow/constraint.sdc states
these paths for the OpenROAD flow, and flow/run.py runs the flow and prints its figures.

Clock buffer
------------

The delays below are from CLK to CK at the core's pins, at the 50 % crossings, in the whole core
with the code held at 128 (bench/clock_delay.sp). CLK comes from a kit clock buffer on a quiet
supply, as in every whole-circuit bench. The duty error is CK's high time less half the period.
Rise and fall times are 10 to 90 %.

The runs were made on 2026-12-21 with ``signoff sim bench/design.toml clock_delay --corner
CORNER --out build/clock_delay/CORNER``, on the circuit of commit 24f34b1 with the bench as
committed next. fast_hot and slow_cold ran side by side, and tt after them.

.. list-table::
   :header-rows: 1

   * - corner
     - rise delay (ps)
     - fall delay (ps)
     - duty error (ps)
     - CK rise time (ps)
     - CK fall time (ps)
     - CPU (s)
   * - tt
     - 279.7
     - 270.8
     - 0.4
     - 166.6
     - 149.3
     - 334
   * - slow_cold
     - 359.3
     - 325.2
     - -24.2
     - 213.6
     - 154.5
     - 373
   * - fast_hot
     - 248.2
     - 246.5
     - 8.0
     - 150.7
     - 160.3
     - 364

``make clock_delay`` runs the same bench at the three corners one after another. It was not run
as such.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - source
   * - clock period
     - 5 ns
     - 200 MS/s
   * - source latency of clk, least and greatest
     - 0.246 and 0.360 ns
     - least delay at fast_hot and greatest at slow_cold, above
   * - clk input transition
     - 0.214 ns
     - CK rise time at slow_cold, which exceeds its 20 to 80 % slew
   * - output delay against the falling edge, maximum
     - 0.225 ns
     - latch setup of 0.2 ns, a stated margin, and the 24.2 ps duty error at slow_cold
   * - output delay against the rising edge, minimum
     - -0.1 ns
     - latch hold of 0.1 ns, a stated margin
   * - output load
     - 26 fF
     - the latch's input inverter and 20 fF of wire
   * - CODE input delay, maximum and minimum
     - 3.5 and 1.5 ns from CLK
     - datasheet setup and hold of 1.5 ns each, with the source latency included
   * - RST_N to every register
     - at most 2 ns
     - asynchronous bound, with no removal check
   * - input driver
     - sky130_fd_sc_hd__buf_2
     -
   * - derate
     - 0.95 early, 1.05 late
     - cells and nets

The flow times the slow corner with sky130_fd_sc_hd__ss_n40C_1v60 and the fast corner with
sky130_fd_sc_hd__ff_100C_1v95. The kit has no fast view at 125 C. One source latency range serves
both corners, so the output checks also pay the 0.114 ns between the least and greatest delay of
clock_buffer, which in silicon moves with the latches' clock. Register to register paths get it
back as clock reconvergence pessimism. The latch's setup and hold are margins and were not
characterized.

Flow results
------------

The figures below are from ``signoff sim signoff/bhadac.toml flow --corner tt`` on 2026-12-21 at
commit b7153ae, which runs ``python3 flow/run.py`` with the stock flow on two threads. The flow
took 156 s of wall time and 199 s of CPU, and the whole command 161 s. Slacks and arrivals come
from a timing session on the routed design, with both Liberty corners and the parasitics that
OpenRCX extracted, and they agree with the flow's own final report.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - worst case
   * - violations (routing DRC, antenna, global route, unrouted nets)
     - 0
     -
   * - setup slack
     - 0.352 ns
     - output msb[12], slow corner
   * - hold slack
     - 0.280 ns
     - register to register, fast corner
   * - setup of CODE at CLK that the paths need
     - -0.222 ns
     - slow corner
   * - hold of CODE at CLK that the paths need
     - 0.787 ns
     - slow corner
   * - earliest output after the CK edge at the clk pin
     - 0.539 ns
     - fast corner, early derate
   * - latest output after the CK edge at the clk pin
     - 1.809 ns
     - slow corner, late derate
   * - cells, without taps, decaps and fillers
     - 155
     -

The die is 65 um square, with the core set for 40 % utilization. The datasheet's 1.5 ns setup
and hold of CODE at CLK hold with 1.72 ns and 0.71 ns to spare. A negative setup means that CODE
may still change up to 0.222 ns after the CLK edge. The latest output arrives 0.67 ns before CK
falls at the slow corner, against the 0.2 ns that the latch is given.

The whole-circuit benches take this window (bench/harness.sp): the decoder's even outputs reach
the cells 0.539 ns after CK rises and its odd ones 1.809 ns after, each through a buf_2 that stands
in for the output buffer, at every corner. The conversion bench also applies each code at one of
the two limits of CODE at the CLK pin, and prints the setup and hold that it applied.

With one thread (NUM_CORES = 1, as committed) the same command on 2026-12-21, with an empty HOME,
gave the same figures in 210 s of wall time and 203 s of CPU.

The flow's own KLayout DRC and LVS of the GDS were not run. signoff makes no timing checks of its
own on this configuration, which is of kind models, so the figures above are the flow's.
