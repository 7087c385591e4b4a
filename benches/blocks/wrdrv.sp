write driver bench

.include ../../netlist/ht_timing.sp
.include ../../netlist/ht_wrdrv.sp
.include ../../netlist/ht_cell.sp

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xclkbuf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4

* WRITE SEQUENCE
* Row 0 takes A (0x5A3C) at the 10 ns edge and row 1 takes not A at the
* 30 ns edge, then an idle cycle with A back on the data inputs. Inputs
* change at the falling edge, the worst launch for the word line. se stays
* high, so START must stay low while we is high.
vdata_a data_a 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd})
vdata_n data_n 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)
vrow0 row0_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vrow1 row1_src 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)
vwe we_src 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
xrow0buf row0_src 0 0 vdd vdd row0 sky130_fd_sc_hd__buf_1
xrow1buf row1_src 0 0 vdd vdd row1 sky130_fd_sc_hd__buf_1
xoffbuf 0 0 0 vdd vdd row_off sky130_fd_sc_hd__buf_2
xwebuf we_src 0 0 vdd vdd we sky130_fd_sc_hd__buf_1
xsebuf vdd 0 0 vdd vdd se sky130_fd_sc_hd__buf_1
xwd0buf data_n 0 0 vdd vdd wd0 sky130_fd_sc_hd__buf_1
xwd1buf data_n 0 0 vdd vdd wd1 sky130_fd_sc_hd__buf_1
xwd2buf data_a 0 0 vdd vdd wd2 sky130_fd_sc_hd__buf_1
xwd3buf data_a 0 0 vdd vdd wd3 sky130_fd_sc_hd__buf_1
xwd4buf data_a 0 0 vdd vdd wd4 sky130_fd_sc_hd__buf_1
xwd5buf data_a 0 0 vdd vdd wd5 sky130_fd_sc_hd__buf_1
xwd6buf data_n 0 0 vdd vdd wd6 sky130_fd_sc_hd__buf_1
xwd7buf data_n 0 0 vdd vdd wd7 sky130_fd_sc_hd__buf_1
xwd8buf data_n 0 0 vdd vdd wd8 sky130_fd_sc_hd__buf_1
xwd9buf data_a 0 0 vdd vdd wd9 sky130_fd_sc_hd__buf_1
xwd10buf data_n 0 0 vdd vdd wd10 sky130_fd_sc_hd__buf_1
xwd11buf data_a 0 0 vdd vdd wd11 sky130_fd_sc_hd__buf_1
xwd12buf data_a 0 0 vdd vdd wd12 sky130_fd_sc_hd__buf_1
xwd13buf data_n 0 0 vdd vdd wd13 sky130_fd_sc_hd__buf_1
xwd14buf data_a 0 0 vdd vdd wd14 sky130_fd_sc_hd__buf_1
xwd15buf data_n 0 0 vdd vdd wd15 sky130_fd_sc_hd__buf_1

* TIMING AND ITS LOADS
xtiming clk se we latg latw eval pre_n smlrst wlen start vdd 0 ht_timing
* 20 key and code latch gates at 1.99 fF each, and 50 fF of wire.
clatg latg 0 90f
clatw latw 0 25f
cpre pre_n 0 92f
crst smlrst 0 56f
* 16 search-line drivers at 3.5 fF each, and 10 fF of wire.
ceval eval 0 66f
cwlen wlen 0 10f
xstartload start vdd 0 0 vdd vdd start_out sky130_fd_sc_hd__and2_1

* WRITE DRIVER
xwrdrv wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ row0 row1 row_off row_off row_off row_off row_off row_off row_off row_off row_off row_off row_off row_off row_off row_off row_off row_off
+ latw wlen bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 vdd 0 ht_wrdrv

* ROWS 0 AND 1
xc0_0 bl0 blb0 wl0 0 0 vdd 0 vdd 0 ht_cell
xc0_1 bl1 blb1 wl0 0 0 vdd 0 vdd 0 ht_cell
xc0_2 bl2 blb2 wl0 0 0 vdd 0 vdd 0 ht_cell
xc0_3 bl3 blb3 wl0 0 0 vdd 0 vdd 0 ht_cell
xc0_4 bl4 blb4 wl0 0 0 vdd 0 vdd 0 ht_cell
xc0_5 bl5 blb5 wl0 0 0 vdd 0 vdd 0 ht_cell
xc0_6 bl6 blb6 wl0 0 0 vdd 0 vdd 0 ht_cell
xc0_7 bl7 blb7 wl0 0 0 vdd 0 vdd 0 ht_cell
xc0_8 bl8 blb8 wl0 0 0 vdd 0 vdd 0 ht_cell
xc0_9 bl9 blb9 wl0 0 0 vdd 0 vdd 0 ht_cell
xc0_10 bl10 blb10 wl0 0 0 vdd 0 vdd 0 ht_cell
xc0_11 bl11 blb11 wl0 0 0 vdd 0 vdd 0 ht_cell
xc0_12 bl12 blb12 wl0 0 0 vdd 0 vdd 0 ht_cell
xc0_13 bl13 blb13 wl0 0 0 vdd 0 vdd 0 ht_cell
xc0_14 bl14 blb14 wl0 0 0 vdd 0 vdd 0 ht_cell
xc0_15 bl15 blb15 wl0 0 0 vdd 0 vdd 0 ht_cell
xc1_0 bl0 blb0 wl1 0 0 vdd 0 vdd 0 ht_cell
xc1_1 bl1 blb1 wl1 0 0 vdd 0 vdd 0 ht_cell
xc1_2 bl2 blb2 wl1 0 0 vdd 0 vdd 0 ht_cell
xc1_3 bl3 blb3 wl1 0 0 vdd 0 vdd 0 ht_cell
xc1_4 bl4 blb4 wl1 0 0 vdd 0 vdd 0 ht_cell
xc1_5 bl5 blb5 wl1 0 0 vdd 0 vdd 0 ht_cell
xc1_6 bl6 blb6 wl1 0 0 vdd 0 vdd 0 ht_cell
xc1_7 bl7 blb7 wl1 0 0 vdd 0 vdd 0 ht_cell
xc1_8 bl8 blb8 wl1 0 0 vdd 0 vdd 0 ht_cell
xc1_9 bl9 blb9 wl1 0 0 vdd 0 vdd 0 ht_cell
xc1_10 bl10 blb10 wl1 0 0 vdd 0 vdd 0 ht_cell
xc1_11 bl11 blb11 wl1 0 0 vdd 0 vdd 0 ht_cell
xc1_12 bl12 blb12 wl1 0 0 vdd 0 vdd 0 ht_cell
xc1_13 bl13 blb13 wl1 0 0 vdd 0 vdd 0 ht_cell
xc1_14 bl14 blb14 wl1 0 0 vdd 0 vdd 0 ht_cell
xc1_15 bl15 blb15 wl1 0 0 vdd 0 vdd 0 ht_cell

* WIRE AND THE OTHER 16 CELLS ON EACH LINE
* A bit line gets 8.1 fF of wire and 0.3 fF of access drain per cell, a word
* line 9.6 fF of wire and 0.4 fF per access gate.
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
cwl1 wl1 0 9.6f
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
* Every cell starts opposite to the value it will be written.
.ic v(xc0_0.q)=1.6 v(xc0_0.qb)=0
+ v(xc0_1.q)=1.6 v(xc0_1.qb)=0
+ v(xc0_2.q)=0 v(xc0_2.qb)=1.6
+ v(xc0_3.q)=0 v(xc0_3.qb)=1.6
+ v(xc0_4.q)=0 v(xc0_4.qb)=1.6
+ v(xc0_5.q)=0 v(xc0_5.qb)=1.6
+ v(xc0_6.q)=1.6 v(xc0_6.qb)=0
+ v(xc0_7.q)=1.6 v(xc0_7.qb)=0
+ v(xc0_8.q)=1.6 v(xc0_8.qb)=0
+ v(xc0_9.q)=0 v(xc0_9.qb)=1.6
+ v(xc0_10.q)=1.6 v(xc0_10.qb)=0
+ v(xc0_11.q)=0 v(xc0_11.qb)=1.6
+ v(xc0_12.q)=0 v(xc0_12.qb)=1.6
+ v(xc0_13.q)=1.6 v(xc0_13.qb)=0
+ v(xc0_14.q)=0 v(xc0_14.qb)=1.6
+ v(xc0_15.q)=1.6 v(xc0_15.qb)=0
+ v(xc1_0.q)=0 v(xc1_0.qb)=1.6
+ v(xc1_1.q)=0 v(xc1_1.qb)=1.6
+ v(xc1_2.q)=1.6 v(xc1_2.qb)=0
+ v(xc1_3.q)=1.6 v(xc1_3.qb)=0
+ v(xc1_4.q)=1.6 v(xc1_4.qb)=0
+ v(xc1_5.q)=1.6 v(xc1_5.qb)=0
+ v(xc1_6.q)=0 v(xc1_6.qb)=1.6
+ v(xc1_7.q)=0 v(xc1_7.qb)=1.6
+ v(xc1_8.q)=0 v(xc1_8.qb)=1.6
+ v(xc1_9.q)=1.6 v(xc1_9.qb)=0
+ v(xc1_10.q)=0 v(xc1_10.qb)=1.6
+ v(xc1_11.q)=1.6 v(xc1_11.qb)=0
+ v(xc1_12.q)=1.6 v(xc1_12.qb)=0
+ v(xc1_13.q)=0 v(xc1_13.qb)=1.6
+ v(xc1_14.q)=1.6 v(xc1_14.qb)=0
+ v(xc1_15.q)=0 v(xc1_15.qb)=1.6

.save v(clk) v(latg) v(eval) v(wl0) v(wl1) v(start) v(xc0_0.q) v(xc0_1.q) v(xc0_2.q) v(xc0_3.q) v(xc0_4.q) v(xc0_5.q) v(xc0_6.q) v(xc0_7.q) v(xc0_8.q) v(xc0_9.q) v(xc0_10.q) v(xc0_11.q) v(xc0_12.q) v(xc0_13.q) v(xc0_14.q) v(xc0_15.q) v(xc1_0.q) v(xc1_1.q) v(xc1_2.q) v(xc1_3.q) v(xc1_4.q) v(xc1_5.q) v(xc1_6.q) v(xc1_7.q) v(xc1_8.q) v(xc1_9.q) v(xc1_10.q) v(xc1_11.q) v(xc1_12.q) v(xc1_13.q) v(xc1_14.q) v(xc1_15.q)
.tran 50p 56n

* HELD DATA
.meas tran q0_0 find v(xc0_0.q) at=55n
.meas tran q0_1 find v(xc0_1.q) at=55n
.meas tran q0_2 find v(xc0_2.q) at=55n
.meas tran q0_3 find v(xc0_3.q) at=55n
.meas tran q0_4 find v(xc0_4.q) at=55n
.meas tran q0_5 find v(xc0_5.q) at=55n
.meas tran q0_6 find v(xc0_6.q) at=55n
.meas tran q0_7 find v(xc0_7.q) at=55n
.meas tran q0_8 find v(xc0_8.q) at=55n
.meas tran q0_9 find v(xc0_9.q) at=55n
.meas tran q0_10 find v(xc0_10.q) at=55n
.meas tran q0_11 find v(xc0_11.q) at=55n
.meas tran q0_12 find v(xc0_12.q) at=55n
.meas tran q0_13 find v(xc0_13.q) at=55n
.meas tran q0_14 find v(xc0_14.q) at=55n
.meas tran q0_15 find v(xc0_15.q) at=55n
.meas tran q1_0 find v(xc1_0.q) at=55n
.meas tran q1_1 find v(xc1_1.q) at=55n
.meas tran q1_2 find v(xc1_2.q) at=55n
.meas tran q1_3 find v(xc1_3.q) at=55n
.meas tran q1_4 find v(xc1_4.q) at=55n
.meas tran q1_5 find v(xc1_5.q) at=55n
.meas tran q1_6 find v(xc1_6.q) at=55n
.meas tran q1_7 find v(xc1_7.q) at=55n
.meas tran q1_8 find v(xc1_8.q) at=55n
.meas tran q1_9 find v(xc1_9.q) at=55n
.meas tran q1_10 find v(xc1_10.q) at=55n
.meas tran q1_11 find v(xc1_11.q) at=55n
.meas tran q1_12 find v(xc1_12.q) at=55n
.meas tran q1_13 find v(xc1_13.q) at=55n
.meas tran q1_14 find v(xc1_14.q) at=55n
.meas tran q1_15 find v(xc1_15.q) at=55n
.meas tran write_errors param='(q0_0 > vdd/2) + (q0_1 > vdd/2) + (q0_2 < vdd/2) + (q0_3 < vdd/2) + (q0_4 < vdd/2) + (q0_5 < vdd/2) + (q0_6 > vdd/2) + (q0_7 > vdd/2)
+ + (q0_8 > vdd/2) + (q0_9 < vdd/2) + (q0_10 > vdd/2) + (q0_11 < vdd/2) + (q0_12 < vdd/2) + (q0_13 > vdd/2) + (q0_14 < vdd/2) + (q0_15 > vdd/2)
+ + (q1_0 < vdd/2) + (q1_1 < vdd/2) + (q1_2 > vdd/2) + (q1_3 > vdd/2) + (q1_4 > vdd/2) + (q1_5 > vdd/2) + (q1_6 < vdd/2) + (q1_7 < vdd/2)
+ + (q1_8 < vdd/2) + (q1_9 > vdd/2) + (q1_10 < vdd/2) + (q1_11 > vdd/2) + (q1_12 > vdd/2) + (q1_13 < vdd/2) + (q1_14 > vdd/2) + (q1_15 < vdd/2)'

* WORD LINE
.meas tran wl_width_s trig v(wl0) val='vdd/2' rise=1 targ v(wl0) val='vdd/2' fall=1
.meas tran wl_width_ns param='wl_width_s*1e9'
.meas tran wl_to_latg_s trig v(wl1) val='vdd/2' fall=1 targ v(latg) val='vdd/2' fall=2
.meas tran wl_to_latg_ns param='wl_to_latg_s*1e9'
.meas tran start_peak max v(start) from=5n to=45n
.meas tran start_peak_frac param='start_peak/vdd'

.end
