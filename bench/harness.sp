* each deck adds its own dvdd source (node dvdd_source) and code vectors (code7 .. code0)

* supplies through 0.5 ohm
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 0.5
rdvdd dvdd_source dvdd 0.5
vvss vss 0 0
vref_source vref_source 0 {vref}
rvref vref_source vref 1k

* clk through a kit clock buffer on a quiet supply
vclock_supply clock_supply 0 {vddd}
vclk clk_source 0 pulse(0 {vddd} 2.5n 60p 60p 2.44n 5n)
rclk clk_source clk_in 50
xclkbuf clk_in vss vss clock_supply clock_supply clk sky130_fd_sc_hd__clkbuf_4
cwire_clk clk vss 20f

* decoder, rtl in icarus, clocked by ck. The routed decoder's outputs arrive 0.539 to 1.809 ns
* after ck rises at its clk pin over its slow and fast corners (flow/run.py, 2026-12-21), so
* the even outputs take the earliest arrival and the odd ones the latest, at every corner, each
* less 0.1 ns for the buf_2 that stands in for the decoder's output buffer
.param arrival_early = 0.439n
.param arrival_late = 1.709n
.model decoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dac_decoder.vvp"] delay={arrival_early}
.model late_output d_buffer rise_delay={arrival_late - arrival_early} fall_delay={arrival_late - arrival_early} input_load=1e-15
.model to_digital adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=80p t_fall=80p
vrst rst_source 0 pwl(0 0 3n 0 3.1n {vddd})
adecoder_inputs [ck rst_source] [dck drst] to_digital
adecoder [dck drst code7 code6 code5 code4 code3 code2 code1 code0] [dmsb30 dmsb29 dmsb28 dmsb27 dmsb26 dmsb25 dmsb24 dmsb23 dmsb22 dmsb21 dmsb20 dmsb19 dmsb18 dmsb17 dmsb16 dmsb15 dmsb14 dmsb13 dmsb12 dmsb11 dmsb10 dmsb9 dmsb8 dmsb7 dmsb6 dmsb5 dmsb4 dmsb3 dmsb2 dmsb1 dmsb0 dlsb6 dlsb5 dlsb4 dlsb3 dlsb2 dlsb1 dlsb0] decoder
cdecoder_clock ck vss 100f
alate_msb29 dmsb29 lmsb29 late_output
alate_msb27 dmsb27 lmsb27 late_output
alate_msb25 dmsb25 lmsb25 late_output
alate_msb23 dmsb23 lmsb23 late_output
alate_msb21 dmsb21 lmsb21 late_output
alate_msb19 dmsb19 lmsb19 late_output
alate_msb17 dmsb17 lmsb17 late_output
alate_msb15 dmsb15 lmsb15 late_output
alate_msb13 dmsb13 lmsb13 late_output
alate_msb11 dmsb11 lmsb11 late_output
alate_msb9 dmsb9 lmsb9 late_output
alate_msb7 dmsb7 lmsb7 late_output
alate_msb5 dmsb5 lmsb5 late_output
alate_msb3 dmsb3 lmsb3 late_output
alate_msb1 dmsb1 lmsb1 late_output
alate_lsb5 dlsb5 llsb5 late_output
alate_lsb3 dlsb3 llsb3 late_output
alate_lsb1 dlsb1 llsb1 late_output
adecoder_outputs [dmsb30 lmsb29 dmsb28 lmsb27 dmsb26 lmsb25 dmsb24 lmsb23 dmsb22 lmsb21 dmsb20 lmsb19 dmsb18 lmsb17 dmsb16 lmsb15 dmsb14 lmsb13 dmsb12 lmsb11 dmsb10 lmsb9 dmsb8 lmsb7 dmsb6 lmsb5 dmsb4 lmsb3 dmsb2 lmsb1 dmsb0 dlsb6 llsb5 dlsb4 llsb3 dlsb2 llsb1 dlsb0] [amsb30 amsb29 amsb28 amsb27 amsb26 amsb25 amsb24 amsb23 amsb22 amsb21 amsb20 amsb19 amsb18 amsb17 amsb16 amsb15 amsb14 amsb13 amsb12 amsb11 amsb10 amsb9 amsb8 amsb7 amsb6 amsb5 amsb4 amsb3 amsb2 amsb1 amsb0 alsb6 alsb5 alsb4 alsb3 alsb2 alsb1 alsb0] to_analog

* one buf_2 for each decoder output, on a supply of its own, left out of the power figure
vbuffer_supply buffer_supply 0 {vddd}
xbuf_msb0 amsb0 vss vss buffer_supply buffer_supply msb0 sky130_fd_sc_hd__buf_2
cwire_msb0 msb0 vss 20f
xbuf_msb1 amsb1 vss vss buffer_supply buffer_supply msb1 sky130_fd_sc_hd__buf_2
cwire_msb1 msb1 vss 20f
xbuf_msb2 amsb2 vss vss buffer_supply buffer_supply msb2 sky130_fd_sc_hd__buf_2
cwire_msb2 msb2 vss 20f
xbuf_msb3 amsb3 vss vss buffer_supply buffer_supply msb3 sky130_fd_sc_hd__buf_2
cwire_msb3 msb3 vss 20f
xbuf_msb4 amsb4 vss vss buffer_supply buffer_supply msb4 sky130_fd_sc_hd__buf_2
cwire_msb4 msb4 vss 20f
xbuf_msb5 amsb5 vss vss buffer_supply buffer_supply msb5 sky130_fd_sc_hd__buf_2
cwire_msb5 msb5 vss 20f
xbuf_msb6 amsb6 vss vss buffer_supply buffer_supply msb6 sky130_fd_sc_hd__buf_2
cwire_msb6 msb6 vss 20f
xbuf_msb7 amsb7 vss vss buffer_supply buffer_supply msb7 sky130_fd_sc_hd__buf_2
cwire_msb7 msb7 vss 20f
xbuf_msb8 amsb8 vss vss buffer_supply buffer_supply msb8 sky130_fd_sc_hd__buf_2
cwire_msb8 msb8 vss 20f
xbuf_msb9 amsb9 vss vss buffer_supply buffer_supply msb9 sky130_fd_sc_hd__buf_2
cwire_msb9 msb9 vss 20f
xbuf_msb10 amsb10 vss vss buffer_supply buffer_supply msb10 sky130_fd_sc_hd__buf_2
cwire_msb10 msb10 vss 20f
xbuf_msb11 amsb11 vss vss buffer_supply buffer_supply msb11 sky130_fd_sc_hd__buf_2
cwire_msb11 msb11 vss 20f
xbuf_msb12 amsb12 vss vss buffer_supply buffer_supply msb12 sky130_fd_sc_hd__buf_2
cwire_msb12 msb12 vss 20f
xbuf_msb13 amsb13 vss vss buffer_supply buffer_supply msb13 sky130_fd_sc_hd__buf_2
cwire_msb13 msb13 vss 20f
xbuf_msb14 amsb14 vss vss buffer_supply buffer_supply msb14 sky130_fd_sc_hd__buf_2
cwire_msb14 msb14 vss 20f
xbuf_msb15 amsb15 vss vss buffer_supply buffer_supply msb15 sky130_fd_sc_hd__buf_2
cwire_msb15 msb15 vss 20f
xbuf_msb16 amsb16 vss vss buffer_supply buffer_supply msb16 sky130_fd_sc_hd__buf_2
cwire_msb16 msb16 vss 20f
xbuf_msb17 amsb17 vss vss buffer_supply buffer_supply msb17 sky130_fd_sc_hd__buf_2
cwire_msb17 msb17 vss 20f
xbuf_msb18 amsb18 vss vss buffer_supply buffer_supply msb18 sky130_fd_sc_hd__buf_2
cwire_msb18 msb18 vss 20f
xbuf_msb19 amsb19 vss vss buffer_supply buffer_supply msb19 sky130_fd_sc_hd__buf_2
cwire_msb19 msb19 vss 20f
xbuf_msb20 amsb20 vss vss buffer_supply buffer_supply msb20 sky130_fd_sc_hd__buf_2
cwire_msb20 msb20 vss 20f
xbuf_msb21 amsb21 vss vss buffer_supply buffer_supply msb21 sky130_fd_sc_hd__buf_2
cwire_msb21 msb21 vss 20f
xbuf_msb22 amsb22 vss vss buffer_supply buffer_supply msb22 sky130_fd_sc_hd__buf_2
cwire_msb22 msb22 vss 20f
xbuf_msb23 amsb23 vss vss buffer_supply buffer_supply msb23 sky130_fd_sc_hd__buf_2
cwire_msb23 msb23 vss 20f
xbuf_msb24 amsb24 vss vss buffer_supply buffer_supply msb24 sky130_fd_sc_hd__buf_2
cwire_msb24 msb24 vss 20f
xbuf_msb25 amsb25 vss vss buffer_supply buffer_supply msb25 sky130_fd_sc_hd__buf_2
cwire_msb25 msb25 vss 20f
xbuf_msb26 amsb26 vss vss buffer_supply buffer_supply msb26 sky130_fd_sc_hd__buf_2
cwire_msb26 msb26 vss 20f
xbuf_msb27 amsb27 vss vss buffer_supply buffer_supply msb27 sky130_fd_sc_hd__buf_2
cwire_msb27 msb27 vss 20f
xbuf_msb28 amsb28 vss vss buffer_supply buffer_supply msb28 sky130_fd_sc_hd__buf_2
cwire_msb28 msb28 vss 20f
xbuf_msb29 amsb29 vss vss buffer_supply buffer_supply msb29 sky130_fd_sc_hd__buf_2
cwire_msb29 msb29 vss 20f
xbuf_msb30 amsb30 vss vss buffer_supply buffer_supply msb30 sky130_fd_sc_hd__buf_2
cwire_msb30 msb30 vss 20f
xbuf_lsb0 alsb0 vss vss buffer_supply buffer_supply lsb0 sky130_fd_sc_hd__buf_2
cwire_lsb0 lsb0 vss 20f
xbuf_lsb1 alsb1 vss vss buffer_supply buffer_supply lsb1 sky130_fd_sc_hd__buf_2
cwire_lsb1 lsb1 vss 20f
xbuf_lsb2 alsb2 vss vss buffer_supply buffer_supply lsb2 sky130_fd_sc_hd__buf_2
cwire_lsb2 lsb2 vss 20f
xbuf_lsb3 alsb3 vss vss buffer_supply buffer_supply lsb3 sky130_fd_sc_hd__buf_2
cwire_lsb3 lsb3 vss 20f
xbuf_lsb4 alsb4 vss vss buffer_supply buffer_supply lsb4 sky130_fd_sc_hd__buf_2
cwire_lsb4 lsb4 vss 20f
xbuf_lsb5 alsb5 vss vss buffer_supply buffer_supply lsb5 sky130_fd_sc_hd__buf_2
cwire_lsb5 lsb5 vss 20f
xbuf_lsb6 alsb6 vss vss buffer_supply buffer_supply lsb6 sky130_fd_sc_hd__buf_2
cwire_lsb6 lsb6 vss 20f

xcore avdd dvdd vss vref clk ck msb30 msb29 msb28 msb27 msb26 msb25 msb24 msb23 msb22 msb21 msb20 msb19 msb18 msb17 msb16 msb15 msb14 msb13 msb12 msb11 msb10 msb9 msb8 msb7 msb6 msb5 msb4 msb3 msb2 msb1 msb0 lsb6 lsb5 lsb4 lsb3 lsb2 lsb1 lsb0 voutp voutn bhadac_core
