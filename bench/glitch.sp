bhadac glitch, one msb and one lsb cell toggled at 200 MS/s, output currents sensed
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

* decoder registers, the other 31 latches and the clock wires: the load of 37 latches less the six
* held latches of the lsb block, 4.9 ff on ck and 1.2 ff on ckb each at tt
xload_ck ck 0 sky130_fd_pr__cap_mim_m3_1 w=17.29 l=17.29
xload_ckb ckb 0 sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35

* data toggles every period, a flip-flop delay after ck rises, through a buf_2
.param tcq = {vdd < 1.75 ? 0.55n : (vdd > 1.85 ? 0.19n : 0.30n)}
vbuffer_supply buffer_supply 0 {vddd}
vdata data_source 0 pulse(0 {vddd} {1.5n + tcq} 60p 60p 4.94n 10n)
xdata data_source 0 0 buffer_supply buffer_supply data sky130_fd_sc_hd__buf_2

* each cell into loads of its own through a current sense
xmsb avdd dvdd 0 ck ckb data vbp vbc vlow voff msb_outp_cell msb_outn_cell msb_cell
vsense_msbp msb_outp_cell msb_outp 0
vsense_msbn msb_outn_cell msb_outn 0
* lsb cell 0 on the data, cells 1 to 6 held at 0, on outn
xlsb avdd dvdd 0 ck ckb 0 0 0 0 0 0 data vbp vbc vlow voff lsb_outp_cell lsb_outn_cell lsb_cells
vsense_lsbp lsb_outp_cell lsb_outp 0
vsense_lsbn lsb_outn_cell lsb_outn 0

* drains of the other 30 msb and 7 lsb switches on each output, off, and the output wire
xothersp_msb msb_outp voff voff voff sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=37 ad=1.74 as=1.74 pd=12.58 ps=12.58
xothersn_msb msb_outn voff voff voff sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=37 ad=1.74 as=1.74 pd=12.58 ps=12.58
cwire_msb_outp msb_outp 0 120f
cwire_msb_outn msb_outn 0 120f

* loads, 100 ohm each side as four 400 ohm strips
xloadp0_msb msb_outp 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadp1_msb msb_outp 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadp2_msb msb_outp 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadp3_msb msb_outp 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn0_msb msb_outn 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn1_msb msb_outn 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn2_msb msb_outn 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn3_msb msb_outn 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77

* drains of the 31 msb switches on each output, off, and the output wire; the other six lsb
* cells' switches are in the block
xothersp_lsb lsb_outp voff voff voff sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=31 ad=1.74 as=1.74 pd=12.58 ps=12.58
xothersn_lsb lsb_outn voff voff voff sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=31 ad=1.74 as=1.74 pd=12.58 ps=12.58
cwire_lsb_outp lsb_outp 0 120f
cwire_lsb_outn lsb_outn 0 120f

* loads
xloadp0_lsb lsb_outp 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadp1_lsb lsb_outp 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadp2_lsb lsb_outp 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadp3_lsb lsb_outp 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn0_lsb lsb_outn 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn1_lsb lsb_outn 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn2_lsb lsb_outn 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn3_lsb lsb_outn 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77

.control
set wr_singlescale
set wr_vecnames
save v(ck) i(vsense_msbp) i(vsense_msbn) v(xmsb.common_source) i(vsense_lsbp) i(vsense_lsbn) v(xlsb.common_source0)
tran 5p 41n 0 10p
wrdata glitch.txt v(ck) i(vsense_msbp) i(vsense_msbn) v(xmsb.common_source) i(vsense_lsbp) i(vsense_lsbn) v(xlsb.common_source0)
.endc
.end
