bhadac static, 256 dc codes on the cell inputs with ck held low
.include $ROOT/spice/bhadac_core.sp

vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 0.5
vdvdd dvdd_source 0 {vddd}
rdvdd dvdd_source dvdd 0.5
vvss vss 0 0
vref_source vref_source 0 {vref}
rvref vref_source vref 1k
vclk clk vss 0

* thermometer inputs from the number of msb and of lsb cells on, each through 100 ohm
* the sweep runs the msb count within each lsb count, so that each step turns one msb cell
* on and no cell off; stepping the code itself turned seven lsb cells off at every eighth
* code, and newton fell back to gmin stepping at a third of the codes
vmsb msb_count 0 0
vlsb lsb_count 0 0
.func on(count, cell) {count > cell + 0.5 ? 1 : 0}
bmsb0 dmsb0 0 v = {vddd} * on(v(msb_count), 0)
rmsb0 dmsb0 msb0 100
bmsb1 dmsb1 0 v = {vddd} * on(v(msb_count), 1)
rmsb1 dmsb1 msb1 100
bmsb2 dmsb2 0 v = {vddd} * on(v(msb_count), 2)
rmsb2 dmsb2 msb2 100
bmsb3 dmsb3 0 v = {vddd} * on(v(msb_count), 3)
rmsb3 dmsb3 msb3 100
bmsb4 dmsb4 0 v = {vddd} * on(v(msb_count), 4)
rmsb4 dmsb4 msb4 100
bmsb5 dmsb5 0 v = {vddd} * on(v(msb_count), 5)
rmsb5 dmsb5 msb5 100
bmsb6 dmsb6 0 v = {vddd} * on(v(msb_count), 6)
rmsb6 dmsb6 msb6 100
bmsb7 dmsb7 0 v = {vddd} * on(v(msb_count), 7)
rmsb7 dmsb7 msb7 100
bmsb8 dmsb8 0 v = {vddd} * on(v(msb_count), 8)
rmsb8 dmsb8 msb8 100
bmsb9 dmsb9 0 v = {vddd} * on(v(msb_count), 9)
rmsb9 dmsb9 msb9 100
bmsb10 dmsb10 0 v = {vddd} * on(v(msb_count), 10)
rmsb10 dmsb10 msb10 100
bmsb11 dmsb11 0 v = {vddd} * on(v(msb_count), 11)
rmsb11 dmsb11 msb11 100
bmsb12 dmsb12 0 v = {vddd} * on(v(msb_count), 12)
rmsb12 dmsb12 msb12 100
bmsb13 dmsb13 0 v = {vddd} * on(v(msb_count), 13)
rmsb13 dmsb13 msb13 100
bmsb14 dmsb14 0 v = {vddd} * on(v(msb_count), 14)
rmsb14 dmsb14 msb14 100
bmsb15 dmsb15 0 v = {vddd} * on(v(msb_count), 15)
rmsb15 dmsb15 msb15 100
bmsb16 dmsb16 0 v = {vddd} * on(v(msb_count), 16)
rmsb16 dmsb16 msb16 100
bmsb17 dmsb17 0 v = {vddd} * on(v(msb_count), 17)
rmsb17 dmsb17 msb17 100
bmsb18 dmsb18 0 v = {vddd} * on(v(msb_count), 18)
rmsb18 dmsb18 msb18 100
bmsb19 dmsb19 0 v = {vddd} * on(v(msb_count), 19)
rmsb19 dmsb19 msb19 100
bmsb20 dmsb20 0 v = {vddd} * on(v(msb_count), 20)
rmsb20 dmsb20 msb20 100
bmsb21 dmsb21 0 v = {vddd} * on(v(msb_count), 21)
rmsb21 dmsb21 msb21 100
bmsb22 dmsb22 0 v = {vddd} * on(v(msb_count), 22)
rmsb22 dmsb22 msb22 100
bmsb23 dmsb23 0 v = {vddd} * on(v(msb_count), 23)
rmsb23 dmsb23 msb23 100
bmsb24 dmsb24 0 v = {vddd} * on(v(msb_count), 24)
rmsb24 dmsb24 msb24 100
bmsb25 dmsb25 0 v = {vddd} * on(v(msb_count), 25)
rmsb25 dmsb25 msb25 100
bmsb26 dmsb26 0 v = {vddd} * on(v(msb_count), 26)
rmsb26 dmsb26 msb26 100
bmsb27 dmsb27 0 v = {vddd} * on(v(msb_count), 27)
rmsb27 dmsb27 msb27 100
bmsb28 dmsb28 0 v = {vddd} * on(v(msb_count), 28)
rmsb28 dmsb28 msb28 100
bmsb29 dmsb29 0 v = {vddd} * on(v(msb_count), 29)
rmsb29 dmsb29 msb29 100
bmsb30 dmsb30 0 v = {vddd} * on(v(msb_count), 30)
rmsb30 dmsb30 msb30 100
blsb0 dlsb0 0 v = {vddd} * on(v(lsb_count), 0)
rlsb0 dlsb0 lsb0 100
blsb1 dlsb1 0 v = {vddd} * on(v(lsb_count), 1)
rlsb1 dlsb1 lsb1 100
blsb2 dlsb2 0 v = {vddd} * on(v(lsb_count), 2)
rlsb2 dlsb2 lsb2 100
blsb3 dlsb3 0 v = {vddd} * on(v(lsb_count), 3)
rlsb3 dlsb3 lsb3 100
blsb4 dlsb4 0 v = {vddd} * on(v(lsb_count), 4)
rlsb4 dlsb4 lsb4 100
blsb5 dlsb5 0 v = {vddd} * on(v(lsb_count), 5)
rlsb5 dlsb5 lsb5 100
blsb6 dlsb6 0 v = {vddd} * on(v(lsb_count), 6)
rlsb6 dlsb6 lsb6 100

xcore avdd dvdd vss vref clk ck msb30 msb29 msb28 msb27 msb26 msb25 msb24 msb23 msb22 msb21 msb20 msb19 msb18 msb17 msb16 msb15 msb14 msb13 msb12 msb11 msb10 msb9 msb8 msb7 msb6 msb5 msb4 msb3 msb2 msb1 msb0 lsb6 lsb5 lsb4 lsb3 lsb2 lsb1 lsb0 voutp voutn bhadac_core

* a teraohm from every node to ground gives newton a path at nodes that only a
* switched-off channel drives; its 2 pa is far below one lsb of 8 ua
* a junction gmin of 1 na/v lets newton turn a cell on from the last point at fast_hot,
* where it fell back to gmin stepping at half the steps with 0.1 na/v; it moved dnl and
* inl at tt by at most 0.0003 lsb against the default of 1 pa/v
.options rshunt=1e12 gmin=1e-9

.control
set wr_singlescale
set wr_vecnames
save v(msb_count) v(lsb_count) v(voutp) v(voutn) @r.xcore.xloadp0.rbody[i] @r.xcore.xloadp1.rbody[i] @r.xcore.xloadp2.rbody[i] @r.xcore.xloadp3.rbody[i] @r.xcore.xloadn0.rbody[i] @r.xcore.xloadn1.rbody[i] @r.xcore.xloadn2.rbody[i] @r.xcore.xloadn3.rbody[i]
* each lsb count restarts the msb sweep from an operating point at -1, and each count is
* held for a half step, so that ngspice's prediction from the last two points starts each
* cell's turn-on from where the circuit stands; bench/static.py keeps the whole counts from 0
dc vmsb -1 31 0.5 vlsb 0 7 1
wrdata static.txt v(msb_count) v(lsb_count) v(voutp) v(voutn) @r.xcore.xloadp0.rbody[i] @r.xcore.xloadp1.rbody[i] @r.xcore.xloadp2.rbody[i] @r.xcore.xloadp3.rbody[i] @r.xcore.xloadn0.rbody[i] @r.xcore.xloadn1.rbody[i] @r.xcore.xloadn2.rbody[i] @r.xcore.xloadn3.rbody[i]
.endc
.end
