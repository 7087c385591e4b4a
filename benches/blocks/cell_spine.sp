blk_cell one word of ht_cell, ht_spine and ht_fml
.include ../../netlist/ht_cell.sp
.include ../../netlist/ht_spine.sp
.include ../../netlist/ht_fml.sp
.include ../../netlist/ht_dline.sp

vdd vdd 0 {vdd}

* WORD UNDER TEST
xc0 bl0 blb0 wl sl0 slb0 mml sml0 vdd 0 ht_cell
xc1 bl1 blb1 wl sl1 slb1 mml sml0 vdd 0 ht_cell
xc2 bl2 blb2 wl sl2 slb2 mml sml0 vdd 0 ht_cell
xc3 bl3 blb3 wl sl3 slb3 mml sml0 vdd 0 ht_cell
xc4 bl4 blb4 wl sl4 slb4 mml sml0 vdd 0 ht_cell
xc5 bl5 blb5 wl sl5 slb5 mml sml0 vdd 0 ht_cell
xc6 bl6 blb6 wl sl6 slb6 mml sml0 vdd 0 ht_cell
xc7 bl7 blb7 wl sl7 slb7 mml sml0 vdd 0 ht_cell
xc8 bl8 blb8 wl sl8 slb8 mml sml1 vdd 0 ht_cell
xc9 bl9 blb9 wl sl9 slb9 mml sml1 vdd 0 ht_cell
xc10 bl10 blb10 wl sl10 slb10 mml sml1 vdd 0 ht_cell
xc11 bl11 blb11 wl sl11 slb11 mml sml1 vdd 0 ht_cell
xc12 bl12 blb12 wl sl12 slb12 mml sml1 vdd 0 ht_cell
xc13 bl13 blb13 wl sl13 slb13 mml sml1 vdd 0 ht_cell
xc14 bl14 blb14 wl sl14 slb14 mml sml1 vdd 0 ht_cell
xc15 bl15 blb15 wl sl15 slb15 mml sml1 vdd 0 ht_cell
xspine mml sml0 sml1 fml pre_n smlrst vdd vdd 0 ht_spine
xfml fml stb match pre_n vdd 0 ht_fml

* WIRE AND OUTPUT LOADS
cmml mml 0 9.6f
csml0 sml0 0 4.8f
csml1 sml1 0 4.8f
cfml fml 0 5.3f
cwl wl 0 9.6f
cmatch match 0 20f

* PHASES
vpre pre_src 0 pwl(0 0 0.1n 0 0.2n {vdd} 10.4n {vdd} 10.5n 0 20.1n 0 20.2n {vdd} 30.4n {vdd} 30.5n 0 40.1n 0 40.2n {vdd} 50.4n {vdd} 50.5n 0 60.1n 0 60.2n {vdd} 70.4n {vdd} 70.5n 0 80.1n 0 80.2n {vdd} 90.4n {vdd} 90.5n 0)
vrst rst_src 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0 10.4n 0 10.5n {vdd} 20.1n {vdd} 20.2n 0 30.4n 0 30.5n {vdd} 40.1n {vdd} 40.2n 0 50.4n 0 50.5n {vdd} 60.1n {vdd} 60.2n 0 70.4n 0 70.5n {vdd} 80.1n {vdd} 80.2n 0 90.4n 0 90.5n {vdd})
vstb stb_src 0 pwl(0 0 29n 0 29.1n {vdd} 29.4n {vdd} 29.5n 0 49n 0 49.1n {vdd} 49.4n {vdd} 49.5n 0 69n 0 69.1n {vdd} 69.4n {vdd} 69.5n 0 89n 0 89.1n {vdd} 89.4n {vdd} 89.5n 0)
rpre pre_src pre_n 1k
rrst rst_src smlrst 1k
rstb stb_src stb 1k

* WRITE
* The word is written over the opposite power-up pattern in the first cycle.
vwl wl_src 0 pwl(0 0 0.5n 0 0.65n {vdd} 10n {vdd} 10.15n 0)
rwl wl_src wl 1k
rbl0 vdd bl0 1k
rblb0 0 blb0 1k
cbl0 bl0 0 8.1f
cblb0 blb0 0 8.1f
rbl1 0 bl1 1k
rblb1 vdd blb1 1k
cbl1 bl1 0 8.1f
cblb1 blb1 0 8.1f
rbl2 vdd bl2 1k
rblb2 0 blb2 1k
cbl2 bl2 0 8.1f
cblb2 blb2 0 8.1f
rbl3 0 bl3 1k
rblb3 vdd blb3 1k
cbl3 bl3 0 8.1f
cblb3 blb3 0 8.1f
rbl4 0 bl4 1k
rblb4 vdd blb4 1k
cbl4 bl4 0 8.1f
cblb4 blb4 0 8.1f
rbl5 vdd bl5 1k
rblb5 0 blb5 1k
cbl5 bl5 0 8.1f
cblb5 blb5 0 8.1f
rbl6 0 bl6 1k
rblb6 vdd blb6 1k
cbl6 bl6 0 8.1f
cblb6 blb6 0 8.1f
rbl7 vdd bl7 1k
rblb7 0 blb7 1k
cbl7 bl7 0 8.1f
cblb7 blb7 0 8.1f
rbl8 vdd bl8 1k
rblb8 0 blb8 1k
cbl8 bl8 0 8.1f
cblb8 blb8 0 8.1f
rbl9 vdd bl9 1k
rblb9 0 blb9 1k
cbl9 bl9 0 8.1f
cblb9 blb9 0 8.1f
rbl10 0 bl10 1k
rblb10 vdd blb10 1k
cbl10 bl10 0 8.1f
cblb10 blb10 0 8.1f
rbl11 0 bl11 1k
rblb11 vdd blb11 1k
cbl11 bl11 0 8.1f
cblb11 blb11 0 8.1f
rbl12 0 bl12 1k
rblb12 vdd blb12 1k
cbl12 bl12 0 8.1f
cblb12 blb12 0 8.1f
rbl13 0 bl13 1k
rblb13 vdd blb13 1k
cbl13 bl13 0 8.1f
cblb13 blb13 0 8.1f
rbl14 vdd bl14 1k
rblb14 0 blb14 1k
cbl14 bl14 0 8.1f
cblb14 blb14 0 8.1f
rbl15 vdd bl15 1k
rblb15 0 blb15 1k
cbl15 bl15 0 8.1f
cblb15 blb15 0 8.1f

* SEARCH LINES
* Cycles at 20, 40, 60 and 80 ns search for a match, a miss of bit 0, a miss of bits 0 and 8, and a match.
vevall evall 0 pwl(0 0 20.5n 0 20.65n {vdd} 30n {vdd} 30.15n 0 40.5n 0 40.65n {vdd} 50n {vdd} 50.15n 0 60.5n 0 60.65n {vdd} 70n {vdd} 70.15n 0 80.5n 0 80.65n {vdd} 90n {vdd} 90.15n 0)
vev14 ev14 0 pwl(0 0 20.5n 0 20.65n {vdd} 30n {vdd} 30.15n 0 80.5n 0 80.65n {vdd} 90n {vdd} 90.15n 0)
vev23 ev23 0 pwl(0 0 40.5n 0 40.65n {vdd} 50n {vdd} 50.15n 0 60.5n 0 60.65n {vdd} 70n {vdd} 70.15n 0)
vev124 ev124 0 pwl(0 0 20.5n 0 20.65n {vdd} 30n {vdd} 30.15n 0 40.5n 0 40.65n {vdd} 50n {vdd} 50.15n 0 80.5n 0 80.65n {vdd} 90n {vdd} 90.15n 0)
vev3 ev3 0 pwl(0 0 60.5n 0 60.65n {vdd} 70n {vdd} 70.15n 0)
rsl0 ev14 sl0 1k
rslb0 ev23 slb0 1k
csl0 sl0 0 8.1f
cslb0 slb0 0 8.1f
rsl1 0 sl1 1k
rslb1 evall slb1 1k
csl1 sl1 0 8.1f
cslb1 slb1 0 8.1f
rsl2 evall sl2 1k
rslb2 0 slb2 1k
csl2 sl2 0 8.1f
cslb2 slb2 0 8.1f
rsl3 0 sl3 1k
rslb3 evall slb3 1k
csl3 sl3 0 8.1f
cslb3 slb3 0 8.1f
rsl4 0 sl4 1k
rslb4 evall slb4 1k
csl4 sl4 0 8.1f
cslb4 slb4 0 8.1f
rsl5 evall sl5 1k
rslb5 0 slb5 1k
csl5 sl5 0 8.1f
cslb5 slb5 0 8.1f
rsl6 0 sl6 1k
rslb6 evall slb6 1k
csl6 sl6 0 8.1f
cslb6 slb6 0 8.1f
rsl7 evall sl7 1k
rslb7 0 slb7 1k
csl7 sl7 0 8.1f
cslb7 slb7 0 8.1f
rsl8 ev124 sl8 1k
rslb8 ev3 slb8 1k
csl8 sl8 0 8.1f
cslb8 slb8 0 8.1f
rsl9 evall sl9 1k
rslb9 0 slb9 1k
csl9 sl9 0 8.1f
cslb9 slb9 0 8.1f
rsl10 0 sl10 1k
rslb10 evall slb10 1k
csl10 sl10 0 8.1f
cslb10 slb10 0 8.1f
rsl11 0 sl11 1k
rslb11 evall slb11 1k
csl11 sl11 0 8.1f
cslb11 slb11 0 8.1f
rsl12 0 sl12 1k
rslb12 evall slb12 1k
csl12 sl12 0 8.1f
cslb12 slb12 0 8.1f
rsl13 0 sl13 1k
rslb13 evall slb13 1k
csl13 sl13 0 8.1f
cslb13 slb13 0 8.1f
rsl14 evall sl14 1k
rslb14 0 slb14 1k
csl14 sl14 0 8.1f
cslb14 slb14 0 8.1f
rsl15 evall sl15 1k
rslb15 0 slb15 1k
csl15 sl15 0 8.1f
cslb15 slb15 0 8.1f

* DELAY LINE AT CODE 15
* Started with the search lines, as the timing block starts it, so its array strobe is the latest that
* any code can give at this corner. A far-end single-bit miss must read below 0.2 VDD there, or no code
* of the delay line can read it.
rstart evall start 1k
rlatg pre_src latg 1k
xdl start vdd vdd vdd vdd latg stb_late stbr_late vdd 0 ht_dline
cstb_late stb_late 0 62f $ 18 sense latches and 8 fF of wire
cstbr_late stbr_late 0 6f $ two replica latches

* THRESHOLD COPY
* A second spine with its FML held at 50 mV and SML0 swept. The pull-down threshold is the linear
* extrapolation of its drain current from the point of peak transconductance, less half the drain voltage.
vsweep tsml0 0 0
vdrain tfml 0 0.05
xtspine vdd tsml0 0 tfml vdd 0 vdd vdd 0 ht_spine

* CAPACITANCE PROBES
* Cm and Cs are taken from the imaginary part of the node admittance at 10 MHz, at the precharged
* operating point (PRE_N and SL low, SMLRST high), with a 1 A ac current into one node at a time.
iacm 0 mml dc 0 ac 1
iacs 0 sml0 dc 0 ac 0

.nodeset v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)=0 v(xc3.qb)={vdd} v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)={vdd} v(xc5.qb)=0 v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)={vdd} v(xc7.qb)=0 v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)={vdd} v(xc9.qb)=0 v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)=0 v(xc11.qb)={vdd} v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)={vdd} v(xc15.qb)=0
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)={vdd} v(xc3.qb)=0 v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)=0 v(xc7.qb)={vdd} v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)=0 v(xc9.qb)={vdd} v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)={vdd} v(xc11.qb)=0 v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)=0 v(xc15.qb)={vdd}

.control
ac lin 1 10meg 10meg
let cm_ff = imag(1/v(mml))/(2*pi*10e6)*1e15
echo "cm_ff = $&cm_ff"
alter iacm acmag=0
alter iacs acmag=1
ac lin 1 10meg 10meg
let cs_ff = imag(1/v(sml0))/(2*pi*10e6)*1e15
echo "cs_ff = $&cs_ff"

dc vsweep 0 1.2 0.005
let drain = -i(vdrain)
let gm = deriv(drain)
let gm_peak = vecmax(gm)
let at_peak = gm ge 0.999*gm_peak
let vth_line = v(tsml0) - drain/gm - 0.025
let vth_pd_v = mean(vth_line*at_peak)/mean(at_peak)
echo "vth_pd_v = $&vth_pd_v"
set vth = $&vth_pd_v

save v(vdd) v(mml) v(sml0) v(sml1) v(fml) v(slb0) v(stb_late) v(xc0.q) v(xc1.q) v(xc2.q) v(xc3.q) v(xc4.q) v(xc5.q) v(xc6.q) v(xc7.q) v(xc8.q) v(xc9.q) v(xc10.q) v(xc11.q) v(xc12.q) v(xc13.q) v(xc14.q) v(xc15.q)
tran 20p 100n
let half = v(vdd)[0]/2
let err = (v(xc0.q) lt half) + (v(xc1.q) gt half) + (v(xc2.q) lt half) + (v(xc3.q) gt half) + (v(xc4.q) gt half) + (v(xc5.q) lt half) + (v(xc6.q) gt half) + (v(xc7.q) lt half) + (v(xc8.q) lt half) + (v(xc9.q) lt half) + (v(xc10.q) gt half) + (v(xc11.q) gt half) + (v(xc12.q) gt half) + (v(xc13.q) gt half) + (v(xc14.q) lt half) + (v(xc15.q) lt half)
meas tran write_errors find err at=19n

* The SML rise of a matching word is its peak less its lowest level after SMLRST has fallen.
meas tran peak_a max v(sml0) from=20.3n to=30n
meas tran low_a min v(sml0) from=20.3n to=30n
meas tran peak_b max v(sml1) from=20.3n to=30n
meas tran low_b min v(sml1) from=20.3n to=30n
meas tran peak_c max v(sml0) from=80.3n to=90n
meas tran low_c min v(sml0) from=80.3n to=90n
meas tran peak_d max v(sml1) from=80.3n to=90n
meas tran low_d min v(sml1) from=80.3n to=90n
let rise_a = peak_a - low_a
let rise_b = peak_b - low_b
let rise_c = peak_c - low_c
let rise_d = peak_d - low_d
let rise_ab = (rise_a + rise_b + abs(rise_a - rise_b))/2
let rise_cd = (rise_c + rise_d + abs(rise_c - rise_d))/2
let sml_leak_mv = 1e3*(rise_ab + rise_cd + abs(rise_ab - rise_cd))/2
echo "sml_leak_mv = $&sml_leak_mv"

meas tran hold_a find v(fml) at=30n
meas tran hold_b find v(fml) at=90n
let fml_hold_frac = (hold_a + hold_b - abs(hold_a - hold_b))/(4*half)
echo "fml_hold_frac = $&fml_hold_frac"

* Balance voltages are read on the SML at the end of the evaluation, since the SML gates the pull-down.
meas tran bal1_v find v(sml0) at=50n
meas tran bal2_0 find v(sml0) at=70n
meas tran bal2_1 find v(sml1) at=70n
let bal2_v = (bal2_0 + bal2_1 - abs(bal2_0 - bal2_1))/2
echo "bal2_v = $&bal2_v"
let bal2_margin_v = bal2_v - $vth
echo "bal2_margin_v = $&bal2_margin_v"

meas tran late_strobe_s when v(stb_late)=$&half rise=1 td=40n
meas tran fml_late find v(fml) at=$&late_strobe_s
let late_strobe_ns = late_strobe_s*1e9 - 40.5
let fml_late_frac = fml_late/(2*half)
echo "late_strobe_ns = $&late_strobe_ns"
echo "fml_late_frac = $&fml_late_frac"

meas tran t_sml_s trig v(slb0) val=$&half td=40n rise=1 targ v(sml0) val=$vth td=40n rise=1
meas tran t_fml_s trig v(slb0) val=$&half td=40n rise=1 targ v(fml) val=$&half td=40n fall=1
let t_sml_ns = t_sml_s*1e9
let t_fml_ns = t_fml_s*1e9
echo "t_sml_ns = $&t_sml_ns"
echo "t_fml_ns = $&t_fml_ns"
rusage time
.endc

.end
