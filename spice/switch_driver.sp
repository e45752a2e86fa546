.subckt switch_driver DVDD VSS VLOW VOFF Q QB GP GN

* gp turn-on
xpulldownp GP Q VLOW VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ falling edge of 0.5 v in about 60 ps at slow_cold

* gp turn-off, nmos for low voff and pmos for high voff
xpullupnp VOFF QB GP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak, slow rising edge
xpulluppp GP Q VOFF VOFF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, well on voff keeps dvdd off the gate

* gp assist pulse, the stack conducts from the rising input until the chain falls
xchainp1p gp_chain_1 Q DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow edge unused
xchainn1p gp_chain_1 Q VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast fall, light load on the input
xchainp2p gp_chain_2 gp_chain_1 DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rise
xchainn2p gp_chain_2 gp_chain_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow edge unused
xchainp3p gp_pulse_b gp_chain_2 DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow edge unused
xchainn3p gp_pulse_b gp_chain_2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast fall ends the pulse
xassistap GP gp_pulse_b gp_assist VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two, doubles the early pull-down
xassistbp gp_assist Q VLOW VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input device away from the gate node, less kick

* gn turn-on
xpulldownn GN QB VLOW VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ falling edge of 0.5 v in about 60 ps at slow_cold

* gn turn-off, nmos for low voff and pmos for high voff
xpullupnn VOFF Q GN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak, slow rising edge
xpulluppn GN QB VOFF VOFF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, well on voff keeps dvdd off the gate

* gn assist pulse, the stack conducts from the rising input until the chain falls
xchainp1n gn_chain_1 QB DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow edge unused
xchainn1n gn_chain_1 QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast fall, light load on the input
xchainp2n gn_chain_2 gn_chain_1 DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rise
xchainn2n gn_chain_2 gn_chain_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow edge unused
xchainp3n gn_pulse_b gn_chain_2 DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow edge unused
xchainn3n gn_pulse_b gn_chain_2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast fall ends the pulse
xassistan GN gn_pulse_b gn_assist VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two, doubles the early pull-down
xassistbn gn_assist QB VLOW VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input device away from the gate node, less kick

.ends switch_driver
