bhadac supply, the tone twice, the second time with a 100 mVpp 25 MHz square wave on dvdd
.include $ROOT/spice/bhadac_core.sp
.include $ROOT/bench/harness.sp

* d_cosim runs one analysis only, so both records are in one run; the square wave is two
* pulses in series that start together with the lead-in of the second record
.param square_start = 695n
vdvdd dvdd_dc 0 {vddd}
vsquare_high dvdd_step dvdd_dc pulse(0 0.05 {square_start} 1n 1n 19n 40n)
vsquare_low dvdd_source dvdd_step pulse(0 -0.05 {square_start + 20n} 1n 1n 19n 40n)

.model tone_codes d_source input_file="$ROOT/build/bench/supply.vec"
acodes [code7 code6 code5 code4 code3 code2 code1 code0] tone_codes

.control
set wr_singlescale
set wr_vecnames
save v(voutp) v(voutn) v(dvdd)
tran 10p 1375n 0 40p
wrdata supply.txt v(voutp) v(voutn) v(dvdd)
.endc
.end
