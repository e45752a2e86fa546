bhadac model dc, one msb cell and the seven lsb cells turned on, each output swept, and one load
.include $ROOT/spice/dac_bias.sp

* supplies through 0.5 ohm
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 0.5
vdvdd dvdd_source 0 {vddd}
rdvdd dvdd_source dvdd 0.5
vref_source vref_source 0 {vref}
rvref vref_source vref 1k
xbias avdd 0 vref vbp vbc vlow voff dac_bias

* latches held open with the data high, so each cell steers to its outp
vck ck 0 0
vckb ckb 0 {vddd}
vdata data_source 0 {vddd}
rdata data_source data 100

* each output held by a source that sweeps it over the output range
xmsb avdd dvdd 0 ck ckb data vbp vbc vlow voff msb_outp msb_outn msb_cell
vmsbp msb_outp 0 0.1
vmsbn msb_outn 0 0.1
* all seven lsb cells on: each sweep is the seven cells in parallel, and bench/model.py takes a
* seventh, the mean cell; with one cell on, each output would also carry six cells in the other state
xlsb avdd dvdd 0 ck ckb data data data data data data data vbp vbc vlow voff lsb_outp lsb_outn lsb_cells
vlsbp lsb_outp 0 0.1
vlsbn lsb_outn 0 0.1

* one load, 100 ohm as four 400 ohm strips
vload load 0 0.1
xload0 load 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xload1 load 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xload2 load 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xload3 load 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77

.control
set wr_singlescale
set wr_vecnames
op
let load_ohm = -v(load) / i(vload)
let lsb_unit_drain = v(xlsb.cascode_source0)
print load_ohm lsb_unit_drain
dc vmsbp 0 0.25 0.01
wrdata msb_on.txt v(msb_outp) i(vmsbp)
dc vmsbn 0 0.25 0.01
wrdata msb_off.txt v(msb_outn) i(vmsbn)
dc vlsbp 0 0.25 0.01
wrdata lsb_on.txt v(lsb_outp) i(vlsbp)
dc vlsbn 0 0.25 0.01
wrdata lsb_off.txt v(lsb_outn) i(vlsbn)
.endc
.end
