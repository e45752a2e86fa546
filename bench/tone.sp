bhadac tone, coherent 128-sample sine of 15 cycles at 200 MS/s, dvdd quiet or with a 100 mVpp 25 MHz square wave
.include $ROOT/spice/bhadac_core.sp
.include $ROOT/bench/harness.sp

* bench/tone.py sets square to 0 for the quiet run and 0.05 for the noisy one, so that
* both runs hold the same sources and breakpoints; the square wave is two pulses in series
* that start with the lead-in, one square period before the record
.param square_start = 15n
vdvdd dvdd_dc 0 {vddd}
vsquare_high dvdd_step dvdd_dc pulse(0 {square} {square_start} 1n 1n 19n 40n)
vsquare_low dvdd_source dvdd_step pulse(0 {-square} {square_start + 20n} 1n 1n 19n 40n)

.model tone_codes d_source input_file="$ROOT/build/bench/tone.vec"
acodes [code7 code6 code5 code4 code3 code2 code1 code0] tone_codes

* only the drawn array's extraction has the cells' inner nets flat (xmsb0_xdriver_gp_pulse_b), so a
* run on the schematic array stops here with no such vector
.control
set wr_singlescale
set wr_vecnames
save v(voutp) v(voutn) v(dvdd) i(vavdd) i(vdvdd) v(xcore.xarray.xmsb0_xdriver_gp_pulse_b)
tran 10p 700n 0 80p
wrdata tone.txt v(voutp) v(voutn) v(dvdd) i(vavdd) i(vdvdd) v(xcore.xarray.xmsb0_xdriver_gp_pulse_b)
.endc
.end
