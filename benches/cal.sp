heist-tag whole circuit: the logic's own calibration, then a static code sweep
.include ../netlist/heist_tag_core.sp
.include harness.sp
.include ../tests/cases/cal_stimulus.sp
.include ../tests/cases/top_powerup.sp

* SUPPLIES
vdd vpwr 0 {vdd}
vpre vpre 0 {vdd}
vdrv vdrv 0 {vdd}

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
v_zero u_zero 0 0

.save v(clk) v(cal_done) v(cal_fail) v(cal_code0) v(cal_code1) v(cal_code2) v(cal_code3)
+ v(rep_o0) v(rep_o1) v(code0_i) v(code1_i) v(code2_i) v(code3_i)
+ v(xcore.stb) v(xcore.fml16) v(xcore.xdl.code0) v(xcore.xdl.code1) v(xcore.xdl.code2) v(xcore.xdl.code3)
.options klu bypass=1
.tran 20p 535n 0 1n

.control
* At tt the analog trtol (xtrtol=7) let code 0 pass the sweep where the trtol of 1 that ngspice sets for
* XSPICE devices first passed at code 1, so this deck drops xtrtol whatever the start-up file sets.
unset xtrtol
run
set wr_singlescale
set wr_vecnames
wrdata cal.txt v(clk) v(cal_done) v(cal_fail) v(cal_code0) v(cal_code1) v(cal_code2) v(cal_code3)
+ v(rep_o0) v(rep_o1) v(code0_i) v(code1_i) v(code2_i) v(code3_i)
+ v(xcore.stb) v(xcore.fml16) v(xcore.xdl.code0) v(xcore.xdl.code1) v(xcore.xdl.code2) v(xcore.xdl.code3)
rusage time
.endc
.end
