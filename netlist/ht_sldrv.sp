.subckt ht_sldrv KEY LATG EVAL SL SLB VDD VSS

* KEY LATCH
xlat KEY LATG VSS VSS VDD VDD key_q sky130_fd_sc_hd__dlxtn_1 $ drives one gate and an inverter
XP_KEYN key_n key_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ settles in the low phase
XN_KEYN key_n key_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ settles in the low phase

* SL DRIVER
XN_SLE sl_n EVAL sl_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ EVAL next to the output, small load on EVAL
XN_SLK sl_x key_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair with EVAL
XP_SLE sl_n EVAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SL falling edge is not budgeted
XP_SLK sl_n key_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XP_SLE
XP_SL SL sl_n VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 18 compare gates and 8.1 fF, about 15 fF
XN_SL SL sl_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the idle line at ground

* SLB DRIVER
XN_SLBE slb_n EVAL slb_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XN_SLE
XN_SLBK slb_x key_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XN_SLK
XP_SLBE slb_n EVAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SLB falling edge is not budgeted
XP_SLBK slb_n key_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XP_SLBE
XP_SLB SLB slb_n VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XP_SL
XN_SLB SLB slb_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XN_SL
.ends
