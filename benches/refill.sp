heist-tag master-line refill charge after a miss in both segments
.include ../netlist/heist_tag_core.sp
.include core_io.sp
* The core's inputs come straight from the stimulus with a fixed code, and the words are held from
* power-up, because the row names neither the writes nor the calibration.
.include ../tests/cases/refill_stimulus.sp
.include ../tests/cases/refill_powerup.sp

* SUPPLIES
vdd vpwr 0 {vdd}
vpre vpre 0 {vdd}
vdrv vdrv 0 {vdd}

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)

* MML PROBE
* A 1 A small-signal current into word 0's master line; the imaginary part of its admittance at the
* precharged operating point gives Cm, whatever the precharge device's conductance.
iprobe 0 xcore.xarr.mml_0 dc 0 ac 1

.options klu bypass=1
* The refill ratio moved by 5 % at a trtol of 7 at tt, so this deck sets ngspice's trtol of 1.
.options trtol=1
.save v(xcore.xarr.mml_0) i(vpre) v(clk) v(match0)

.control
* The start-up file sets xtrtol, which must not override the trtol above.
unset xtrtol
ac lin 1 100meg 100meg
let cm_ff = imag(1/v(xcore.xarr.mml_0))/(2*pi*100e6)*1e15
print cm_ff
tran 20p 106n 0 1n
set wr_singlescale
set wr_vecnames
wrdata refill.txt v(clk) i(vpre) v(match0)
rusage time
.endc
.end
