.subckt cell_latch DVDD VSS CK CKB D Q QB

* data buffers
xdatabp data_b D DVDD DVDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives qb through its pass gate
xdatabn data_b D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives qb through its pass gate
xdatap data data_b DVDD DVDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ a size up, so that q moves with qb
xdatan data data_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ a size up, so that q moves with qb

* pass gates, transparent while ck low
* both buffers have settled long before ck falls, so the pass gates alone set
* the output edges and the decoder's own drive does not reach them.
xpassqp Q CK data DVDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rising edge, ck load of the previous latch
xpassqn Q CKB data VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small, the falling edge waits for the rising one
xpassqbp QB CK data_b DVDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of q
xpassqbn QB CKB data_b VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ mirror of q

* cross-coupled keepers
xkeepqp Q QB DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the pass gates overwrite it
xkeepqn Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the pass gates overwrite it
xkeepqbp QB Q DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the pass gates overwrite it
xkeepqbn QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the pass gates overwrite it

.ends cell_latch
