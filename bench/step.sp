bhadac step, codes 0, 255, 7 and 8 at 200 MS/s
.include $ROOT/spice/bhadac_core.sp
.include $ROOT/bench/harness.sp

vdvdd dvdd_source 0 {vddd}

.model step_codes d_source input_file="$ROOT/build/bench/step.vec"
acodes [code7 code6 code5 code4 code3 code2 code1 code0] step_codes

* only the drawn array's extraction has the cells' inner nets flat (xmsb0_xdriver_gp_pulse_b), so a
* run on the schematic array stops here with no such vector
.control
set wr_singlescale
set wr_vecnames
save v(voutp) v(voutn) v(clk) v(xcore.xarray.xmsb0_xdriver_gp_pulse_b)
tran 10p 100n 0 20p
wrdata step.txt v(voutp) v(voutn) v(clk) v(xcore.xarray.xmsb0_xdriver_gp_pulse_b)
.endc
.end
