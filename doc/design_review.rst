Design review
=============

The plan was reviewed once before design work, by reading and hand calculation, against the
specification and the locked limits. Each finding below was fixed in the plan, and the fixed plan is
what the circuits implement. No requirement was eased. The last column names the test or run that
covers the finding, and the design-time runs are recorded under their tables. The rows from "LSB
cell common-source node" on came later, from a second review of the plan by reading and from
simulations of the first design. Rows A1 to A5 come from a review, by reading and hand
calculation, of the plan for the work after the specification (the drawn array and its cells,
the clock feedthrough, power-down and the 10-bit extension).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - item
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - PMOS stack at slow_cold: a standard switch with its well on AVDD puts the common-source node
       at 1.08 to 1.2 V, so the cascode or the unit source of every cell leaves saturation.
     - serious
     - Switch pair in pfet_01v8_lvt, L = 0.35 um, in its own n-well on the common-source node;
       cascode in pfet_01v8_lvt; unit Vdsat about 0.25 V; VLOW made from a switch replica.
     - margins run below; dnl, inl and sfdr_23 rows at slow_cold
   * - R2
     - Error amplifier at VREF = 0.6 V: neither a standard PMOS nor an NMOS pair has a working tail,
       so the loop does not regulate, and a margin script that prints a number anyway passes a dead
       loop.
     - serious
     - pfet_01v8_lvt input pair with its n-well on the tail, tail mirror with small Vdsat, output
       stage saturated down to VBP of about 0.17 V. The loop bench prints DC gain and unity-gain
       frequency, and no margin where there is no crossover.
     - loop_margin, startup and full_scale rows; tests/test_loop.py (no crossover gives no margin)
   * - R3
     - Full-swing drive from DVDD with a cross point at 20 % of the swing leaves both switches off;
       the common-source node rises about 0.29 V and DVDD noise sits on every off gate.
     - serious
     - Gates swing between VLOW and VOFF, both from the analog bias and about 0.5 V apart, through
       transistor channels only; low cross point and a pulse-assisted falling edge.
     - dvdd_step run below (common-source excursion); sfdr_23 and supply_spur rows
   * - R4
     - Clock buffer, latch and driver all on DVDD move the clock-to-switch delay by 70 to 80 ps per
       100 mV at slow_cold, and the square wave's sidebands reach -48.5 to -49.8 dBFS.
     - serious
     - clock_buffer on AVDD; latch and driver on DVDD within 0.3 ns and 30 ps per 100 mV; the
       benches' own clock buffer on a quiet supply.
     - dvdd_step run below; supply_spur row
   * - R5
     - The latch closed on the edge that launched the decoder's next outputs, so at fast_hot new
       data raced the closing latch and split code steps.
     - serious
     - Decoder clocked by CK from clock_buffer; its outputs reach the cells after the kit
       flip-flop's clock-to-output delay and a buf_2, while the latch is closed.
     - conversion and sfdr_23 rows; decoder_hold row (flow bench, outputs held past CK rising)
   * - R6
     - The SFDR budget added same-bin terms by power and missed 48 dBc at 47.02 MHz.
     - serious
     - Budget written by amplitude: -52.3 dBc at 47.02 MHz, -51 dBc at 23.44 MHz.
     - model_sfdr_47 and sfdr_23 rows
   * - R7
     - Ideal 8-bit quantization of the 15/128 tone puts -57 to -61 dBc on the bins of the square
       wave's sidebands, so a good design reads -49.9 dBFS at bin 31.
     - serious
     - The tone bench plays the tone in two runs with the same stimulus, without and with the
       square wave, and spur_dbfs is the largest bin of the difference of the complex spectra.
     - supply_spur row; tests/test_spectrum.py (a -55 dBFS spur planted at bin 31 of an 8-bit
       tone is found within 0.5 dB)
   * - VLOW sink
     - Falling gates push 65 uA on average and up to 0.24 mA into VLOW.
     - minor
     - VLOW and VOFF from open-loop followers with decoupling, the VOFF follower draining into
       VLOW so that gate charge returns to it; no feedback buffer, so no second loop.
     - dc load run below; sfdr_23 and supply_spur rows
   * - spectrum length
     - Searching the resampled points puts the zero-order-hold image at 176.6 MHz (-17.5 dBc) in
       the spectrum.
     - minor
     - Bins 1 to N/2 of the N-sample record only.
     - tests/test_spectrum.py (held 8-bit tone, image present and not counted)
   * - full_scale_ma
     - The differential span over 100 ohm reads 4.08 mA.
     - minor
     - The current into one load at code 255 less that at code 0.
     - full_scale row
   * - loop bench
     - A series voltage break at VBP, high impedance on both sides, reads the loop gain about 70
       times too high at 1 MHz.
     - minor
     - Tian's injection, at a split of the VBP node that exists only as two ports of
       dac_bias_loop.
     - loop bench; tests/test_loop.py
   * - start-up definition
     - Timed from 90 % of AVDD, a 100 us ramp fails by construction.
     - minor
     - Timed from AVDD reaching its final value; at least 20 us of record after the ramp; no
       figure where the current never settles.
     - startup row; tests/test_startup.py
   * - start-up CPU
     - With the clock running, 110 us is 26 to 53 hours of simulation.
     - minor
     - Start-up runs with the clock stopped.
     - startup bench
   * - replica drain
     - The replica's cascode drain sat at 0.6 V against 0.9 to 1.1 V in the cells.
     - minor
     - The replica has its own switch with its gate on VLOW, so its cascode sees the cells'
       common-source node.
     - full_scale row
   * - LSB cell skew
     - 8 uA through an MSB-sized switch puts its common-source node about 0.1 V lower and was
       expected to switch it about 19 ps apart.
     - minor
     - Accepted. With the LSB cell's hold capacitor and the drawn cell's wire loads, its output
       edge trailed the drawn MSB cell's by 2 to 9 ps; in the drawn lsb_cells, extracted, it
       trails by 14 to 18 ps (the model's block runs, CI run of commit 4acf814).
     - margins run below (LSB common-source node); glitch run below
   * - LSB cell common-source node
     - With the cells' inner nodes saved in the step deck, the LSB cell's common-source node dipped
       about 110 mV at each switch, twice the 50 mV budget. Its MSB-sized switch pair carries one
       eighth of the current, with the node 0.25 V lower, so gate feedthrough sets its level.
     - minor
     - A 35 fF MIM capacitor from the LSB cell's common-source node to VSS. The switch pair, the
       driver's load and its delay are unchanged. The dip is now 17 to 23 mV.
     - glitch bench below (``make glitch``); cs_excursion row on the drawn MSB cell
   * - major-carry glitch
     - The code 7 to 8 step overshoots by about 2 LSB shortly after the update, and no figure
       recorded its size.
     - minor
     - The step bench prints the glitch area of that step in LSB ns and its peak in LSB, as
       figures that no row judges.
     - step bench (glitch_area_lsb_ns, glitch_peak_lsb)
   * - CI time
     - The whole CI run took 65 minutes on eight cores, against 30 aimed at and 45 allowed, and
       the extracted cell adds to it. The 31 static runs spent 3.7 to 8.5 minutes each in gmin
       stepping and the supply bench took 28.7 minutes in one run.
     - minor
     - The static sweep turns one MSB cell on a step within each LSB count, the supply bench runs
       its quiet and noisy tone side by side, the benches simulate the drawn cell's extraction
       less its shorted dummies and with its eight unit sources as one instance of m = 8, the
       model's draws run four at a time, and the design-time benches that no row reads (margins,
       dvdd_step, glitch) run from bench/design.toml by make targets, outside every sign-off.
       Whole CI runs with the extracted cell took 41.7 to 48.0 minutes before the unit sources
       were merged and the draws shared out, and 38.6 and 38.1 minutes after (commits dfe1506
       and 68780ab, 2026-12-21), with 211 CPU-minutes (107 minutes on two cores). One tone bench
       now plays the quiet and the noisy tone side by side with the model: the run of commit
       0521f66 took 12.7 minutes on eight cores with 85.0 CPU-minutes, and 39.9 minutes on two cores
       (taskset -c 0,1) with 77.8 CPU-minutes.
     - CI time recorded in the README
   * - extracted-cell rows
     - The tone and step decks included spice/msb_cell.sp, so sfdr_23 and settle passed as
       extracted-cell rows on a schematic, and no row asked for zero DRC errors or an LVS match.
     - serious
     - signoff/msb_cell.toml, of kind analog, holds the drawn cell to DRC (KLayout and Magic),
       LVS, its capacitance-only extraction and the cs_excursion row. In signoff/bhadac.toml
       msb_cell has its layout key and its extracted netlist, so every whole-circuit bench runs the
       extracted cell 31 times, and a missing netlist voids every run. That netlist is written
       from ``signoff extract``, which stops ``make build`` when the layout does not match, and
       signoff compares it with the schematic before every run. Without that key, signoff would
       simulate its own extraction of the layout unchecked (a probe with the switch well on AVDD
       passed loop_margin, 2026-12-21), so the key stays. The tone and step decks also probe an
       inner net that only the extraction has.
     - lvs of signoff/msb_cell.toml and its planted fault (switch well on AVDD); sfdr_23 and
       settle rows; tests/test_active_netlist.py
   * - supply spur read from magnitudes
     - The square wave's sidebands fall on bins 1 and 31, which already hold harmonics of the
       tone. A -49 dBFS spur in quadrature with a -57 dBFS harmonic reads -52.4 dBFS as a
       difference of magnitudes, and about -63 dBFS in opposition.
     - serious
     - Already so defined. spur_dbfs is the largest bin of the complex difference of the two
       spectra, which equals the spectrum of the difference of the time-aligned records.
     - tests/test_spectrum.py (the -49 dBFS spur beside a -57 dBFS harmonic reads -49 dBFS in
       quadrature and in opposition)
   * - decoder half-cycle path
     - The decoder's outputs launch on CK rising and must reach 38 latches before CK falls,
       2.5 ns later, but a flow asked only for 200 MHz times 5 ns between registers. With 0.7 ns
       of clock tree, 1.0 ns of flip-flop and 0.9 ns of buffers and wire at the slow corner the
       data arrive at 2.6 ns, with the latches open.
     - serious
     - flow/constraint.sdc times every decoder output against the falling edge of CK, less a
       latch setup of 0.2 ns and a duty error of 25 ps, and holds it 0.1 ns past the rising
       edge. The whole-circuit benches give the even outputs the routed decoder's earliest
       arrival (0.539 ns after CK rises) and the odd ones its latest (1.809 ns), at every corner.
     - decoder_setup and decoder_hold rows (flow bench); conversion, sfdr_23, settle and
       supply_spur rows through bench/harness.sp
   * - CODE timing at CLK
     - CODE is registered on CK, which trails CLK by clock_buffer and the decoder's clock tree,
       about 0.9 ns at a slow corner. A host register on CLK then changes CODE near the capturing
       edge, and a step from 127 to 128 can register as 255 or 0.
     - serious
     - CODE has a setup and a hold of 1.5 ns at the rising edge of CLK. The flow takes
       clock_buffer's least and greatest delay (0.246 and 0.360 ns, bench/clock_delay.sp) as the
       clock's source latency, so the paths from CODE are timed from CLK; they need -0.22 ns of
       setup and 0.79 ns of hold. The conversion bench applies each code at one of the two limits
       at the CLK pin.
     - decoder_setup and decoder_hold rows (flow bench); conversion row, with the window it
       applied printed as code_setup_ns and code_hold_ns
   * - A1
     - msb_cell brings OUTP out on metal3 to its left edge and OUTN to its right edge at the same
       height, so two cells placed edge to edge join one's OUTN to the next one's OUTP, and the
       array's first LVS finds a short.
     - serious
     - Every line that crosses a cell is a full-width track at its own height, OUTP and OUTN on
       two heights 2 um apart, each reached from its drain strip through a via 1 um from the switch
       pair's centre; the unit group's and the VOFF pull-ups' wells run out to the edges. msb_cell
       is redrawn so and signed off again, and lsb_cells is drawn so from the start.
     - make pair, in make test: two msb_cells edge to edge, no DRC error and an LVS match of two
       instances; the cell as first drawn (commit 5202504) failed it with OUTN joined to the next
       OUTP and its wells 0.69 and 1.14 um apart. signoff/msb_cell.toml and
       signoff/lsb_cells.toml, SIGNOFF PASS in the CI run of commit 4acf814 (2026-12-22); the
       array of 38 places, signoff/cell_array.toml, no DRC error and an LVS match in the CI run of
       commit a3c7ce8 (2026-12-22)
   * - A2
     - Every rising CK edge stepped the output 0.44 LSB at tt and 0.46 LSB at fast_hot against the
       settle row's 0.5 LSB band, and CK and CKB trunks beside the output joins would add about
       6 LSB at every edge.
     - serious
     - The clock buffer runs from AVDD through 4 ohm of res_high_po with a 200 pF gate
       capacitor that supplies the 1.5 pC of each edge, so AVDD moves 0.7 mV instead of 4.5 mV.
       A 12 fF MIM capacitor from CKB to VLOW cancels the 0.014 fF that the drawn msb_cell
       couples from CKB into its common-source node, until the redraw shields that net. The step
       followed the code (0.44, 0.02 and -0.45 LSB at codes 8, 128 and 247 at tt), so it was
       distortion as well as a clock tone. Two rows lost a little margin: settle reads 17 to
       24 ps later, because the clock's feedthrough had cancelled part of the 7 to 8 overshoot,
       and power 9 uW more, which the cancellation capacitor draws. CK's delays stay within
       0.2 ps of their values before (clock_delay bench, 2026-12-21).
     - step bench's ck_step_lsb, 0.109, 0.115 and 0.141 LSB, and the settle row, 0.902, 0.973
       and 0.895 ns, at tt, slow_cold and fast_hot (CI run of commit 0521f66, 2026-12-21). On the
       drawn array, its clock fed from one point at the left end along each row's latch edge and no
       clock line beside OUTP, OUTN or VBP: 0.117, 0.112 and 0.192 LSB, and settle 0.890, 0.943
       and 0.897 ns (CI run of commit a3c7ce8, 2026-12-22). Metal5 straps over the clock tracks
       raised the step to 0.748 LSB at tt and were taken out (doc/failures.rst)
   * - A3
     - Mirrored pairs carry the same bowl error, and taken nearest first they add up: with a 1 %
       bowl, 0.29 LSB of INL and HD2 of the 47.02 MHz tone near -58.7 dBc.
     - serious
     - Mirrored pairs taken alternately near and far (or a Q^2 random walk), the seven unpaired
       places paired about the vertical axis and spread through the sequence.
     - make gradient, run on 2026-12-22 (doc/gradient_table.rst): with the 1 % bowl the drawn
       order gives 0.066 LSB of INL, row by row 0.168 and nearest first 0.291 LSB, whose 47.02 MHz
       SFDR falls to 61.80 dBc (static levels sampled once a code, -58.6 dBc of HD2); the drawn
       order is the best of the three under the x and y gradients too
   * - A4
     - A clocked 10 us wake-up is 2,000 periods of the whole circuit, 30 to 130 CPU-minutes a
       corner, longer than a sign-off run may take.
     - serious
     - Wake-up measured as start-up is, with the clock stopped; the first code after the clock
       starts from the woken operating point in a short run; one clocked wake-up at tt as a make
       target.
     - not built yet: power-down bench and its make target (signoff/pending, power_down)
   * - A5
     - Four times tighter MSB matching for 10 bits needs 16 times the gate area, about 240 pF on
       VBP; the bias loop's unity gain falls to about 50 kHz and start-up to 24 to 34 us.
     - serious
     - The 10-bit plan states the area and budgets the bias loop anew, on transistors before the
       model is relied on.
     - not built yet: loop and startup rows of the 10-bit configuration (signoff/pending,
       ten_bit)
   * - clock Elmore delay
     - A hand-computed Elmore delay of the array's CK and CKB lines of at most 5 ps passes by
       construction (about 2 ps).
     - minor
     - The arrival differences between the rows and between CK and CKB are recorded beside the
       drawn array, not judged.
     - layout/array_calc.py on the drawn array (doc/cell_array_layout.rst, 2026-12-22): the rows
       arrive alike by construction, but along a row the far cell's CK arrives 8.85 ps after the
       feed point (8.5 ps after the near cell's) and its CKB 3.65 ps, over the 5 ps of this row's
       premise, because each row's track is 0.3 um of metal4. Metal5 straps that cut it to 1.5 ps
       coupled CKB into OUTN, so it stays open (signoff/pending, array_line_resistance)
   * - net feedthrough charge
     - Through a holding latch the data feedthrough is a pulse of both signs, so its net charge
       reads near zero by construction.
     - minor
     - The feedthrough row takes the absolute area of the departure over a period.
     - the feedthrough row of signoff/cell_array.limits.toml: 0.0314, 0.0225 and 0.0322 LSB ns at
       tt, slow_cold and fast_hot on the extracted array (CI run of commit a3c7ce8); a
       two-lobed pulse of zero net area reads its absolute area in tests/test_feedthrough.py
   * - full-scale step
     - At tt, AVDD 1.9 V, DVDD 1.7 V, code 0 to 255 misses 0.5 LSB at 4 ns: 38 drivers kick VLOW
       and VOFF.
     - minor
     - The datasheet gives the settle time for the 7 to 8 step only.
     - no bench

Design-time runs
----------------

Both runs are the project's benches margins and dvdd_step, run with ``signoff sim`` on the
schematic on 2026-12-20 with the real dac_bias.

Saturation margins (R1). One msb_cell and one lsb_cell at codes 0 and 255, outputs at the
full-scale level, Vds - Vdsat of each device in volts. Codes 0 and 255 give the same figures,
because the cell is symmetric. The bench now takes the LSB cell from a schematic lsb_cells block;
rerun so at tt on 2026-12-22 it gave the same margins within 0.5 mV.

.. list-table::
   :header-rows: 1

   * - corner
     - msb unit
     - msb cascode
     - msb switch
     - lsb unit
     - lsb cascode
     - lsb switch
     - common-source node msb / lsb
   * - tt
     - 0.107
     - 0.181
     - 0.462
     - 0.133
     - 0.379
     - 0.389
     - 0.966 / 0.715
   * - slow_cold
     - 0.123
     - 0.200
     - 0.521
     - 0.138
     - 0.354
     - 0.457
     - 0.946 / 0.746
   * - fast_hot
     - 0.083
     - 0.112
     - 0.391
     - 0.125
     - 0.362
     - 0.313
     - 1.002 / 0.690

The figures in this table come from the first run, with the earlier 22-device latch and driver and
the earlier VLOW and VOFF circuit. Reruns after each of those changed gave the same smallest margins,
0.106, 0.122 and 0.082 V (the MSB unit source at every corner); their other columns were not
tabulated. The LSB cell's common-source
node sits 0.25 to 0.31 V below the MSB cell's. Its switching skew against an MSB cell was -2 to -3 ps
(the LSB cell first) at tt and slow_cold, measured with the earlier latch and driver and not
measured again since.

Driver DVDD sensitivity (R4) and common-source excursion (R3). Latch and driver of one msb_cell,
clocked by clock_buffer on a quiet AVDD, with DVDD stepped down by 100 mV; the 12-device latch, the
14-device driver and the present VLOW and VOFF circuit.

.. list-table::
   :header-rows: 1

   * - corner
     - CK to gate crossing (ps)
     - CLK to gate crossing (ps)
     - change for -100 mV (ps)
     - common-source excursion (mV)
     - gate swing (V)
   * - tt
     - 125.7
     - 391
     - 12.9
     - 20.5
     - 0.738
   * - slow_cold
     - 170.9
     - 496
     - 18.9
     - 22.0
     - 0.675
   * - fast_hot
     - 105.7
     - 341
     - 12.2
     - 27.5
     - 0.814

At slow_cold the latch and driver take 171 ps of the 300 ps budget and move by 18.9 ps for 100 mV,
within the 30 ps budget.

The same run with the drawn msb_cell extracted, on 2026-12-21 (``make dvdd_step``), after its latch
and driver were redrawn. The first drawing, with about 16 fF of wiring on Q and QB, took 307.5 ps
and moved 50.8 ps for 100 mV at slow_cold.

.. list-table::
   :header-rows: 1

   * - corner
     - CK to gate crossing (ps)
     - CLK to gate crossing (ps)
     - change for -100 mV (ps)
     - common-source excursion (mV)
     - gate swing (V)
   * - tt
     - 171.8
     - 438
     - 18.3
     - 17.0
     - 0.737
   * - slow_cold
     - 228.9
     - 555
     - 30.6
     - 16.9
     - 0.676
   * - fast_hot
     - 147.4
     - 383
     - 17.4
     - 19.3
     - 0.811

On the extracted cell the latch and driver stay within the 300 ps budget, but at slow_cold they move
by 30.6 ps for 100 mV, 0.6 ps over the 30 ps budget that was set to keep the square wave's
sidebands below -57 dBFS. The supply_spur row, which that budget serves, read -57.13 dBFS at
slow_cold on the extracted core in the CI run of commit 66880d5 and -56.76 dBFS in that of commit
66aabfc (2026-12-21), against its -50 dBFS. The miss is listed in signoff/pending.

VLOW and VOFF under load (VLOW sink). A scratch deck of dac_bias alone with a dc current drawn from
VOFF into VLOW, as the gates draw it, on 2026-12-20. All 38 cells toggling every period draw about
80 to 92 uA. The off margin is the off switch's threshold less its Vsg.

.. list-table::
   :header-rows: 1

   * - corner
     - VLOW (V)
     - VLOW shift at 65 / 240 uA (mV)
     - VOFF (V)
     - VOFF shift at 65 / 240 uA (mV)
     - off margin at 0 / 65 / 240 uA (V)
   * - tt
     - 0.300
     - +0.1 / +0.6
     - 1.017
     - -18 / -100
     - 0.385 / 0.367 / 0.284
   * - slow_cold
     - 0.128
     - +0.1 / +0.5
     - 0.787
     - -17 / -116
     - 0.416 / 0.399 / 0.300
   * - fast_hot
     - 0.516
     - +0.2 / +0.8
     - 1.304
     - -19 / -97
     - 0.331 / 0.312 / 0.234

At fast_hot the off margin falls to 0.234 V at the 240 uA stress load, below the 0.25 V of the
budget; at the 92 uA that all cells draw it is about 0.30 V.

Switching of one cell (LSB common-source node, glitch charge). The glitch bench of
bench/design.toml (``make glitch``), first run with ``signoff sim`` on the schematic on 2026-12-21: one
msb_cell and one lsb_cell side by side, driven by the same latch data toggling every period at
200 MS/s, with the real dac_bias and clock_buffer, each into its own 100 ohm res_high_po loads with
the drains of the other 37 cells' switches and 120 fF of wire. Delay runs from the falling CK edge
to the midpoint of the differential output current. The glitch charge is the differential charge
beyond an ideal step at that midpoint, signed in the direction of the step, and one LSB held for a
period is 40 fC. Rise and fall are the two directions of the output; each figure is the mean of
three or four updates.

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - delay rise / fall (ps)
     - common-source excursion rise / fall (mV)
     - glitch charge rise / fall (fC)
   * - tt
     - msb
     - 136.2 / 136.3
     - 21.3 / 20.7
     - 0.712 / -0.691
   * - tt
     - lsb, without hold capacitor
     - 152.6 / 152.1
     - -106.4 / -107.2
     - 0.163 / -0.162
   * - tt
     - lsb
     - 143.5 / 143.7
     - -28.0 / -28.4
     - 0.142 / -0.136
   * - slow_cold
     - msb
     - 179.5 / 178.7
     - 20.9 / 19.7
     - 1.176 / -1.123
   * - slow_cold
     - lsb, without hold capacitor
     - 190.1 / 189.5
     - -102.9 / -103.4
     - 0.232 / -0.223
   * - slow_cold
     - lsb
     - 186.0 / 185.4
     - -24.6 / -24.7
     - 0.269 / -0.269
   * - fast_hot
     - msb
     - 108.2 / 108.7
     - 20.5 / 20.3
     - -0.041 / 0.111
   * - fast_hot
     - lsb, without hold capacitor
     - 124.0 / 124.1
     - -71.3 / -72.9
     - -0.102 / 0.088
   * - fast_hot
     - lsb
     - 110.9 / 111.2
     - -21.0 / -21.4
     - -0.212 / 0.201

Without the capacitor the LSB cell's node fell by 71 to 107 mV. The dip lowers the node, which
only adds to the cascode's Vds, and its net charge stayed under 0.6 % of an LSB held for a period,
but it was twice the budget and delayed the LSB cell's edge by 16 ps. A 134 fF capacitor held the
dip to 8 mV at tt, but the charge that it stores moves with the output level, and the 7 to 8 step
at tt took 2.79 ns to settle instead of 0.57 ns. The 35 fF capacitor keeps the dip within 28 mV,
and the same step settles in 0.70 ns (step bench at tt on the schematic core, 2026-12-21). The
capacitor was first returned to AVDD, as in the runs of this table. On the drawn core that fed the
clock buffer's bounce on AVDD into the output at every CK edge (doc/failures.rst), so it now
returns to VSS.

The same bench rerun on 2026-12-21 with the drawn msb_cell extracted (capacitance only, after its
latch and driver were redrawn) and the LSB cell carrying its hold capacitor, returned to VSS, and
the drawn cell's wire loads:

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - delay rise / fall (ps)
     - common-source excursion rise / fall (mV)
     - glitch charge rise / fall (fC)
   * - tt
     - msb, extracted
     - 183.9 / 184.2
     - 17.8 / 17.3
     - 0.832 / -0.888
   * - tt
     - lsb
     - 193.0 / 193.1
     - -21.9 / -22.0
     - 0.221 / -0.221
   * - slow_cold
     - msb, extracted
     - 238.5 / 238.1
     - 17.6 / 17.0
     - 1.418 / -1.469
   * - slow_cold
     - lsb
     - 241.8 / 239.8
     - -22.3 / -22.5
     - 0.235 / -0.224
   * - fast_hot
     - msb, extracted
     - 146.8 / 147.8
     - 16.6 / 16.5
     - -0.072 / 0.049
   * - fast_hot
     - lsb
     - 153.6 / 154.2
     - -16.5 / -16.9
     - -0.061 / 0.049

The LSB cell's output edge trailed the MSB cell's by 2 to 9 ps. These glitch charges and delays were
the edge figures that the real-number model took.

The same bench rerun on 2026-12-22 (``make glitch``, the tree of commit 4acf814) with both drawn
blocks extracted: the LSB cell is cell 0 of one lsb_cells, whose other six cells are held on OUTN,
so that their reaction to the kick of VLOW and VOFF at each update lands in the LSB cell's OUTN
current and its fall charge.

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - delay rise / fall (ps)
     - common-source excursion rise / fall (mV)
     - glitch charge rise / fall (fC)
   * - tt
     - msb, extracted
     - 186.2 / 186.6
     - 17.4 / 16.9
     - 0.738 / -0.656
   * - tt
     - lsb cell 0 of the extracted lsb_cells
     - 200.5 / 204.6
     - -25.7 / -26.1
     - 0.120 / 0.469
   * - slow_cold
     - msb, extracted
     - 243.5 / 243.2
     - 17.1 / 16.5
     - 1.391 / -1.425
   * - slow_cold
     - lsb cell 0 of the extracted lsb_cells
     - 257.4 / 258.2
     - -24.2 / -24.3
     - 0.208 / 0.284
   * - fast_hot
     - msb, extracted
     - 150.1 / 151.2
     - 17.5 / 17.4
     - 0.088 / -0.098
   * - fast_hot
     - lsb cell 0 of the extracted lsb_cells
     - 167.1 / 168.8
     - -22.0 / -22.5
     - -0.030 / 0.640

The drawn LSB cell's edge trails the MSB cell's by 14 to 18 ps. The common-source node of the
lsb cell dips 22 to 26 mV, within the 50 mV of its locked row. These glitch charges and delays are the
edge figures that the real-number model takes.
