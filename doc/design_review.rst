Design review
=============

The plan was reviewed once before design work, by reading and hand calculation, against the
specification and the locked limits. Each finding below was fixed in the plan, and the fixed plan is
what the circuits implement. No requirement was eased. The last column names the test or run that
covers the finding, and the design-time runs are recorded under their tables.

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
     - conversion and sfdr_23 rows; decoder_hold once the flow carries the output constraint
   * - R6
     - The SFDR budget added same-bin terms by power and missed 48 dBc at 47.02 MHz.
     - serious
     - Budget written by amplitude: -52.3 dBc at 47.02 MHz, -51 dBc at 23.44 MHz.
     - model_sfdr_47 and sfdr_23 rows
   * - R7
     - Ideal 8-bit quantization of the 15/128 tone puts -57 to -61 dBc on the bins of the square
       wave's sidebands, so a good design reads -49.9 dBFS at bin 31.
     - serious
     - The supply bench plays the tone in two runs with the same stimulus, without and with the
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
     - Accepted.
     - margins run below (LSB common-source node); skew recorded below

Design-time runs
----------------

Both runs are the project's benches margins and dvdd_step, run with ``signoff sim`` on the
schematic on 2026-12-20 with the real dac_bias.

Saturation margins (R1). One msb_cell and one lsb_cell at codes 0 and 255, outputs at the
full-scale level, Vds - Vdsat of each device in volts. Codes 0 and 255 give the same figures,
because the cell is symmetric.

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
