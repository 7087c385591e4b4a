blk_fml ht_fml with its spine pull-down, strobed from a kit buffer
.include ../../netlist/ht_spine.sp
.include ../../netlist/ht_fml.sp

vdd vdd 0 {vdd}

* SENSE STAGE UNDER TEST
xspine vdd sml0 0 fml pre_n smlrst vdd vdd 0 ht_spine
xfml fml stb match pre_n vdd 0 ht_fml

* WIRE AND OUTPUT LOADS
csml0 sml0 0 4.8f
cfml fml 0 5.3f
cstb stb 0 8f
cmatch match 0 20f

* PHASES
vpre pre_src 0 pwl(0 0 0.1n 0 0.2n {vdd} 10.4n {vdd} 10.5n 0 20.1n 0 20.2n {vdd} 30.4n {vdd} 30.5n 0 40.1n 0 40.2n {vdd} 50.4n {vdd} 50.5n 0 60.1n 0 60.2n {vdd} 70.4n {vdd} 70.5n 0 80.1n 0 80.2n {vdd} 90.4n {vdd} 90.5n 0 100.1n 0 100.2n {vdd} 110.4n {vdd} 110.5n 0 120.1n 0 120.2n {vdd} 130.4n {vdd} 130.5n 0)
vrst rst_src 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0 10.4n 0 10.5n {vdd} 20.1n {vdd} 20.2n 0 30.4n 0 30.5n {vdd} 40.1n {vdd} 40.2n 0 50.4n 0 50.5n {vdd} 60.1n {vdd} 60.2n 0 70.4n 0 70.5n {vdd} 80.1n {vdd} 80.2n 0 90.4n 0 90.5n {vdd} 100.1n {vdd} 100.2n 0 110.4n 0 110.5n {vdd} 120.1n {vdd} 120.2n 0 130.4n 0 130.5n {vdd})
rpre pre_src pre_n 1k
rrst rst_src smlrst 1k

* SLAVE LINE
* Cycles at 0 to 120 ns read match, miss, miss, match, a miss with no strobe, miss and match.
* A miss lifts SML0 to 0.55 VDD, near the two-segment balance.
vsml sml_src 0 pwl(0 0 20.5n 0 21n {0.55*vdd} 30n {0.55*vdd} 30.5n 0 40.5n 0 41n {0.55*vdd} 50n {0.55*vdd} 50.5n 0 80.5n 0 81n {0.55*vdd} 90n {0.55*vdd} 90.5n 0 100.5n 0 101n {0.55*vdd} 110n {0.55*vdd} 110.5n 0)
rsml sml_src sml0 1k

* STROBE
* Pulses alternate between 0.6 and 0.2 ns at half swing. There is none in the cycle at 80 ns.
vstb stb_src 0 pwl(0 0 3n 0 3.05n {vdd} 3.6n {vdd} 3.65n 0 23n 0 23.05n {vdd} 23.2n {vdd} 23.25n 0 43n 0 43.05n {vdd} 43.6n {vdd} 43.65n 0 63n 0 63.05n {vdd} 63.2n {vdd} 63.25n 0 103n 0 103.05n {vdd} 103.2n {vdd} 103.25n 0 123n 0 123.05n {vdd} 123.6n {vdd} 123.65n 0)
xstbbuf stb_src 0 0 vdd vdd stb sky130_fd_sc_hd__buf_2

.control
* A 20 ps step stopped on a timestep error at 80.1 ns at ff_hot.
tran 10p 140n
let half = v(vdd)[0]/2

* Each cycle is checked after its strobe and again at the end of precharge.
let expect = vector(14)
compose expect values 1 1 0 0 0 0 1 1 1 1 0 0 1 1
compose at_ns values 9 19 29 39 49 59 69 79 89 99 109 119 129 139
let latch_errors = 0
let k = 0
while k < 14
  let t = at_ns[k]*1e-9
  meas tran level find v(match) at=$&t
  let wrong = (level gt half) ne expect[k]
  let latch_errors = latch_errors + wrong
  let k = k + 1
end
echo "latch_errors = $&latch_errors"

meas tran fall_a trig v(stb) val=$&half td=20n rise=1 targ v(match) val=$&half td=20n fall=1
meas tran rise_a trig v(stb) val=$&half td=60n rise=1 targ v(match) val=$&half td=60n rise=1
meas tran fall_b trig v(stb) val=$&half td=100n rise=1 targ v(match) val=$&half td=100n fall=1
meas tran rise_b trig v(stb) val=$&half td=120n rise=1 targ v(match) val=$&half td=120n rise=1
let fall_worst = (fall_a + fall_b + abs(fall_a - fall_b))/2
let rise_worst = (rise_a + rise_b + abs(rise_a - rise_b))/2
let stb_to_match_ns = 1e9*(fall_worst + rise_worst + abs(fall_worst - rise_worst))/2
echo "stb_to_match_ns = $&stb_to_match_ns"
rusage time
.endc

.end
