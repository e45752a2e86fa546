bhadac margins, one msb cell and the lsb block at codes 0 and 255 (dc), lsb cell 0 probed

* supplies and reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vref_source vref_source 0 {vref}
rvref vref_source vref 1k

* latches transparent, data from the supply rails
vck ck 0 0
vckb ckb 0 {vdd}
vcode_high code_high 0 {vddd}
vcode_low code_low 0 0

* code 255
xbias_high avdd 0 vref vbp_high vbc_high vlow_high voff_high dac_bias
vsense_high avdd avdd_high 0
xmsb_high avdd_high dvdd 0 ck ckb code_high vbp_high vbc_high vlow_high voff_high outp_high outn_high msb_cell
xlsb_high avdd dvdd 0 ck ckb code_high code_high code_high code_high code_high code_high code_high vbp_high vbc_high vlow_high voff_high outp_high outn_high lsb_cells
* the other 30 msb cells, 240 units scaled from the msb cell
fothers_high 0 outp_high vsense_high 30
xload_outp0_high outp_high 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xload_outp1_high outp_high 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xload_outp2_high outp_high 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xload_outp3_high outp_high 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xload_outn0_high outn_high 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xload_outn1_high outn_high 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xload_outn2_high outn_high 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xload_outn3_high outn_high 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77

* code 0
xbias_low avdd 0 vref vbp_low vbc_low vlow_low voff_low dac_bias
vsense_low avdd avdd_low 0
xmsb_low avdd_low dvdd 0 ck ckb code_low vbp_low vbc_low vlow_low voff_low outp_low outn_low msb_cell
xlsb_low avdd dvdd 0 ck ckb code_low code_low code_low code_low code_low code_low code_low vbp_low vbc_low vlow_low voff_low outp_low outn_low lsb_cells
* the other 30 msb cells, 240 units scaled from the msb cell
fothers_low 0 outn_low vsense_low 30
xload_outp0_low outp_low 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xload_outp1_low outp_low 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xload_outp2_low outp_low 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xload_outp3_low outp_low 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xload_outn0_low outn_low 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xload_outn1_low outn_low 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xload_outn2_low outn_low 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77
xload_outn3_low outn_low 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.77

.control
set wr_singlescale
set wr_vecnames
op
let vds_msb_unit0_high = v(avdd_high) - v(xmsb_high.cascode_source)
let vdsat_msb_unit0_high = @m.xmsb_high.xunit0.msky130_fd_pr__pfet_01v8[vdsat]
let vds_msb_unit1_high = v(avdd_high) - v(xmsb_high.cascode_source)
let vdsat_msb_unit1_high = @m.xmsb_high.xunit1.msky130_fd_pr__pfet_01v8[vdsat]
let vds_msb_unit2_high = v(avdd_high) - v(xmsb_high.cascode_source)
let vdsat_msb_unit2_high = @m.xmsb_high.xunit2.msky130_fd_pr__pfet_01v8[vdsat]
let vds_msb_unit3_high = v(avdd_high) - v(xmsb_high.cascode_source)
let vdsat_msb_unit3_high = @m.xmsb_high.xunit3.msky130_fd_pr__pfet_01v8[vdsat]
let vds_msb_unit4_high = v(avdd_high) - v(xmsb_high.cascode_source)
let vdsat_msb_unit4_high = @m.xmsb_high.xunit4.msky130_fd_pr__pfet_01v8[vdsat]
let vds_msb_unit5_high = v(avdd_high) - v(xmsb_high.cascode_source)
let vdsat_msb_unit5_high = @m.xmsb_high.xunit5.msky130_fd_pr__pfet_01v8[vdsat]
let vds_msb_unit6_high = v(avdd_high) - v(xmsb_high.cascode_source)
let vdsat_msb_unit6_high = @m.xmsb_high.xunit6.msky130_fd_pr__pfet_01v8[vdsat]
let vds_msb_unit7_high = v(avdd_high) - v(xmsb_high.cascode_source)
let vdsat_msb_unit7_high = @m.xmsb_high.xunit7.msky130_fd_pr__pfet_01v8[vdsat]
let vds_msb_cascode_high = v(xmsb_high.cascode_source) - v(xmsb_high.common_source)
let vdsat_msb_cascode_high = @m.xmsb_high.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vds_msb_switch_high = v(xmsb_high.common_source) - v(outp_high)
let vdsat_msb_switch_high = @m.xmsb_high.xswitchp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let cs_msb_high = v(xmsb_high.common_source)
let vds_lsb_unit0_high = v(avdd) - v(xlsb_high.cascode_source0)
let vdsat_lsb_unit0_high = @m.xlsb_high.xunit0.msky130_fd_pr__pfet_01v8[vdsat]
let vds_lsb_cascode_high = v(xlsb_high.cascode_source0) - v(xlsb_high.common_source0)
let vdsat_lsb_cascode_high = @m.xlsb_high.xcascode0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vds_lsb_switch_high = v(xlsb_high.common_source0) - v(outp_high)
let vdsat_lsb_switch_high = @m.xlsb_high.xswitchp0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let cs_lsb_high = v(xlsb_high.common_source0)
let out_high = v(outp_high) - v(outn_high)
let vds_msb_unit0_low = v(avdd_low) - v(xmsb_low.cascode_source)
let vdsat_msb_unit0_low = @m.xmsb_low.xunit0.msky130_fd_pr__pfet_01v8[vdsat]
let vds_msb_unit1_low = v(avdd_low) - v(xmsb_low.cascode_source)
let vdsat_msb_unit1_low = @m.xmsb_low.xunit1.msky130_fd_pr__pfet_01v8[vdsat]
let vds_msb_unit2_low = v(avdd_low) - v(xmsb_low.cascode_source)
let vdsat_msb_unit2_low = @m.xmsb_low.xunit2.msky130_fd_pr__pfet_01v8[vdsat]
let vds_msb_unit3_low = v(avdd_low) - v(xmsb_low.cascode_source)
let vdsat_msb_unit3_low = @m.xmsb_low.xunit3.msky130_fd_pr__pfet_01v8[vdsat]
let vds_msb_unit4_low = v(avdd_low) - v(xmsb_low.cascode_source)
let vdsat_msb_unit4_low = @m.xmsb_low.xunit4.msky130_fd_pr__pfet_01v8[vdsat]
let vds_msb_unit5_low = v(avdd_low) - v(xmsb_low.cascode_source)
let vdsat_msb_unit5_low = @m.xmsb_low.xunit5.msky130_fd_pr__pfet_01v8[vdsat]
let vds_msb_unit6_low = v(avdd_low) - v(xmsb_low.cascode_source)
let vdsat_msb_unit6_low = @m.xmsb_low.xunit6.msky130_fd_pr__pfet_01v8[vdsat]
let vds_msb_unit7_low = v(avdd_low) - v(xmsb_low.cascode_source)
let vdsat_msb_unit7_low = @m.xmsb_low.xunit7.msky130_fd_pr__pfet_01v8[vdsat]
let vds_msb_cascode_low = v(xmsb_low.cascode_source) - v(xmsb_low.common_source)
let vdsat_msb_cascode_low = @m.xmsb_low.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vds_msb_switch_low = v(xmsb_low.common_source) - v(outn_low)
let vdsat_msb_switch_low = @m.xmsb_low.xswitchn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let cs_msb_low = v(xmsb_low.common_source)
let vds_lsb_unit0_low = v(avdd) - v(xlsb_low.cascode_source0)
let vdsat_lsb_unit0_low = @m.xlsb_low.xunit0.msky130_fd_pr__pfet_01v8[vdsat]
let vds_lsb_cascode_low = v(xlsb_low.cascode_source0) - v(xlsb_low.common_source0)
let vdsat_lsb_cascode_low = @m.xlsb_low.xcascode0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vds_lsb_switch_low = v(xlsb_low.common_source0) - v(outn_low)
let vdsat_lsb_switch_low = @m.xlsb_low.xswitchn0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let cs_lsb_low = v(xlsb_low.common_source0)
let out_low = v(outp_low) - v(outn_low)
wrdata margins.txt vds_msb_unit0_high vdsat_msb_unit0_high vds_msb_unit1_high vdsat_msb_unit1_high vds_msb_unit2_high vdsat_msb_unit2_high vds_msb_unit3_high vdsat_msb_unit3_high vds_msb_unit4_high vdsat_msb_unit4_high vds_msb_unit5_high vdsat_msb_unit5_high vds_msb_unit6_high vdsat_msb_unit6_high vds_msb_unit7_high vdsat_msb_unit7_high vds_msb_cascode_high vdsat_msb_cascode_high vds_msb_switch_high vdsat_msb_switch_high cs_msb_high vds_lsb_unit0_high vdsat_lsb_unit0_high vds_lsb_cascode_high vdsat_lsb_cascode_high vds_lsb_switch_high vdsat_lsb_switch_high cs_lsb_high out_high vds_msb_unit0_low vdsat_msb_unit0_low vds_msb_unit1_low vdsat_msb_unit1_low vds_msb_unit2_low vdsat_msb_unit2_low vds_msb_unit3_low vdsat_msb_unit3_low vds_msb_unit4_low vdsat_msb_unit4_low vds_msb_unit5_low
wrdata margins_2.txt vdsat_msb_unit5_low vds_msb_unit6_low vdsat_msb_unit6_low vds_msb_unit7_low vdsat_msb_unit7_low vds_msb_cascode_low vdsat_msb_cascode_low vds_msb_switch_low vdsat_msb_switch_low cs_msb_low vds_lsb_unit0_low vdsat_lsb_unit0_low vds_lsb_cascode_low vdsat_lsb_cascode_low vds_lsb_switch_low vdsat_lsb_switch_low cs_lsb_low out_low
.endc
.end
