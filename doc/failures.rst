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
     - VLOW is now an nfet follower and VOFF a pfet follower whose drain returns into VLOW, each
       with its level shift cancelled by a matched diode in its unloaded reference. 240 uA from
       VOFF into VLOW moves VLOW by less than 1 mV.
   * - dac_bias
     - With VOFF about 0.5 V above VLOW the off switch sat only 0.05 V from its threshold at
       fast_hot and passed 2 to 3.6 uA of its 64 uA.
     - VOFF is set from the common-source reference through a near-threshold lvt diode, so it sits
       0.31 to 0.40 V past the off switch's threshold at every corner.
   * - dac_bias
     - VOFF as the common-source level plus 0.37 V made the swing 1.07 V at slow_cold, and the off
       gate, above the switch's n-well, coupled into the common-source node: 90 mV of excursion.
     - The near-threshold diode above, which keeps the swing at 0.68 to 0.81 V.
   * - cell_latch, switch_driver
     - With 22 devices in each, the core had 2,300 devices and the tone bench took 28 minutes a
       corner.
     - 12-device latch (pass gates into a cross-coupled pair) and 14-device driver (lvt pull-down,
       lvt and long pfet pull-up, lvt assist stack), meeting the same budgets.
   * - switch_driver
     - The first slim driver moved 29.4 ps for 100 mV of DVDD at slow_cold, because the turn-off
       nfet ran near threshold and the regular-threshold pull-down had little overdrive above VLOW.
     - nfet_01v8_lvt for pull-down, pull-up and assist, and wider pass and buffer pfets: 18.9 ps.
   * - switch_driver
     - At fast_hot the pfet pull-up had 1.3 V of drive, the turn-off outran the turn-on and the
       common-source node moved 79 mV.
     - Pull-up pfet cut to W = 0.42 um, L = 0.5 um: 27.5 mV.
   * - cell_latch
     - The mid-points of Q and QB were 33 ps apart, because the falling edge through the pass nfet
       ran ahead of the rising one.
     - Pass nfet from 1.0 to 0.6 um: about 15 ps apart, for about 15 ps more delay.
   * - static bench
     - Each whole-code step of the dc sweep flipped latches and drivers at once, and most points
       went into gmin stepping; one sample took 15 minutes.
     - A teraohm from every node to ground (rshunt) and ngspice's hs compatibility mode turned off
       for the project's runs; the figures at tt did not change (DNL 0.020 LSB, INL 0.019 LSB,
       full scale 2.0307 mA both ways).
   * - tone bench
     - With the sparse solver, 30 ns of the core took 139 s. With KLU, hs mode and trtol cut to 1
       for the whole circuit (ngspice does that when XSPICE devices are present), the tone took
       28 minutes at tt.
     - KLU (22 s for the same 30 ns), hs mode off and xtrtol = 7: 18 minutes, with SFDR 61.10 dBc
       against 60.97 dBc and power 5.744 mW against 5.737 mW.
   * - supply bench
     - The tone was played in two transient runs of one deck, the second after an alter of the
       square-wave source; d_cosim does not restart Icarus, so the decoder had no ports in the
       second run and the run was void.
     - Both records in one transient run: the tone, then the tone again with the square wave
       switched on at the start of its lead-in.
   * - supply bench
     - Both records in one transient of 1.375 us took 28.7 minutes at tt, the longest run of the CI
       run of 2026-12-20.
     - bench/supply.py runs the quiet and the noisy tone as two ngspice runs side by side, each with
       its own Icarus: 16.6 minutes, -69.76 against -69.74 dBFS at tt (2026-12-21, `signoff sim
       signoff/bhadac.toml supply --corner tt`).
   * - static bench
     - Stepping the code turned seven LSB cells off and an MSB cell on at every eighth code, and
       ngspice started each point from a straight line through the last two; Newton fell back to
       gmin stepping at 92 of 255 steps at tt and the run took 9 minutes (2026-12-21, `signoff sim
       signoff/bhadac.toml static --corner tt --samples 0`).
     - The sweep runs the MSB count within each LSB count, one cell turned on a step, each count
       held for a half step, with a junction gmin of 1 nA/V. Only the eight restarts use gmin
       stepping at tt and the run takes under 3 minutes, with DNL 0.0200, INL 0.0193 LSB and full
       scale 2.0306 mA against 0.0200, 0.0190 and 2.0307 (2026-12-21, `signoff sim
       signoff/bhadac.toml static --corner tt --samples 2`).
   * - static bench
     - Ramping each input over a code in eighths put some points on the steep part of a latch's
       input inverter, where Newton fell back to gmin stepping: 49 points of the first mismatch
       sample at tt before the run was stopped (2026-12-21, ngspice -b on signoff's deck of that
       sample with the ramped inputs).
     - Whole steps between the rails only, in the order above.

   * - lsb_cell
     - The common-source node dipped 71 to 107 mV at each switch, twice the 50 mV budget, because
       the MSB-sized switch pair feeds its gate swing into a node that carries only 8 uA.
     - A MIM capacitor from the node to VSS, with the switch pair and the driver unchanged.
   * - lsb_cell
     - A 134 fF hold capacitor stretched the settling of the 7 to 8 step at tt from 0.57 to
       2.79 ns, because the charge it holds moves with the output level through the switch's
       output conductance.
     - 35 fF, which keeps the dip within 28 mV and settles the step in 0.70 ns.
   * - lsb_cell
     - On the core with the drawn msb_cell the 7 to 8 step fell 5.4 LSB below code 8 before it
       rose, because the drawn latch and driver carry about 16 fF of wiring on Q and QB and
       switched about 110 ps after the LSB cells, which had none.
     - The LSB cell carries the drawn cell's wire loads on Q, QB, GP, GN, its common-source node
       and its outputs.
   * - msb_cell layout
     - A gate contact that nothing joins is a lone metal1 pad of 0.067 um2, under met1.6's
       0.083 um2.
     - Gate contacts on one side only (topc, botc) for every device but the unit sources, whose
       pads are larger.
   * - msb_cell layout
     - Guard rings 0.25 um apart broke difftap.3.
     - Rings either coincide or stand at least 0.65 um apart; where devices of different heights
       share a ring side, only the one nearer the axis draws contacts on it.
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
   * - msb_cell layout
     - The first latch and driver were slow: Q and QB ran on full-width metal2 tracks side by side
       at minimum pitch, CK ran next to Q only, and the pulse lines crossed the driver. The
       extraction gave 16.3 fF on Q, 15.7 fF on QB and 1.34 fF from CK to Q against 0.14 fF to QB,
       and dvdd_step at slow_cold gave a delay of 307.5 ps and a sensitivity of 50.8 ps.
     - The floorplan above: keepers on the axis, each driver column under the latch column that
       drives it, short output lines on separate metals, CK and CKB on metal4 and bare strips on
       Q, QB, GP and GN. Q has 6.7 fF, QB 6.9 fF, and the delay is 228.9 ps.
   * - msb_cell layout
     - Bare strips on every latch and driver device hid about 10 ps of delay at slow_cold in their
       resistance, which a what-if with the estimated resistance showed and the capacitance-only
       extraction does not.
     - Metal1 stays on every strip but those on Q, QB, GP and GN, where the what-if raises the
       delay by 0.7 ps.
   * - msb_cell layout
     - The VOFF pull-ups' n-wells next to the pulse inverters broke nwell.2a against the pfets'
       DVDD well.
     - They stand 1.27 um off it, at x = -9.1 and 9.1.
   * - msb_cell layout
     - Full via1 pads between the driver's gate contacts and the VSS rail, and between the pass
       nfets' gate contacts and strips, broke the metal1 spacing.
     - A via1 pad of 0.32 um by 0.26 um in the latch and driver, and a VSS rail 0.36 um wide.
   * - msb_cell layout
     - The via stacks from the pass gates to the clock lines on metal4 broke m3.6 with their
       small metal3 pads.
     - Those stacks use the full via2 pad of 0.5 um.
   * - lsb_cell
     - With the hold capacitor returned to AVDD, the 7 to 8 step on the drawn core never settled:
       at each rising CK edge the output stepped 0.51 LSB (tt) and 0.535 LSB (fast_hot) from code 8,
       because the clock buffer's current bounces AVDD and the capacitors of the seven LSB cells,
       all off at code 8, fed that bounce into their common-source nodes and out of the on side.
     - The hold capacitor returns to VSS. The steps are 0.44 and 0.46 LSB, and settling takes
       0.88 and 0.87 ns (step bench on copies of the project, 2026-12-21).
   * - whole-circuit benches
     - On the drawn core the tone took 23 minutes at tt instead of 17, because each extracted
       msb_cell kept its sixteen dummies, 496 devices with all four terminals on AVDD that ngspice
       evaluates at every iteration.
     - The benches simulate the extraction less those dummies, written by layout/active_netlist.py
       from ``signoff extract`` and named by the cell's extracted key; signoff checks that it
       matches the schematic.
   * - dac_decoder flow
     - The flow's port buffers on sky130hd defaulted to its smallest buffer, the delay cell
       clkdlybuf4s15, which cost about 0.3 ns on every output to the cell latches; setup slack was
       0.131 ns.
     - BUFFER_PORTS_ARGS names buf_2, and setup slack is 0.352 ns (flow bench, 2026-12-21).
   * - model bench
     - The Monte Carlo run of the latch and driver delay spent its time in the operating point,
       which grew with the square of its cells: 50 lsb_cells took 80 s and 100 took 270 s.
     - The delay spread comes from 30 cells, with a sampling error of about 13 % (35 cells, five
       lsb_cells blocks, since the block was drawn).
   * - model bench
     - No edge table settled to 1e-4 of its cell's current within the period, because the LSB
       cell's output overshoots by 4.7 % and decays over about 2 ns, and every cell steps by about
       1e-3 at the rising CK edge, so the model evaluated all eight steps of every edge.
     - An edge counts as settled once it stays within 2e-3 of its cell's current and a skew of
       10 ps moves it by less than that.
   * - whole-circuit benches
     - With a 40 ps limit on the time step, the 700 ns tone took 20,643 time points.
     - An 80 ps limit took 14,300 and 15.9 minutes of CPU at tt, reading 60.89 dBc and 5.958 mW
       against 60.70 dBc and 5.957 mW (tone at tt, 2026-12-21).
   * - CI
     - Whole CI runs took 41.7 to 48.0 minutes against 45. Every ngspice run of the core spent
       about 105 s (tone) or 75 s (static) expanding and parsing the kit's devices, in a time that
       grows with the square of their number, and the planted faults waited 5.2 minutes on the
       model's 100 draws run one after another.
     - The drawn cell's eight parallel unit sources are one instance of m = 8 and mult = 8 in the
       benches (the same current and spread, make unit_merge), and the model's draws run four at a
       time. The CI run of commit dfe1506 took 38.6 minutes, with the same figures but for the
       static samples, whose mismatch draws fall on other instances.
   * - step bench
     - With ngspice's device bypass, which cut the tone's CPU time by 13 %, the step's output
       carried about 0.1 LSB of noise, and the spikes at CK rising after the 7 to 8 step rose past
       0.5 LSB: settle read 22.84 ns at tt against 0.883 ns without bypass (2026-12-21).
     - Bypass stays off.
   * - model bench, tone bench
     - The model's output is read between its samples, eight a period, so the record's last period
       took in the code that followed it, which the repeated tone does not play: that period stood
       0.73 LSB off, and the model's own error of the 23.44 MHz tone read -78.65 dBc, flat over the
       spectrum (tone bench at tt, 2026-12-21).
     - The model plays the record's first four codes again after it (bench/model.py played). The
       same run then read -90.39 dBc, and the model's SFDR of that tone 60.99 dBc against 60.72.
   * - clock_buffer
     - In the hold of code 8 every rising CK edge stepped the output by 0.444, 0.357 and
       0.464 LSB at tt, slow_cold and fast_hot, against the settle row's 0.5 LSB band. Each edge
       drew about 1.5 pC from AVDD, which fell 4.5 mV through the supply's 0.5 ohm and pulled
       charge out of every cell's common-source node through its cascode, so the on side lost
       current. With the buffer on a supply of its own the step was 0.27 LSB at tt (step bench and
       copies of its deck, 2026-12-21).
     - The buffer runs from AVDD through 4 ohm of res_high_po, with a 200 pF gate capacitor that
       supplies each edge. AVDD moves by 0.7 mV instead of 4.5 mV.
   * - clock_buffer
     - Through 16 ohm with 100 pF, the buffer's supply sagged by 9 mV and its edges dipped it by
       about 16 mV, so CK's delay at slow_cold grew by 1.8 ps and its rise time by 6.6 ps
       (clock_delay bench).
     - 4 ohm and 200 pF: CK's delays stay within 0.2 ps of their values before the filter at the
       three corners, its rise time grows by 1.3 to 2.2 ps and its fall time by 0.3 ps
       (clock_delay bench, 2026-12-21).
   * - clock_buffer
     - A CK driver of 46 um instead of 45 um, to win back the rise time, moved the rising delay by
       -1.1 to -1.8 ps and the duty error by 1.5 to 2.4 ps.
     - The driver stays at 45 um.
   * - bhadac_core
     - With AVDD held ideal the step was still 0.27 LSB at tt and 0.28 LSB at fast_hot. The drawn
       msb_cell couples 0.014 fF from CKB into its common-source node, and without that capacitor
       the step fell to 0.05 LSB. The charge leaves the on side of each cell, so the step follows
       the code: 0.44, 0.02 and -0.45 LSB at codes 8, 128 and 247 at tt.
     - A 12 fF MIM capacitor from CKB to VLOW moves every on gate, and with it each common-source
       node, the other way. The step is 0.109, 0.115 and 0.141 LSB at tt, slow_cold and fast_hot.
   * - bhadac_core
     - A capacitor from CKB to VBC instead left 0.23 LSB with 2 fF and -0.26 LSB with 4 fF at tt,
       because its kick reaches the common-source node through the cascode after the CKB coupling.
     - The cancellation capacitor goes to VLOW.
   * - whole-circuit benches
     - Every run of the core spent 20 to 60 s, by the load on the machine, before its first time
       point: for each MOSFET line ngspice walks every binned model card of the circuit, once while
       expanding the subcircuits and again while binning, a time that grows with the square of the
       kit devices (the core's 1,446; rusage of commit 8d69f9f, 2026-12-21).
     - Tried and not used: ngspice's spe mode keeps, of each kit device's 40 to 48 binned cards,
       the one that its w and l fall in, and read the core in 4 s. It puts a device on a bin edge
       (542 of the core's) in the upper bin where ngspice takes the lower; the kit joins the two at
       tt and 27 C, to 11 digits of drain current, but not at its extremes, where they differ by up
       to 4 %, and the unused cards stop drawing random numbers, so the mismatch samples fall on
       other draws. It would change the models of the corners, so the expansion stays.
   * - whole-circuit benches
     - In spe mode the step's transient took 183 s of CPU against 132 s, as the devices were laid
       out in the holes that the pruned reading left on the heap.
     - A second reading of the circuit (reset) first put it back at 132 s; spe mode is not used.
   * - msb_cell layout
     - Two cells placed edge to edge failed DRC and LVS: OUTP left on metal3 to the left edge and
       OUTN to the right edge at the same height, so each cell's OUTN joined its neighbour's OUTP
       (41 nets in the layout against 37), and the n-wells of neighbours stood 0.69 um (unit
       group) and 1.14 um (VOFF pull-ups) apart, under nwell.2a's 1.27 um.
     - Every line that crosses the cell is a full-width track at its own height, OUTP and OUTN on
       two; the two wells run out to the edges, where a neighbour's join them (make pair).
   * - lsb_cells layout
     - lvs found AVDD and VBP shorted: the dummy in the group's eighth place had its gate contact
       under the VBP bar, and the dummy's own metal1 squares tie its gate to its source on AVDD.
     - The bar covers only the units' gate contacts; the eighth place's column keeps the half
       under row 1.
   * - lsb_cells layout
     - The hold capacitors' metal3 stood 0.75 um from the OUTP track, under capm.2b_a's 1.2 um and
       Magic's capm.11 of 1.34 um to unrelated metal3.
     - The capacitor sits 0.65 um lower, 1.34 um off the track.
   * - lsb_cells layout
     - The VSS stack of each hold capacitor broke m3.6 with its small metal3 pads.
     - A metal3 pad of 0.5 um on that stack.
   * - Makefile
     - make build left lsb_cells unextracted, and the whole-circuit benches would have stopped on
       its missing netlist: the list of drawn blocks was set below the build target, whose
       prerequisites make expands as it reads them.
     - The list is set at the top of the Makefile.
   * - make pair
     - Run by KLayout in batch mode, the placement script's SystemExit on a missing cell printed
       nothing and left exit status 0.
     - The script raises RuntimeError, which KLayout reports with exit status 1.
   * - lsb_cells
     - With the seven LSB cells as a schematic block without the estimated wire loads, the LSB
       cells switched about 40 ps before the MSB cell, and the 7 to 8 step dipped 2.49 LSB below
       code 8 at tt before it rose (step bench at tt on the schematic block, 2026-12-22).
     - The drawn block's extraction carries its own wiring in every whole-circuit bench.
   * - common_source_charge bench
     - At fast_hot on the extracted lsb_cells the spikes of the cell's differential current at its
       edges, up to 18.8 uA, exceeded its step of 17.6 uA, and the check that the cell switches,
       which held the step against the largest current of the record, stopped the run.
     - The step is held against the larger of its two settled levels, and their signs must differ.
   * - cell_array layout
     - The array's D labels, over the cells' own D lines, were not on a shape of the top cell, and
       lvs stopped on every MSB and LSB port.
     - A piece of metal2 of the array's own under each label, over the line's end.
   * - cell_array layout
     - Metal5 straps over each row's CK and CKB tracks, which cut the far cell's clock delay from
       8.9 to 1.5 ps by hand, coupled 0.63 fF from CKB into OUTN (0.04 fF without) and 9.6 fF into
       VOFF (4.6 fF without); the step at a rising CK edge grew from 0.117 to 0.748 LSB at tt and
       the settle row read 22.87 ns (step bench at tt, 2026-12-22).
     - No straps; the delays along the rows are recorded by hand and stay open in
       signoff/pending (array_line_resistance).
