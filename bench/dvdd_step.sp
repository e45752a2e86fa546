bhadac dvdd step, clock to switch gate crossing with dvdd at its nominal value and 100 mv lower

* supplies, dvdd steps down by 100 mv at 21 ns
vavdd avdd 0 {vdd}
vdvdd dvdd_source 0 pwl(0 {vddd} 21n {vddd} 22n {vddd-0.1})
rdvdd dvdd_source dvdd 0.5
vref_source vref_source 0 {vref}
rvref vref_source vref 1k
xbias avdd 0 vref vbp vbc vlow voff dac_bias

* clk through a kit clock buffer on a quiet supply
vclock_supply clock_supply 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 1n 60p 60p 2.44n 5n)
rclk clk_source clk_in 50
xclkbuf clk_in 0 0 clock_supply clock_supply clk sky130_fd_sc_hd__clkbuf_4
xclock avdd 0 clk ck ckb clock_buffer

* decoder registers (100 ff), the other 37 latches (about 9 ff on ck and 3 ff on ckb each)
* and 2 mm of met2 on each line
xload_ck ck 0 sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7
xload_ckb ckb 0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5

* data toggles every period, a flip-flop delay after ck rises, through a buf_2
.param tcq = {vdd < 1.75 ? 0.55n : (vdd > 1.85 ? 0.19n : 0.30n)}
vbuffer_supply buffer_supply 0 {vddd}
vdata data_source 0 pulse(0 {vddd} {1.5n + tcq} 60p 60p 4.94n 10n)
xdata data_source 0 0 buffer_supply buffer_supply data sky130_fd_sc_hd__buf_2

* one msb cell into its loads at half scale
xcell avdd dvdd 0 ck ckb data vbp vbc vlow voff outp outn msb_cell
ihalf 0 outp dc 1m
ihalfn 0 outn dc 1m
xloadp0 outp 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadp1 outp 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadp2 outp 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadp3 outp 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn0 outn 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn1 outn 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn2 outn 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn3 outn 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(ck) v(ckb) v(dvdd) v(xcell.gp) v(xcell.gn) v(xcell.common_source) v(vlow) i(vdvdd)
tran 2p 40n 0 5p
wrdata dvdd_step.txt v(clk) v(ck) v(ckb) v(dvdd) v(xcell.gp) v(xcell.gn) v(xcell.common_source) v(vlow) i(vdvdd)
.endc
.end
