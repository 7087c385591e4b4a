.subckt ht_dline START C0 C1 C2 C3 LATG STB STBR VDD VSS

* CODE LATCHES
xlatch0 C0 LATG VSS VSS VDD VDD code0 sky130_fd_sc_hd__dlxtn_1 $ smallest kit latch, drives at most 8 trim switches
xlatch1 C1 LATG VSS VSS VDD VDD code1 sky130_fd_sc_hd__dlxtn_1 $ smallest kit latch, drives at most 8 trim switches
xlatch2 C2 LATG VSS VSS VDD VDD code2 sky130_fd_sc_hd__dlxtn_1 $ smallest kit latch, drives at most 8 trim switches
xlatch3 C3 LATG VSS VSS VDD VDD code3 sky130_fd_sc_hd__dlxtn_1 $ smallest kit latch, drives at most 8 trim switches

* TRACKING BIAS
* The replica stack lifts share to the slave-line ceiling and the lvt diode sits at the FML pull-down
* threshold, so the current follows the search-path margin. It has no loop and needs no start-up.
XSTACK1 VDD VDD stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the cell compare device
XSTACK2 stack VDD share VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the cell compare device
XRSHARE share sense VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ about 1.5 uA at tt, sets the tracking strength
XNSENSE sense sense VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide so it sits near threshold
XNMIRROR bias sense VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ twice the replica current into the PMOS master
XPBIAS bias bias VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master of the tracking sources, 24x copy
XCBIAS VDD bias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ decoupling against the chain kickback

* FIXED BIAS
* A resistor current is blended in because the replica alone slows about 3.8 times at ss_cold.
XPFIXED fixed fixed VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master of the fixed sources, 6x copy
XRFIXED fixed VSS VSS sky130_fd_pr__res_high_po w=0.35 l=250 $ about 3 uA at tt, slows 1.7 times at ss_cold
XCFIXED VDD fixed VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ decoupling against the chain kickback

* CHAIN
* Only the rising edge of each slow node is starved, so the chain resets fast when START falls.
XPIN out0 START VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter, minimum
XNIN out0 START VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter, minimum

XPTRACK1 feed1 bias VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tracking source, about 50 uA at tt
XPFIXED1 feed1 fixed VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fixed source, about 14 uA at tt
XPSW1 slow1 out0 feed1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small drop in series with the sources
XNSW1 slow1 out0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast reset of the slow node
XPSENSE1 out1 slow1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, trips the stage low on the ramp
XNSENSE1 out1 slow1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, trips the stage low on the ramp

XPTRACK2 feed2 bias VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tracking source, about 50 uA at tt
XPFIXED2 feed2 fixed VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fixed source, about 14 uA at tt
XPSW2 slow2 out1 feed2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small drop in series with the sources
XNSW2 slow2 out1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast reset of the slow node
XPSENSE2 out2 slow2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, trips the stage low on the ramp
XNSENSE2 out2 slow2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, trips the stage low on the ramp

XPTRACK3 feed3 bias VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tracking source, about 50 uA at tt
XPFIXED3 feed3 fixed VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fixed source, about 14 uA at tt
XPSW3 slow3 out2 feed3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small drop in series with the sources
XNSW3 slow3 out2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast reset of the slow node
XPSENSE3 out3 slow3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, trips the stage low on the ramp
XNSENSE3 out3 slow3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, trips the stage low on the ramp

* FIXED LOAD
* Ballast keeps each slow node current-limited at code 0, which the ss_cold ratio at low codes needs.
XCSLOW1 slow1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 $ ballast, 4 fF
XCSLOW2 slow2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 $ ballast, 4 fF
XCSLOW3 slow3 VSS sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ sets the STB to STBR offset

* TRIM
* Binary weights are repeated unit capacitors, 8 on slow1 and 4, 2, 1 on slow2.
XTRIM3_0 slow1 code3 unit3_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, rising node stays well below VDD - Vt
XCTRIM3_0 unit3_0 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit step, 5 fF
XTRIM3_1 slow1 code3 unit3_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, rising node stays well below VDD - Vt
XCTRIM3_1 unit3_1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit step, 5 fF
XTRIM3_2 slow1 code3 unit3_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, rising node stays well below VDD - Vt
XCTRIM3_2 unit3_2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit step, 5 fF
XTRIM3_3 slow1 code3 unit3_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, rising node stays well below VDD - Vt
XCTRIM3_3 unit3_3 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit step, 5 fF
XTRIM3_4 slow1 code3 unit3_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, rising node stays well below VDD - Vt
XCTRIM3_4 unit3_4 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit step, 5 fF
XTRIM3_5 slow1 code3 unit3_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, rising node stays well below VDD - Vt
XCTRIM3_5 unit3_5 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit step, 5 fF
XTRIM3_6 slow1 code3 unit3_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, rising node stays well below VDD - Vt
XCTRIM3_6 unit3_6 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit step, 5 fF
XTRIM3_7 slow1 code3 unit3_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, rising node stays well below VDD - Vt
XCTRIM3_7 unit3_7 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit step, 5 fF
XTRIM2_0 slow2 code2 unit2_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, rising node stays well below VDD - Vt
XCTRIM2_0 unit2_0 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit step, 5 fF
XTRIM2_1 slow2 code2 unit2_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, rising node stays well below VDD - Vt
XCTRIM2_1 unit2_1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit step, 5 fF
XTRIM2_2 slow2 code2 unit2_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, rising node stays well below VDD - Vt
XCTRIM2_2 unit2_2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit step, 5 fF
XTRIM2_3 slow2 code2 unit2_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, rising node stays well below VDD - Vt
XCTRIM2_3 unit2_3 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit step, 5 fF
XTRIM1_0 slow2 code1 unit1_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, rising node stays well below VDD - Vt
XCTRIM1_0 unit1_0 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit step, 5 fF
XTRIM1_1 slow2 code1 unit1_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, rising node stays well below VDD - Vt
XCTRIM1_1 unit1_1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit step, 5 fF
XTRIM0_0 slow2 code0 unit0_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, rising node stays well below VDD - Vt
XCTRIM0_0 unit0_0 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit step, 5 fF

* STROBE PULSES
* Each tap gives a positive pulse on the rising edge of the delayed START only. The width comes
* mostly from a poly RC, so it stays within 0.25 to 0.6 ns from ff_hot to ss_cold.
xtap_replica out2 VSS VSS VDD VDD tap_replica sky130_fd_sc_hd__inv_1 $ also drives the RC
XR_replica tap_replica rc_replica VSS sky130_fd_pr__res_high_po w=0.35 l=16 $ about 15 kOhm
XC_replica rc_replica VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, RC near 0.3 ns
xlate_replica rc_replica VSS VSS VDD VDD late_replica sky130_fd_sc_hd__inv_1 $ squares the RC edge
xpulse_replica tap_replica late_replica VSS VSS VDD VDD pulse_replica sky130_fd_sc_hd__nand2_1 $ drives the strobe driver
xdrive_replica pulse_replica VSS VSS VDD VDD STBR sky130_fd_sc_hd__inv_2 $ 2 replica latches

xtap_array out3 VSS VSS VDD VDD tap_array sky130_fd_sc_hd__inv_1 $ also drives the RC
XR_array tap_array rc_array VSS sky130_fd_pr__res_high_po w=0.35 l=16 $ about 15 kOhm
XC_array rc_array VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, RC near 0.3 ns
xlate_array rc_array VSS VSS VDD VDD late_array sky130_fd_sc_hd__inv_1 $ squares the RC edge
xpulse_array tap_array late_array VSS VSS VDD VDD pulse_array sky130_fd_sc_hd__nand2_2 $ drives the strobe driver
xdrive_array pulse_array VSS VSS VDD VDD STB sky130_fd_sc_hd__inv_8 $ 16 sense latches and the strobe wire
.ends
