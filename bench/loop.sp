bhadac loop, bias loop gain by tian's injection at vbp

* dac_bias_loop is no cell of the configuration, so its file is included here
.include $ROOT/spice/dac_bias.sp

* the bias on its own supply branch so that its current is measured alone
vbiassense avdd avdd_bias 0
xbias avdd_bias vss vref vbpo vbpi vbc vlow voff dac_bias_loop

* series voltage and shunt current injection between the amplifier and its load
vinject vbpi vbpo dc 0 ac 1
iinject vss vbpi dc 0 ac 0

* supplies and reference
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 0.5
vdvdd dvdd_source 0 {vddd}
rdvdd dvdd_source dvdd 0.5
vvss vss 0 0
vref_source vref_source 0 {vref}
rvref vref_source vref 1k

* clock stopped, ck low and ckb high, code 128
vck ck_source 0 0
rck ck_source ck 100
vckb ckb_source 0 {vddd}
rckb ckb_source ckb 100
vdhigh dhigh_source 0 {vddd}
rdhigh dhigh_source dhigh 100
vdlow dlow_source 0 0
rdlow dlow_source dlow 100

* the array as the bias's load
xarray avdd dvdd vss ck ckb dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dhigh dhigh dhigh dhigh dhigh dhigh dhigh dhigh dhigh dhigh dhigh dhigh dhigh dhigh dhigh dhigh dlow dlow dlow dlow dlow dlow dlow vbpi vbc vlow voff outp outn cell_array

* output loads, 100 ohm each side as four 400 ohm strips
xloadp0 outp vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadp1 outp vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadp2 outp vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadp3 outp vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn0 outn vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn1 outn vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn2 outn vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn3 outn vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77

.control
set wr_singlescale
set wr_vecnames
op
let reference_ua = 1e6 * @r.xbias.xrset.rbody[i]
let bias_supply_ua = 1e6 * i(vbiassense)
let vbp_v = v(vbpo)
let vbc_v = v(vbc)
let vlow_v = v(vlow)
let voff_v = v(voff)
echo "reference_ua = $&reference_ua"
echo "bias_supply_ua = $&bias_supply_ua"
echo "vbp_v = $&vbp_v"
echo "vbc_v = $&vbc_v"
echo "vlow_v = $&vlow_v"
echo "voff_v = $&voff_v"

ac dec 10 1 1g
alter vinject acmag=0
alter iinject acmag=1
ac dec 10 1 1g
let voltage_in = ac1.v(vbpi)
let voltage_out = ac1.v(vbpo)
let current_through = i(vinject)
wrdata loop.txt voltage_in voltage_out current_through
.endc
.end
