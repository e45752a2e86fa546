.subckt switch_driver DVDD VSS VLOW VOFF Q QB GP GN

* gp turn-on
xpulldownp GP Q VLOW VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lvt, more overdrive above vlow and less dvdd in the delay

* gp turn-off, nmos for low voff and pmos for high voff
xpullupnp VOFF QB GP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, reaches voff at slow_cold with dvdd 100 mv low
xpulluppp GP Q VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, holds voff when hot without raising the cross point

* gp assist pulse, the stack conducts from the rising input until the inverter falls
xpulsepp gp_pulse_b Q DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise rearms the stack
xpulsenp gp_pulse_b Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, its fall sets the pulse width
xassistap GP gp_pulse_b gp_assist VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of two, about doubles the early pull-down
xassistbp gp_assist Q VLOW VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input device away from the gate node, less kick

* gn turn-on
xpulldownn GN QB VLOW VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lvt, more overdrive above vlow and less dvdd in the delay

* gn turn-off, nmos for low voff and pmos for high voff
xpullupnn VOFF Q GN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, reaches voff at slow_cold with dvdd 100 mv low
xpulluppn GN QB VOFF VOFF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, holds voff when hot without raising the cross point

* gn assist pulse, the stack conducts from the rising input until the inverter falls
xpulsepn gn_pulse_b QB DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise rearms the stack
xpulsenn gn_pulse_b QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, its fall sets the pulse width
xassistan GN gn_pulse_b gn_assist VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of two, about doubles the early pull-down
xassistbn gn_assist QB VLOW VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input device away from the gate node, less kick

.ends switch_driver
