.subckt clock_buffer AVDD VSS CLK CK CKB

* supply filter
* each ck edge draws about 1.5 pc, which would move AVDD by 4.5 mv through the supply's 0.5 ohm
* and step the output with it, so a local capacitor supplies the edge charge.
xfilter AVDD supply VSS sky130_fd_pr__res_high_po w=5.73 l=1 m=32 $ 4 ohm, 2 mv at 0.55 ma of clock current
xdecouple VSS supply VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1200 $ 200 pf, 6 mv at an edge, so ck keeps its delay

* ck branch, four stages
xckap ck_1 CLK supply supply sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ light load on the kit clock buffer
xckan ck_1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a third of the pmos, rise matches fall at slow_cold
xckbp ck_2 ck_1 supply supply sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ taper of three
xckbn ck_2 ck_1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a third of the pmos, rise matches fall at slow_cold
xckcp ck_3 ck_2 supply supply sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ taper of three
xckcn ck_3 ck_2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a third of the pmos, rise matches fall at slow_cold
xckdp CK ck_3 supply supply sky130_fd_pr__pfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ about 0.6 pf of registers, latches and wire
xckdn CK ck_3 VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ a third of the pmos, rise matches fall at slow_cold

* ckb branch, three stages with a larger taper
xckbap ckb_1 CLK supply supply sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ light load on the kit clock buffer
xckban ckb_1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ a third of the pmos, rise matches fall at slow_cold
xckbbp ckb_2 ckb_1 supply supply sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ taper of three to four, delay matches the ck branch
xckbbn ckb_2 ckb_1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a third of the pmos, rise matches fall at slow_cold
xckbcp CKB ckb_2 supply supply sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 0.5 pf of latches and wire
xckbcn CKB ckb_2 VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ a third of the pmos, rise matches fall at slow_cold

* cross-coupled pair pulls the two branches into step
xalignfp ckb_2 ck_3 supply supply sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ about half the branch drivers, pulls the edges together
xalignfn ckb_2 ck_3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a third of the pmos, rise matches fall at slow_cold
xalignrp ck_3 ckb_2 supply supply sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ about half the branch drivers, pulls the edges together
xalignrn ck_3 ckb_2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a third of the pmos, rise matches fall at slow_cold

.ends clock_buffer
