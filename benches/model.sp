heist-tag whole circuit: the logic's own calibration, one write, and two far-end single-bit misses for the model bench
.include ../netlist/heist_tag_core.sp
.include harness.sp
.include core_io.sp
.include ../tests/cases/model_stimulus.sp
.include ../tests/cases/model_powerup.sp

* SUPPLIES
vdd vpwr 0 {vdd}
vpre vpre 0 {vdd}
vdrv vdrv 0 {vdd}

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
v_zero u_zero 0 0

.save v(clk) v(match_valid) v(cal_done) v(cal_fail) v(cal_code0) v(cal_code1) v(cal_code2) v(cal_code3)
+ v(match15) v(xcore.eval) v(xcore.start) v(xcore.sl0) v(xcore.fml15) v(xcore.stb) v(xcore.stbr)
.options klu bypass=1
.tran 20p 335n 0 1n

.control
* The search time is read with the trtol of the top bench, which moved it by under 0.04 ns.
set xtrtol=3
run
set wr_singlescale
set wr_vecnames
wrdata model.txt v(clk) v(match_valid) v(cal_done) v(cal_fail) v(cal_code0) v(cal_code1) v(cal_code2) v(cal_code3)
+ v(match15) v(xcore.eval) v(xcore.start) v(xcore.sl0) v(xcore.fml15) v(xcore.stb) v(xcore.stbr)
rusage time
.endc
.end
