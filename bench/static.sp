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

* thermometer inputs of the swept code, each through 100 ohm
vcode code 0 0
.func below(x) {floor(x + 1e-6)}
.func msb_on(c, k) {below(c / 8) > k ? 1 : 0}
.func lsb_on(c, j) {c - 8 * below(c / 8) > j ? 1 : 0}
bmsb0 dmsb0 0 v = {vddd} * msb_on(below(v(code)), 0)
rmsb0 dmsb0 msb0 100
bmsb1 dmsb1 0 v = {vddd} * msb_on(below(v(code)), 1)
rmsb1 dmsb1 msb1 100
bmsb2 dmsb2 0 v = {vddd} * msb_on(below(v(code)), 2)
rmsb2 dmsb2 msb2 100
bmsb3 dmsb3 0 v = {vddd} * msb_on(below(v(code)), 3)
rmsb3 dmsb3 msb3 100
bmsb4 dmsb4 0 v = {vddd} * msb_on(below(v(code)), 4)
rmsb4 dmsb4 msb4 100
bmsb5 dmsb5 0 v = {vddd} * msb_on(below(v(code)), 5)
rmsb5 dmsb5 msb5 100
bmsb6 dmsb6 0 v = {vddd} * msb_on(below(v(code)), 6)
rmsb6 dmsb6 msb6 100
bmsb7 dmsb7 0 v = {vddd} * msb_on(below(v(code)), 7)
rmsb7 dmsb7 msb7 100
bmsb8 dmsb8 0 v = {vddd} * msb_on(below(v(code)), 8)
rmsb8 dmsb8 msb8 100
bmsb9 dmsb9 0 v = {vddd} * msb_on(below(v(code)), 9)
rmsb9 dmsb9 msb9 100
bmsb10 dmsb10 0 v = {vddd} * msb_on(below(v(code)), 10)
rmsb10 dmsb10 msb10 100
bmsb11 dmsb11 0 v = {vddd} * msb_on(below(v(code)), 11)
rmsb11 dmsb11 msb11 100
bmsb12 dmsb12 0 v = {vddd} * msb_on(below(v(code)), 12)
rmsb12 dmsb12 msb12 100
bmsb13 dmsb13 0 v = {vddd} * msb_on(below(v(code)), 13)
rmsb13 dmsb13 msb13 100
bmsb14 dmsb14 0 v = {vddd} * msb_on(below(v(code)), 14)
rmsb14 dmsb14 msb14 100
bmsb15 dmsb15 0 v = {vddd} * msb_on(below(v(code)), 15)
rmsb15 dmsb15 msb15 100
bmsb16 dmsb16 0 v = {vddd} * msb_on(below(v(code)), 16)
rmsb16 dmsb16 msb16 100
bmsb17 dmsb17 0 v = {vddd} * msb_on(below(v(code)), 17)
rmsb17 dmsb17 msb17 100
bmsb18 dmsb18 0 v = {vddd} * msb_on(below(v(code)), 18)
rmsb18 dmsb18 msb18 100
bmsb19 dmsb19 0 v = {vddd} * msb_on(below(v(code)), 19)
rmsb19 dmsb19 msb19 100
bmsb20 dmsb20 0 v = {vddd} * msb_on(below(v(code)), 20)
rmsb20 dmsb20 msb20 100
bmsb21 dmsb21 0 v = {vddd} * msb_on(below(v(code)), 21)
rmsb21 dmsb21 msb21 100
bmsb22 dmsb22 0 v = {vddd} * msb_on(below(v(code)), 22)
rmsb22 dmsb22 msb22 100
bmsb23 dmsb23 0 v = {vddd} * msb_on(below(v(code)), 23)
rmsb23 dmsb23 msb23 100
bmsb24 dmsb24 0 v = {vddd} * msb_on(below(v(code)), 24)
rmsb24 dmsb24 msb24 100
bmsb25 dmsb25 0 v = {vddd} * msb_on(below(v(code)), 25)
rmsb25 dmsb25 msb25 100
bmsb26 dmsb26 0 v = {vddd} * msb_on(below(v(code)), 26)
rmsb26 dmsb26 msb26 100
bmsb27 dmsb27 0 v = {vddd} * msb_on(below(v(code)), 27)
rmsb27 dmsb27 msb27 100
bmsb28 dmsb28 0 v = {vddd} * msb_on(below(v(code)), 28)
rmsb28 dmsb28 msb28 100
bmsb29 dmsb29 0 v = {vddd} * msb_on(below(v(code)), 29)
rmsb29 dmsb29 msb29 100
bmsb30 dmsb30 0 v = {vddd} * msb_on(below(v(code)), 30)
rmsb30 dmsb30 msb30 100
blsb0 dlsb0 0 v = {vddd} * lsb_on(below(v(code)), 0)
rlsb0 dlsb0 lsb0 100
blsb1 dlsb1 0 v = {vddd} * lsb_on(below(v(code)), 1)
rlsb1 dlsb1 lsb1 100
blsb2 dlsb2 0 v = {vddd} * lsb_on(below(v(code)), 2)
rlsb2 dlsb2 lsb2 100
blsb3 dlsb3 0 v = {vddd} * lsb_on(below(v(code)), 3)
rlsb3 dlsb3 lsb3 100
blsb4 dlsb4 0 v = {vddd} * lsb_on(below(v(code)), 4)
rlsb4 dlsb4 lsb4 100
blsb5 dlsb5 0 v = {vddd} * lsb_on(below(v(code)), 5)
rlsb5 dlsb5 lsb5 100
blsb6 dlsb6 0 v = {vddd} * lsb_on(below(v(code)), 6)
rlsb6 dlsb6 lsb6 100

xcore avdd dvdd vss vref clk ck msb30 msb29 msb28 msb27 msb26 msb25 msb24 msb23 msb22 msb21 msb20 msb19 msb18 msb17 msb16 msb15 msb14 msb13 msb12 msb11 msb10 msb9 msb8 msb7 msb6 msb5 msb4 msb3 msb2 msb1 msb0 lsb6 lsb5 lsb4 lsb3 lsb2 lsb1 lsb0 voutp voutn bhadac_core

* a teraohm from every node to ground gives newton a path at nodes that only a
* switched-off channel drives; its 2 pa is far below one lsb of 8 ua
.options rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save v(voutp) v(voutn) @r.xcore.xloadp0.rbody[i] @r.xcore.xloadp1.rbody[i] @r.xcore.xloadp2.rbody[i] @r.xcore.xloadp3.rbody[i] @r.xcore.xloadn0.rbody[i] @r.xcore.xloadn1.rbody[i] @r.xcore.xloadn2.rbody[i] @r.xcore.xloadn3.rbody[i]
dc vcode 0 255 1
wrdata static.txt v(voutp) v(voutn) @r.xcore.xloadp0.rbody[i] @r.xcore.xloadp1.rbody[i] @r.xcore.xloadp2.rbody[i] @r.xcore.xloadp3.rbody[i] @r.xcore.xloadn0.rbody[i] @r.xcore.xloadn1.rbody[i] @r.xcore.xloadn2.rbody[i] @r.xcore.xloadn3.rbody[i]
.endc
.end
