search-line driver and timing bench

.include ../../netlist/ht_timing.sp
.include ../../netlist/ht_sldrv.sp
.include ../../netlist/ht_cell.sp

* COLUMN OF 18 ROWS
* MML is tied to VDD and SML to ground, so a stack whose data device is on
* loads its search line with a full channel. Rows alternate 0 and 1.
.subckt column SL SLB VDD VSS
xr0 VSS VSS VSS SL SLB VDD VSS VDD VSS ht_cell
xr1 VSS VSS VSS SL SLB VDD VSS VDD VSS ht_cell
xr2 VSS VSS VSS SL SLB VDD VSS VDD VSS ht_cell
xr3 VSS VSS VSS SL SLB VDD VSS VDD VSS ht_cell
xr4 VSS VSS VSS SL SLB VDD VSS VDD VSS ht_cell
xr5 VSS VSS VSS SL SLB VDD VSS VDD VSS ht_cell
xr6 VSS VSS VSS SL SLB VDD VSS VDD VSS ht_cell
xr7 VSS VSS VSS SL SLB VDD VSS VDD VSS ht_cell
xr8 VSS VSS VSS SL SLB VDD VSS VDD VSS ht_cell
xr9 VSS VSS VSS SL SLB VDD VSS VDD VSS ht_cell
xr10 VSS VSS VSS SL SLB VDD VSS VDD VSS ht_cell
xr11 VSS VSS VSS SL SLB VDD VSS VDD VSS ht_cell
xr12 VSS VSS VSS SL SLB VDD VSS VDD VSS ht_cell
xr13 VSS VSS VSS SL SLB VDD VSS VDD VSS ht_cell
xr14 VSS VSS VSS SL SLB VDD VSS VDD VSS ht_cell
xr15 VSS VSS VSS SL SLB VDD VSS VDD VSS ht_cell
xr16 VSS VSS VSS SL SLB VDD VSS VDD VSS ht_cell
xr17 VSS VSS VSS SL SLB VDD VSS VDD VSS ht_cell
csl SL VSS 8.1f
cslb SLB VSS 8.1f
.ends

* SUPPLY AND SOURCES
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xclkbuf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
* Key 1 flips at every falling edge, which is the worst launch for the
* falling-edge ordering. Key 2 is held at 1.
vkey key_src 0 pulse({vdd} 0 20n 100p 100p 19.9n 40n)
xkeybuf key_src 0 0 vdd vdd key1 sky130_fd_sc_hd__buf_1
xholdbuf vdd 0 0 vdd vdd key_held sky130_fd_sc_hd__buf_2
xsebuf vdd 0 0 vdd vdd se sky130_fd_sc_hd__buf_1
xwebuf 0 0 0 vdd vdd we sky130_fd_sc_hd__buf_1

* TIMING AND ITS LOADS
xtiming clk se we latg eval pre_n smlrst wlen start vdd 0 ht_timing
* The other 52 latch gates at 1.33 fF each, and 50 fF of wire.
clatg latg 0 119f
cpre pre_n 0 92f
crst smlrst 0 56f
cwlen wlen 0 50f $ 18 row gates at 2.2 fF and 10 fF of wire
xstartload start vdd 0 0 vdd vdd start_out sky130_fd_sc_hd__and2_1
* The other 14 drivers at 3.5 fF each, and 10 fF of wire.
ceval eval 0 59f

* WATCHED DRIVERS
xdrv1 key1 latg eval sl1 slb1 vdd 0 ht_sldrv
xcol1 sl1 slb1 vdd 0 column
xdrv2 key_held latg eval sl2 slb2 vdd 0 ht_sldrv
xcol2 sl2 slb2 vdd 0 column

* STORAGE
.ic v(xcol1.xr0.q)=0 v(xcol1.xr0.qb)=1.6
+ v(xcol1.xr1.q)=1.6 v(xcol1.xr1.qb)=0
+ v(xcol1.xr2.q)=0 v(xcol1.xr2.qb)=1.6
+ v(xcol1.xr3.q)=1.6 v(xcol1.xr3.qb)=0
+ v(xcol1.xr4.q)=0 v(xcol1.xr4.qb)=1.6
+ v(xcol1.xr5.q)=1.6 v(xcol1.xr5.qb)=0
+ v(xcol1.xr6.q)=0 v(xcol1.xr6.qb)=1.6
+ v(xcol1.xr7.q)=1.6 v(xcol1.xr7.qb)=0
+ v(xcol1.xr8.q)=0 v(xcol1.xr8.qb)=1.6
+ v(xcol1.xr9.q)=1.6 v(xcol1.xr9.qb)=0
+ v(xcol1.xr10.q)=0 v(xcol1.xr10.qb)=1.6
+ v(xcol1.xr11.q)=1.6 v(xcol1.xr11.qb)=0
+ v(xcol1.xr12.q)=0 v(xcol1.xr12.qb)=1.6
+ v(xcol1.xr13.q)=1.6 v(xcol1.xr13.qb)=0
+ v(xcol1.xr14.q)=0 v(xcol1.xr14.qb)=1.6
+ v(xcol1.xr15.q)=1.6 v(xcol1.xr15.qb)=0
+ v(xcol1.xr16.q)=0 v(xcol1.xr16.qb)=1.6
+ v(xcol1.xr17.q)=1.6 v(xcol1.xr17.qb)=0
+ v(xcol2.xr0.q)=0 v(xcol2.xr0.qb)=1.6
+ v(xcol2.xr1.q)=1.6 v(xcol2.xr1.qb)=0
+ v(xcol2.xr2.q)=0 v(xcol2.xr2.qb)=1.6
+ v(xcol2.xr3.q)=1.6 v(xcol2.xr3.qb)=0
+ v(xcol2.xr4.q)=0 v(xcol2.xr4.qb)=1.6
+ v(xcol2.xr5.q)=1.6 v(xcol2.xr5.qb)=0
+ v(xcol2.xr6.q)=0 v(xcol2.xr6.qb)=1.6
+ v(xcol2.xr7.q)=1.6 v(xcol2.xr7.qb)=0
+ v(xcol2.xr8.q)=0 v(xcol2.xr8.qb)=1.6
+ v(xcol2.xr9.q)=1.6 v(xcol2.xr9.qb)=0
+ v(xcol2.xr10.q)=0 v(xcol2.xr10.qb)=1.6
+ v(xcol2.xr11.q)=1.6 v(xcol2.xr11.qb)=0
+ v(xcol2.xr12.q)=0 v(xcol2.xr12.qb)=1.6
+ v(xcol2.xr13.q)=1.6 v(xcol2.xr13.qb)=0
+ v(xcol2.xr14.q)=0 v(xcol2.xr14.qb)=1.6
+ v(xcol2.xr15.q)=1.6 v(xcol2.xr15.qb)=0
+ v(xcol2.xr16.q)=0 v(xcol2.xr16.qb)=1.6
+ v(xcol2.xr17.q)=1.6 v(xcol2.xr17.qb)=0

.save v(clk) v(latg) v(eval) v(pre_n) v(smlrst) v(sl1) v(slb1) v(sl2) v(slb2)
.tran 20p 85n

* IDLE LINES
* SL1 idles in the cycles of 30 ns and 70 ns, SLB1 in the cycle of 50 ns and
* SLB2 throughout, each window starting before its rising edge.
.meas tran idle_sl1_a max v(sl1) from=28n to=48n
.meas tran idle_sl1_b max v(sl1) from=68n to=85n
.meas tran idle_slb1 max v(slb1) from=48n to=68n
.meas tran idle_slb2 max v(slb2) from=8n to=85n
.meas tran sl_idle_peak_frac param='max(max(idle_sl1_a, idle_sl1_b), max(idle_slb1, idle_slb2))/vdd'

* RISING EDGE AT 50 NS
.meas tran clk_to_eval_s trig v(clk) val='vdd/2' rise=1 td=45n targ v(eval) val='vdd/2' rise=1 td=45n
.meas tran clk_to_eval_ns param='clk_to_eval_s*1e9'
.meas tran eval_to_sl1_s trig v(eval) val='vdd/2' rise=1 td=45n targ v(sl1) val='vdd/2' rise=1 td=45n
.meas tran eval_to_sl2_s trig v(eval) val='vdd/2' rise=1 td=45n targ v(sl2) val='vdd/2' rise=1 td=45n
.meas tran eval_to_sl_ns param='max(eval_to_sl1_s, eval_to_sl2_s)*1e9'
.meas tran latg_to_eval_s trig v(latg) val='vdd/2' rise=1 td=45n targ v(eval) val='vdd/2' rise=1 td=45n
.meas tran pre_to_eval_s trig v(pre_n) val='vdd/2' rise=1 td=45n targ v(eval) val='vdd/2' rise=1 td=45n
.meas tran rst_to_eval_s trig v(smlrst) val='vdd/2' fall=1 td=45n targ v(eval) val='vdd/2' rise=1 td=45n

* FALLING EDGE AT 60 NS
.meas tran sl1_to_latg_s trig v(sl1) val='vdd/2' fall=1 td=55n targ v(latg) val='vdd/2' fall=1 td=55n
.meas tran sl2_to_latg_s trig v(sl2) val='vdd/2' fall=1 td=55n targ v(latg) val='vdd/2' fall=1 td=55n
.meas tran order_margin_ns param='min(min(pre_to_eval_s, rst_to_eval_s), min(sl1_to_latg_s, sl2_to_latg_s))*1e9'
.meas tran latg_to_eval_ns param='latg_to_eval_s*1e9'

.end
