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

Figures from the schematic (no layout is extracted yet), with the decoder as RTL, from the CI run of
2026-12-20 (`.ci/run` on a clean clone of commit 026ee1e, which runs `signoff run
signoff/bhadac.toml`). Rows with mismatch give
the worst of their ten fixed-seed samples. doc/datasheet.md lists every row with its worst corner.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| dnl, static, 10 samples | < 0.5 LSB | 0.160 | 0.196 | 0.161 | met |
| inl, static, 10 samples | < 0.8 LSB | 0.352 | 0.413 | 0.301 | met |
| full_scale, static | 1.938 to 2.142 mA | 2.031 | | | met |
| conversion, convert | <= 1 LSB | 0.118 | 0.097 | 0.127 | met |
| sfdr_23, tone | >= 45 dBc | 61.10 | 61.05 | 60.96 | met on the schematic |
| supply_spur, supply | <= -50 dBFS | -69.7 | -62.3 | -68.6 | met |
| settle, step | <= 4 ns | 0.570 | 0.634 | 0.557 | met on the schematic |
| power, tone | <= 12 mW | 5.744 | | | met |
| loop_margin, loop | >= 60 deg | 86.67 | 86.85 | 86.68 | met |
| startup, 1 us and 100 us ramps | <= 10 us | 4.40 and 0 | 4.93 and 0 | 2.91 and 0 | met |
| model_sfdr_47, agreement, decoder rows | | | | | not built, in signoff/pending |

The power at slow_cold and fast_hot, which no row judges, was 4.87 mW and 6.81 mW. The loop's DC gain
was 50.3, 48.4 and 40.9 dB and its unity-gain frequency 387, 423 and 332 kHz at tt, slow_cold and
fast_hot. With the 100 us ramp the reference current is within 1 % by the time AVDD reaches its final
value, so the start-up time reads 0. The spectrum of the tone at tt and the transfer of the static
sample with the worst INL, from the same run:

![spectrum of the 23.44 MHz tone at tt](doc/spectrum_tt.png)

![DNL and INL of the worst static sample](doc/linearity_slow_cold.png)

The DNL pattern repeats every eight codes because the same seven LSB cells serve every MSB step, so
their mismatch returns in each group; the INL bow is the random walk of the MSB cells' mismatch.

The planted fault tests/faults/rset_short.patch (RSET drawn 4 um short) must fail the full_scale
row; signoff plants it in a copy of the project on every run. Whatever is not met or not built yet
(the model, the decoder's bench and flow, the drawn msb_cell and three of the four planted faults)
stands in signoff/pending, which CI prints at its end.

## Set-up

Two commands do all of it on a machine that has the tools below:

| command | what it does |
|---|---|
| `make` | builds the decoder for Icarus and the code vectors, runs the tone bench at typical and writes its spectrum to doc/spectrum_tt.png |
| `make test` | runs the measurement tests (pytest) and `signoff run signoff/bhadac.toml` |

Both make the Python venv under build/ from requirements.txt first. `.ci/run` installs what else it needs and runs `make test`.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at every corner and sample and holds each figure to the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending |
| ngspice 45 with XSPICE d_cosim (ivlng) | every circuit simulation; the decoder runs in it as RTL through Icarus |
| Icarus Verilog 13 | compiles rtl/dac_decoder.sv for d_cosim |
| Python 3 with numpy, matplotlib, pytest | measurement code (python/dacmeas), bench posts, tests and plots |
| SKY130 kit under $PDK_ROOT | sky130_fd_pr devices and the sky130_fd_sc_hd cells of the benches |

The configuration turns off ngspice's hs compatibility mode for the project's runs and sets xtrtol
to 7. With hs mode the kit's model parameters took 150 to 200 s to expand for the core and most points
of the static sweep fell into gmin stepping; XSPICE devices cut trtol to 1 for the whole circuit. The
tone at tt read 60.97 dBc and 5.737 mW with hs mode and trtol 1 (28 minutes) and 61.10 dBc and
5.744 mW without (18 minutes); the static sweep at tt gave the same DNL, INL and full scale both ways.

## Ports

| port | direction | level | description |
|---|---|---|---|
| AVDD | supply | 1.7 to 1.9 V | current array, bias, clock buffer |
| DVDD | supply | 1.7 to 1.9 V | decoder, latches and drivers; may carry 100 mVpp of noise |
| VSS | ground | 0 | one ground for both supplies |
| VREF | input | 0.600 V | reference from the host's bandgap, gate input only |
| CLK | input | CMOS | 200 MHz sample clock |
| RST_N | input | CMOS | resets the decoder registers to code 0 |
| CODE[7:0] | input | CMOS | straight binary, registered on the rising edge of CK |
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
| clock_buffer | spice/clock_buffer.sp | 18 | inverter tree on AVDD for the decoder and the 38 latches, CK and CKB pulled into step by a cross-coupled pair |
| cell_latch | spice/cell_latch.sp | 12 | static latch on DVDD, transparent while CK is low: pass gates into a cross-coupled pair that gives Q and QB |
| switch_driver | spice/switch_driver.sp | 14 | each switch gate pulled to VLOW by an lvt nfet and to VOFF through an lvt nfet and a long pfet, with a pulse-assisted falling edge from a two-nfet stack |
| msb_cell | spice/msb_cell.sp | 37 | latch, driver, lvt switch pair in its own n-well on the common-source node, lvt cascode, eight unit sources (pfet_01v8 W = 5 um, L = 2 um) as eight instances |
| lsb_cell | spice/lsb_cell.sp | 30 | the same latch, driver and switch pair; one unit source and its cascode |
| bhadac_core | spice/bhadac_core.sp | | the blocks, two 100 ohm loads of four res_high_po strips each, and estimated wire loads on the output, clock and bias lines |
| dac_decoder | rtl/dac_decoder.sv | | input register, 3-bit row and 2-bit column thermometer stage, 31-gate matrix, 3-to-7 LSB thermometer, output register |

The benches are plain ngspice decks in bench/, each with its Python post. The whole-circuit benches
(convert, tone, supply, step) run the decoder as RTL in d_cosim with Icarus, clocked by CK, and give
each decoder output the kit dfxtp_1's clock-to-output delay and a sky130_fd_sc_hd__buf_2 on a supply
of its own. CLK comes through a kit clkbuf_4 on a quiet supply, and AVDD and DVDD through 0.5 ohm.

| bench | stimulus | prints |
|---|---|---|
| static | 256 dc codes on the cell inputs, CK held low, the MSB count swept within each LSB count | dnl_lsb, inl_lsb, full_scale_ma |
| convert | 30 codes at 200 MS/s that toggle every decoder output | error_lsb |
| tone | 128-sample coherent sine of 15 cycles (23.4375 MHz) | sfdr_dbc, power_mw |
| supply | the tone in two runs side by side, with DVDD quiet and with a 100 mVpp 25 MHz square wave on it | spur_dbfs |
| step | codes 0, 255, 7 and 8 | settle_ns |
| loop | Tian's injection at a split of VBP (dac_bias_loop), 38 cells as the load | phase_margin_deg, dc_gain_db, unity_gain_hz |
| startup | AVDD and DVDD ramps of 1 us and 100 us, clock stopped | settle_us, reference_ua |
| margins | one MSB and one LSB cell at codes 0 and 255 (design-time) | Vds - Vdsat of each device |
| dvdd_step | latch and driver with DVDD stepped by -100 mV (design-time) | delay_ps, dvdd_sensitivity_ps |

The measurement definitions are those of python/dacmeas. The output is VOUTP - VOUTN and LSB is the
measured full scale over 255; INL is against the endpoint line. A spectrum resamples the output at 64
points a clock period over exactly the 128 periods of the record, after 8 periods of lead-in, and
searches bins 1 to 64 of that record, so the zero-order-hold image is not a spur. spur_dbfs is the
largest bin of the difference of the complex spectra with and without the square wave, relative to
the tone; the signal bin itself is left out, since a change of the tone's own amplitude or delay is
not a spur. Settling counts from the falling CLK edge that opens the latches, to within 0.5 LSB.
Conversion samples each period 0.5 ns before the next update.

Each design failure met on the way is in doc/failures.rst with its cause and fix, and the findings of
the plan's review, with the tests and runs that cover them, are in doc/design_review.rst. The runs of
each block's shortest bench at the crossings of the corners (`make -j3 crossings`) are in
doc/corners.rst.

## Cost

CPU time of one run at tt, one ngspice thread each, measured as the wall time of each run while up to
eight ran side by side on eight cores, in the CI run of 2026-12-20, except the static and supply lines,
which are from the runs of 2026-12-21 below:

| bench | runs in a whole sign-off | time of one run at tt |
|---|---|---|
| static | 31 (10 samples at each corner, and tt alone) | 2.2 to 2.7 minutes |
| convert | 3 | 5.1 minutes |
| tone | 3 | 16.7 minutes |
| supply | 3 | 16.6 minutes, two runs side by side (32.6 minutes of CPU) |
| step | 3 | 4.8 minutes |
| loop | 3 | 1.1 minutes |
| startup | 6 | 1.3 and 1.8 minutes |

The tone stays under 20 minutes a corner. The whole CI run took 65 minutes (3,916 s) on eight cores,
against the 30 minutes that CI aims at, mostly because the 31 static runs take their dc sweeps through
gmin stepping at many codes, the supply bench simulated 1.4 us of the whole circuit in one run, and
the planted fault reruns the static bench at tt after the rest. It ended SIGNOFF OPEN, with only the
rows of signoff/pending failing.

The static bench sweeps the number of MSB cells on within each number of LSB cells on, so that each
step of the dc sweep turns one MSB cell on and none off, holds each count for a half step, and sets a
junction gmin of 1 nA/V; only the eight restarts of the sweep fall back to gmin stepping. With the
code itself stepped, seven LSB cells turned off at every eighth code and Newton fell back to gmin
stepping at 92 of 255 steps at tt. `signoff sim signoff/bhadac.toml static --corner C --samples 2` on
2026-12-21 ran three runs side by side at each corner (no mismatch and the first two samples) in 2.8,
2.8 and 2.4 minutes of wall time at tt, slow_cold and fast_hot, 2.2 to 2.7 minutes of CPU a run. At tt
the run without mismatch read DNL 0.0200, INL 0.0193 LSB and full scale 2.0306 mA, and the first
sample 0.1558, 0.1253 LSB and 2.0246 mA; the bench it replaced read 0.0200, 0.0190, 2.0307 and 0.1561,
0.1256, 2.0246 the same day (`--samples 0` through signoff, and ngspice on signoff's deck of the first
sample) and took 9.0 and 3.6 minutes of CPU. Each run still spends about a minute reading the kit's
models and expanding the core before the sweep (ngspice's rusage in runs of the same deck).

The supply bench is now a command, `python3 bench/supply.py`, that writes bench/supply.sp twice, with
the square wave's amplitude 0 and 50 mV, and runs the two 700 ns transients side by side, one thread
each. Both runs have the same stimulus and the same sources, so their records start at the same time.
`signoff sim signoff/bhadac.toml supply --corner tt` on 2026-12-21, on the same eight cores shared with
other runs, took 16.6 minutes of wall time and 32.6 minutes of CPU, and read -69.76 dBFS; the one-deck
bench it replaced took 36.7 minutes of wall time and 32.8 minutes of CPU the same day, under the same
load, and read -69.74 dBFS. The quiet record's DVDD moved 3.8 mV peak to peak and the noisy one's
103.7 mV.
