.subckt ht_spine MML SML0 SML1 FML PRE_N SMLRST VPRE VDD VSS

* MASTER LINE
XPRE MML PRE_N VPRE VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ refills 80 fF well inside the low phase at ss_cold
XCM VSS MML VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=2 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ MOS capacitor, keeps Cm above 2Cs with margin

* SLAVE LINE RESET
XRS0 SML0 SMLRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its drain loads SML0
XRS1 SML1 SMLRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XRS0

* FINAL LINE PULL-DOWNS
* The length is 0.35 um because the lvt threshold rises at minimum length (0.73 V against 0.62 V at ss_cold).
XPD0 FML SML0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 1 fF of gate per um on SML0, wider costs balance
XPD1 FML SML1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XPD0
.ends
