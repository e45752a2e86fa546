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

## Set-up

Two commands do all of it on a machine that has the tools below:

| command | what it does |
|---|---|
| `make` | builds the decoder for Icarus and the code vectors, runs the tone bench at typical and writes its spectrum to doc/spectrum_tt.png |
| `make test` | runs the measurement tests (pytest) and `signoff run signoff/bhadac.toml` |

`.ci/run` installs the Python packages of requirements.txt in a venv under build/ and runs `make test`.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at every corner and sample and holds each figure to the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending |
| ngspice 45 with XSPICE d_cosim (ivlng) | every circuit simulation; the decoder runs in it as RTL through Icarus |
| Icarus Verilog 13 | compiles rtl/dac_decoder.sv for d_cosim |
| Python 3 with numpy, matplotlib, pytest | measurement code (python/dacmeas), bench posts, tests and plots |
| SKY130 kit under $PDK_ROOT | sky130_fd_pr devices and the sky130_fd_sc_hd cells of the benches |
