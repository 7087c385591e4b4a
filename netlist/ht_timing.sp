.subckt ht_timing CLK SE WE LATG LATW EVAL PRE_N SMLRST WLEN START VDD VSS

* MODE LATCHES
xlatse SE LATG VSS VSS VDD VDD se_q sky130_fd_sc_hd__dlxtn_1 $ drives one gate
xlatwe WE LATG VSS VSS VDD VDD we_q sky130_fd_sc_hd__dlxtn_1 $ drives two gates

* PHASE
* The phase gates are held by the delayed EVAL, so the latches and the
* precharge open only after SL and WL are back at zero.
XN_HOLD shut_n CLK VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rising CLK edge, drives both phase inverters
XN_HOLDL shut_n eval_late VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds, never times
XP_HOLDL shut_x eval_late VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, low-phase edge only
XP_HOLD shut_n CLK shut_x VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XP_HOLDL
XP_LATG LATG shut_n VDD VDD sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 22 latch gates and 50 fF, about 90 fF
XN_LATG LATG shut_n VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ falling edge is not timed
XP_PRE PRE_N shut_n VDD VDD sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 92 fF, faster than LATG so sensing LATG covers it
XN_PRE PRE_N shut_n VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XN_LATG
XN_RST SMLRST CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 56 fF, one stage against four for EVAL
XN_RSTL SMLRST eval_late VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XN_HOLDL
XP_RSTL rst_x eval_late VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XP_HOLDL
XP_RST SMLRST CLK rst_x VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XP_HOLDL

* WRITE LATCH ENABLE
* The write-data and row latches open only in a cycle that writes, so a search leaves their 34 gates
* still. LATW is a NAND of shut_n and the raw WE, so it closes them on the same edge as LATG.
XP_LATW LATW shut_n VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 34 latch gates and 25 fF, about 85 fF, as fast as LATG
XP_LATWE LATW WE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the latches shut in a search cycle, not timed
XN_LATW LATW shut_n latw_x VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opening edge is not timed
XN_LATWE latw_x WE VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair with XN_LATW

* EVAL
* EVAL waits for LATG to arrive and falls with CLK. PRE_N and SMLRST are
* sized to settle before LATG, so sensing LATG alone covers them.
XN_RDY eval_n LATG rdy_x VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LATG arrives last, next to the output
XN_RDYC rdy_x CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair with LATG
XP_RDY eval_n LATG VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falling edge of EVAL is not timed
XP_RDYC eval_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XP_RDY
XP_EVAL EVAL eval_n VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 drivers, two enables and 10 fF, about 50 fF
XN_EVAL EVAL eval_n VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ EVAL must fall before LATG

* FALL DELAY
* Eight stages here against the four from EVAL to a word line, so the
* latches open well after every WL and SL is low.
xhold0 EVAL VSS VSS VDD VDD hold0 sky130_fd_sc_hd__buf_1 $ delay only
xhold1 hold0 VSS VSS VDD VDD hold1 sky130_fd_sc_hd__buf_1 $ as xhold0
xhold2 hold1 VSS VSS VDD VDD hold2 sky130_fd_sc_hd__buf_1 $ as xhold0
xhold3 hold2 VSS VSS VDD VDD eval_late sky130_fd_sc_hd__buf_1 $ drives the two phase gates

* ENABLES
xwlen EVAL we_q VSS VSS VDD VDD WLEN sky130_fd_sc_hd__and2_4 $ 18 row gates and wire
xstart we_q se_q EVAL VSS VSS VDD VDD START sky130_fd_sc_hd__and3b_1 $ one delay-line input, we wins over se
.ends
