heist-tag supply power at 50 MHz on random data
.include ../netlist/heist_tag_core.sp
.include core_io.sp
* The core's inputs come straight from the stimulus with a fixed code, and the words are held from
* power-up, because the row names neither the writes nor the calibration.
.include ../tests/cases/power_stimulus.sp
.include ../tests/cases/power_powerup.sp

* SUPPLIES
* The input buffers have their own source, so vdd and vpre carry the macro alone.
vdd vpwr 0 {vdd}
vpre vpre 0 {vdd}
vdrv vdrv 0 {vdd}

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)

.save i(vdd) i(vpre) v(clk)
.options klu bypass=1
* No .control section: ngspice -b runs a deck that has .meas lines and a .control 'run' twice,
* and the second pass fails the param measure. Batch mode prints the analysis time at its end.
.tran 20p 265n 0 1n

* Twelve random searches, cycles 1 to 12, after a warm-up search. The post adds the routed logic's
* power over the same pattern, so supply_mw is the macro's.
.meas tran charge_core integ i(vdd) from=25n to=265n
.meas tran charge_pre integ i(vpre) from=25n to=265n
.meas tran core_mw param='-(charge_core + charge_pre)*vdd/240e-9*1e3'
.end
