.subckt msb_cell AVDD DVDD VSS CK CKB D VBP VBC VLOW VOFF OUTP OUTN

* retiming and drive
xlatch DVDD VSS CK CKB D Q QB cell_latch
xdriver DVDD VSS VLOW VOFF Q QB GP GN switch_driver

* switch pair in its own n-well on the common-source node
xswitchp OUTP GP common_source common_source sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ msb size in every cell, 64 ua at vsg 0.85 v at slow_cold
xswitchn OUTN GN common_source common_source sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror of the outp switch

* cascode
xcascode common_source VBC cascode_source AVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same current density as the bias replica

* unit sources, separate instances for separate mismatch
xunit0 cascode_source VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ vdsat 0.25 v, 10 um2 for 1.5 % matching
xunit1 cascode_source VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ vdsat 0.25 v, 10 um2 for 1.5 % matching
xunit2 cascode_source VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ vdsat 0.25 v, 10 um2 for 1.5 % matching
xunit3 cascode_source VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ vdsat 0.25 v, 10 um2 for 1.5 % matching
xunit4 cascode_source VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ vdsat 0.25 v, 10 um2 for 1.5 % matching
xunit5 cascode_source VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ vdsat 0.25 v, 10 um2 for 1.5 % matching
xunit6 cascode_source VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ vdsat 0.25 v, 10 um2 for 1.5 % matching
xunit7 cascode_source VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ vdsat 0.25 v, 10 um2 for 1.5 % matching

.ends msb_cell
