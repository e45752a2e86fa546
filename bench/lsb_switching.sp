bhadac lsb switching, the seven lsb cells in thermometer order at 200 MS/s between the bias and clock buffer
.include $ROOT/spice/dac_bias.sp
.include $ROOT/spice/clock_buffer.sp

* supplies through 0.5 ohm
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 0.5
vdvdd dvdd_source 0 {vddd}
rdvdd dvdd_source dvdd 0.5
vref_source vref_source 0 {vref}
rvref vref_source vref 1k
xbias avdd 0 vref vbp vbc vlow voff dac_bias

* clk through a kit clock buffer on a quiet supply
vclock_supply clock_supply 0 {vddd}
vclk clk_source 0 pulse(0 {vddd} 1n 60p 60p 2.44n 5n)
rclk clk_source clk_in 50
xclkbuf clk_in 0 0 clock_supply clock_supply clk sky130_fd_sc_hd__clkbuf_4
xclock avdd 0 clk ck ckb clock_buffer

* decoder registers, the other 31 latches (9 ff on ck and 3 ff on ckb each) and the clock wires
xload_ck ck 0 sky130_fd_pr__cap_mim_m3_1 w=16.93 l=16.93
xload_ckb ckb 0 sky130_fd_pr__cap_mim_m3_1 w=12.14 l=12.14

* thermometer code 0 to 7 and back, 14 periods a cycle: dk rises in period k and falls in period 13-k,
* a flip-flop delay after ck rises, each line through a buf_2
.param tcq = {vdd < 1.75 ? 0.55n : (vdd > 1.85 ? 0.19n : 0.30n)}
.param first = {1.5n + tcq}
vbuffer_supply buffer_supply 0 {vddd}
vd0 d0_source 0 pulse(0 {vddd} {first} 60p 60p 64.94n 70n)
vd1 d1_source 0 pulse(0 {vddd} {first + 5n} 60p 60p 54.94n 70n)
vd2 d2_source 0 pulse(0 {vddd} {first + 10n} 60p 60p 44.94n 70n)
vd3 d3_source 0 pulse(0 {vddd} {first + 15n} 60p 60p 34.94n 70n)
vd4 d4_source 0 pulse(0 {vddd} {first + 20n} 60p 60p 24.94n 70n)
vd5 d5_source 0 pulse(0 {vddd} {first + 25n} 60p 60p 14.94n 70n)
vd6 d6_source 0 pulse(0 {vddd} {first + 30n} 60p 60p 4.94n 70n)
xd0 d0_source 0 0 buffer_supply buffer_supply d0 sky130_fd_sc_hd__buf_2
xd1 d1_source 0 0 buffer_supply buffer_supply d1 sky130_fd_sc_hd__buf_2
xd2 d2_source 0 0 buffer_supply buffer_supply d2 sky130_fd_sc_hd__buf_2
xd3 d3_source 0 0 buffer_supply buffer_supply d3 sky130_fd_sc_hd__buf_2
xd4 d4_source 0 0 buffer_supply buffer_supply d4 sky130_fd_sc_hd__buf_2
xd5 d5_source 0 0 buffer_supply buffer_supply d5 sky130_fd_sc_hd__buf_2
xd6 d6_source 0 0 buffer_supply buffer_supply d6 sky130_fd_sc_hd__buf_2

xcells avdd dvdd 0 ck ckb d6 d5 d4 d3 d2 d1 d0 vbp vbc vlow voff outp outn lsb_cells

* drains of the 31 msb switches on each output, off, and the output wire
xothersp outp voff voff voff sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=31 ad=1.74 as=1.74 pd=12.58 ps=12.58
xothersn outn voff voff voff sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=31 ad=1.74 as=1.74 pd=12.58 ps=12.58
cwire_outp outp 0 120f
cwire_outn outn 0 120f

* loads, 100 ohm each side as four 400 ohm strips
xloadp0 outp 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadp1 outp 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadp2 outp 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadp3 outp 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn0 outn 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn1 outn 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn2 outn 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn3 outn 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77

* three cycles, 42 updates; the post reads the last two
.control
set wr_singlescale
set wr_vecnames
save v(ck) v(outp) v(outn)
+ v(xcells.common_source0) v(xcells.common_source1) v(xcells.common_source2) v(xcells.common_source3)
+ v(xcells.common_source4) v(xcells.common_source5) v(xcells.common_source6)
+ v(xcells.gp0) v(xcells.gp1) v(xcells.gp2) v(xcells.gp3) v(xcells.gp4) v(xcells.gp5) v(xcells.gp6)
+ v(xcells.gn0) v(xcells.gn1) v(xcells.gn2) v(xcells.gn3) v(xcells.gn4) v(xcells.gn5) v(xcells.gn6)
tran 5p 212n 0 10p
wrdata lsb_switching.txt v(ck) v(outp) v(outn)
+ v(xcells.common_source0) v(xcells.common_source1) v(xcells.common_source2) v(xcells.common_source3)
+ v(xcells.common_source4) v(xcells.common_source5) v(xcells.common_source6)
+ v(xcells.gp0) v(xcells.gp1) v(xcells.gp2) v(xcells.gp3) v(xcells.gp4) v(xcells.gp5) v(xcells.gp6)
+ v(xcells.gn0) v(xcells.gn1) v(xcells.gn2) v(xcells.gn3) v(xcells.gn4) v(xcells.gn5) v(xcells.gn6)
.endc
.end
