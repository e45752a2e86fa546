.subckt lsb_cell AVDD DVDD VSS CK CKB D VBP VBC VLOW VOFF OUTP OUTN

* retiming and drive
xlatch DVDD VSS CK CKB D Q QB cell_latch
xdriver DVDD VSS VLOW VOFF Q QB GP GN switch_driver

* switch pair in its own n-well on the common-source node
xswitchp OUTP GP common_source common_source sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ msb size in every cell, 64 ua at vsg 0.85 v at slow_cold
xswitchn OUTN GN common_source common_source sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror of the outp switch

* cascode
xcascode common_source VBC cascode_source AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ msb cascode density at 8 ua

* common-source hold
xhold common_source VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 ff, holds the gate feedthrough at 8 ua within 50 mv; to vss, as avdd carries the clock buffer

* unit sources, separate instances for separate mismatch
xunit0 cascode_source VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ vdsat 0.25 v, 10 um2 for 1.5 % matching

* wire loads of the drawn msb cell's latch, driver and switch pair, which this cell repeats
cwire_q Q VSS 7f
cwire_qb QB VSS 7f
cwire_gp GP VSS 4f
cwire_gn GN VSS 4f
cwire_common_source common_source VSS 10f
cwire_outp OUTP VSS 3f
cwire_outn OUTN VSS 3f

.ends lsb_cell
