bhadac feedthrough, every data line of the cell array toggled every 5 ns while the latches hold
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

* clk through a kit clock buffer on a quiet supply; ck follows clk (four inverting stages):
* low until 2 ns, the latches take the code, then high, the latches hold
vclock_supply clock_supply 0 {vddd}
vclk clk_source 0 pwl(0 0 2n 0 2.06n {vddd})
rclk clk_source clk_in 50
xclkbuf clk_in 0 0 clock_supply clock_supply clk sky130_fd_sc_hd__clkbuf_4
xclock avdd 0 clk ck ckb clock_buffer

* data: code 248 (row 7, column 3, fine 0), msb30..0 high and lsb6..0 low, and its complement,
* code 7, all 38 lines at once every 5 ns from 10 ns, each through a buf_2 on a supply of its own.
* both codes are decoder outputs, so every change is one that the decoder makes; the 31 msb lines
* move together and their kicks add, where a mid-scale mix (code 132 and its complement) cancels
vbuffer_supply buffer_supply 0 {vddd}
vone one_source 0 pulse({vddd} 0 10n 60p 60p 4.94n 10n 4)
vzero zero_source 0 pulse(0 {vddd} 10n 60p 60p 4.94n 10n 4)
xd_msb30 one_source 0 0 buffer_supply buffer_supply msb30 sky130_fd_sc_hd__buf_2
xd_msb29 one_source 0 0 buffer_supply buffer_supply msb29 sky130_fd_sc_hd__buf_2
xd_msb28 one_source 0 0 buffer_supply buffer_supply msb28 sky130_fd_sc_hd__buf_2
xd_msb27 one_source 0 0 buffer_supply buffer_supply msb27 sky130_fd_sc_hd__buf_2
xd_msb26 one_source 0 0 buffer_supply buffer_supply msb26 sky130_fd_sc_hd__buf_2
xd_msb25 one_source 0 0 buffer_supply buffer_supply msb25 sky130_fd_sc_hd__buf_2
xd_msb24 one_source 0 0 buffer_supply buffer_supply msb24 sky130_fd_sc_hd__buf_2
xd_msb23 one_source 0 0 buffer_supply buffer_supply msb23 sky130_fd_sc_hd__buf_2
xd_msb22 one_source 0 0 buffer_supply buffer_supply msb22 sky130_fd_sc_hd__buf_2
xd_msb21 one_source 0 0 buffer_supply buffer_supply msb21 sky130_fd_sc_hd__buf_2
xd_msb20 one_source 0 0 buffer_supply buffer_supply msb20 sky130_fd_sc_hd__buf_2
xd_msb19 one_source 0 0 buffer_supply buffer_supply msb19 sky130_fd_sc_hd__buf_2
xd_msb18 one_source 0 0 buffer_supply buffer_supply msb18 sky130_fd_sc_hd__buf_2
xd_msb17 one_source 0 0 buffer_supply buffer_supply msb17 sky130_fd_sc_hd__buf_2
xd_msb16 one_source 0 0 buffer_supply buffer_supply msb16 sky130_fd_sc_hd__buf_2
xd_msb15 one_source 0 0 buffer_supply buffer_supply msb15 sky130_fd_sc_hd__buf_2
xd_msb14 one_source 0 0 buffer_supply buffer_supply msb14 sky130_fd_sc_hd__buf_2
xd_msb13 one_source 0 0 buffer_supply buffer_supply msb13 sky130_fd_sc_hd__buf_2
xd_msb12 one_source 0 0 buffer_supply buffer_supply msb12 sky130_fd_sc_hd__buf_2
xd_msb11 one_source 0 0 buffer_supply buffer_supply msb11 sky130_fd_sc_hd__buf_2
xd_msb10 one_source 0 0 buffer_supply buffer_supply msb10 sky130_fd_sc_hd__buf_2
xd_msb9 one_source 0 0 buffer_supply buffer_supply msb9 sky130_fd_sc_hd__buf_2
xd_msb8 one_source 0 0 buffer_supply buffer_supply msb8 sky130_fd_sc_hd__buf_2
xd_msb7 one_source 0 0 buffer_supply buffer_supply msb7 sky130_fd_sc_hd__buf_2
xd_msb6 one_source 0 0 buffer_supply buffer_supply msb6 sky130_fd_sc_hd__buf_2
xd_msb5 one_source 0 0 buffer_supply buffer_supply msb5 sky130_fd_sc_hd__buf_2
xd_msb4 one_source 0 0 buffer_supply buffer_supply msb4 sky130_fd_sc_hd__buf_2
xd_msb3 one_source 0 0 buffer_supply buffer_supply msb3 sky130_fd_sc_hd__buf_2
xd_msb2 one_source 0 0 buffer_supply buffer_supply msb2 sky130_fd_sc_hd__buf_2
xd_msb1 one_source 0 0 buffer_supply buffer_supply msb1 sky130_fd_sc_hd__buf_2
xd_msb0 one_source 0 0 buffer_supply buffer_supply msb0 sky130_fd_sc_hd__buf_2
xd_lsb6 zero_source 0 0 buffer_supply buffer_supply lsb6 sky130_fd_sc_hd__buf_2
xd_lsb5 zero_source 0 0 buffer_supply buffer_supply lsb5 sky130_fd_sc_hd__buf_2
xd_lsb4 zero_source 0 0 buffer_supply buffer_supply lsb4 sky130_fd_sc_hd__buf_2
xd_lsb3 zero_source 0 0 buffer_supply buffer_supply lsb3 sky130_fd_sc_hd__buf_2
xd_lsb2 zero_source 0 0 buffer_supply buffer_supply lsb2 sky130_fd_sc_hd__buf_2
xd_lsb1 zero_source 0 0 buffer_supply buffer_supply lsb1 sky130_fd_sc_hd__buf_2
xd_lsb0 zero_source 0 0 buffer_supply buffer_supply lsb0 sky130_fd_sc_hd__buf_2

xarray avdd dvdd 0 ck ckb msb30 msb29 msb28 msb27 msb26 msb25 msb24 msb23 msb22 msb21 msb20
+ msb19 msb18 msb17 msb16 msb15 msb14 msb13 msb12 msb11 msb10 msb9 msb8 msb7 msb6 msb5 msb4
+ msb3 msb2 msb1 msb0 lsb6 lsb5 lsb4 lsb3 lsb2 lsb1 lsb0 vbp vbc vlow voff outp outn cell_array

* loads, 100 ohm each side as four 400 ohm strips
xloadp0 outp 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadp1 outp 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadp2 outp 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadp3 outp 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn0 outn 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn1 outn 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn2 outn 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn3 outn 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77

* eight changes, four each way
.control
set wr_singlescale
set wr_vecnames
save v(avdd) v(ck) v(ckb) v(outp) v(outn)
+ v(msb30) v(msb29) v(msb28) v(msb27) v(msb26) v(msb25) v(msb24) v(msb23) v(msb22) v(msb21) v(msb20)
+ v(msb19) v(msb18) v(msb17) v(msb16) v(msb15) v(msb14) v(msb13) v(msb12) v(msb11) v(msb10)
+ v(msb9) v(msb8) v(msb7) v(msb6) v(msb5) v(msb4) v(msb3) v(msb2) v(msb1) v(msb0)
+ v(lsb6) v(lsb5) v(lsb4) v(lsb3) v(lsb2) v(lsb1) v(lsb0)
tran 5p 51n 0 10p
wrdata feedthrough.txt v(avdd) v(ck) v(ckb) v(outp) v(outn)
+ v(msb30) v(msb29) v(msb28) v(msb27) v(msb26) v(msb25) v(msb24) v(msb23) v(msb22) v(msb21) v(msb20)
+ v(msb19) v(msb18) v(msb17) v(msb16) v(msb15) v(msb14) v(msb13) v(msb12) v(msb11) v(msb10)
+ v(msb9) v(msb8) v(msb7) v(msb6) v(msb5) v(msb4) v(msb3) v(msb2) v(msb1) v(msb0)
+ v(lsb6) v(lsb5) v(lsb4) v(lsb3) v(lsb2) v(lsb1) v(lsb0)
.endc
.end
