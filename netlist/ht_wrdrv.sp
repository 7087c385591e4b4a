.subckt ht_wrdrv_bit WD LATG BL BLB VDD VSS

* DATA LATCH
xlat WD LATG VSS VSS VDD VDD data_q sky130_fd_sc_hd__dlxtn_1 $ drives two inverters

* BIT-LINE DRIVERS
XP_DN data_n data_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, drives one inverter
XN_DN data_n data_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, drives one inverter
XP_BL BL data_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, 18 cells and 8.1 fF
XN_BL BL data_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pulls a 0 through the access device against the cell pull-up at sf_cold
XP_BLB BLB data_q VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XP_BL
XN_BLB BLB data_q VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XN_BL
.ends

.subckt ht_wrdrv_row ROW LATG WLEN WL VDD VSS

* ROW LATCH
xlat ROW LATG VSS VSS VDD VDD row_q sky130_fd_sc_hd__dlxtn_1 $ drives one gate

* WORD-LINE DRIVER
XN_WLE wl_n WLEN wl_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ WLEN next to the output, small load on WLEN
XN_WLR wl_x row_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair with WLEN
XP_WLE wl_n WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ WL must fall before the latches open
XP_WLR wl_n row_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XP_WLE
XP_WL WL wl_n VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 32 access gates and 9.6 fF, about 23 fF
XN_WL WL wl_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ WL must fall before the latches open
.ends

.subckt ht_wrdrv WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 ROW0 ROW1
+ ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 ROW16 ROW17 LATG WLEN
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5
+ BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+ WL11 WL12 WL13 WL14 WL15 WL16 WL17 VDD VSS

* BITS
xbit0 WD0 LATG BL0 BLB0 VDD VSS ht_wrdrv_bit
xbit1 WD1 LATG BL1 BLB1 VDD VSS ht_wrdrv_bit
xbit2 WD2 LATG BL2 BLB2 VDD VSS ht_wrdrv_bit
xbit3 WD3 LATG BL3 BLB3 VDD VSS ht_wrdrv_bit
xbit4 WD4 LATG BL4 BLB4 VDD VSS ht_wrdrv_bit
xbit5 WD5 LATG BL5 BLB5 VDD VSS ht_wrdrv_bit
xbit6 WD6 LATG BL6 BLB6 VDD VSS ht_wrdrv_bit
xbit7 WD7 LATG BL7 BLB7 VDD VSS ht_wrdrv_bit
xbit8 WD8 LATG BL8 BLB8 VDD VSS ht_wrdrv_bit
xbit9 WD9 LATG BL9 BLB9 VDD VSS ht_wrdrv_bit
xbit10 WD10 LATG BL10 BLB10 VDD VSS ht_wrdrv_bit
xbit11 WD11 LATG BL11 BLB11 VDD VSS ht_wrdrv_bit
xbit12 WD12 LATG BL12 BLB12 VDD VSS ht_wrdrv_bit
xbit13 WD13 LATG BL13 BLB13 VDD VSS ht_wrdrv_bit
xbit14 WD14 LATG BL14 BLB14 VDD VSS ht_wrdrv_bit
xbit15 WD15 LATG BL15 BLB15 VDD VSS ht_wrdrv_bit

* ROWS
xrow0 ROW0 LATG WLEN WL0 VDD VSS ht_wrdrv_row
xrow1 ROW1 LATG WLEN WL1 VDD VSS ht_wrdrv_row
xrow2 ROW2 LATG WLEN WL2 VDD VSS ht_wrdrv_row
xrow3 ROW3 LATG WLEN WL3 VDD VSS ht_wrdrv_row
xrow4 ROW4 LATG WLEN WL4 VDD VSS ht_wrdrv_row
xrow5 ROW5 LATG WLEN WL5 VDD VSS ht_wrdrv_row
xrow6 ROW6 LATG WLEN WL6 VDD VSS ht_wrdrv_row
xrow7 ROW7 LATG WLEN WL7 VDD VSS ht_wrdrv_row
xrow8 ROW8 LATG WLEN WL8 VDD VSS ht_wrdrv_row
xrow9 ROW9 LATG WLEN WL9 VDD VSS ht_wrdrv_row
xrow10 ROW10 LATG WLEN WL10 VDD VSS ht_wrdrv_row
xrow11 ROW11 LATG WLEN WL11 VDD VSS ht_wrdrv_row
xrow12 ROW12 LATG WLEN WL12 VDD VSS ht_wrdrv_row
xrow13 ROW13 LATG WLEN WL13 VDD VSS ht_wrdrv_row
xrow14 ROW14 LATG WLEN WL14 VDD VSS ht_wrdrv_row
xrow15 ROW15 LATG WLEN WL15 VDD VSS ht_wrdrv_row
xrow16 ROW16 LATG WLEN WL16 VDD VSS ht_wrdrv_row
xrow17 ROW17 LATG WLEN WL17 VDD VSS ht_wrdrv_row
.ends
