.subckt ht_fml FML STB MATCH PRE_N VDD VSS

* PRECHARGE AND KEEPER
XPRE FML PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ restores 10 fF well inside the low phase
XKEEP FML sense_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, adds under 0.1 ns to a miss at ss_cold

* LOCAL STROBE BUFFER
* Each latch buffers its own strobe, so the array latches on STB and the replica latches on STBR see
* the same edge at their gates whatever the fanout of each strobe. The sampling switch takes the
* second inverter's output and the set and reset gates the fourth's, so the switch is off before
* either gate opens.
XBN0 stb_n STB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on STB
XBP0 stb_n STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, resets between strobes
XBN1 stb_d stb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the short pulse at the switch
XBP1 stb_d stb_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast rise into the sampling switch gate
XBN2 stb_dn stb_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XBP2 stb_dn stb_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XBN3 stb_g stb_dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, resets between strobes
XBP3 stb_g stb_dn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the strobe gates

* TRIP INVERTER
* sense_n can rise only while stb_d is low, so a miss counts only if its FML passed the trip point
* before the strobe's rising edge. A weak pull-up froze sense_n half-way at fs, 1.62 V and 85 C and
* moved the first pass up by nine codes, so the pull-up is strong.
XSN0 sense_n FML VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds sense_n low while FML is high
XSP0 sense_n FML samp VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.06 ps=7.06 $ strong with XSS0, trips above VDD/2 where FML falls fastest
XSS0 samp stb_d VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.06 ps=7.06 $ sampling switch, off once stb_d is within a threshold of VDD
XSN1 sense sense_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, true copy for the set gate
XSP1 sense sense_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced edges

* STROBE GATES
XGSP0 set_n stb_g VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, set_n only needs to recover between strobes
XGSP1 set_n sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGSP0
XGSN0 set_n stb_g gset VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its gate is driven locally
XGSN1 gset sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair with XGSN0
XGRP0 reset_n stb_g VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as XGSP0
XGRP1 reset_n sense_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGSP0
XGRN0 reset_n stb_g greset VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGSN0
XGRN1 greset sense_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XGSN1

* SET-RESET LATCH
XLSP0 state set_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets state within a 0.2 ns strobe at ss_cold
XLSP1 state state_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XLSP0
XLSN0 state set_n lset VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair of the NAND
XLSN1 lset state_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XLSN0
XLRP0 state_n reset_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the output stage gate
XLRP1 state_n state VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XLRP0
XLRN0 state_n reset_n lreset VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XLSN0
XLRN1 lreset state VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XLRN0

* OUTPUT BUFFER
XON MATCH state_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 fF load in under 0.1 ns at ss_cold
XOP MATCH state_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n width for equal edges
.ends
