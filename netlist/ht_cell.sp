.subckt ht_cell BL BLB WL SL SLB MML SML VDD VSS

* STORAGE
XPU0 q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loses to the access device on a write at sf_cold
XPD0 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ holds q low against coupling from the compare gates
XPU1 qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPU0
XPD1 qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XPD0
XPG0 BL WL q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ write only, no read, so no cell ratio to keep
XPG1 BLB WL qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPG0

* COMPARE
* The stacks are low-threshold devices because with nfet_01v8 the SML stops near 0.7 V at ss_cold,
* which is at the threshold of the FML pull-down.
XS0 MML SL m0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ sets the SML slope of a far-end single-bit miss
XD0 m0 qb SML VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XS0, and lifts the SML ceiling at ss_cold
XS1 MML SLB m1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XS0
XD1 m1 q SML VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XD0
.ends
