* written for the test in the form of a magic extraction of msb_cell, two dummies and two devices
.subckt msb_cell AVDD DVDD VSS CK CKB D VBP VBC VLOW VOFF OUTP OUTN
X0 AVDD AVDD AVDD AVDD sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=58 ps=423.2 w=5 l=2
X1 cascode_source VBP AVDD AVDD sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=2
X2 AVDD AVDD AVDD AVDD sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=2
X3 OUTN gn common_source common_source sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.35
Cw0 AVDD OUTN 7.188e-17
.ends
