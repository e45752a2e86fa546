.subckt bhadac_core AVDD DVDD VSS VREF CLK CK MSB30 MSB29 MSB28 MSB27 MSB26 MSB25 MSB24 MSB23 MSB22 MSB21 MSB20 MSB19 MSB18 MSB17 MSB16 MSB15 MSB14 MSB13 MSB12 MSB11 MSB10 MSB9 MSB8 MSB7 MSB6 MSB5 MSB4 MSB3 MSB2 MSB1 MSB0 LSB6 LSB5 LSB4 LSB3 LSB2 LSB1 LSB0 VOUTP VOUTN

xbias AVDD VSS VREF VBP VBC VLOW VOFF dac_bias
xclock AVDD VSS CLK CK CKB clock_buffer

* ckb kick cancellation
* the drawn msb_cell couples 0.014 ff from CKB into its common-source node, which draws charge
* from the on side at every ck edge. This capacitor moves VLOW, and with it every on gate and
* common-source node, the other way. It must be retuned, or dropped for a shield, whenever the
* cell is redrawn.
xcancel CKB VLOW sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ 12 ff, about 1 mv on VLOW against 0.014 ff in each msb cell

* msb cells, row k/4 and column k%4 of the matrix
xmsb0 AVDD DVDD VSS CK CKB MSB0 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb1 AVDD DVDD VSS CK CKB MSB1 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb2 AVDD DVDD VSS CK CKB MSB2 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb3 AVDD DVDD VSS CK CKB MSB3 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb4 AVDD DVDD VSS CK CKB MSB4 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb5 AVDD DVDD VSS CK CKB MSB5 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb6 AVDD DVDD VSS CK CKB MSB6 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb7 AVDD DVDD VSS CK CKB MSB7 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb8 AVDD DVDD VSS CK CKB MSB8 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb9 AVDD DVDD VSS CK CKB MSB9 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb10 AVDD DVDD VSS CK CKB MSB10 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb11 AVDD DVDD VSS CK CKB MSB11 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb12 AVDD DVDD VSS CK CKB MSB12 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb13 AVDD DVDD VSS CK CKB MSB13 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb14 AVDD DVDD VSS CK CKB MSB14 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb15 AVDD DVDD VSS CK CKB MSB15 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb16 AVDD DVDD VSS CK CKB MSB16 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb17 AVDD DVDD VSS CK CKB MSB17 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb18 AVDD DVDD VSS CK CKB MSB18 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb19 AVDD DVDD VSS CK CKB MSB19 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb20 AVDD DVDD VSS CK CKB MSB20 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb21 AVDD DVDD VSS CK CKB MSB21 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb22 AVDD DVDD VSS CK CKB MSB22 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb23 AVDD DVDD VSS CK CKB MSB23 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb24 AVDD DVDD VSS CK CKB MSB24 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb25 AVDD DVDD VSS CK CKB MSB25 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb26 AVDD DVDD VSS CK CKB MSB26 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb27 AVDD DVDD VSS CK CKB MSB27 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb28 AVDD DVDD VSS CK CKB MSB28 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb29 AVDD DVDD VSS CK CKB MSB29 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell
xmsb30 AVDD DVDD VSS CK CKB MSB30 VBP VBC VLOW VOFF VOUTP VOUTN msb_cell

* lsb cells
xlsb AVDD DVDD VSS CK CKB LSB6 LSB5 LSB4 LSB3 LSB2 LSB1 LSB0 VBP VBC VLOW VOFF VOUTP VOUTN lsb_cells

* loads, 100 ohm each side as four 400 ohm strips
xloadp0 VOUTP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=5.77 $ 400 ohm at tt, four strips in parallel for 100 ohm
xloadp1 VOUTP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=5.77 $ 400 ohm at tt, four strips in parallel for 100 ohm
xloadp2 VOUTP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=5.77 $ 400 ohm at tt, four strips in parallel for 100 ohm
xloadp3 VOUTP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=5.77 $ 400 ohm at tt, four strips in parallel for 100 ohm
xloadn0 VOUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=5.77 $ 400 ohm at tt, four strips in parallel for 100 ohm
xloadn1 VOUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=5.77 $ 400 ohm at tt, four strips in parallel for 100 ohm
xloadn2 VOUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=5.77 $ 400 ohm at tt, four strips in parallel for 100 ohm
xloadn3 VOUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=5.77 $ 400 ohm at tt, four strips in parallel for 100 ohm

* wire loads, estimated from a 38-cell row about 800 um long
cwire_outp VOUTP VSS 120f
cwire_outn VOUTN VSS 120f
cwire_ck CK VSS 200f
cwire_ckb CKB VSS 200f
cwire_vbp VBP VSS 100f
cwire_vbc VBC VSS 100f
cwire_vlow VLOW VSS 100f
cwire_voff VOFF VSS 100f

.ends bhadac_core
