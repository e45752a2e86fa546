# bhadac

bhadac is an 8-bit, 200 MS/s current-steering DAC for the SKY130 process (sky130A, sky130_fd_pr
devices). It is the waveform and excitation output of sensor chips whose digital supply is noisy, and it
is built to hold its spectrum there. The code is split 5+3 and both segments are thermometer decoded,
so that they have the same delay: 31 MSB cells steer eight 8 uA unit sources each and 7 LSB cells steer
one. The full scale of 255 units, 2.04 mA, flows into a 100 ohm res_high_po load on each side.

Each cell retimes its data in its own latch and drives its PMOS switch pair with a low-swing,
low-cross-point differential signal whose falling edge is pulse-assisted, after section 3.3 of "A
6GS/s 8-bit current-steering DAC in 0.13um CMOS". The gates swing between VLOW (on) and VOFF (off),
and both levels come from the analog bias through transistor channels, so the incoming switch turns on
before the outgoing one turns off and DVDD reaches no switch gate.

```
 CLK --> clock_buffer (AVDD) --CK, CKB--+--> dac_decoder registers (SystemVerilog, DVDD)
                                        +--> 38 cell latches
 CODE[7:0] --> dac_decoder --MSB[30:0], LSB[6:0]--> cells
 VREF --> dac_bias (AVDD) --VBP, VBC, VLOW, VOFF--> cells

 cell: cell_latch (DVDD) -> switch_driver (DVDD, levels VLOW and VOFF)
       -> lvt switch pair <- lvt cascode <- unit sources (AVDD)
                 |      |
              VOUTP    VOUTN --> 100 ohm res_high_po each to VSS
```

## Results

Figures from the CI run of 2026-12-22 (`.ci/run` on a clean clone of commit a3c7ce8, which runs
`signoff run` on signoff/bhadac.toml, signoff/cell_array.toml, signoff/lsb_cells.toml and
signoff/msb_cell.toml). All four ended SIGNOFF PASS. The source of every transistor figure is the
whole circuit with the drawn cell_array extracted (capacitance only), its 31 msb_cells and
lsb_cells and every line between them, the other blocks (dac_bias, clock_buffer) as their
schematics, and the decoder as RTL; signoff prints such rows as met on the schematic, because some
of their blocks are schematics. The lines from the clock buffer to the array's feed point and from
the array's centre to the loads are not drawn and carry nothing. The model rows come from the
real-number model with parameters from block runs at the same corner on the extracted msb_cell and
lsb_cells, the decoder rows from the RTL in Icarus and from the routed decoder, and the
cs_excursion, lsb_cs_excursion and feedthrough rows from each drawn block alone, extracted. Rows
with mismatch give the worst of their ten fixed-seed samples, and the model rows the worst of 100
draws. doc/datasheet.md lists every row with its worst corner and the figures that no row judges.

| row, bench | limit | tt | slow_cold | fast_hot | source | status |
|---|---|---|---|---|---|---|
| dnl, static, 10 samples | < 0.5 LSB | 0.111 | 0.133 | 0.114 | transistors, extracted cell_array in the core | met |
| inl, static, 10 samples | < 0.8 LSB | 0.217 | 0.253 | 0.190 | transistors, extracted cell_array in the core | met |
| full_scale, static | 1.938 to 2.142 mA | 2.031 | | | transistors, extracted cell_array in the core | met |
| conversion, convert | <= 1 LSB | 0.282 | 0.261 | 0.305 | transistors, extracted cell_array in the core | met |
| sfdr_23, tone | >= 45 dBc | 60.86 | 61.05 | 60.84 | extracted cell_array in the core | met |
| supply_spur, tone | <= -50 dBFS | -62.14 | -57.89 | -65.79 | transistors, extracted cell_array in the core | met |
| settle, step | <= 4 ns | 0.890 | 0.943 | 0.897 | extracted cell_array in the core | met |
| power, tone | <= 12 mW | 5.769 | | | transistors, extracted cell_array in the core | met |
| loop_margin, loop | >= 60 deg | 86.29 | 86.48 | 86.32 | transistors, extracted cell_array in the core | met |
| startup, 1 us and 100 us ramps | <= 10 us | 4.16 and 0 | 4.93 and 0 | 3.03 and 0 | transistors, extracted cell_array in the core | met |
| model_sfdr_47, model, 100 draws | >= 48 dBc | 60.53 | 59.44 | 61.87 | model on block runs of the extracted msb_cell and lsb_cells | met |
| model_sfdr_47_stretch | >= 55 dBc, printed only | 60.53 | 59.44 | 61.87 | model on block runs of the extracted msb_cell and lsb_cells | met |
| agreement, tone | <= 3 dB | 0.19 | | | model and extracted cell_array in the core | met |
| decoder_bench, decoder | 0 failed checks | 0 | | | RTL and model in Icarus | met |
| decoder_reset, decoder | 0 unknown outputs | 0 | | | RTL in Icarus | met |
| decoder_routed, flow | 0 violations | 0 | | | routed decoder, OpenROAD | met |
| decoder_setup, flow | >= 0 ns | 0.352 | | | routed decoder, slow and fast Liberty | met |
| decoder_hold, flow | >= 0 ns | 0.280 | | | routed decoder, slow and fast Liberty | met |
| cs_excursion, switching | <= 50 mV | 17.02 | 16.85 | 19.26 | extracted msb_cell alone | met |
| lsb_cs_excursion, lsb_switching | <= 50 mV | 25.95 | 24.28 | 27.46 | extracted lsb_cells alone | met |
| feedthrough, feedthrough | <= 0.1 LSB ns | 0.0314 | 0.0225 | 0.0322 | extracted cell_array alone | met |

signoff/msb_cell.toml, signoff/lsb_cells.toml and signoff/cell_array.toml also found zero DRC
errors in the kit's KLayout deck and in Magic's full rules and an LVS match of each drawn block,
30, 217 and 1,151 devices once their shorted dummies are dropped and parallel units merged, with
166 fF, 730 fF and 5.78 pF of extracted wiring. `make pair` places
two msb_cells edge to edge and finds no DRC error and an LVS match of two instances, and
`make centroid` reads the centroid order of the LSB units back from the drawn layout. The decoder rows and the flow take
no circuit corner; the flow times its own slow and fast Liberty corners (doc/decoder_timing.rst).

The model's 47.02 MHz tone reads 68.62 to 68.63 dBc with the nominal cells and a median of
68.57 to 68.62 dBc over the draws, so the quantization of the 4096-sample record limits most draws.
The worst draw is set by its unit currents: the worst draw at tt of the CI run of commit dfe1506, played again
from its parameter file, read 61.27 dBc with its skews set to zero and 68.53 dBc with nominal
currents and its own skews (model testbench in Icarus, 2026-12-21). The model and the transistors
put their largest spur of the 23.44 MHz tone in the same bin, 29, at every corner.

The SFDR of the 23.44 MHz tone is set by quantization. The circuit's own error of that tone, what
is left of the output's period averages after a fit on the code and the code before, read -69.32,
-72.25 and -66.95 dBc at tt, slow_cold and fast_hot, its largest spur always the third harmonic in
bin 45, where the model read -81.80, -82.29 and -81.70 dBc with its largest in bin 49. The model's
own error rose from about -90 dBc with the drawn LSB block, whose cells now switch 14 to 18 ps
after the MSB cells in the block runs (doc/model.rst). The model leaves out the charge of the
common-source nodes as VLOW is kicked by the cells that switch and as the output levels move them,
and the output node's capacitance against its voltage (doc/model.rst, Own error); at 8 bits
quantization hides them, and at 10 bits it would not.

Figures that no row judges, from the same run: the power at slow_cold and fast_hot was 4.887 mW and
6.838 mW. The loop's DC gain was 50.3, 48.4 and 40.9 dB and its unity-gain frequency 379, 413 and
324 kHz at tt, slow_cold and fast_hot. The code 7 to 8 step peaked 2.98, 2.94 and 3.15 LSB from its
final level, with a net glitch area of 0.863, 0.456 and 1.030 LSB ns, and in the hold of code 8
each rising CLK edge stepped the output by at most 0.117, 0.112 and 0.192 LSB (ck_step_lsb). It
stepped it by 0.444, 0.357 and 0.464 LSB before the clock buffer got its own supply filter and the
core its CKB cancellation capacitor; that step followed the code, and the settle row's 0.5 LSB band
no longer sits on it (doc/design_review.rst, A2). On the drawn array in place of the estimated
wire loads of the array's lines, the power at tt is 0.24 mW less than with them (CI run of commit
4acf814, 6.008 mW), as the clock lines carry less than their estimate. With the 100 us ramp the
reference current is within 1 % by the time AVDD reaches its final value, so the start-up time reads
0. The spectrum of the tone at tt and the transfer of the static sample with the worst INL, from the
same run:

![spectrum of the 23.44 MHz tone at tt](doc/spectrum_tt.png)

![DNL and INL of the worst static sample](doc/linearity.png)

The DNL pattern repeats every eight codes because the same seven LSB cells serve every MSB step, so
their mismatch returns in each group; the INL bow is the random walk of the MSB cells' mismatch.

The drawn msb_cell (layout/msb_cell.tcl, doc/msb_cell_layout.rst) is 21.8 um by 52.7 um. Its
eight unit sources form a 2 x 4 common-centroid group in a ring of dummies, with the cascode above,
the switch pair mirror-symmetric about the cell's axis in its own n-well on the common-source node,
and the driver and latch on top. Every line that crosses it is a full-width track at its own
height, OUTP and OUTN on two, so that cells placed edge to edge join like to like.

![the drawn msb_cell](doc/msb_cell_layout.png)

The drawn lsb_cells (layout/lsb_cells.tcl, doc/lsb_cells_layout.rst) is 152.6 um by 52.7 um: seven
columns on msb_cell's pitch, each the top of msb_cell with a cascode of 1 um and a 35 fF hold
capacitor, over one 2 x 4 group of msb_cell's unit device in the same ring of dummies, under the
middle column. The seven units take the group's places in a centroid order, and each drain runs to
its column's cascode on metal3 and metal4.

![the drawn lsb_cells](doc/lsb_cells_layout.png)

The drawn cell_array (layout/cell_array.tcl, doc/cell_array_layout.rst) places the 31 msb_cells and
lsb_cells in two rows of 19 places that face each other, the lower row mirrored, so that the unit
groups form one field in the middle and the latches lie along the outer edges: 466.2 um by
105.4 um, 49,156 um2 with its lines' ends. The MSB cells take their places in mirrored pairs
through the array's centre, alternately near and far, and lsb_cells the middle seven places of the
upper row. CK and CKB are fed from one point at the left end to both rows with equal lengths,
OUTP and OUTN are joined between the rows at the centre, where the loads connect, and the bias and
supply lines are joined and decoupled at the right end. The AVDD drop to the farthest unit at full
scale is 0.76 mV by hand; along a row the far cell's CK arrives 8.5 ps after the near cell's, which
no bench sees (signoff/pending, array_line_resistance).

![the drawn cell_array](doc/cell_array_layout.png)

Five planted faults are caught on every run, each a patch that signoff applies to a copy:

| fault | slip | caught by, in the same run |
|---|---|---|
| tests/faults/rset_short.patch | RSET drawn 4 um short | full_scale, 2.2502 mA at tt |
| tests/faults/lsb_unit_short.patch | the seven LSB units drawn 1 um long instead of 2 um, in the layout and the schematic alike | model_sfdr_47, 43.14 to 43.95 dBc at the three corners |
| tests/faults/switch_well_avdd.patch | the switch pair's n-well strapped to AVDD in the layout | LVS of the drawn msb_cell |
| tests/faults/lsb_order_row_by_row.patch | the LSB units placed in the group row by row | make centroid (signoff/lsb_cells.toml) |
| tests/faults/decoder_first_row_column.patch | the first row of the MSB matrix takes its column term by k / 4 for k % 4 | decoder_bench, 12,294 failed checks |

What stays open is in signoff/pending, which CI prints at its end: two budgets of the plan that the
crossings and the drawn cell miss, which no row of the specification reads, one item on the sign-off
tool itself, the margin that the cut of the clock step took from settle and power, and the blocks
and modes not built yet (power-down and the 10-bit extension), the clock's delay along the drawn
array's rows, which the capacitance-only extraction does not carry, and the model's own-error terms
still to be taken in.

## Set-up

Two commands do all of it on a machine that has the tools below:

| command | what it does |
|---|---|
| `make` | builds the decoder for Icarus and the code vectors, runs the tone bench at typical and writes its spectrum to doc/spectrum_tt.png |
| `make test` | runs the measurement tests (pytest), `make pair` and `make centroid`, then `signoff run` on every configuration in signoff/ (signoff/bhadac.toml, signoff/cell_array.toml, signoff/lsb_cells.toml and signoff/msb_cell.toml) |

Both make the Python venv under build/ from requirements.txt first, draw the msb_cell, lsb_cells and
cell_array layouts into build/layout/ and extract them. `.ci/run` installs what else it needs and runs `make test`.
Other targets: `make decoder` (the decoder's two logic benches in Icarus, outside signoff),
`make layout` and `make layout_png` (the drawn blocks and their pictures, which need a Python with
the klayout module in $PYTHON_EXE), `make pair` (two msb_cells edge to edge, DRC and LVS),
`make centroid` (the LSB units' order read from the layout), `make margins`, `make dvdd_step`, `make glitch`, `make clock_delay`,
`make unit_merge` and `make common_source_charge` (design-time runs at the three corners), `make gradient` (the model at
tt with gradients of the unit current over the cell array in its drawn order and two others, doc/model.rst and
doc/gradient_table.rst), `make -j3 crossings` (doc/corners.rst) and
`make datasheet RUN="..."`, which fills the tables and curves of doc/datasheet.md from the last whole
sign-off in build/signoff and names that run.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at every corner and sample and holds each figure to the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending |
| ngspice 45 with XSPICE d_cosim (ivlng) | every circuit simulation; the decoder runs in it as RTL through Icarus |
| Icarus Verilog 13 | compiles rtl/dac_decoder.sv for d_cosim, and runs the decoder's logic benches and the real-number model |
| Python 3 with numpy, matplotlib, pytest | measurement code (python/dacmeas), bench posts, tests and plots |
| SKY130 kit under $PDK_ROOT | sky130_fd_pr devices and the sky130_fd_sc_hd cells of the benches |
| Magic 8.3 with the kit's sky130A tech file | draws msb_cell and lsb_cells from layout/*.tcl with the kit's device generators; layout/centroid.py extracts lsb_cells with it; signoff uses it for DRC, extraction and LVS |
| Netgen, KLayout | LVS and the kit's KLayout DRC deck, run by signoff; KLayout in batch mode places the pair of `make pair`, and its Python module draws the layout pictures |
| OpenROAD 26Q2, Yosys 0.69 with read_slang, OpenROAD-flow-scripts under $FLOW_HOME | the decoder's flow on sky130hd (flow/run.py, doc/decoder_timing.rst) |

The configuration turns off ngspice's hs compatibility mode for the project's runs and sets xtrtol
to 7. With hs mode the kit's model parameters took 150 to 200 s to expand for the core and most points
of the static sweep fell into gmin stepping; XSPICE devices cut trtol to 1 for the whole circuit. The
tone at tt read 60.97 dBc and 5.737 mW with hs mode and trtol 1 (28 minutes) and 61.10 dBc and
5.744 mW without (18 minutes); the static sweep at tt gave the same DNL, INL and full scale both ways.
ngspice's spe mode, which keeps only the model bin that each kit device's size falls in, would read
the core in 4 s instead of 20 to 60 s, but it is not used, because it puts a device on a bin edge in
the other bin, whose model differs at the corners (doc/failures.rst).
The tone deck limits the time step to 80 ps (doc/failures.rst).

## Ports

| port | direction | level | description |
|---|---|---|---|
| AVDD | supply | 1.7 to 1.9 V | current array, bias, clock buffer |
| DVDD | supply | 1.7 to 1.9 V | decoder, latches and drivers; may carry 100 mVpp of noise |
| VSS | ground | 0 | one ground for both supplies |
| VREF | input | 0.600 V | reference from the host's bandgap, gate input only |
| CLK | input | CMOS | 200 MHz sample clock |
| RST_N | input | CMOS | asynchronous, active low; resets the decoder registers to code 0 |
| CODE[7:0] | input | CMOS | straight binary, with 1.5 ns of setup and hold at the rising edge of CLK; registered on the rising edge of CK |
| VOUTP, VOUTN | output | 0 to 0.21 V | differential output across the internal loads |

The analog core `bhadac_core` (spice/bhadac_core.sp) has the ports AVDD DVDD VSS VREF CLK CK
MSB[30:0] LSB[6:0] VOUTP VOUTN, where CK is the buffered clock that also clocks the decoder. The
whole-circuit benches join the core to the decoder in bench/harness.sp. A code reaches the output 1.5
clock periods after the rising edge that registers it, when the cell latches open on the falling edge
of CK.

## Design

| block | file | MOSFETs | what it does |
|---|---|---|---|
| dac_bias | spice/dac_bias.sp | 40 | error amplifier (lvt input pair, n-well on the tail) forces VREF across RSET = 9.375 kohm (res_high_po) through a replica of one MSB cell with its switch on VLOW, and drives VBP; VBC from a resistor drop and a cascode replica; VLOW and VOFF from switch replicas through followers; start-up that lets go at 10 % of the replica current |
| clock_buffer | spice/clock_buffer.sp | 19 | inverter tree for the decoder and the 38 latches, CK and CKB pulled into step by a cross-coupled pair, fed from AVDD through 4 ohm of res_high_po with a 200 pF gate capacitor (about 24,000 um2 of nfet_01v8 gate) that supplies the charge of each edge |
| cell_latch | spice/cell_latch.sp | 12 | static latch on DVDD, transparent while CK is low: pass gates into a cross-coupled pair that gives Q and QB |
| switch_driver | spice/switch_driver.sp | 14 | each switch gate pulled to VLOW by an lvt nfet and to VOFF through an lvt nfet and a long pfet, with a pulse-assisted falling edge from a two-nfet stack |
| msb_cell | spice/msb_cell.sp, layout/msb_cell.tcl | 37 | latch, driver, lvt switch pair in its own n-well on the common-source node, lvt cascode, eight unit sources (pfet_01v8 W = 5 um, L = 2 um) as eight instances; drawn for abutment and extracted (doc/msb_cell_layout.rst) |
| lsb_cells | spice/lsb_cells.sp, layout/lsb_cells.tcl | 210 | the seven LSB cells: each the same latch, driver and switch pair, an lvt cascode of 1 um, a 35 fF MIM capacitor from its common-source node to VSS, and one unit source; drawn with the seven units in one centroid group and extracted (doc/lsb_cells_layout.rst) |
| cell_array | spice/cell_array.sp, layout/cell_array.tcl | 1,140 | the 31 msb_cell and lsb_cells in two facing rows, each MSB cell's place beside it, and a 0.2 pF MIM capacitor on each bias line; drawn and extracted (doc/cell_array_layout.rst) |
| bhadac_core | spice/bhadac_core.sp | | dac_bias, clock_buffer and cell_array, two 100 ohm loads of four res_high_po strips each, and a MIM capacitor from CKB to VLOW that cancels the drawn cells' CKB coupling into their common-source nodes |
| dac_decoder | rtl/dac_decoder.sv, flow/ | | input register, 3-bit row and 2-bit column thermometer stage, 31-gate matrix, 3-to-7 LSB thermometer, output register; 155 sky130_fd_sc_hd cells after the OpenROAD flow (doc/decoder_timing.rst) |
| model | model/bhadac_model.sv | | real-number model of bhadac_core: each cell's own current and skew, the measured edges of each cell type and direction, and the code's output conductance into the loads (doc/model.rst) |

The benches are plain ngspice decks in bench/, each with its Python post, but for four command
benches: bench/tone.py runs its deck twice side by side with the model's block decks and then the
model, bench/model.py runs the model's block decks and then the model, bench/decoder.py compiles
and runs two SystemVerilog testbenches in Icarus, and flow/run.py runs the OpenROAD flow. The
whole-circuit benches (convert, tone, step) run the decoder as RTL in d_cosim with
Icarus, clocked by CK (bench/harness.sp). Its even outputs reach the cells at the routed decoder's
earliest arrival after CK rises and its odd ones at the latest, each through a
sky130_fd_sc_hd__buf_2 on a supply of its own. CLK comes through a kit clkbuf_4 on a quiet supply,
and AVDD and DVDD through 0.5 ohm.

| bench | stimulus | prints |
|---|---|---|
| static | 256 dc codes on the cell inputs, CK held low, the MSB count swept within each LSB count | dnl_lsb, inl_lsb, full_scale_ma |
| convert | 30 codes at 200 MS/s that toggle every decoder output, each applied at the setup or the hold limit of CODE at the CLK pin | error_lsb, and the code_setup_ns and code_hold_ns that it applied |
| tone | the 128-sample coherent sine of 15 cycles (23.4375 MHz) in two runs side by side, with DVDD quiet and with a 100 mVpp 25 MHz square wave on it, beside the model's block runs; then the model on the same codes with the nominal parameters of the corner | sfdr_dbc and power_mw of the quiet run, spur_dbfs, sfdr_model_dbc, gap_db, the largest spur bin of each, and the own error of each record (own_error_transistor_dbc, own_error_model_dbc) with its bin |
| loop | Tian's injection at a split of VBP (dac_bias_loop), 38 cells as the load | phase_margin_deg, dc_gain_db, unity_gain_hz |
| startup | AVDD and DVDD ramps of 1 us and 100 us, clock stopped | settle_us, reference_ua |
| step | codes 0, 255, 7 and 8 | settle_ns, glitch_area_lsb_ns, glitch_peak_lsb, and ck_step_lsb, the largest step of the output at a rising CLK edge in the hold of code 8 |
| model | block runs at the corner (cell currents, output conductances, load, edges, and the spreads of the unit current and of the latch and driver delay from the kit's mismatch), then the model in Icarus on the 4096-sample tone of 963 cycles (47.0215 MHz) for 100 fixed-seed draws | sfdr_dbc (worst draw), sfdr_median_dbc, sfdr_nominal_dbc and every parameter |
| switching (signoff/msb_cell.toml) | one drawn msb_cell toggled at 200 MS/s between the schematic dac_bias and clock_buffer, 100 ohm res_high_po loads and the other 37 cells' switch drains | cs_excursion_mv |
| feedthrough (signoff/cell_array.toml) | the drawn cell_array with CK held high after the latches took code 248, every D line switched through a buf_2 to the complement, code 7, and back every 5 ns, between the schematic dac_bias and clock_buffer and the 100 ohm loads | area_lsb_ns, the largest area of the output's departure from its level before a change over the period after it, its rise and fall parts, peak_lsb |
| lsb_switching (signoff/lsb_cells.toml) | the drawn lsb_cells' seven cells in thermometer order, 0 to 7 and back, at 200 MS/s, between the schematic dac_bias and clock_buffer, with the 100 ohm loads and the 31 MSB cells' switch drains | cs_excursion_mv, and its rise and fall parts |
| decoder | bench/decoder_tb.sv drives every code and all 65,536 ordered code pairs in one Eulerian walk at a 5 ns clock and checks msb and lsb against reference thermometers two edges later, and the settled output of the model with ideal cells against the code within half an LSB; bench/decoder_reset_tb.sv asserts rst_n with the registers and code unknown and checks every output bit during and after reset | failures (both testbenches), unknown_outputs |
| margins | one MSB cell and one lsb_cells block at codes 0 and 255 (design-time) | Vds - Vdsat of each device |
| dvdd_step | latch and driver with DVDD stepped by -100 mV (design-time) | delay_ps, dvdd_sensitivity_ps |
| glitch | one MSB cell and cell 0 of one lsb_cells block side by side, toggled at 200 MS/s, the block's other six cells held, output currents sensed (design-time, and the model's edge run) | delay, common-source excursion and glitch charge of each cell, both directions |
| clock_delay | the whole core with the code held at 128 for 23 ns (design-time) | CLK to CK delay of each edge, CK's duty error, rise and fall times |
| flow | the decoder through the stock OpenROAD flow at 200 MHz, timed at the slow and fast Liberty corners with a 5 % derate | violations, setup_slack_ns, hold_slack_ns, the setup and hold of CODE at CLK, the output arrival window, cells |

The design-time benches are configured in bench/design.toml, outside signoff/, so that no sign-off
starts them. Their msb_cell, lsb_cells and cell_array are the drawn blocks' extractions too, and the configuration also holds the
four crossings of the corners.

The measurement definitions are those of python/dacmeas. The output is VOUTP - VOUTN and LSB is the
measured full scale over 255; INL is against the endpoint line. A spectrum resamples the output at 64
points a clock period over exactly the 128 periods of the record, after 8 periods of lead-in, and
searches bins 1 to 64 of that record, so the zero-order-hold image is not a spur. spur_dbfs is the
largest bin of the difference of the complex spectra with and without the square wave, relative to
the tone; the signal bin itself is left out, since a change of the tone's own amplitude or delay is
not a spur. The own error of a record is the largest bin of its period averages less their
least-squares fit on the code and the code before, which takes out quantization, gain, offset and a
fixed delay, in dBc of the tone. Settling counts from the falling CLK edge that opens the latches,
to within 0.5 LSB, and ck_step_lsb is the largest departure from the settled level of code 8 after
each rising CLK edge of its hold, up to the next falling edge. Conversion samples each period 0.5 ns
before the next update.

Each design failure met on the way is in doc/failures.rst with its cause and fix, and the findings of
the plan's review, with the tests and runs that cover them, are in doc/design_review.rst. The runs of
each block's shortest bench at the crossings of the corners (`make -j3 crossings`) are in
doc/corners.rst. The decoder's clocking, constraints and flow results are in doc/decoder_timing.rst,
and the real-number model, its parameters and its results in doc/model.rst. doc/datasheet.md is the
reference manual for users of the IP.

## Cost

Whole CI runs, each `.ci/run` on a clean clone with an empty HOME under `/usr/bin/time -v`, whose
user and system time sum over every process of the run. Every run ended SIGNOFF PASS on each of its
configurations, and the runs of 2026-12-21 (commits 0521f66, 4046de8, 44b05b4 and 4bc00ab) printed
the same figures. The run of commit 4acf814 (2026-12-22) is the first with the drawn lsb_cells in
the core and its own configuration, the redrawn msb_cell, and the pair and centroid checks; that of
commit a3c7ce8 the first with the drawn cell_array in the core and its own configuration.

| run | wall time | CPU time, user plus system |
|---|---|---|
| commit 0472458 (896b5a5 with the datasheet's settle sentences and one review row), eight cores, the last run, the same figures but for the flow's own time (85 s of CPU) | 18.9 minutes (1,135 s) | 102.8 minutes (6,170 s) |
| commit 30eae8e (c022e04 with the review's tests, device notes and the lsb unit fault written against the schematic as it now reads), eight cores, the same figures | 23.8 minutes (1,427 s) | 133.2 minutes (7,992 s) |
| commit c022e04 (6baefd2 and commits of the documents), two cores, `taskset -c 0,1 bash .ci/run`, the same figures | 58.5 minutes (3,513 s) | 109.6 minutes (6,575 s) |
| commit 6baefd2 (a3c7ce8 and commits of the documents and signoff/pending), eight cores, the same figures | 22.4 minutes (1,347 s) | 123.0 minutes (7,379 s) |
| commit a3c7ce8, eight cores | 22.9 minutes (1,376 s) | 127.8 minutes (7,666 s) |
| commit 4acf814, eight cores | 14.4 minutes (866 s) | 93.7 minutes (5,619 s) |
| commit 0521f66, eight cores | 12.7 minutes (760 s) | 85.0 minutes (5,102 s) |
| commit 4046de8 (0521f66 and two README and failure-note commits), two cores, `taskset -c 0,1 bash .ci/run` | 39.9 minutes (2,394 s) | 77.8 minutes (4,667 s) |
| commit 44b05b4 (4046de8 and commits of the README, the documents and signoff/pending), eight cores | 10.8 minutes (645 s) | 74.0 minutes (4,437 s) |
| commit 4bc00ab (44b05b4 with the model's check of a short code sequence and documents), eight cores | 11.7 minutes (702 s) | 83.0 minutes (4,977 s) |
| commit 8d69f9f, eight cores, before the tone bench | 35.1 minutes (2,106 s) | |
| commit 8d69f9f, two cores | 106.8 minutes (6,409 s) | 211 minutes |

The same ngspice run takes up to about twice the CPU time when the other cores are busy, because
it is bound by memory, so a run on eight cores counts more CPU than the same run on two. One change
cut the time: the tone bench plays the quiet and the noisy tone side by side with the model's block
runs and the model, in place of the tone, supply and agreement benches, which saves a third tone run
at each corner and the agreement bench's own transistor tone. The clock buffer's supply filter and
the CKB cancellation capacitor left the step at tt at the same 5,273 time points. The whole run was
measured before and after both, not between them.

Where one run of the core spends its time, from ngspice's rusage in a copy of the step deck of
commit 8d69f9f at tt on an otherwise idle machine (2026-12-21): 0.3 s reading the files, 21.3 s expanding the
subcircuits and parameters, of which 8.5 s parsing and binning, and 68.3 s in the transient, of
which 48.7 s evaluating devices and 8.8 s factoring. The expansion grows with the square of the kit
devices (1.66, 6.21, 16.6 and 75.4 s for 200, 400, 800 and 1,600 pfet_01v8), because for each
MOSFET line ngspice walks every model card of the circuit, and each kit device brings 40 to 48
binned cards. ngspice's spe mode, which keeps only the card that a device's size falls in, read the
core in 3.4 s and is not used: it puts 542 of the core's 1,436 kit transistors, which lie on a bin
edge, in the other bin, whose model differs by up to 4 % of drain current at ss and -40 C, and
moved the corner figures by up to 2 ps and 0.10 dB (doc/failures.rst). The tone deck's 700 ns (commit
8d69f9f, tt) take 17,246 time points, 2,430 of them rejected for truncation error, and 66,304 Newton iterations, 3.8
a point; about 45 % of the points are at the 80 ps limit, and the clock's corners and the decoder's
outputs restart the step at 6 to 8 ps in every period. Tried and not used besides: gear
integration (24,594 points, and 0.12 dB and 0.015 mW on the tone), itl2 of 100 or 400 (no time saved), and the
core written out flat (37.0 s of expansion against 21.3 s).

The CPU time of each bench is that of one `signoff sim signoff/bhadac.toml BENCH --corner tt`
under /usr/bin/time, one bench at a time on six cores (taskset -c 2-7) while the two-core CI run
held the other two, on 2026-12-21, before the drawn lsb_cells; the static bench's mismatch sample
is the difference between a run with two samples and one without. With the drawn lsb_cells in the
core (commit 9e75f87 and after, 2026-12-22), the step at tt took 110 s of CPU alone on the machine
and the model at tt 106 s beside two step runs; the lsb_switching and pair figures are from runs
alone on the machine that day.

| bench | runs in a whole sign-off | CPU of one run at tt | wall time of one run |
|---|---|---|---|
| static | 31: 10 mismatch samples at each corner, and tt alone | 0.75 minutes (45 s) without mismatch, about 0.6 minutes a sample | 0.75 minutes |
| tone | 3, each two ngspice tone runs, the model's two block runs and the model | 9.8 minutes (591 s) | 5.2 minutes |
| convert | 3 | 1.6 minutes (96 s) | 1.6 minutes |
| step | 3 | 1.6 minutes (97 s) | 1.6 minutes |
| model | 3, block runs side by side, then 100 model runs four at a time | 1.1 minutes (66 s) | 0.5 minutes |
| startup | 3, with the 1 us and the 100 us ramp | 1.05 minutes (63 s) for both ramps | 0.8 minutes |
| loop | 3 | 0.25 minutes (15 s) | 0.25 minutes |
| decoder | 1 | 0.07 minutes (4.3 s) | 0.06 minutes |
| flow | 1 | 1.4 minutes (82 s) | 1.35 minutes |
| switching (signoff/msb_cell.toml) | 3 | 0.1 minutes (6 s) | 0.1 minutes |
| lsb_switching (signoff/lsb_cells.toml) | 3 | 0.8 minutes (46 s) | 0.8 minutes |
| feedthrough (signoff/cell_array.toml) | 3 | about 3.5 minutes (the configuration's 11.4 CPU-minutes less its DRC, LVS and extraction, side by side) | 4.0 minutes |
| make pair, make centroid | 1 each | 0.15 minutes (9 s) and 0.02 minutes (1 s) | 0.1 minutes |
| planted faults: rset_short (static at tt), lsb_unit_short (model at three corners), decoder_first_row_column, switch_well_avdd (LVS) | 6 | as their benches | about 1 minute for those of signoff/bhadac.toml, side by side in the eight-core run |

These add up to about 79 CPU-minutes for a whole run with the build and the tests before the drawn
lsb_cells, against the 85.0 measured on eight cores then; signoff/lsb_cells.toml adds about 3
CPU-minutes, and the whole run of commit 4acf814 took 93.7. On the drawn array (2026-12-22, tt,
beside one to two other runs) the tone took 766 s of CPU, convert 162 s, step 129 s, startup 92 s
for both ramps and loop 41 s, a third to two thirds more than on the separate cells, and
signoff/cell_array.toml 11.4 CPU-minutes; the whole run of commit a3c7ce8 took 127.8. In the eight-core run signoff started the static samples and the
tone runs first, and the tone bench, 5.2 minutes of wall time alone, set the end of the benches.
