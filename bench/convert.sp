bhadac convert, 30 codes at 200 MS/s that toggle every decoder output, each at its setup or hold limit
.include $ROOT/spice/bhadac_core.sp
.include $ROOT/bench/harness.sp

vdvdd dvdd_source 0 {vddd}

.model convert_codes d_source input_file="$ROOT/build/bench/convert.vec"
acodes [code7 code6 code5 code4 code3 code2 code1 code0] convert_codes

.control
set wr_singlescale
set wr_vecnames
save v(voutp) v(voutn) v(clk)
tran 10p 170n 0 40p
wrdata convert.txt v(voutp) v(voutn) v(clk)
.endc
.end
