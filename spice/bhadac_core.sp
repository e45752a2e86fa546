.subckt bhadac_core AVDD DVDD VSS VREF CLK CK MSB30 MSB29 MSB28 MSB27 MSB26 MSB25 MSB24 MSB23 MSB22 MSB21 MSB20 MSB19 MSB18 MSB17 MSB16 MSB15 MSB14 MSB13 MSB12 MSB11 MSB10 MSB9 MSB8 MSB7 MSB6 MSB5 MSB4 MSB3 MSB2 MSB1 MSB0 LSB6 LSB5 LSB4 LSB3 LSB2 LSB1 LSB0 VOUTP VOUTN

xbias AVDD VSS VREF VBP VBC VLOW VOFF dac_bias
xclock AVDD VSS CLK CK CKB clock_buffer

* ckb kick cancellation
* each drawn cell couples 0.014 ff from CKB into its common-source node, through the latch's own
* CKB stacks and gates, which draws charge from the on side at every ck edge. This capacitor moves
* VLOW, and with it every on gate and common-source node, the other way. The cells redrawn for
* abutment and the array kept that coupling, so it stays; it is to be retuned whenever a cell's
* latch is redrawn.
xcancel CKB VLOW sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ 12 ff, about 1 mv on VLOW against 0.014 ff in each cell

* the cell array: 31 msb cells and the seven lsb cells in two facing rows, with the lines between them
xarray AVDD DVDD VSS CK CKB MSB30 MSB29 MSB28 MSB27 MSB26 MSB25 MSB24 MSB23 MSB22 MSB21 MSB20 MSB19 MSB18 MSB17 MSB16 MSB15 MSB14 MSB13 MSB12 MSB11 MSB10 MSB9 MSB8 MSB7 MSB6 MSB5 MSB4 MSB3 MSB2 MSB1 MSB0 LSB6 LSB5 LSB4 LSB3 LSB2 LSB1 LSB0 VBP VBC VLOW VOFF VOUTP VOUTN cell_array

* loads, 100 ohm each side as four 400 ohm strips
xloadp0 VOUTP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=5.77 $ 400 ohm at tt, four strips in parallel for 100 ohm
xloadp1 VOUTP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=5.77 $ 400 ohm at tt, four strips in parallel for 100 ohm
xloadp2 VOUTP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=5.77 $ 400 ohm at tt, four strips in parallel for 100 ohm
xloadp3 VOUTP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=5.77 $ 400 ohm at tt, four strips in parallel for 100 ohm
xloadn0 VOUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=5.77 $ 400 ohm at tt, four strips in parallel for 100 ohm
xloadn1 VOUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=5.77 $ 400 ohm at tt, four strips in parallel for 100 ohm
xloadn2 VOUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=5.77 $ 400 ohm at tt, four strips in parallel for 100 ohm
xloadn3 VOUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=5.77 $ 400 ohm at tt, four strips in parallel for 100 ohm

.ends bhadac_core
