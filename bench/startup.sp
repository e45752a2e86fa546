bhadac startup, bias and array from a supply ramp with the clock stopped
.param ramp=1e-6

xbias avdd vss vref vbp vbc vlow voff dac_bias

* supplies and reference
vavdd avdd_source 0 pwl(0 0 {ramp} {vdd})
ravdd avdd_source avdd 0.5
vdvdd dvdd_source 0 pwl(0 0 {ramp} {vddd})
rdvdd dvdd_source dvdd 0.5
vvss vss 0 0
vref_source vref_source 0 {vref}
rvref vref_source vref 1k

* clock stopped, ck low and ckb high, code 128
vck ck_source 0 0
rck ck_source ck 100
vckb ckb_source 0 pwl(0 0 {ramp} {vddd})
rckb ckb_source ckb 100
vdhigh dhigh_source 0 pwl(0 0 {ramp} {vddd})
rdhigh dhigh_source dhigh 100
vdlow dlow_source 0 0
rdlow dlow_source dlow 100

* the array as the bias's load
xarray avdd dvdd vss ck ckb dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dhigh dhigh dhigh dhigh dhigh dhigh dhigh dhigh dhigh dhigh dhigh dhigh dhigh dhigh dhigh dhigh dlow dlow dlow dlow dlow dlow dlow vbp vbc vlow voff outp outn cell_array

* output loads, 100 ohm each side as four 400 ohm strips
xloadp0 outp vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadp1 outp vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadp2 outp vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadp3 outp vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn0 outn vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn1 outn vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn2 outn vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77
xloadn3 outn vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77

* the record runs 30 us past the ramp, 50 ns steps at most
.tran 10n {ramp + 30u} 0 50n
.save v(avdd_source) v(xbias.xloop.set) @r.xbias.xloop.xrset.rbody[i]

.control
set wr_singlescale
set wr_vecnames
run
let reference = @r.xbias.xloop.xrset.rbody[i]
let supply = v(avdd_source)
wrdata startup.txt supply reference
.endc
.end
