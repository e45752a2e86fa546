bhadac supply, the tone with and without a 100 mVpp 25 MHz square wave on dvdd
.include $ROOT/spice/bhadac_core.sp
.include $ROOT/bench/harness.sp

* the square wave is switched on for the second run only
vdvdd dvdd_dc 0 {vddd}
vsquare dvdd_source dvdd_dc pulse(0 0 1n 1n 1n 19n 40n)

.model tone_codes d_source input_file="$ROOT/build/bench/supply.vec"
acodes [code7 code6 code5 code4 code3 code2 code1 code0] tone_codes

.control
set wr_singlescale
set wr_vecnames
save v(voutp) v(voutn) v(dvdd)
tran 10p 700n 0 40p
wrdata supply_quiet.txt v(voutp) v(voutn) v(dvdd)
alter @vsquare[pulse] = [ -0.05 0.05 1n 1n 1n 19n 40n ]
tran 10p 700n 0 40p
wrdata supply_noisy.txt v(voutp) v(voutn) v(dvdd)
.endc
.end
