.subckt lsb_cells AVDD DVDD VSS CK CKB D6 D5 D4 D3 D2 D1 D0 VBP VBC VLOW VOFF OUTP OUTN

* lsb cell 0
xlatch0 DVDD VSS CK CKB D0 q0 qb0 cell_latch
xdriver0 DVDD VSS VLOW VOFF q0 qb0 gp0 gn0 switch_driver
xswitchp0 OUTP gp0 common_source0 common_source0 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ msb size in every cell, the drive and switch timing of an msb cell
xswitchn0 OUTN gn0 common_source0 common_source0 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror of the outp switch
xcascode0 common_source0 VBC cascode_source0 AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ msb cascode density at 8 ua
xhold0 common_source0 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 ff, holds the gate feedthrough at 8 ua within 50 mv; to vss, as avdd carries the clock buffer
xunit0 cascode_source0 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the msb unit, in the group of the seven units

* lsb cell 1
xlatch1 DVDD VSS CK CKB D1 q1 qb1 cell_latch
xdriver1 DVDD VSS VLOW VOFF q1 qb1 gp1 gn1 switch_driver
xswitchp1 OUTP gp1 common_source1 common_source1 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as in cell 0
xswitchn1 OUTN gn1 common_source1 common_source1 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as in cell 0
xcascode1 common_source1 VBC cascode_source1 AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in cell 0
xhold1 common_source1 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as in cell 0
xunit1 cascode_source1 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as in cell 0

* lsb cell 2
xlatch2 DVDD VSS CK CKB D2 q2 qb2 cell_latch
xdriver2 DVDD VSS VLOW VOFF q2 qb2 gp2 gn2 switch_driver
xswitchp2 OUTP gp2 common_source2 common_source2 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as in cell 0
xswitchn2 OUTN gn2 common_source2 common_source2 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as in cell 0
xcascode2 common_source2 VBC cascode_source2 AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in cell 0
xhold2 common_source2 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as in cell 0
xunit2 cascode_source2 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as in cell 0

* lsb cell 3
xlatch3 DVDD VSS CK CKB D3 q3 qb3 cell_latch
xdriver3 DVDD VSS VLOW VOFF q3 qb3 gp3 gn3 switch_driver
xswitchp3 OUTP gp3 common_source3 common_source3 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as in cell 0
xswitchn3 OUTN gn3 common_source3 common_source3 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as in cell 0
xcascode3 common_source3 VBC cascode_source3 AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in cell 0
xhold3 common_source3 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as in cell 0
xunit3 cascode_source3 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as in cell 0

* lsb cell 4
xlatch4 DVDD VSS CK CKB D4 q4 qb4 cell_latch
xdriver4 DVDD VSS VLOW VOFF q4 qb4 gp4 gn4 switch_driver
xswitchp4 OUTP gp4 common_source4 common_source4 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as in cell 0
xswitchn4 OUTN gn4 common_source4 common_source4 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as in cell 0
xcascode4 common_source4 VBC cascode_source4 AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in cell 0
xhold4 common_source4 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as in cell 0
xunit4 cascode_source4 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as in cell 0

* lsb cell 5
xlatch5 DVDD VSS CK CKB D5 q5 qb5 cell_latch
xdriver5 DVDD VSS VLOW VOFF q5 qb5 gp5 gn5 switch_driver
xswitchp5 OUTP gp5 common_source5 common_source5 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as in cell 0
xswitchn5 OUTN gn5 common_source5 common_source5 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as in cell 0
xcascode5 common_source5 VBC cascode_source5 AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in cell 0
xhold5 common_source5 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as in cell 0
xunit5 cascode_source5 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as in cell 0

* lsb cell 6
xlatch6 DVDD VSS CK CKB D6 q6 qb6 cell_latch
xdriver6 DVDD VSS VLOW VOFF q6 qb6 gp6 gn6 switch_driver
xswitchp6 OUTP gp6 common_source6 common_source6 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as in cell 0
xswitchn6 OUTN gn6 common_source6 common_source6 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as in cell 0
xcascode6 common_source6 VBC cascode_source6 AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in cell 0
xhold6 common_source6 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as in cell 0
xunit6 cascode_source6 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as in cell 0

.ends lsb_cells
