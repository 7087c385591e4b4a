heist-tag whole circuit: calibration, a sweep of four codes around the held one, then the typical write and search pattern
.include ../netlist/heist_tag_core.sp
.include harness.sp
.include core_io.sp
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
+ v(rep_o0) v(rep_o1) v(code0_i) v(code1_i) v(code2_i) v(code3_i)
+ v(xcore.stb) v(xcore.fml16) v(xcore.xdl.code0) v(xcore.xdl.code1) v(xcore.xdl.code2) v(xcore.xdl.code3)
+ v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
.options klu bypass=1
.tran 20p 555n 0 1n

.control
* ngspice lowers trtol to 1 with XSPICE devices. A trtol of 3 runs 1.6 times faster and moved the search
* time by under 0.04 ns at the five corners, where 7 moved it by 0.15 ns at ss_cold.
set xtrtol=3

* CALIBRATION
* The held code stands from the falling edge of cycle 10 through the confirming search of cycle 11, so
* the run stops in the high phase of cycle 11 to read it.
stop when time > 231n
run
let last = length(time) - 1
let held = (v(cal_code0)[last] gt 0.9) + 2 * (v(cal_code1)[last] gt 0.9) + 4 * (v(cal_code2)[last] gt 0.9) + 8 * (v(cal_code3)[last] gt 0.9)
let first = held - 3
if first < 0
  let first = 0
end
if first > 11
  let first = 11
end
echo held code $&held and sweep window from code $&first

* SWEEP WINDOW
* Codes first to first + 3 in cycles 12 to 15, on the trim inputs 2 ns after each falling edge.
let code = first
let b00 = floor(code) - 2 * floor(code / 2)
let b10 = floor(code / 2) - 2 * floor(code / 4)
let b20 = floor(code / 4) - 2 * floor(code / 8)
let b30 = floor(code / 8) - 2 * floor(code / 16)
let code = first + 1
let b01 = floor(code) - 2 * floor(code / 2)
let b11 = floor(code / 2) - 2 * floor(code / 4)
let b21 = floor(code / 4) - 2 * floor(code / 8)
let b31 = floor(code / 8) - 2 * floor(code / 16)
let code = first + 2
let b02 = floor(code) - 2 * floor(code / 2)
let b12 = floor(code / 2) - 2 * floor(code / 4)
let b22 = floor(code / 4) - 2 * floor(code / 8)
let b32 = floor(code / 8) - 2 * floor(code / 16)
let code = first + 3
let b03 = floor(code) - 2 * floor(code / 2)
let b13 = floor(code / 2) - 2 * floor(code / 4)
let b23 = floor(code / 4) - 2 * floor(code / 8)
let b33 = floor(code / 8) - 2 * floor(code / 16)
alter @v_trim0[pwl] = [ 0 0 237n 0 237.1n $&b00 257n $&b00 257.1n $&b01 277n $&b01 277.1n $&b02 297n $&b02 297.1n $&b03 ]
alter @v_trim1[pwl] = [ 0 0 237n 0 237.1n $&b10 257n $&b10 257.1n $&b11 277n $&b11 277.1n $&b12 297n $&b12 297.1n $&b13 ]
alter @v_trim2[pwl] = [ 0 0 237n 0 237.1n $&b20 257n $&b20 257.1n $&b21 277n $&b21 277.1n $&b22 297n $&b22 297.1n $&b23 ]
alter @v_trim3[pwl] = [ 0 0 237n 0 237.1n $&b30 257n $&b30 257.1n $&b31 277n $&b31 277.1n $&b32 297n $&b32 297.1n $&b33 ]
delete all
resume

set wr_singlescale
set wr_vecnames
wrdata top.txt v(clk) v(match_valid) v(cal_done) v(cal_fail) v(cal_code0) v(cal_code1) v(cal_code2) v(cal_code3)
+ v(rep_o0) v(rep_o1) v(code0_i) v(code1_i) v(code2_i) v(code3_i)
+ v(xcore.stb) v(xcore.fml16) v(xcore.xdl.code0) v(xcore.xdl.code1) v(xcore.xdl.code2) v(xcore.xdl.code3)
+ v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
rusage time
.endc
.end
