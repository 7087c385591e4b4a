Design review
=============

The plan was reviewed before any design work by readers who had no part in it. They worked concrete
cases through the plan by hand and reported only faults they could show. The table keeps each finding
with its failing case, severity, fix and the test or run that covers it. The status column says what
the current build shows, and which run showed it.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 35

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Key 0xFFFF then 0x0000 on a word storing 0x0000. A key flip-flop slower than EVAL lets each
       search line carry the old 1 for 30 to 80 ps at ff_hot, enough to pull a matching word's SML
       over the pull-down threshold.
     - high
     - Every core input passes a latch that is transparent in the low phase and closed before EVAL
       rises.
     - ``top`` searches complementary keys back to back on matching words (cycles 20 to 22 of the
       typical pattern). ``blk_sldrv`` prints ``sl_idle_peak_frac`` through a key change every cycle;
       the project holds it at 0.1 at every corner.
   * - R2
     - Write data launched at the falling edge reaches the bit lines while word line 16 is still
       open, so replica A can end up equal to replica B.
     - high
     - The input latches open only after the word lines and search lines are low, and WLEN rises only
       after they close.
     - ``top`` writes complementary data to rows 12 and 13 back to back (cycles 24 and 25) and searches
       both.
       ``blk_wrdrv`` writes complementary data to adjacent rows back to back and prints
       ``write_errors``. ``make bridge-sweep`` runs ``top`` at ss_cold, ff_hot and fs_hot with the
       logic's output delay at 1 ps, 0.5 ns and 1 ns, outside CI; all nine runs gave 0 wrong outputs,
       on the schematic array and again on the extracted array of 9f5d06d.
   * - R3
     - Calibration stops where replica A's latch trips, and one guard step cannot also carry the FML
       to 0.2 VDD and cover 2 sigma of mismatch at ss_cold.
     - high
     - The replica latches take an earlier tap of the delay line. The FML pull-downs are lvt devices.
       The guard step covers quantization only.
     - ``yield`` prints each sample's FML at the strobe and its margin in ps. ``top`` prints the
       nominal critical-row FML at the calibrated strobe (``fml_strobe_frac``).
   * - R4
     - With 16 stack sources, 8 data channels and the pull-down gate, Cs is near 0.8 Cm, so a
       two-segment miss balances at or under the pull-down threshold at ss_cold.
     - high
     - A kit MOS capacitor on every MML keeps 2 Cs at or below Cm, and the two-segment balance at
       least 0.15 V above the pull-down threshold at ss_cold.
     - ``top`` includes two-segment misses at every corner. ``blk_cell`` prints Cm, Cs, both balance
       voltages and ``bal2_margin_v``, held at 0.15 V.
   * - R5
     - The two-segment refill reads about 0.70, and integrating VPRE over the precharge phase adds
       the turn-on charge of every precharge device.
     - high
     - Added MML capacitance. The figure is the VPRE charge of a cycle whose word misses in both
       segments less that of a cycle in which it matches, over Cm VDD.
     - ``refill`` at tt, with pytest tests of the measurement (known capacitor and step, both orders
       of the two cycles, a missing trace). Run outside CI with ``signoff sim ... refill`` on the
       extracted array of 9f5d06d: 0.477 Cm VDD at ss_cold and 0.504 at ff_hot.
   * - R6
     - A flip-flop on the key path and a flip-flop as sense latch put the slow third of the range
       above 5 ns at ss_cold.
     - high
     - Key latches, a strobed set/reset sense latch, and a budget of two steps at the ss_cold step.
     - ``top.search_ns`` at every corner. The ``model`` bench characterises every stage of the search
       path on the reduced deck and prints each stage's delay; ``make model-check`` runs it at tt, and
       ``signoff sim signoff/heist_tag.toml model --corner ss_cold`` is the path bench at ss_cold.
   * - R7
     - A bias of two diode-connected devices slows the delay line about 4.7 times at ss_cold against
       the search path's 3, so code 0 already passes there.
     - medium
     - A bias through a kit resistor, code 0 at about 0.4 of the code-5 delay, and a ss_cold to tt
       ratio of 2.5 to 3.3. The bias was later rebuilt as a copy of the compare path (T1).
     - ``blk_dline`` prints D(0), D(15) and the steps at every corner. ``top`` prints the sweep and
       the first passing code at every corner.
   * - R8
     - Sampling the replicas one cycle late reads the next code's result, so a first pass at 6
       is held as 6 with no guard step.
     - medium
     - The logic samples at the falling edge of the same cycle and judges the result against the code
       that produced it.
     - The logic testbench models replica outputs that change in the high phase, with a first pass at
       6, and expects exactly 7.
   * - R9
     - Only code 15 passes: the guard step saturates and calibration ends silently.
     - medium
     - ``cal_fail`` on no pass, on a first pass at 15, or on a failed confirming search. ``top``
       prints ``code_error`` only when a code with a spare step was found and ``cal_fail`` is low.
     - The logic testbench injects no pass, only 15, code 0, a one-code window, a held code that fails
       its confirmation, and a non-monotonic pattern. The calibration now finds the first passing code
       by successive approximation, so a pass below a failing code is not seen; the testbench expects
       the confirmed code above it in that case. The cocotb bench runs the same logic against the
       behavioural model's replicas (first passes at 0, 5, 9 and 14, a pass at 15 only, none, and two
       non-monotonic lines), and the model follows the same search.
   * - R10
     - A search dropped under a write leaves the previous result on the outputs, unmarked.
     - high
     - A ``match_valid`` output, low for a dropped search, an idle cycle and during calibration.
     - ``top`` and the logic testbench include se with we together and idle cycles, and check
       ``match_valid``.
   * - R11
     - The CPU budget was under-counted by more than half.
     - medium
     - ``yield`` on a reduced deck, faults aimed at the typical row, CPU time per bench in CI.
     - CI prints the ngspice CPU-minutes of each bench.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 35

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The trim code is not latched. A code register that steps at the rising edge moves to N+1 while
       search N runs, so the search tagged N is timed with N+1 and the guard step is lost without
       failing any row.
     - high
     - The code passes through the same kind of input latch as the key, inside ``ht_dline``. The
       calibration state moves at the falling edge, so the code for a search is set up in the low
       phase before it and still held when its result is sampled.
     - ``top`` prints ``tag_errors``: the search cycles in which the code latched at the delay line
       differs from the code the logic judges the result against.
   * - S2
     - A die calibrated at 1.98 V that later runs at 1.62 V slows its search path more than its delay
       line, so the held strobe can come before a slow word's FML has fallen.
     - high
     - The tap offset stage runs on the tracking current alone, so it follows the search path's
       supply dependence, and it is sized for a code held at 1.98 V and used at 1.62 V and 85 C.
     - ``cross`` calibrates the reduced deck at each supply and temperature extreme of a corner's
       process and searches at the other three with the held code. The project's row
       ``cross_condition_calibration`` holds its failures at 0 at every corner. With the first offset
       it failed at tt and ss (a code held at 1.98 V, searched at 1.62 V and 85 C, by 41 and 17 ps).
       The trimmed range then missed fs at 1.62 V and -20 C, where no code passed. With 5.3 fF trim
       units and a 25 fF offset the row held 0 failures at all five corners, and after the bias was
       rebuilt (T1) it needed an offset of about 50 fF.

Review of the first landing
---------------------------

The landed circuit was read again with CI rerun on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 35

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The delay line's tracking bias copied the compare stack with standard-threshold 0.42 um
       devices, so a fixed current was blended in, the tap offset grew to 1.89 ns at ss_cold, and the
       strobe came a mean 1.42 ns after the critical FML reached 0.2 VDD over the yield samples.
     - medium
     - The bias copies the compare path: eight pairs of the cell's lvt 0.64 um compare devices lift
       the share node, which drives two copies of the FML pull-down, and their current is the master
       current. The fixed current is gone, and the offset capacitor is about 50 fF. The ``yield`` and
       ``cross`` decks now take their loads from the extracted array (design notes, delay line).
     - ``cross`` at all five corners and ``yield`` at ss_cold, in ``signoff sim`` runs of b9d3afd and
       again in the CI run of 3b42af3: 0 failures, worst margin 32 ps at fs_hot, and 40 of 40 with
       smallest margins of 543 and 487 ps. ``top`` at ss_cold read 3.31 ns against 3.82 ns before.
   * - T2
     - Code 0 passed at tt, ff_hot and sf_cold, so the code error could not fail there and a fast
       die could not be trimmed.
     - medium
     - Not fixed. ``top`` prints ``first_code`` and the project row ``calibration_first_code`` holds
       it between 1 and 13 at every corner. ``cross`` prints the first passing code at each supply
       and temperature extreme. Three attempts are in the design notes (delay line).
     - ``top`` at every corner in CI. The row is listed in ``signoff/pending`` with its figures.
   * - T5
     - The model bench compared the model with a reduced deck built from the model's own typed-in
       loads at the model's own code, so it showed only that the characterised stages add up.
     - medium
     - The transistor side of ``model_agreement`` is the macro on a short deck that calibrates itself,
       and the block decks take their wiring from the extracted array. The model's held code is
       printed beside the macro's. ``model_margin`` holds the model's own predicted margin at every
       corner, and the planted offset-capacitor slip must fail it.
     - ``model`` at tt: 3.70 % (1.417 against 1.366 ns, held codes 3 and 1) in the CI run of 3b42af3.
       ``model_margin`` at all five corners (smallest 182 ps, at ff_hot), and the fault
       ``offset_cap_slip`` (-33 ps at tt in a scratch copy).
   * - T3
     - Every yield sample searched the critical row with a bit-0 miss only, so a slow stack or
       pull-down in segment 1 counted as a pass.
     - medium
     - Every sample searches a far-end miss in each segment (bit 0 and bit 15) after a match. Both
       misses must read below 0.2 VDD at the strobe, the match above 0.8 VDD, and the latched
       outputs must be right.
     - ``yield`` prints ``margin0_ps`` and ``margin1_ps`` for each sample. Over 40 samples at ss_cold
       in the CI run of 3b42af3 the smallest were 543 ps and 487 ps, 40 of 40 passing, at code 5 (the
       nominal code is found by the logic's own four-probe search, checked against the full sweep at
       all five corners).
   * - T4
     - The phase order was checked at VDD/2 only. A precharge opening while an lvt stack still
       conducts into a slave line under reset is a crowbar from VPRE.
     - medium
     - None was needed in the timing block, since every margin below is positive.
     - ``blk_sldrv`` now also holds ``ht_wrdrv`` with a write cycle and measures SL and SLB below
       0.1 VDD against PRE_N below 0.9 VDD and SMLRST above 0.1 VDD, and WL below 0.1 VDD against
       PRE_N. The smallest of these is folded into ``order_margin_ns``: 0.095 ns at tt, 0.170 at
       ss_cold, 0.077 at ff_hot, 0.119 at sf_cold and 0.082 at fs_hot (SL against SMLRST sets it
       everywhere).
   * - T6
     - ``search_ns`` took the far-end miss's falling output only, while a word turning from miss to
       match came 0.04 to 0.07 ns later.
     - low
     - The pattern ends with two timed cycles (26 and 27). In each, the word that matched in the cycle
       before turns into a far-end single-bit miss (word 15 at bit 0, then word 14 at bit 15) while
       another word turns into a match. ``search_ns`` is the latest output of those cycles, either
       edge, interpolated at VDD/2.
     - ``top`` prints ``search_rise_ns``, ``search_fall_ns`` and ``search_ns`` at every corner. In the
       CI run of 2862faa the rising output came 0.03 to 0.06 ns after the falling one and set the
       figure at every corner (3.84 against 3.78 ns at ss_cold).

Review of the drawn array
-------------------------

The landed circuit was read again, with CI rerun on a clean clone and three runs made outside it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 35

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - The replica latch decided at the end of its seven-inverter STBR pulse while the array is
       judged at the rising edge of STB, so the margin held was the tap offset less the pulse width
       (0.07 ns at ff_hot). At fs, with the code held at 1.98 V and 85 C used at 1.62 V, the far-end
       miss's FML was above 0.2 VDD at the strobe in 14 of 40 mismatch samples (worst 0.386 VDD).
     - high
     - The trip inverter's pull-up runs through a PMOS switch gated by the strobe, so both latches
       decide at the rising edge of their strobes and the pulse only turns the latch over. The
       pull-up is strong enough that the inverter trips above VDD/2. A fixed capacitor of about three
       trim units on the trimmed node puts the first passing code near mid-range, and the offset
       capacitor fell from about 50 to about 30 fF (design notes, delay line).
     - The project row ``drift_yield`` (``drift`` bench, 40 samples at fs_hot, code held at 1.98 V
       and 85 C and used at 1.62 V) held 40 of 40 at code 12, smallest margins 186 and 124 ps in
       segments 0 and 1. ``cross`` gave 0 failures at all five corners (worst margin 267 ps, at
       ff_hot), ``yield`` 40 of 40 at ss_cold (smallest margins 777 and 587 ps) and ``top`` 0 wrong
       outputs at all five corners, with first passing codes 7, 6, 8, 4 and 8 at tt, ss_cold,
       ff_hot, sf_cold and fs_hot, all in the ``.ci/run`` of 66e1866. After the bias cut of U4 the
       ``.ci/run`` of 6554667 gave ``drift_yield`` 40 of 40 at code 13 (319 and 275 ps), ``cross`` 0
       failures (worst 204 ps, at fs_hot), ``yield`` 40 of 40 (771 and 581 ps) and ``top`` 0 wrong
       outputs, with first passing codes 8, 6, 9, 5 and 10.
   * - U2
     - ``phase_order`` timed PRE_N and SMLRST at VDD/2 against EVAL at VDD/2, so it passed with the
       precharge or reset device still on when the first search line turns a stack on.
     - medium
     - None was needed in the timing block. The rising-edge margin now takes the first of SL2 (key 1)
       and SLB1 (key 0) past 0.1 VDD against PRE_N past 0.9 VDD and SMLRST past 0.1 VDD, at the
       same edge.
     - ``blk_sldrv`` prints ``rise_order_ns`` and ``fall_order_ns`` and holds the smaller in
       ``order_margin_ns`` at every corner. The rising margins were 0.136, 0.214, 0.102, 0.171 and
       0.125 ns at tt, ss_cold, ff_hot, sf_cold and fs_hot (``signoff sim`` of 7beb941), each set by
       PRE_N against SLB1. The SMLRST margins are larger (0.126 ns and up).
   * - U3
     - At tt the model held code 3 and the macro code 1. With steps of 23 to 29 ps the 10 % row on the
       search time tolerates about five codes, and ``model_margin`` is read at the model's own code.
     - medium
     - The model's critical row is now taken from the extracted array as drawn, with its own
       junctions and wiring, which moved its FML 18 ps earlier. About 16 ps of the rest comes from a
       neighbouring word whose FML falls early in the calibration cycles and couples into replica A's
       FML, and 13 to 15 ps from the lumped search-line gate load of the other rows. Neither is put
       into the model yet.
     - ``model`` prints ``code_step_error`` and ``margin_macro_code_ps``, and the project row
       ``model_code`` holds the error at 1 step at tt. It read 2 (``margin_macro_code_ps`` 277 ps) on
       the macro waveforms of a ``model`` run at tt of 7beb941. After the strobe change of U1 the model
       is edge-sampled too, with a ``sense_ns`` stage in place of the latch's open window, and a
       ``model`` run at tt in the ``.ci/run`` of 66e1866 read 3 (model code 11, macro code 8, margin 431 ps at the macro's
       code), and after the bias cut of U4 the ``.ci/run`` of 6554667 read 3 again (model code 12,
       macro code 9, margin 418 ps at the macro's code). The row is listed in ``signoff/pending``.
   * - U4
     - ``power`` integrates the core's supply and VPRE only (0.645 mW against 0.7 mW). The logic was
       in no figure, and the delay-line bias alone draws 73 uA at tt against the 20 uA planned.
     - medium
     - The ``flow`` bench simulates the routed netlist in Icarus over the power pattern after the
       logic's own calibration, reads that activity into OpenSTA at the typical library with the
       routed parasitics, and prints ``logic_power_mw``. The bias's two pull-down copies sit in
       series, for a quarter of the master current, and the sources copy it 12 and 16 times, so the
       chain currents stay; ``blk_dline`` prints the master branch's current as ``master_ua``.
     - ``flow`` printed 0.0968 mW with every one of 912 pins annotated (``signoff sim`` of 7beb941).
       ``blk_dline`` at tt read 17.7 uA in the master branch and 21.0 uA for the whole block at
       rest, against 72.8 uA before, and ``power`` 0.586 mW at code 9 (the code now held at tt)
       against 0.683 mW at code 8 before, so the macro's total with the logic is 0.683 mW, all in
       the ``.ci/run`` of 6554667. Every row met before was met there.
   * - U5
     - The refill figure took the difference of a miss cycle and a match cycle in which the other
       fifteen words missed in 14 and 16 bits, so their stack middle nodes joined the difference.
     - low
     - A reference pair follows, with the key changed in the same two bits while word 0 misses in both
       segments in both cycles. The figure is the difference of the two differences.
     - ``refill`` prints ``pair_ratio`` (the old figure) and ``ratio``. At tt they read 0.540 and 0.450
       Cm VDD (``signoff sim`` of 7beb941), and 0.517 and 0.442 at code 9 in the ``.ci/run`` of
       6554667. Scratch runs with a 20 ps step show about 0.03 of integration noise in the figure at
       the bench's settings (design notes, delay line).

Review after the two-core landing, and of the parity work orders
-----------------------------------------------------------------

The landed sense stage, delay line, calibration and margin benches were read again, with block benches
and scratch decks at three corners and ``top`` runs of two simulation levers. The parity work orders
were read against the landed tree. Findings W1, W2 and W5 guard the parity mode and enter this table
when it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 35

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - STB drove sixteen latches through one inv_8 and rose from 10 to 50 % in 151 ps at ss_cold,
       STBR two latches in 60 ps. The sampling switch cuts from the foot of the edge and the set gate
       fires at an NMOS threshold, so the array latch needed its FML low 106 ps earlier than the
       replica latch at ss_cold in the review's deck, and the margins read at STB's midpoint were off
       by up to 200 ps.
     - medium-high
     - Each sense latch buffers its own strobe through four inverters: the second drives the sampling
       switch and the fourth the set and reset gates, so the switch is off before either gate opens.
       STB is driven by inv_2 and inv_4 and STBR's pulse gate is narrower, so both rise alike into the
       lighter loads. The base capacitor fell to one unit step and the offset capacitor grew to about
       41 fF (design notes, delay line). The ``yield``, ``drift`` and ``model_margin`` margins are read
       at the array latch's decision point, STB's midpoint less its setup time from the sweep of
       ``blk_fml`` at the same corner and condition, and the model calibrates its replica at the
       replica latch's own setup time.
     - ``blk_fml`` bisects the FML fall against the delay line's strobes and prints both setup times;
       the project row ``latch_setup_match`` holds their difference within 20 ps at every corner. On
       the landed circuit it read 17.7, 52.7, 2.8, 58.3 and 1.0 ps at tt, ss_cold, ff_hot, sf_cold and
       fs_hot, and after the change 2.7, 5.8, 1.1, 5.7 and 0.6 ps (``signoff sim`` of 92540d1 and the
       ``.ci/run`` of f56f8f0). Every row met before was met in that run, with first passing codes 7,
       6, 5, 4 and 8 and search times 1.67, 3.60, 1.12, 2.18 and 1.47 ns.
   * - V2
     - ``drift_yield`` held the code at 1.98 V and 85 C and used it at 1.62 V, while ``cross`` showed
       the least margin at fs for a code held at 1.62 V and -20 C and used at 1.98 V and 85 C.
     - medium
     - ``drift`` judges the pair that ``cross`` shows worst at fs. On the landed circuit that was the
       code held at 1.62 V and -20 C and used at 1.98 V and 85 C (204 ps). Behind the local strobe
       buffers it is the code held at 1.62 V and -20 C and used at 1.62 V and 85 C (92 ps at STB's
       midpoint, against 148 ps for the old pair, ``cross`` at fs_hot in a ``signoff sim`` of
       92540d1), so that is the pair ``drift`` now uses.
     - On the landed circuit with the first new pair, ``drift`` held 40 of 40 at code 7, smallest
       margins 164 and 142 ps read at STB's midpoint (``signoff sim`` of 542de82). With the pair used
       at 1.62 V and 85 C and the verdict at the latch's decision point, the ``.ci/run`` of f56f8f0
       gave 39 of 40 at code 7, the row's limit (design notes, match path).
   * - V3
     - The two-core CI took 103 to 106 minutes against 110, with no room for the parity mode.
     - high
     - The array's capacitors under 0.01 fF are moved to ground at their own nets in a netlist the
       build filters from Magic's extraction, the array bench steps at up to 1 ns, and the logic's
       clock tree is built of small buffers. ``reltol=2e-3`` failed its paired check at sf_cold and
       is not used.
     - The paired runs are in the design notes (CI cost). The ``.ci/run`` on a clean clone of f56f8f0
       pinned to two cores took 95 minutes 16 s and 180 CPU-minutes, against 102 minutes 43 s and 198
       for 6554667, with the strobe repair and its setup sweeps in. ``top`` took 49 CPU-minutes
       against 59 and ``array`` 3 against 8.
   * - W3
     - The parity cells and the strobe repair would move the figures by more than a lever's
       tolerance, so a final run could not tell a lever's error from a design change.
     - medium-high
     - Each lever was judged on paired runs of the landed tree, with and without it, at all five
       corners, before the circuit changed.
     - ``top`` at five corners on b78e26e without and with the extraction lever, side by side, and
       with ``reltol=2e-3`` added (design notes, CI cost): the extraction lever passed with 0.87 to
       0.93 of the CPU time, and ``reltol=2e-3`` moved the held code at sf_cold.
   * - W4
     - A dummy load on STBR equal to STB's would switch 0.15 to 0.2 pF a search, which with the core's
       0.586 mW and the logic's 0.097 mW passes 0.7 mW.
     - medium
     - Local strobe buffers instead of a dummy load, and a logic clock tree of clkbuf_2 and clkbuf_4
       in place of clkbuf_16. Gating the calibration registers' clock was tried and cost more than it
       saved (design notes, periphery).
     - ``power`` at tt read 0.607 mW at code 8 and ``flow`` 0.075 mW, 0.682 mW together, in the
       ``.ci/run`` of f56f8f0.
   * - X1
     - ``power`` held the core alone on the kit's plain cell netlists. Drawn cells and the routed logic
       read 0.725 mW.
     - medium
     - Write latches open only in write cycles.
     - ``power`` prints the macro's figure: 0.661 mW, ``.ci/run`` of 86a28d3.
