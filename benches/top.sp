heist-tag whole circuit: calibration, then the typical write and search pattern
.include ../netlist/heist_tag_core.sp
.include harness.sp
.include ../tests/cases/top_stimulus.sp
.include ../tests/cases/top_powerup.sp

* SUPPLIES
vdd vpwr 0 {vdd}
vpre vpre 0 {vdd}
vdrv vdrv 0 {vdd}

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
v_zero u_zero 0 0

.save v(clk) v(match_valid) v(cal_done) v(cal_fail) v(cal_code0) v(cal_code1) v(cal_code2) v(cal_code3)
+ v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
.options klu bypass=1
.tran 20p 735n 0 1n

.control
* ngspice lowers trtol to 1 with XSPICE devices. A trtol of 3 runs 1.6 times faster and moved the search
* time by under 0.04 ns at the five corners, where 7 moved it by 0.15 ns at ss_cold.
set xtrtol=3
run
set wr_singlescale
set wr_vecnames
wrdata top.txt v(clk) v(match_valid) v(cal_done) v(cal_fail) v(cal_code0) v(cal_code1) v(cal_code2) v(cal_code3)
+ v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
rusage time
.endc
.end
