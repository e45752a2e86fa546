* written for the test in the form of a magic extraction of msb_cell: a dummy, three parallel units
* (one written source first, with its source area on the shared net) and one on another gate
.subckt msb_cell AVDD DVDD VSS CK CKB D VBP VBC VLOW VOFF OUTP OUTN
X0 AVDD AVDD AVDD AVDD sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X1 cascode_source VBP AVDD AVDD sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=2
Cw0 AVDD OUTN 7.188e-17
X2 AVDD VBP cascode_source AVDD sky130_fd_pr__pfet_01v8 ad=3 pd=12 as=1.45 ps=10.58 w=5 l=2
X3 cascode_source VBP AVDD AVDD sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=2
X4 cascode_source VBC AVDD AVDD sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
.ends
