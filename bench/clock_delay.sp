bhadac clock delay, clk to ck through the clock buffer with the code held at mid-scale
.include $ROOT/spice/bhadac_core.sp
.include $ROOT/bench/harness.sp

vdvdd dvdd_source 0 {vddd}

* code 128 held, so that half the cells are on
vcode_high code_high 0 {vddd}
acodes [code_high vss vss vss vss vss vss vss] [code7 code6 code5 code4 code3 code2 code1 code0] to_digital

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(ck)
tran 5p 23n 0 5p
wrdata clock_delay.txt v(clk) v(ck)
.endc
.end
