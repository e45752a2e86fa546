Corners and crossings
=====================

Every row of the specification is held at three locked corners, with DVDD equal to AVDD and VREF at
0.6 V. Outside CI, the shortest bench of each block also runs once at four crossings of those
corners, where the transistors, the supply and the temperature, or the transistors and the passives,
go opposite ways. The crossings are defined in bench/design.toml and are run by ``make crossings``.

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - AVDD = DVDD
     - temperature
     - res and cap
     - runs
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
     - every row (locked)
   * - slow_cold
     - ss
     - 1.7 V
     - -40 C
     - high
     - every row (locked)
   * - fast_hot
     - ff
     - 1.9 V
     - 125 C
     - low
     - every row (locked)
   * - slow_hot
     - ss
     - 1.7 V
     - 125 C
     - typical
     - crossing
   * - fast_hot_low_supply
     - ff
     - 1.7 V
     - 125 C
     - typical
     - crossing
   * - slow_cold_passives_low
     - ss
     - 1.7 V
     - -40 C
     - low
     - crossing
   * - fast_hot_passives_high
     - ff
     - 1.9 V
     - 125 C
     - high
     - crossing

The blocks' shortest benches are loop and startup (dac_bias), margins (msb_cell and an LSB cell at dc;
the runs below took the LSB cell's schematic lsb_cell, before the seven were drawn as lsb_cells),
dvdd_step (clock_buffer, cell_latch and switch_driver) and step (the whole circuit, 100 ns).
Startup runs with the 1 us supply ramp. The 100 us ramp, the static, convert, tone and supply
benches, and mismatch were not run at the crossings.

Results
-------

The figures of this section and of Every figure come from a first run of ``make -j3 crossings`` on
2026-12-21 at commit 5d1e0ca, on the schematic, before msb_cell was drawn and before the LSB cell
got its hold capacitor, with one ngspice thread a run. The section Drawn cell gives the rerun on
the present design. The locked corners'
figures come from the CI run of 2026-12-20 in README.md (loop, startup, step) and from the
design-time runs in doc/design_review.rst (dvdd_step). The margins at the locked corners were run
again on 2026-12-21 with ``signoff sim bench/design.toml margins --corner tt,slow_cold,fast_hot``,
because the review's table predates the present latch and driver. Their smallest margins agree with
the review's reruns within 1 mV.

Every row holds at every crossing, and every block works there. The plan's budget of 40 dB of DC
loop gain is missed at fast_hot_passives_high, which no row of the specification judges (see Misses).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt / slow_cold / fast_hot
     - slow_hot
     - fast_hot_low_supply
     - slow_cold_passives_low
     - fast_hot_passives_high
   * - loop_margin (deg)
     - >= 60
     - 86.67 / 86.85 / 86.68
     - 85.89
     - 86.64
     - 85.87
     - 87.97
   * - startup, 1 us ramp (us)
     - <= 10
     - 4.40 / 4.93 / 2.91
     - 7.312
     - 5.149
     - 3.945
     - 2.914
   * - settle, code 7 to 8 (ns)
     - <= 4
     - 0.570 / 0.634 / 0.557
     - 0.730
     - 0.632
     - 0.609
     - 0.597
   * - smallest saturation margin (mV)
     - >= 50
     - 106.1 / 120.8 / 82.1
     - 72.6
     - 94.9
     - 81.8
     - 129.9
   * - CK to gate crossing, latch and driver (ps)
     - <= 300
     - 125.7 / 170.9 / 105.7
     - 156.2
     - 121.4
     - 158.4
     - 111.7
   * - DVDD sensitivity (ps per 100 mV)
     - <= 30
     - 12.9 / 18.9 / 12.2
     - 18.8
     - 15.7
     - 18.9
     - 12.6
   * - common-source excursion (mV)
     - <= 50
     - 20.5 / 22.0 / 27.5
     - 19.6
     - 23.1
     - 19.9
     - 30.7
   * - DC loop gain, plan budget (dB)
     - >= 40
     - 50.3 / 48.4 / 40.9
     - 47.8
     - 46.87
     - 41.79
     - 36.6, missed

The smallest saturation margin is that of the MSB unit source at every corner and crossing. At
slow_hot it is 72.6 mV, the least of all seven corners, because the hot ss unit source needs the
most Vdsat at the lowest supply. The switch margins are least at fast_hot_low_supply (MSB 0.244 V,
LSB 0.169 V), where the common-source node sits lowest.

Start-up is slowest at slow_hot, 7.31 us against 4.93 us at slow_cold. Counted from AVDD reaching
its final value, the waveforms show the start-up device letting go at 0.8 us, while the replica
still carries 0.04 uA (0.07 % of its final current), because VBC and VLOW are not yet set up and
block the replica's path. The rest is the loop raising its own bias from a few microamperes, which
is slowest with hot ss devices. The replica reaches 10 % of its current at 4.1 us and stays within
1 % from 7.3 us. The release comes as early at slow_cold (0.006 % of the final current at 1.0 us),
so it is a property of the design rather than of the crossing. An extra run at ss, 1.7 V, 125 C with
res and cap high settled in 7.77 us.

The 7 to 8 step at every crossing shows the same short glitch as at the locked corners, 3 to 5 mV
high and over within 0.5 ns, and the levels of codes 0 and 255 stay near -200 mV and +200 mV. The
loop gain has one pole below 10 kHz and no second one until about 10 MHz at every crossing.

The reference current follows res_high_po (52.8 uA at fast_hot_passives_high to 76.9 uA at
slow_cold_passives_low), so the untrimmed full scale, scaled from it by 255/8, runs from 1.68 mA to
2.45 mA. The loads are res_high_po too, so the output swing stays near 0.2 V a side. The
specification holds the full scale at tt only.

Drawn cell
----------

The crossings were run again on 2026-12-21 with ``make -j7 crossings`` on the design of commit 73a5150, with the
drawn msb_cell extracted (capacitance only) in every bench but margins, which probes devices by
their schematic names and is a dc run, so it takes the schematic (``--schematic``). The locked
corners' figures are from the CI run of 2026-12-21 (loop, startup, step), from ``make margins``
and from the design-time runs on the extracted cell in doc/design_review.rst (dvdd_step). The 20
runs took 44 minutes of CPU and 7 minutes of wall time, seven side by side (margins once more
alone).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt / slow_cold / fast_hot
     - slow_hot
     - fast_hot_low_supply
     - slow_cold_passives_low
     - fast_hot_passives_high
   * - loop_margin (deg)
     - >= 60
     - 86.32 / 86.47 / 86.40
     - 85.61
     - 86.34
     - 85.54
     - 87.64
   * - startup, 1 us ramp (us)
     - <= 10
     - 4.31 / 4.32 / 3.05
     - 7.034
     - 5.319
     - 4.298
     - 3.001
   * - settle, code 7 to 8 (ns)
     - <= 4
     - 0.883 / 0.956 / 0.872
     - 1.111
     - 1.021
     - 0.853
     - 0.978
   * - smallest saturation margin (mV)
     - >= 50
     - 106.2 / 120.8 / 82.1
     - 72.6
     - 94.9
     - 81.8
     - 129.9
   * - CK to gate crossing, latch and driver (ps)
     - <= 300
     - 171.8 / 228.9 / 147.4
     - 211.3
     - 167.8
     - 214.8
     - 157.9
   * - DVDD sensitivity (ps per 100 mV)
     - <= 30
     - 18.3 / 30.6 / 17.4
     - 25.3
     - 21.3
     - 31.2, missed
     - 18.8
   * - common-source excursion (mV)
     - <= 50
     - 17.0 / 16.9 / 19.3
     - 15.6
     - 15.8
     - 16.2
     - 19.3
   * - DC loop gain, plan budget (dB)
     - >= 40
     - 50.3 / 48.4 / 40.9
     - 47.8
     - 46.87
     - 41.79
     - 36.6, missed

Every row of the specification still holds at every crossing. The drawn latch and driver are
slower than the schematic's, so the DVDD sensitivity, a budget of the plan that serves the
supply_spur row, is over its 30 ps at slow_cold (30.6 ps) and at slow_cold_passives_low (31.2 ps).
The supply_spur row read -57.13 dBFS at slow_cold in the CI run of commit 66880d5 and -56.76 dBFS
in that of commit 66aabfc, whose benches take the routed decoder's arrivals and an 80 ps limit on
the time step, both on 2026-12-21, against -50. Both
budget misses are listed in signoff/pending. The settling of the 7 to 8 step is longest at slow_hot,
1.11 ns, and the step's peak is 2.2 to 2.3 LSB at every crossing.

Every figure
------------

Every figure that each run printed, from the files that ``make crossings`` leaves in build/crossings.
Margins are Vds - Vdsat in volts, and cs is the common-source node.

.. list-table::
   :header-rows: 1

   * - figure
     - slow_hot
     - fast_hot_low_supply
     - slow_cold_passives_low
     - fast_hot_passives_high
   * - loop.reference_ua
     - 60.514
     - 59.471
     - 76.929
     - 52.761
   * - loop.bias_supply_ua
     - 562.47
     - 553.39
     - 669.32
     - 499.85
   * - loop.vbp_v
     - 0.47757
     - 0.50916
     - 0.26095
     - 0.73115
   * - loop.vbc_v
     - 0.63271
     - 0.81739
     - 0.43156
     - 1.0254
   * - loop.vlow_v
     - 0.2235
     - 0.3754
     - 0.11546
     - 0.57021
   * - loop.voff_v
     - 0.97286
     - 1.1223
     - 0.79511
     - 1.3176
   * - loop.dc_gain_db
     - 47.8
     - 46.87
     - 41.79
     - 36.6
   * - loop.unity_gain_hz
     - 3.058e+05
     - 2.913e+05
     - 5.293e+05
     - 2.702e+05
   * - loop.phase_margin_deg
     - 85.89
     - 86.64
     - 85.87
     - 87.97
   * - startup.reference_ua
     - 60.515
     - 59.471
     - 76.93
     - 52.76
   * - startup.settle_us
     - 7.312
     - 5.149
     - 3.945
     - 2.914
   * - step.settle_ns
     - 0.73
     - 0.632
     - 0.609
     - 0.597
   * - margins.msb_unit_margin_v
     - 0.0726
     - 0.0949
     - 0.0818
     - 0.1299
   * - margins.msb_cascode_margin_v
     - 0.1024
     - 0.1048
     - 0.1233
     - 0.1577
   * - margins.msb_switch_margin_v
     - 0.3061
     - 0.2435
     - 0.5395
     - 0.4258
   * - margins.lsb_unit_margin_v
     - 0.0947
     - 0.1379
     - 0.0975
     - 0.1706
   * - margins.lsb_cascode_margin_v
     - 0.3478
     - 0.3414
     - 0.3034
     - 0.3822
   * - margins.lsb_switch_margin_v
     - 0.2309
     - 0.1694
     - 0.4704
     - 0.353
   * - margins.msb_cs_code255_v
     - 0.8805
     - 0.8429
     - 0.9961
     - 0.9944
   * - margins.msb_cs_code0_v
     - 0.8805
     - 0.8429
     - 0.9961
     - 0.9944
   * - margins.lsb_cs_code255_v
     - 0.5937
     - 0.5438
     - 0.7721
     - 0.7085
   * - margins.lsb_cs_code0_v
     - 0.5937
     - 0.5438
     - 0.7721
     - 0.7085
   * - margins.min_margin_v
     - 0.0726
     - 0.0949
     - 0.0818
     - 0.1299
   * - dvdd_step.delay_ps
     - 156.2
     - 121.4
     - 158.4
     - 111.7
   * - dvdd_step.delay_low_ps
     - 175
     - 137.1
     - 177.4
     - 124.3
   * - dvdd_step.dvdd_sensitivity_ps
     - 18.8
     - 15.7
     - 18.9
     - 12.6
   * - dvdd_step.clk_to_gate_ps
     - 497.1
     - 395.7
     - 462.9
     - 366.8
   * - dvdd_step.cross_above_vlow_mv
     - 220.6
     - 234.2
     - 174.9
     - 265.3
   * - dvdd_step.gate_swing_v
     - 0.767
     - 0.767
     - 0.695
     - 0.772
   * - dvdd_step.cs_excursion_mv
     - 19.6
     - 23.1
     - 19.9
     - 30.7
   * - dvdd_step.dvdd_energy_fj
     - 83.5
     - 93.1
     - 78.5
     - 121.9

The locked corners' margins from the rerun of 2026-12-21, in the same units:

.. list-table::
   :header-rows: 1

   * - corner
     - msb unit
     - msb cascode
     - msb switch
     - lsb unit
     - lsb cascode
     - lsb switch
     - cs msb / lsb
   * - tt
     - 0.1061
     - 0.1707
     - 0.4707
     - 0.1327
     - 0.3694
     - 0.3977
     - 0.977 / 0.724
   * - slow_cold
     - 0.1208
     - 0.1835
     - 0.5384
     - 0.1365
     - 0.3403
     - 0.4742
     - 0.963 / 0.763
   * - fast_hot
     - 0.0821
     - 0.1086
     - 0.3885
     - 0.1247
     - 0.3642
     - 0.3092
     - 1.005 / 0.687

Misses
------

No row of the specification is missed at the crossings. One budget of the plan is missed.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - block
     - miss and cause
     - proposed fix
   * - dac_bias
     - DC loop gain 36.6 dB at fast_hot_passives_high, against the plan's 40 dB and 40.9 dB at
       fast_hot. The reference current is lowest there (52.8 uA), so the unit sources need the least
       Vsg and VBP sits highest (0.731 V). VBP is the drain of the reference-side input device
       (xinref), whose source sits at 0.989 V, so it has 0.258 V of Vsd against 0.188 V of Vdsat and
       its output conductance rises to 1.55 uS (0.86 uS at fast_hot). The loop still regulates. The
       node across RSET sits 1.4 mV above VREF and the phase margin is 88 deg.
     - Input pair from W = 20 um, L = 3 um to W = 40 um, L = 6 um (the same W/L). In a copy of the
       loop deck this gave 40.4 dB and 86 deg at fast_hot_passives_high, 44.8 dB at fast_hot and
       42.3 dB at slow_cold_passives_low, which leaves little margin. W = 80 um, L = 8 um gave only
       40.7 dB, because the device is at the edge of saturation. A larger gain would need more
       headroom at VBP, for example a smaller spread of VBP over the corners.

The early release of the start-up is no miss, since the row holds with 2.7 us to spare, but it
differs from the plan, in which the start-up device turns off once the replica carries 10 % of its
current. Sensing the replica's own current, for example with the sense device behind a cascode on
VBC and a switch on VLOW like the replica's, would keep the kick on until the path conducts.

Extra runs
----------

These were run by hand on 2026-12-21 with ``ngspice -b`` on copies of the crossing runs' decks from
build/crossings, changed as stated, except the step run, which used ``signoff sim``. None of them is
part of ``make crossings``.

.. list-table::
   :header-rows: 1

   * - run
     - change
     - result
   * - startup, slow_hot
     - nodes of the bias saved
     - waveforms of the release above
   * - startup, ss 1.7 V 125 C, res and cap high
     - model files of high res and cap
     - settle 7.77 us, 53.2 uA
   * - step, fast_hot_low_supply
     - ``--at tcq=0.19e-9``
     - settle 0.632 ns, the output within 0.1 mV of the run with 0.55 ns
   * - margins, the crossings and the locked corners
     - operating point of the off switch at code 255
     - off margin 0.312 to 0.391 V at the crossings, off current at most 16.5 nA
   * - loop, fast_hot_passives_high
     - operating point of the error amplifier
     - the cause in Misses
   * - loop, three corners
     - input pair W = 40 um, L = 6 um, and W = 80 um, L = 8 um
     - the proposed fix in Misses

The harness gives the decoder's outputs a flip-flop delay chosen by the supply, so step at
fast_hot_low_supply ran with the ss delay of 0.55 ns. The extra run with the fast_hot delay of
0.19 ns shows no race of the closing latch at that crossing. The off margin is the off switch's
threshold less its Vsg, without the gate load of the review's VLOW sink table. It is 0.312 V at
fast_hot_low_supply and 0.356 V at fast_hot_passives_high, against 0.331 V at fast_hot.

Cost
----

CPU time of one run at a crossing (user and system, one ngspice thread, from ``/usr/bin/time`` in
``make crossings``, three runs side by side):

.. list-table::
   :header-rows: 1

   * - bench
     - CPU time of one run
     - four crossings
   * - step
     - 4.9 to 5.0 minutes
     - 19.8 minutes
   * - startup, 1 us ramp
     - 1.3 to 1.4 minutes
     - 5.3 minutes
   * - loop
     - 1.1 to 1.3 minutes
     - 4.7 minutes
   * - dvdd_step
     - 13 to 14 s
     - 0.9 minutes
   * - margins
     - 4 to 5 s
     - 0.3 minutes

The 20 runs took 31 minutes of CPU and 11 minutes of wall time with ``make -j3 crossings``.
