search-line driver and timing bench

.include ../../netlist/ht_timing.sp
.include ../../netlist/ht_sldrv.sp
.include ../../netlist/ht_wrdrv.sp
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
* Phases of 5 ns leave every line settled before the next edge, and the quiet half of a 20 ns
* clock would only add time points at the 20 ps step.
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
xclkbuf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
* Key 1 flips at every falling edge, which is the worst launch for the
* falling-edge ordering. Key 2 is held at 1, so SLB1 and SL2 both rise at 2 ns.
vkey key_src 0 pulse(0 {vdd} 7n 100p 100p 9.9n 20n)
xkeybuf key_src 0 0 vdd vdd key1 sky130_fd_sc_hd__buf_1
xholdbuf vdd 0 0 vdd vdd key_held sky130_fd_sc_hd__buf_2
* The cycle at 12 ns is a write, so WL0 is high when the falling edge at 17 ns
* is measured. se is low there, as the logic drops a search under a write. we
* stays high, so the write latches open at that edge as they do between two
* writes.
vwe we_src 0 pwl(0 0 7n 0 7.1n {vdd})
vse se_src 0 pwl(0 {vdd} 7n {vdd} 7.1n 0 17n 0 17.1n {vdd})
xsebuf se_src 0 0 vdd vdd se sky130_fd_sc_hd__buf_1
xwebuf we_src 0 0 vdd vdd we sky130_fd_sc_hd__buf_1

* TIMING AND ITS LOADS
xtiming clk se we latg latw eval pre_n smlrst wlen start vdd 0 ht_timing
* The other 18 key and code latch gates at 1.99 fF each, and 50 fF of wire.
clatg latg 0 86f
clatw latw 0 25f
cpre pre_n 0 92f
crst smlrst 0 56f
cwlen wlen 0 10f
xstartload start vdd 0 0 vdd vdd start_out sky130_fd_sc_hd__and2_1
* The other 14 drivers at 3.5 fF each, and 10 fF of wire.
ceval eval 0 59f

* WATCHED DRIVERS
xdrv1 key1 latg eval sl1 slb1 vdd 0 ht_sldrv
xcol1 sl1 slb1 vdd 0 column
xdrv2 key_held latg eval sl2 slb2 vdd 0 ht_sldrv
xcol2 sl2 slb2 vdd 0 column

* WRITE DRIVER
* Row 0 takes 0x5A3C in the cycle at 12 ns, over the opposite data.
xdhibuf vdd 0 0 vdd vdd data_hi sky130_fd_sc_hd__buf_1
xdlobuf 0 0 0 vdd vdd data_lo sky130_fd_sc_hd__buf_1
xrowbuf vdd 0 0 vdd vdd row_sel sky130_fd_sc_hd__buf_1
xoffbuf 0 0 0 vdd vdd row_off sky130_fd_sc_hd__buf_2
xwrdrv data_lo data_lo data_hi data_hi data_hi data_hi data_lo data_lo data_lo data_hi data_lo data_hi data_hi data_lo data_hi data_lo
+ row_sel row_off row_off row_off row_off row_off row_off row_off row_off row_off row_off row_off row_off row_off row_off row_off row_off row_off
+ latw wlen bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 vdd 0 ht_wrdrv
xw0 bl0 blb0 wl0 0 0 vdd 0 vdd 0 ht_cell
xw1 bl1 blb1 wl0 0 0 vdd 0 vdd 0 ht_cell
xw2 bl2 blb2 wl0 0 0 vdd 0 vdd 0 ht_cell
xw3 bl3 blb3 wl0 0 0 vdd 0 vdd 0 ht_cell
xw4 bl4 blb4 wl0 0 0 vdd 0 vdd 0 ht_cell
xw5 bl5 blb5 wl0 0 0 vdd 0 vdd 0 ht_cell
xw6 bl6 blb6 wl0 0 0 vdd 0 vdd 0 ht_cell
xw7 bl7 blb7 wl0 0 0 vdd 0 vdd 0 ht_cell
xw8 bl8 blb8 wl0 0 0 vdd 0 vdd 0 ht_cell
xw9 bl9 blb9 wl0 0 0 vdd 0 vdd 0 ht_cell
xw10 bl10 blb10 wl0 0 0 vdd 0 vdd 0 ht_cell
xw11 bl11 blb11 wl0 0 0 vdd 0 vdd 0 ht_cell
xw12 bl12 blb12 wl0 0 0 vdd 0 vdd 0 ht_cell
xw13 bl13 blb13 wl0 0 0 vdd 0 vdd 0 ht_cell
xw14 bl14 blb14 wl0 0 0 vdd 0 vdd 0 ht_cell
xw15 bl15 blb15 wl0 0 0 vdd 0 vdd 0 ht_cell
* A bit line gets 8.1 fF of wire and 0.3 fF of access drain for each of the other 17 cells, a
* word line 9.6 fF of wire and 0.4 fF for each of its 32 access gates.
cbl0 bl0 0 13f
cblb0 blb0 0 13f
cbl1 bl1 0 13f
cblb1 blb1 0 13f
cbl2 bl2 0 13f
cblb2 blb2 0 13f
cbl3 bl3 0 13f
cblb3 blb3 0 13f
cbl4 bl4 0 13f
cblb4 blb4 0 13f
cbl5 bl5 0 13f
cblb5 blb5 0 13f
cbl6 bl6 0 13f
cblb6 blb6 0 13f
cbl7 bl7 0 13f
cblb7 blb7 0 13f
cbl8 bl8 0 13f
cblb8 blb8 0 13f
cbl9 bl9 0 13f
cblb9 blb9 0 13f
cbl10 bl10 0 13f
cblb10 blb10 0 13f
cbl11 bl11 0 13f
cblb11 blb11 0 13f
cbl12 bl12 0 13f
cblb12 blb12 0 13f
cbl13 bl13 0 13f
cblb13 blb13 0 13f
cbl14 bl14 0 13f
cblb14 blb14 0 13f
cbl15 bl15 0 13f
cblb15 blb15 0 13f
cwl0 wl0 0 9.6f
cwl1 wl1 0 22f
cwl2 wl2 0 22f
cwl3 wl3 0 22f
cwl4 wl4 0 22f
cwl5 wl5 0 22f
cwl6 wl6 0 22f
cwl7 wl7 0 22f
cwl8 wl8 0 22f
cwl9 wl9 0 22f
cwl10 wl10 0 22f
cwl11 wl11 0 22f
cwl12 wl12 0 22f
cwl13 wl13 0 22f
cwl14 wl14 0 22f
cwl15 wl15 0 22f
cwl16 wl16 0 22f
cwl17 wl17 0 22f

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
+ v(xw0.q)={1*vdd} v(xw0.qb)={0*vdd}
+ v(xw1.q)={1*vdd} v(xw1.qb)={0*vdd}
+ v(xw2.q)={0*vdd} v(xw2.qb)={1*vdd}
+ v(xw3.q)={0*vdd} v(xw3.qb)={1*vdd}
+ v(xw4.q)={0*vdd} v(xw4.qb)={1*vdd}
+ v(xw5.q)={0*vdd} v(xw5.qb)={1*vdd}
+ v(xw6.q)={1*vdd} v(xw6.qb)={0*vdd}
+ v(xw7.q)={1*vdd} v(xw7.qb)={0*vdd}
+ v(xw8.q)={1*vdd} v(xw8.qb)={0*vdd}
+ v(xw9.q)={0*vdd} v(xw9.qb)={1*vdd}
+ v(xw10.q)={1*vdd} v(xw10.qb)={0*vdd}
+ v(xw11.q)={0*vdd} v(xw11.qb)={1*vdd}
+ v(xw12.q)={0*vdd} v(xw12.qb)={1*vdd}
+ v(xw13.q)={1*vdd} v(xw13.qb)={0*vdd}
+ v(xw14.q)={0*vdd} v(xw14.qb)={1*vdd}
+ v(xw15.q)={1*vdd} v(xw15.qb)={0*vdd}

.save v(clk) v(latg) v(latw) v(eval) v(pre_n) v(smlrst) v(sl1) v(slb1) v(sl2) v(slb2) v(wl0)
.tran 20p 21n

* IDLE LINES
* SL1 idles in the cycle of 2 ns and SLB1 in the cycle of 12 ns, each through the key change at
* its falling edge. SLB2 idles throughout.
.meas tran idle_sl1 max v(sl1) from=1n to=10n
.meas tran idle_slb1 max v(slb1) from=10n to=21n
.meas tran idle_slb2 max v(slb2) from=1n to=21n
.meas tran sl_idle_peak_frac param='max(max(idle_sl1, idle_slb1), idle_slb2)/vdd'

* RISING EDGE AT 2 NS
* SLB1 and SL2 both rise here. The first of them to reach 0.1 VDD must come after PRE_N reaches
* 0.9 VDD, where the precharge is off, and after SMLRST falls to 0.1 VDD, where the reset is off.
.meas tran pre_to_sl2_s trig v(pre_n) val='0.9*vdd' rise=1 td=1n targ v(sl2) val='0.1*vdd' rise=1 td=1n
.meas tran pre_to_slb1_s trig v(pre_n) val='0.9*vdd' rise=1 td=1n targ v(slb1) val='0.1*vdd' rise=1 td=1n
.meas tran rst_to_sl2_s trig v(smlrst) val='0.1*vdd' fall=1 td=1n targ v(sl2) val='0.1*vdd' rise=1 td=1n
.meas tran rst_to_slb1_s trig v(smlrst) val='0.1*vdd' fall=1 td=1n targ v(slb1) val='0.1*vdd' rise=1 td=1n
.meas tran pre_sl_ns param='min(pre_to_sl2_s, pre_to_slb1_s)*1e9'
.meas tran rst_sl_ns param='min(rst_to_sl2_s, rst_to_slb1_s)*1e9'

* RISING EDGE AT 12 NS
.meas tran clk_to_eval_s trig v(clk) val='vdd/2' rise=1 td=10n targ v(eval) val='vdd/2' rise=1 td=10n
.meas tran clk_to_eval_ns param='clk_to_eval_s*1e9'
.meas tran eval_to_sl1_s trig v(eval) val='vdd/2' rise=1 td=10n targ v(sl1) val='vdd/2' rise=1 td=10n
.meas tran eval_to_sl2_s trig v(eval) val='vdd/2' rise=1 td=10n targ v(sl2) val='vdd/2' rise=1 td=10n
.meas tran eval_to_sl_ns param='max(eval_to_sl1_s, eval_to_sl2_s)*1e9'
.meas tran latg_to_eval_s trig v(latg) val='vdd/2' rise=1 td=10n targ v(eval) val='vdd/2' rise=1 td=10n
.meas tran latw_to_eval_s trig v(latw) val='vdd/2' rise=1 td=10n targ v(eval) val='vdd/2' rise=1 td=10n

* FALLING EDGE AT 17 NS
* A search line or word line must be below 0.1 VDD before PRE_N falls to 0.9 VDD, where the precharge
* starts to open, and before SMLRST rises to 0.1 VDD, or a stack still conducting feeds VPRE into a
* slave line under reset. SLB1 is checked at the falling edge at 7 ns, where key 1 is 0. The write
* latches must open after WL0 falls, or new data reaches the bit lines of an open row.
.meas tran sl1_to_latg_s trig v(sl1) val='vdd/2' fall=1 td=15n targ v(latg) val='vdd/2' fall=1 td=15n
.meas tran sl2_to_latg_s trig v(sl2) val='vdd/2' fall=1 td=15n targ v(latg) val='vdd/2' fall=1 td=15n
.meas tran sl1_to_pre_s trig v(sl1) val='0.1*vdd' fall=1 td=15n targ v(pre_n) val='0.9*vdd' fall=1 td=15n
.meas tran sl2_to_pre_s trig v(sl2) val='0.1*vdd' fall=1 td=15n targ v(pre_n) val='0.9*vdd' fall=1 td=15n
.meas tran slb1_to_pre_s trig v(slb1) val='0.1*vdd' fall=1 td=5n targ v(pre_n) val='0.9*vdd' fall=1 td=5n
.meas tran sl1_to_rst_s trig v(sl1) val='0.1*vdd' fall=1 td=15n targ v(smlrst) val='0.1*vdd' rise=1 td=15n
.meas tran sl2_to_rst_s trig v(sl2) val='0.1*vdd' fall=1 td=15n targ v(smlrst) val='0.1*vdd' rise=1 td=15n
.meas tran slb1_to_rst_s trig v(slb1) val='0.1*vdd' fall=1 td=5n targ v(smlrst) val='0.1*vdd' rise=1 td=5n
.meas tran wl_to_pre_s trig v(wl0) val='0.1*vdd' fall=1 td=15n targ v(pre_n) val='0.9*vdd' fall=1 td=15n
.meas tran wl_to_latw_s trig v(wl0) val='vdd/2' fall=1 td=15n targ v(latw) val='vdd/2' fall=1 td=15n
.meas tran sl_latg_ns param='min(sl1_to_latg_s, sl2_to_latg_s)*1e9'
.meas tran sl_pre_ns param='min(min(sl1_to_pre_s, sl2_to_pre_s), slb1_to_pre_s)*1e9'
.meas tran sl_rst_ns param='min(min(sl1_to_rst_s, sl2_to_rst_s), slb1_to_rst_s)*1e9'
.meas tran wl_pre_ns param='wl_to_pre_s*1e9'
.meas tran wl_latw_ns param='wl_to_latw_s*1e9'
.meas tran rise_order_ns param='min(pre_sl_ns, rst_sl_ns)'
.meas tran fall_order_ns param='min(min(sl_latg_ns, sl_pre_ns), min(min(sl_rst_ns, wl_pre_ns), wl_latw_ns))'
.meas tran order_margin_ns param='min(rise_order_ns, fall_order_ns)'
.meas tran latg_to_eval_ns param='latg_to_eval_s*1e9'
.meas tran latw_to_eval_ns param='latw_to_eval_s*1e9'

.end
