.subckt ht_dline START C0 C1 C2 C3 LATG STB STBR VDD VSS

* CODE LATCHES
xlatch0 C0 LATG VSS VSS VDD VDD code0 sky130_fd_sc_hd__dlxtn_1 $ smallest kit latch, drives at most 8 trim switches
xlatch1 C1 LATG VSS VSS VDD VDD code1 sky130_fd_sc_hd__dlxtn_1 $ as xlatch0
xlatch2 C2 LATG VSS VSS VDD VDD code2 sky130_fd_sc_hd__dlxtn_1 $ as xlatch0
xlatch3 C3 LATG VSS VSS VDD VDD code3 sky130_fd_sc_hd__dlxtn_1 $ as xlatch0

* TRACKING BIAS
* The share node copies a slave line lifted through its compare stacks, and the pull-down copies
* turn its level into a current that follows the FML discharge, which the PMOS master mirrors into
* the chain. The copies sit in series, so the master branch draws about 18 uA at tt and the block
* about 21 uA at rest, against 73 uA for the block with a parallel pair; the sources copy it 12 and
* 16 times. The series pair follows the supply more steeply than a parallel pair, which gives a code
* held at 1.98 V more room at 1.62 V and one held at 1.62 V less at 1.98 V.
XSTACK1_0 VDD VDD stack VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ copy of the cell's search-side compare device, eight in parallel to average mismatch
XSTACK1_1 VDD VDD stack VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XSTACK1_0
XSTACK1_2 VDD VDD stack VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XSTACK1_0
XSTACK1_3 VDD VDD stack VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XSTACK1_0
XSTACK1_4 VDD VDD stack VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XSTACK1_0
XSTACK1_5 VDD VDD stack VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XSTACK1_0
XSTACK1_6 VDD VDD stack VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XSTACK1_0
XSTACK1_7 VDD VDD stack VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XSTACK1_0
XSTACK2_0 stack VDD share VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ copy of the cell's data-side compare device with its gate high
XSTACK2_1 stack VDD share VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XSTACK2_0
XSTACK2_2 stack VDD share VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XSTACK2_0
XSTACK2_3 stack VDD share VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XSTACK2_0
XSTACK2_4 stack VDD share VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XSTACK2_0
XSTACK2_5 stack VDD share VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XSTACK2_0
XSTACK2_6 stack VDD share VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XSTACK2_0
XSTACK2_7 stack VDD share VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XSTACK2_0
XRSHARE share VSS VSS sky130_fd_pr__res_high_po w=0.35 l=900 $ about 1 uA, holds share near the slave-line level during evaluation
XNPD0 bias share npd_mid VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ FML pull-down copy at its length, two in series for a quarter of a parallel pair's current
XNPD1 npd_mid share VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNPD0
XPBIAS bias bias VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master of the tracking sources, 0.5 um2 for matching at the sources' current density
XCBIAS VDD bias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ decoupling against the chain kickback

* INPUT
XPIN out0 START VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets the chain, not timed
XNIN out0 START VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, fast start at sf_cold

* TRIMMED STAGE
* Only the rising edge of a slow node is starved, so the chain resets fast when START falls. The
* source drains on feed1 dump their charge into slow1 when the switch opens. Keep that jump well
* below the trip point, or the low codes lose their steps (ff_hot first).
XPTRACK1 feed1 bias VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tracking source, 12 copies of the master, its length
XPSW1 slow1 out0 feed1 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ small drop, small charge dump
XNSW1 slow1 out0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast reset of the slow node
XPSENSE1 out1 slow1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak, low trip point
XNSENSE1 out1 slow1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt trip follows the FML pull-down threshold

* TRIM
* Binary weights are repeated unit capacitors, all on slow1: 8, 4, 2 and 1.
XTRIM3_0 slow1 code3 unit3_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, slow1 trips well below VDD - Vt
XCTRIM3_0 unit3_0 VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 $ unit step, 5.3 fF
XTRIM3_1 slow1 code3 unit3_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XTRIM3_0
XCTRIM3_1 unit3_1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 $ as XCTRIM3_0
XTRIM3_2 slow1 code3 unit3_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XTRIM3_0
XCTRIM3_2 unit3_2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 $ as XCTRIM3_0
XTRIM3_3 slow1 code3 unit3_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XTRIM3_0
XCTRIM3_3 unit3_3 VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 $ as XCTRIM3_0
XTRIM3_4 slow1 code3 unit3_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XTRIM3_0
XCTRIM3_4 unit3_4 VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 $ as XCTRIM3_0
XTRIM3_5 slow1 code3 unit3_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XTRIM3_0
XCTRIM3_5 unit3_5 VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 $ as XCTRIM3_0
XTRIM3_6 slow1 code3 unit3_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XTRIM3_0
XCTRIM3_6 unit3_6 VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 $ as XCTRIM3_0
XTRIM3_7 slow1 code3 unit3_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XTRIM3_0
XCTRIM3_7 unit3_7 VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 $ as XCTRIM3_0
XTRIM2_0 slow1 code2 unit2_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XTRIM3_0
XCTRIM2_0 unit2_0 VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 $ as XCTRIM3_0
XTRIM2_1 slow1 code2 unit2_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XTRIM3_0
XCTRIM2_1 unit2_1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 $ as XCTRIM3_0
XTRIM2_2 slow1 code2 unit2_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XTRIM3_0
XCTRIM2_2 unit2_2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 $ as XCTRIM3_0
XTRIM2_3 slow1 code2 unit2_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XTRIM3_0
XCTRIM2_3 unit2_3 VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 $ as XCTRIM3_0
XTRIM1_0 slow1 code1 unit1_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XTRIM3_0
XCTRIM1_0 unit1_0 VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 $ as XCTRIM3_0
XTRIM1_1 slow1 code1 unit1_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XTRIM3_0
XCTRIM1_1 unit1_1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 $ as XCTRIM3_0
XTRIM0_0 slow1 code0 unit0_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XTRIM3_0
XCTRIM0_0 unit0_0 VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 $ as XCTRIM3_0
XCBASE1 slow1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 $ one unit step of fixed delay, places the first pass near mid-range behind the local strobe buffers

* OFFSET STAGE
* Tracking current only, so the STB to STBR offset follows the search path over process and supply
* (2.1 times longer at ss_cold than at tt). It covers mismatch and a code held at 1.98 V, used at 1.62 V.
XPTRACK2 feed2 bias VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ tracking source, 16 copies
XPSW2 slow2 out1 feed2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small drop in series with the source
XNSW2 slow2 out1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset of the slow node
XPSENSE2 out2 slow2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, low trip point
XNSENSE2 out2 slow2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, low trip point
XCSLOW2 slow2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33 $ sets the offset, about 41 fF, covers mismatch and a code held at one supply and used at the other

* STROBE PULSES
* Each tap is squared by two inverters before the pulse gate, so a slow tap edge under mismatch
* cannot close the pulse before it opens. The width is the delay of seven loaded kit inverters.
* The squaring inverters and the pulse gates are drawn here with standard-Vt PMOS, because the
* kit's hvt PMOS added about 45 ps to D(0) at tt. The replica pulse keeps seven inverters: with five
* or three the replica latch no longer turned over at fs, 1.62 V and -20 C.

XPSHARP_replica sharp_replica out1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ squares the tap, fast rise
XNSHARP_replica sharp_replica out1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ squares the tap, reset only
XPSQUARE_replica square_replica sharp_replica VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset only
XNSQUARE_replica square_replica sharp_replica VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ squares the tap, drives the pulse gate
xwait_replica1 square_replica VSS VSS VDD VDD wait_replica1 sky130_fd_sc_hd__inv_1
XCWAIT_replica1 VSS wait_replica1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ gate load, tracks the inverters
xwait_replica2 wait_replica1 VSS VSS VDD VDD wait_replica2 sky130_fd_sc_hd__inv_1
XCWAIT_replica2 VSS wait_replica2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ as XCWAIT_replica1
xwait_replica3 wait_replica2 VSS VSS VDD VDD wait_replica3 sky130_fd_sc_hd__inv_1
XCWAIT_replica3 VSS wait_replica3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ as XCWAIT_replica1
xwait_replica4 wait_replica3 VSS VSS VDD VDD wait_replica4 sky130_fd_sc_hd__inv_1
XCWAIT_replica4 VSS wait_replica4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ as XCWAIT_replica1
xwait_replica5 wait_replica4 VSS VSS VDD VDD wait_replica5 sky130_fd_sc_hd__inv_1
XCWAIT_replica5 VSS wait_replica5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ as XCWAIT_replica1
xwait_replica6 wait_replica5 VSS VSS VDD VDD wait_replica6 sky130_fd_sc_hd__inv_1
XCWAIT_replica6 VSS wait_replica6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ as XCWAIT_replica1
xwait_replica7 wait_replica6 VSS VSS VDD VDD late_replica sky130_fd_sc_hd__inv_1
XPPULSE_replica1 pulse_mid_replica square_replica VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the pulse, sized for STB's edge into 2 local strobe buffers
XPPULSE_replica2 STBR late_replica pulse_mid_replica VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair with XPPULSE_replica1
XNPULSE_replica1 STBR square_replica VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds STBR low at rest
XNPULSE_replica2 STBR late_replica VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ closes the pulse

XPSHARP_array sharp_array out2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XPSHARP_replica
XNSHARP_array sharp_array out2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XNSHARP_replica
XPSQUARE_array square_array sharp_array VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XPSQUARE_replica
XNSQUARE_array square_array sharp_array VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XNSQUARE_replica
xwait_array1 square_array VSS VSS VDD VDD wait_array1 sky130_fd_sc_hd__inv_1
XCWAIT_array1 VSS wait_array1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ as XCWAIT_replica1
xwait_array2 wait_array1 VSS VSS VDD VDD wait_array2 sky130_fd_sc_hd__inv_1
XCWAIT_array2 VSS wait_array2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ as XCWAIT_replica1
xwait_array3 wait_array2 VSS VSS VDD VDD wait_array3 sky130_fd_sc_hd__inv_1
XCWAIT_array3 VSS wait_array3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ as XCWAIT_replica1
xwait_array4 wait_array3 VSS VSS VDD VDD wait_array4 sky130_fd_sc_hd__inv_1
XCWAIT_array4 VSS wait_array4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ as XCWAIT_replica1
xwait_array5 wait_array4 VSS VSS VDD VDD wait_array5 sky130_fd_sc_hd__inv_1
XCWAIT_array5 VSS wait_array5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ as XCWAIT_replica1
xwait_array6 wait_array5 VSS VSS VDD VDD wait_array6 sky130_fd_sc_hd__inv_1
XCWAIT_array6 VSS wait_array6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ as XCWAIT_replica1
xwait_array7 wait_array6 VSS VSS VDD VDD late_array sky130_fd_sc_hd__inv_1
XPPULSE_array1 pulse_mid_array square_array VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the pulse into the driver
XPPULSE_array2 pulse_array late_array pulse_mid_array VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair with XPPULSE_array1
XNPULSE_array1 pulse_array square_array VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the pulse low at rest
XNPULSE_array2 pulse_array late_array VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNPULSE_replica2
xdrive_array pulse_array VSS VSS VDD VDD strobe_n sky130_fd_sc_hd__inv_2 $ fanout 2 into the last driver
xstrobe_array strobe_n VSS VSS VDD VDD STB sky130_fd_sc_hd__inv_4 $ 16 local strobe buffers and the strobe wire
.ends
