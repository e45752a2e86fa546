.subckt dac_bias AVDD VSS VREF VBP VBC VLOW VOFF
xloop AVDD VSS VREF VBP VBP VBC VLOW VOFF dac_bias_loop
.ends dac_bias

* VBPO is the error amplifier's output and VBPI everything it drives, so that
* the loop bench can break the loop at VBP. The wrapper above joins them.
.subckt dac_bias_loop AVDD VSS VREF VBPO VBPI VBC VLOW VOFF

* replica of one msb cell
xunit1 drain VBPI AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit source of the array
xunit2 drain VBPI AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit source of the array
xunit3 drain VBPI AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit source of the array
xunit4 drain VBPI AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit source of the array
xunit5 drain VBPI AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit source of the array
xunit6 drain VBPI AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit source of the array
xunit7 drain VBPI AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit source of the array
xunit8 drain VBPI AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit source of the array
xcascode common VBC drain AVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode of the array
xswitch set VLOW common common sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ switch of the array, on
xrset set VSS VSS sky130_fd_pr__res_high_po w=1.41 l=39.5 $ vref / 64 ua

* tail bias
xtailcopy nbias VBPI AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one unit, 8 ua
xnbias nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 ua/um, weak inversion for low vdsat
xntail pbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 ua
xpbias pbias pbias AVDD AVDD sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ vdsat below 0.15 v at 8 ua
xtail tail pbias AVDD AVDD sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 8 ua tail, vdsat below 0.15 v

* error amplifier
xinset mirror set sourceset tail sky130_fd_pr__pfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion at 4 ua, long for gain at fast_hot
xinref VBPO VREF sourceref tail sky130_fd_pr__pfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion at 4 ua, long for gain at fast_hot
xdegenset sourceset tail VSS sky130_fd_pr__res_high_po w=0.69 l=40 $ degeneration sets the loop's unity gain
xdegenref sourceref tail VSS sky130_fd_pr__res_high_po w=0.69 l=40 $ degeneration sets the loop's unity gain
xloadset mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for output resistance
xloadref VBPO mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for output resistance
xcvbp VBPI AVDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10 $ 18 pf, dominant pole with the unit gates, unity gain below 1 mhz

* cascode bias
xrcascode AVDD cascref VSS sky130_fd_pr__res_high_po w=0.69 l=102.4 $ 8 ua x 48.8 kohm = 0.39 v, unit vds - vdsat >= 50 mv at fast_hot
xcascref VBC VBC cascref AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode density, same body bias
xncascode VBC nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 ua
xcvbc VBC AVDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 $ 3.6 pf against cascode gate kick

* switch on level reference, unloaded
xrlow AVDD lowref VSS sky130_fd_pr__res_high_po w=1.41 l=111 $ 32 ua x 25.9 kohm = 0.83 v, cascode margin at fast_hot
xlowref lowsense lowsense lowref lowref sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switch density
xnlowref lowsense nbias VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 40 ua, the replica and the shift diode
xlowshiftsource lowgate pbias AVDD AVDD sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 8 ua
xlowshift lowgate lowgate lowsense VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower density

* switch on level
* VLOW sinks the falling-gate charge, which the VOFF follower has taken from
* its own bias, so the VLOW follower's current does not change with activity.
xlowfollower AVDD lowgate VLOW VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 100 ua, weak inversion
xnlow VLOW nbias VSS VSS sky130_fd_pr__nfet_01v8 w=410 l=1 ad=118.9 as=118.9 pd=820.58 ps=820.58 $ 410 ua, the voff bias and the follower
xcvlow VLOW VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10 $ 18 pf takes the charge of one update

* switch off level reference, unloaded
* the threshold diode runs near its threshold current at tt and slow_cold, so
* VOFF sits a fixed 0.4 v past the off switch's threshold rather than a fixed
* voltage above the common-source node, which keeps the swing small when cold.
xroff AVDD offref VSS sky130_fd_pr__res_high_po w=1.41 l=54 $ 32 ua x 13.4 kohm = 0.43 v, 0.4 v above the on common-source node
xoffthreshold offsense offsense offref offref sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 0.4 ua/um, vsg within 75 mv of vth at every corner
xoffshift offgate offgate offsense offsense sky130_fd_pr__pfet_01v8_lvt w=41 l=0.5 ad=11.89 as=11.89 pd=82.58 ps=82.58 $ follower density
xnoffref offgate nbias VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 32 ua

* switch off level, its follower drains into VLOW
* the bias must be a current source: a resistor's current would rise as VOFF
* sags under load and pass that rise on to VLOW.
xnsource psource nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 ua
xpsource psource psource AVDD AVDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 ua/um, vdsat below the 0.5 v headroom
xoffsource VOFF psource AVDD AVDD sky130_fd_pr__pfet_01v8 w=330 l=1 ad=95.7 as=95.7 pd=660.58 ps=660.58 $ 310 ua, three times the gate current of all 38 cells toggling
xofffollower VLOW offgate VOFF VOFF sky130_fd_pr__pfet_01v8_lvt w=430 l=0.5 ad=124.7 as=124.7 pd=860.58 ps=860.58 $ 310 ua less the gate current, weak inversion, long against drain-induced offset when hot
xcvoff VOFF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5 $ 9 pf supplies the charge of one update

* start-up
xsense sense VBPI AVDD AVDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two units, 16 ua
xsensesink1 sense AVDD sensestack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series, 1.6 ua, 10 % of the sense current
xsensesink2 sensestack AVDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series, 1.6 ua, 10 % of the sense current
xkickp kick sense AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xkickn kick sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xkick VBPO kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tens of ua into vbp

.ends dac_bias_loop
