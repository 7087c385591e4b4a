ht_dline delay line, code sweep and idle cycle
.include ../../netlist/ht_dline.sp

vdd vdd 0 {vdd}
vdline vdd vdline 0

* STIMULUS
* Cycle n rises at 5 + 20n ns and searches with code n, cycle 16 is idle.
vgate gate_src 0 pulse(0 {vdd} 5.1n 100p 100p 10.3n 20n)
veval eval_src 0 pulse(0 {vdd} 5.4n 100p 100p 9.5n 20n)
vse se_src 0 pwl(0 {vdd} 324n {vdd} 324.1n 0)
vc0 c0_src 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
vc1 c1_src 0 pulse(0 {vdd} 40n 100p 100p 39.9n 80n)
vc2 c2_src 0 pulse(0 {vdd} 80n 100p 100p 79.9n 160n)
vc3 c3_src 0 pulse(0 {vdd} 160n 100p 100p 159.9n 320n)

xbgate gate_src 0 0 vdd vdd latg sky130_fd_sc_hd__buf_1
xbc0 c0_src 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_1
xbc1 c1_src 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_1
xbc2 c2_src 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_1
xbc3 c3_src 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_1
xstart eval_src se_src 0 0 vdd vdd start sky130_fd_sc_hd__and2_1

* DEVICE UNDER TEST
xdut start c0 c1 c2 c3 latg stb stbr vdline 0 ht_dline

* LOADS
* Each latch takes its strobe through a local buffer whose input is about half a nand2_1 input, so
* eight gates stand for the 16 sense latches and one for the 2 replica latches.
xla0 stb vdd 0 0 vdd vdd na0 sky130_fd_sc_hd__nand2_1
xla1 stb vdd 0 0 vdd vdd na1 sky130_fd_sc_hd__nand2_1
xla2 stb vdd 0 0 vdd vdd na2 sky130_fd_sc_hd__nand2_1
xla3 stb vdd 0 0 vdd vdd na3 sky130_fd_sc_hd__nand2_1
xla4 stb vdd 0 0 vdd vdd na4 sky130_fd_sc_hd__nand2_1
xla5 stb vdd 0 0 vdd vdd na5 sky130_fd_sc_hd__nand2_1
xla6 stb vdd 0 0 vdd vdd na6 sky130_fd_sc_hd__nand2_1
xla7 stb vdd 0 0 vdd vdd na7 sky130_fd_sc_hd__nand2_1
cstb stb 0 8f
xlr0 stbr vdd 0 0 vdd vdd nr0 sky130_fd_sc_hd__nand2_1
cstbr stbr 0 2f

.control
save v(start) v(stb) v(stbr) i(vdline) v(vdd) @m.xdut.xpbias.msky130_fd_pr__pfet_01v8[id]

* A tight truncation tolerance puts time points on every edge. With the default, the delays came out
* up to 15 ps off and the steps looked uneven.
option trtol=1
tran 50p 345n
let half = 0.5 * v(vdd)[0]

* DELAY PER CODE
let delay = vector(16)
let code = 0
while code < 16
  let edge = 4n + 20n * code
  meas tran t_code trig v(start) val=$&half td=$&edge rise=1 targ v(stbr) val=$&half td=$&edge rise=1
  let delay[code] = t_code
  let code = code + 1
end
let step = delay[1,15] - delay[0,14]
let d0_ns = delay[0] * 1e9
let d5_ns = delay[5] * 1e9
let d15_ns = delay[15] * 1e9
let step_min_ns = vecmin(step) * 1e9
let step_max_ns = vecmax(step) * 1e9

* STROBES AT CODE 5
meas tran t_stbr trig v(start) val=$&half td=104n rise=1 targ v(stbr) val=$&half td=104n rise=1
meas tran t_stb trig v(start) val=$&half td=104n rise=1 targ v(stb) val=$&half td=104n rise=1
meas tran t_width trig v(stb) val=$&half td=104n rise=1 targ v(stb) val=$&half td=104n fall=1
meas tran t_width_r trig v(stbr) val=$&half td=104n rise=1 targ v(stbr) val=$&half td=104n fall=1
let offset_ns = (t_stb - t_stbr) * 1e9
let pulse_ns = t_width * 1e9
let pulse_replica_ns = t_width_r * 1e9

* REST CURRENT
* The whole block's supply current with no search, and the master branch of the bias alone; the
* rest is the share node's sink and the leakage of the latches and gates.
meas tran i_rest avg i(vdline) from=330n to=344n
let bias_ua = i_rest * 1e6
let i_master = @m.xdut.xpbias.msky130_fd_pr__pfet_01v8[id]
meas tran i_master_avg avg i_master from=330n to=344n
let master_ua = abs(i_master_avg) * 1e6

* IDLE CYCLE
let idle = time ge 320n
let stb_high = v(stb) gt half
let stbr_high = v(stbr) gt half
let points = length(time)
let last = points - 1
let before = points - 2
let rises = idle[1,$&last] * (stb_high[1,$&last] - stb_high[0,$&before] gt 0)
let rises_r = idle[1,$&last] * (stbr_high[1,$&last] - stbr_high[0,$&before] gt 0)
let stray_pulses = (mean(rises) + mean(rises_r)) * length(rises)

echo "d0_ns = $&d0_ns"
echo "d5_ns = $&d5_ns"
echo "d15_ns = $&d15_ns"
echo "step_min_ns = $&step_min_ns"
echo "step_max_ns = $&step_max_ns"
echo "offset_ns = $&offset_ns"
echo "pulse_ns = $&pulse_ns"
echo "pulse_replica_ns = $&pulse_replica_ns"
echo "bias_ua = $&bias_ua"
echo "master_ua = $&master_ua"
echo "stray_pulses = $&stray_pulses"
print delay
rusage time
.endc
.end
