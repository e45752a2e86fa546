.subckt cell_array AVDD DVDD VSS CK CKB MSB30 MSB29 MSB28 MSB27 MSB26 MSB25 MSB24 MSB23 MSB22 MSB21 MSB20 MSB19 MSB18 MSB17 MSB16 MSB15 MSB14 MSB13 MSB12 MSB11 MSB10 MSB9 MSB8 MSB7 MSB6 MSB5 MSB4 MSB3 MSB2 MSB1 MSB0 LSB6 LSB5 LSB4 LSB3 LSB2 LSB1 LSB0 VBP VBC VLOW VOFF OUTP OUTN

* msb cells, each with its place: row a (lower, mirrored) or b, slot s at x = 21.8 s um (layout/cell_array_places.txt)
xmsb0 AVDD DVDD VSS CK CKB MSB0 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ b 4
xmsb1 AVDD DVDD VSS CK CKB MSB1 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ a -4
xmsb2 AVDD DVDD VSS CK CKB MSB2 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ b -9
xmsb3 AVDD DVDD VSS CK CKB MSB3 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ a 9
xmsb4 AVDD DVDD VSS CK CKB MSB4 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ a -1
xmsb5 AVDD DVDD VSS CK CKB MSB5 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ a 1
xmsb6 AVDD DVDD VSS CK CKB MSB6 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ b -4
xmsb7 AVDD DVDD VSS CK CKB MSB7 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ a 4
xmsb8 AVDD DVDD VSS CK CKB MSB8 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ b 9
xmsb9 AVDD DVDD VSS CK CKB MSB9 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ a -9
xmsb10 AVDD DVDD VSS CK CKB MSB10 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ b 5
xmsb11 AVDD DVDD VSS CK CKB MSB11 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ a -5
xmsb12 AVDD DVDD VSS CK CKB MSB12 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ b -8
xmsb13 AVDD DVDD VSS CK CKB MSB13 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ a 8
xmsb14 AVDD DVDD VSS CK CKB MSB14 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ a -3
xmsb15 AVDD DVDD VSS CK CKB MSB15 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ a 3
xmsb16 AVDD DVDD VSS CK CKB MSB16 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ b -5
xmsb17 AVDD DVDD VSS CK CKB MSB17 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ a 5
xmsb18 AVDD DVDD VSS CK CKB MSB18 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ b 8
xmsb19 AVDD DVDD VSS CK CKB MSB19 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ a -8
xmsb20 AVDD DVDD VSS CK CKB MSB20 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ b 6
xmsb21 AVDD DVDD VSS CK CKB MSB21 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ a -6
xmsb22 AVDD DVDD VSS CK CKB MSB22 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ b -7
xmsb23 AVDD DVDD VSS CK CKB MSB23 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ a 7
xmsb24 AVDD DVDD VSS CK CKB MSB24 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ a -2
xmsb25 AVDD DVDD VSS CK CKB MSB25 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ a 2
xmsb26 AVDD DVDD VSS CK CKB MSB26 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ b -6
xmsb27 AVDD DVDD VSS CK CKB MSB27 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ a 6
xmsb28 AVDD DVDD VSS CK CKB MSB28 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ b 7
xmsb29 AVDD DVDD VSS CK CKB MSB29 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ a -7
xmsb30 AVDD DVDD VSS CK CKB MSB30 VBP VBC VLOW VOFF OUTP OUTN msb_cell $ a 0

* lsb cells, row b slots -3 to 3
xlsb AVDD DVDD VSS CK CKB LSB6 LSB5 LSB4 LSB3 LSB2 LSB1 LSB0 VBP VBC VLOW VOFF OUTP OUTN lsb_cells

* bias decoupling at the array's end
xdecouple_vbp VBP AVDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pf, against the kicks of the switching cells through their cascodes
xdecouple_vbc VBC AVDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pf, against the common-source kicks through the cascodes
xdecouple_vlow VLOW VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pf, holds the kick of the falling gates
xdecouple_voff VOFF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pf, holds the kick of the rising gates

.ends cell_array
