Design notes
============

Each note is a design failure met while building the first whole circuit, with its cause and the fix.
The figures come from schematic runs of the named bench under ``signoff sim``.

Match path
----------

- **Standard-threshold compare stacks stop short at ss_cold.** With nfet_01v8 stacks the SML settled
  at 0.72 V while a minimum-length lvt pull-down needed 0.73 V, so a single-bit miss never discharged
  the FML (``blk_cell``, margin -0.013 V). The compare devices are now nfet_01v8_lvt and the pull-downs
  are 0.35 um long. The two-segment margin is 0.24 V at ss_cold.
- **The lvt threshold rises at minimum length in this kit.** It is 0.64 V at tt and 0.73 V at ss_cold
  for L = 0.15 um, against 0.53 V and 0.60 V at L = 0.5 um. The plan's figure of about 0.5 V holds only
  for the longer devices, so the pull-downs were lengthened.
- **The far-end miss was slow at ss_cold.** With 0.42 um stacks and 1.5 um pull-downs the SL-to-FML
  time was 1.67 ns. The stacks went to 0.64 um and the pull-downs to 3 um, which gives 1.04 ns. Cs grew
  to 32 fF, so the MOS capacitor was enlarged to bring Cm to 79 fF and keep 2 Cs below Cm.
- **The first leakage figure was negative.** Measured from the level at the start of evaluation, the
  SMLRST kick of about -13 mV made a small rise read below zero. The figure is now the peak less the
  lowest level after the reset releases.
- **The array and replica latches decided at different points of their strobes (V1).** STB drove the
  sixteen array latches through one inv_8 and rose from 10 to 50 % in 151 ps at ss_cold, while STBR
  drove two latches and rose in 60 ps. The sampling switch starts to cut at the foot of the edge and
  the set gate fires at an NMOS threshold, so a slow edge decides earlier. ``blk_fml``, which now
  bisects the FML fall against the delay line's own strobes, put the array latch's setup time at
  91.8 ps and the replica latch's at 39.2 ps at ss_cold, and 100.5 against 42.2 ps at sf_cold
  (``signoff sim`` of the landed circuit, b78e26e with the new bench). Each latch now buffers its own
  strobe through four inverters. The second drives the sampling switch and the fourth the set and
  reset gates, so the switch is off before either gate opens. With that load STB needs only inv_2
  and inv_4, and STBR's pulse gate was narrowed from 4 to 1 um so that both strobes rise alike (64 and
  57 ps at ss_cold). The setups then differ by 0.6 to 5.8 ps at the five corners (``signoff sim`` of
  92540d1), and both latches decide 86 to 127 ps after their strobe's midpoint.
- **Read at STB's midpoint, the drift verdict failed samples whose latches read right.** Behind the
  local buffers the array latch decides 148 ps after STB's midpoint at fs_hot, 1.62 V and 85 C. With
  the code held at 1.62 V and -20 C, 13 of the 40 ``drift`` samples had a far-end miss's FML above
  0.2 VDD at the midpoint and so failed, although every one latched all three outputs right, and the
  row read 0.675 (``signoff sim`` of 56ef37c). The ``yield`` and ``drift`` verdicts now read the FML
  levels at the decision point, where their margins were already read. Judged again there, the same
  waveforms pass 39 of 40. The one left, sample 22, has its miss 77 ps late at the decision point
  (0.29 VDD) and still latched right, so the measured setup time is the more careful figure. The
  margins of that pair spread with a sigma of about 95 ps, as those of the pair used at 1.62 V before
  did (114 to 129 ps), against about 20 ps for the pair used at 1.98 V and 85 C on the landed
  circuit. The spread comes with the low supply at the search, which no run here traced further.
- **A minimum local buffer lost the short capture pulse.** With every buffer PMOS at minimum width, the
  slow rising stages swallowed the 0.2 ns strobe of ``blk_fml``'s capture deck at ss_cold
  (``latch_errors`` 6). The second inverter's PMOS is 0.84 um.
- **Local buffers alone left the setups 42 ps apart at ss_cold.** With STB on inv_2 alone it still rose
  twice as slowly as STBR, and a buffer's first stage follows its input edge. The edges were matched by
  the driver sizes above.
- **A setup probe next to the boundary stood at mid-rail at ss_cold.** With the kit cells as drawn, the
  last step of the array latch's bisection in ``blk_fml`` at ss_cold put the SML lift halfway between a
  pass (output 0.20 V) and a fail (1.49 V) 2.7 ps apart, and the output still stood at 0.94 V 1.2 ns
  after the strobe. The measurement refused such a probe as neither a match nor a miss, so ``blk_fml``,
  ``model_margin`` and every ``yield`` sample failed at ss_cold (``.ci/run`` of d6da698 on eight cores).
  A latch that has not resolved by the read time has not captured the miss, so such a probe now counts
  as a failed capture, in the deck's own bisection too, and the setup time comes out no smaller.
  ``blk_fml`` at ss_cold then read -131.4 and -124.3 ps, a difference of 7.0 ps as the bench prints
  it, and ``yield`` passed 40 of 40 samples at code 7 (``signoff sim`` of ad381f2 and ``.ci/run`` of
  86a28d3).
- **ngspice lost the bisection's loop variables.** Vectors made with ``let`` after a ``tran`` vanish
  in the plots that later runs make, and a vector named like a node replaces that node's waveform.
  The setup deck makes all its loop state before the first ``tran`` and names no vector after a node.

Delay line
----------

- **A plain copy of the stack current does not track the search path.** A mirrored stack current, or a
  PMOS diode with a resistor, slowed only 1.5 to 1.8 times at ss_cold, and a PMOS diode over an NMOS
  diode slowed about 10 times. The bias now copies the whole compare path (stack, resistor and an lvt
  diode at the pull-down threshold), blended with a resistor-set current, for a ss_cold to tt ratio of
  2.6 to 3.0 over the codes.
- **A current source on the node side coupled into the bias.** Placed between the switch and the slow
  node, its gate capacitance kicked the bias and the delay grew about eight times. The source now sits
  on the VDD side with a small series switch.
- **Charge dumping onto the slow node.** A long, wide source dumped its drain charge when the switch
  closed, so the first trim unit added only 0.04 ns and the code-0 ratio fell to 1.7. Shorter sources
  and a fixed capacitor on each slow node made the steps nearly uniform.
- **The STB pulse was lost at ss_cold.** A nor2 pulse gate with an RC input gave a pulse too short to
  pass the strobe driver. The pulse gate is now a nand2 behind an inverter that squares the RC edge.
- **Behind the local strobe buffers the first pass fell, and more base capacitance lowered it further.**
  Both latches now decide about 100 ps after their strobe's midpoint, so replica A reads its miss at
  an earlier code: the first pass fell from 8 to 5 at tt and from 6 to 4 at ss_cold (``top`` of the
  strobe change alone, before the delay line was set again). A first repair grew the base capacitor to
  about six unit steps, which moved every first pass down by three more (2, 1, 0, 0 and 3 at tt,
  ss_cold, ff_hot, sf_cold and fs_hot), because fixed delay ahead of the taps does the trim's work.
  The base capacitor is now one unit step, and ``top`` of 92540d1 gave first passes of 7, 6, 5, 4 and 8.
- **The faster STB took 64 to 80 ps from the tap offset.** The offset that counts is the gap between
  the two strobes' midpoints less the difference of the setups. With the lighter STB and the narrower
  STBR pulse gate it fell from 446, 928, 331, 641 and 375 ps to 382, 848, 258, 575 and 310 ps at tt,
  ss_cold, ff_hot, sf_cold and fs_hot (``blk_fml`` runs, from the strobe times and setups of its setup
  deck). The offset capacitor grew from about 30 to about 41 fF, which gives 460, 1071, 303, 699 and
  370 ps (``signoff sim`` of 92540d1). The slow corners gain more than they lost, so the search time
  at ss_cold rose from 3.52 to 3.60 ns. Without it the model's margin at ff_hot would have fallen
  below its 300 ps row.
- **The STB pulse was lost in ``blk_dline`` at sf_cold.** With STB on inv_1 and inv_2, the bench's old
  strobe loads (32 nand2 gates standing for the latches' strobe devices) took the pulse. The bench now
  loads STB with eight nand2 gates and STBR with one, for the buffers' inputs, and the driver is inv_2
  and inv_4.

- **The code-0 delay was longer than the whole search path.** Integration showed replica A's FML at
  VDD/2 0.50 ns after EVAL at tt, while the first cut's D(0) was 0.495 ns after START, so code 0 passed
  at every corner and the guard step was the only margin left. The third chain stage was removed, all
  trim units moved onto one node, and D(0) is now 0.18 ns at tt.
- **The STB pulse collapsed under mismatch.** In a mismatch sample at ss_cold the slow chain edge fed
  the RC pulse generator directly, and the pulse reached 0.55 V in one cycle and nothing in the next,
  so the array latches held stale results. Each tap is now squared by two inverters, and the pulse
  width comes from seven kit inverters instead of a poly RC.

- **The strobe moved with the bias mismatch, so the yield was 0.75 at ss_cold.** The ``yield`` bench
  calibrates on the nominal circuit, so the delay line's own mismatch is not calibrated out. In the
  first run the clk-to-STB time had a spread of 190 ps (one sigma) over 40 samples at ss_cold, against
  93 ps for the critical row's FML, and the mean margin from the FML reaching 0.2 VDD to the strobe was
  only 120 ps. Re-running single samples with the tap nodes saved showed every stage of a slow sample
  slow together, which points at the shared bias. Two sources dominated: the 0.5 um PMOS masters of the
  tracking and fixed currents, and the two minimum-size compare devices of the tracking replica.
  The masters are now 2 um wide at four times the current (the copies unchanged), the replica stack is
  eight compare devices in parallel, and the offset capacitor grew. The yield went from 0.75 to 0.925
  (wider masters, 3.8 fF offset capacitor), then to 0.975 (parallel replica stack, 7 fF) and 1.0
  (40 of 40, 8 fF, smallest margin 77 ps). The bias now draws 31 uA at tt.
- **A code held at 1.98 V was too short at 1.62 V.** The ``cross`` bench calibrates at each supply and
  temperature extreme and searches at the others. With the 8 fF offset, a code held at 1.98 V failed at
  1.62 V and 85 C by 41 ps at tt and 17 ps at ss. At 1.98 V code 0 already passes, so the held code
  sits at the bottom of the range, and the resistor-set part of the trimmed stage's current follows
  the supply less than the slave-line overdrive does. The offset stage runs on the tracking current
  alone, so its capacitor was raised to about 18 fF. The worst margin is now 153 ps at tt and 94 ps
  at ss, and the search time at ss_cold grew by about 0.4 ns.
- **At fs, 1.62 V and -20 C no code passed.** The ``cross`` bench's calibration there found no
  code at which replica A reads its miss. Replica A's FML reached VDD/2 1.59 ns after the clock, but
  at code 15 the replica strobe opened at 1.16 ns and closed at 1.74 ns, too soon for the latch to
  turn over, while the offset stage alone took 1.1 ns. The trimmed range was about 0.2 ns short at
  this condition, which none of the five sign-off corners reaches. At fs a code held at 1.98 V (2 or
  3) also missed by up to 114 ps at 1.62 V and 85 C. The range and the supply tracking were separate
  faults. Trim units of 5.3 fF instead of 3.8 fF alone let both 1.62 V calibrations pass at code 14
  but left the two searches with a code held at 1.98 V failing, by 50 and 120 ps; taking a fifth of
  the fixed current away instead also left 2 failures. The third attempt, in the product now, has
  the 5.3 fF units and an offset capacitor of about 25 fF: ``signoff sim ... cross`` gives 0 failures
  at all five corners (worst margin 116 ps at fs_hot), and ``top`` at ss_cold gives 3.62 ns, inside
  the 5 ns limit but further from the 3 ns goal.
- **The model and the logic disagreed on a non-monotonic delay line.** The first model scanned the
  codes upward as the plan describes, while the logic finds the first pass by successive
  approximation. With code 2 passing, code 3 failing and codes 4 upward passing, the model gave
  ``cal_fail`` and the logic held 5 after a passing confirmation. The logic's search is the design, so
  the model now runs the same probes.

- **The reduced decks carried lighter loads than the drawn array.** The ``yield`` and ``cross`` decks
  had 9.6 fF on MML, 4.8 fF on each SML, 5.3 fF on FML and 8.1 fF of wire on each search line, with
  the fifteen other words and their sense latches lumped into capacitors. The extracted array has
  18.7, 7.5, 6.4 and 22.1 fF. The decks now take every net's extracted wiring from the netlist, hang
  the fifteen other words on the two load columns (bits 0 and 15) as real cells with their own spines,
  wiring and sense latches on STB, and keep a lumped gate load only on the fourteen columns that no
  judged miss runs through. A deck with all eighteen rows cost about five times the CPU time. With
  these loads the old delay line found no code with a spare step at fs and 1.62 V (first pass 15 at
  both temperatures, in a scratch run of the cross calibrations), so ``cross`` would have failed at
  fs_hot.
- **The tracking bias did not copy the compare path (T1).** The replica stack had standard-threshold
  0.42 um devices, so a fixed current was blended in. Scratch runs at twenty conditions (five
  processes, 1.62 and 1.98 V, -20 and 85 C) showed that the slave-line-to-FML part of the search path
  is the part that varies, from 0.19 ns at ff and 1.98 V to 1.20 ns at fs, 1.62 V and -20 C (in this
  kit fs has the slow NMOS). Made of lvt stacks, the old linear copy (share less an lvt diode, over a
  resistor) slowed only 1.9 times from tt to ss and fs at 1.62 V and -20 C, where that part of the path
  slows 2.7 and 3.2 times, because the higher lvt ceiling leaves more voltage across the resistor. The
  bias now has eight parallel pairs of the cell's own compare devices (nfet_01v8_lvt, 0.64 um), whose
  share node drives two copies of the FML pull-down (lvt, 0.35 um long). Their current is the master
  current, which slows 3.7 to 4.1 times there, so the fixed current was removed. The resistor is now
  only the share node's sink of about 1 uA. The bias draws 73 uA at tt, against 31 uA before
  (``blk_dline``).
- **The new bias shortened the tap offset.** With the offset capacitor left at 25 fF, ``cross`` failed
  three searches with a code held at 1.98 V and used at 1.62 V, by 37 ps at ss and -20 C and by 151
  and 281 ps at fs. The offset capacitor is now about 50 fF. ``signoff sim ... cross`` then gave 0
  failures at all five corners (worst margin 32 ps at fs_hot, 192 to 301 ps elsewhere), and
  ``signoff sim ... yield`` at ss_cold 40 of 40 at code 5, with smallest margins of 543 ps in segment
  0 and 487 ps in segment 1, against 904 and 890 ps before. ``top`` at ss_cold read 3.31 ns against
  3.82 ns before, with 0 wrong outputs.
- **Code 0 still passes at 1.98 V and at sf (T2).** The replica latch follows its FML for the whole
  replica pulse, seven kit inverters or about 0.4 ns at tt, so it samples near the pulse's end, and
  that gate delay does not track the slave line. Where the slave line is fast, the line's gate delays
  alone cover the search path. With the new bias the first passing code of ``cross`` is 0 at every
  condition of sf and at 1.98 V for tt, ss and ff, 1 at ff and 1.62 V, 4 to 6 at tt and ss and 1.62 V,
  and 8 to 10 at fs and 1.62 V. A replica pulse of three inverters moved the 1.98 V codes to 7 to 12
  but left fs at 1.62 V with no passing code (first pass 15 at both temperatures), and five inverters
  gave first passes of 0 to 3 at sf and again none at fs, 1.62 V and -20 C, where the shorter pulse
  no longer turns the replica latch over. A faster START gate (and3b_4 for and3b_1), tried in the same
  scratch runs, loaded EVAL and lowered the codes further. The pulse keeps seven inverters, and the row
  on the first passing code stays open.

- **The replica decided at the end of its pulse and the array at the start of its own (U1).** The
  sense latch followed its FML through the whole strobe pulse, so the replica effectively sampled at
  the fall of STBR, seven kit inverters after its rise, while the array is judged at the rise of STB.
  The margin held was the tap offset less that pulse. The trip inverter's pull-up now runs through a
  PMOS switch gated by the strobe, so ``sense_n`` can rise only before the strobe's rising edge and the
  pulse only turns the latch over. Both latches therefore decide at that edge. The first ``cross`` runs
  with the switch (``signoff sim`` on the working tree before 66e1866) went wrong in two ways before
  the present sizes.

  - With the old inverter strength (two 1.68 um PMOS in series for the 0.84 um pull-up) and no other
    change, the first passing codes of ``cross`` rose from between 0 and 10 to between 9 and 14 where
    a code passed at all, and 9 of the 20 calibrations found no code with a spare step. That rise was
    expected, since the pulse no longer counts.
  - A fixed capacitor of about eight trim units on ``slow1`` brought the codes down to 2 to 12, but fs
    at 1.62 V needed code 12 at 85 C against 3 at -20 C. A run with the replica nodes saved showed
    ``sense_n`` following the slowly falling FML and frozen by the switch at 0.72 to 0.79 V, below the
    gates' mid-rail, so the latch read a match. The pull-up devices are now 3.36 um each. The inverter
    trips above VDD/2, where the FML falls fastest, and the spread of the first passing codes over the
    twenty conditions of ``cross`` fell from ten codes to eight.
  - With the strong pull-up the worst ``cross`` margins were 390 to 480 ps, and 1.5 ns at ss_cold
    (search time 3.91 ns at 1.62 V and -20 C), because the offset no longer has to cover the pulse. The
    offset capacitor went from about 50 to about 30 fF. With the fixed capacitor at two units the
    calibration at ff, 1.62 V and 85 C then found no spare code (first pass beyond 14), so the fixed
    capacitor is now about three units (2.6 um square).

  The ``.ci/run`` of 66e1866 then gave the following. ``cross`` had 0 failures at all five
  corners, with worst margins of 335, 478,
  267, 353 and 272 ps at tt, ss_cold, ff_hot, sf_cold and fs_hot, and first passing codes from 4 (sf,
  1.98 V, -20 C) to 14 (ff, 1.62 V, 85 C). ``yield`` at ss_cold held 40 of 40 at code 8 (smallest
  margins 777 and 587 ps in segments 0 and 1), and the new ``drift`` bench at fs_hot held 40 of 40 with
  the code held at 1.98 V and 85 C (12) used at 1.62 V and 85 C (smallest margins 186 and 124 ps). The
  offset still scales with the tracking current, so ss_cold keeps the largest margin. An offset part
  that follows the supply alone was not tried. ``top`` read 0 wrong outputs at every corner, first
  passing codes of 7, 6, 8, 4 and 8 at tt, ss_cold, ff_hot, sf_cold and fs_hot, and search times of
  1.61, 3.52, 1.12, 2.13 and 1.41 ns against 1.41, 3.31, 1.00, 1.96 and 1.23 ns before. The search
  is slower because the offset is now margin the array really has, where the old effective margin
  was the offset less the pulse. sf_cold lands at 4, two below the 6 aimed at.
- **The offset slip no longer moved the model's margin below zero.** With edge sampling the guard
  step alone keeps the replica strobe behind a miss's FML at 0.2 VDD, so the model's margin at its
  held code stays positive with no offset at all. The planted slip of the offset capacitor to a tenth
  of its area read 300, 608, 222, 458 and 216 ps at tt, ss_cold, ff_hot, sf_cold and fs_hot, against
  516, 1177, 348, 789 and 379 ps without it (``model_margin``, ``signoff sim`` of a patched copy of the tree
  committed as 66e1866). The row now asks for 300 ps, three sigma of the margin's spread under mismatch in the
  ``drift`` samples at fs_hot (90 to 106 ps).
- **blk_fml stopped at ff_hot on a timestep error.** With the sampling switch the block bench at
  ff_hot stopped at 80.1 ns, on a pulse corner of the precharge sources, with ngspice's timestep at
  2.5e-23 s (``trouble with node vstb#branch``). Gear integration, a tighter reltol or a larger gmin
  did not help, and a print step of 10 ps in place of 20 ps did. The bench now uses 10 ps at every
  corner.
- **The delay-line bias drew 73 uA at tt (U4).** The master current was the current of two
  parallel copies of the FML pull-down, which the sources copied three and four times, so the bias
  alone took a fifth of the power figure. The two copies now sit in series, which gives about a
  quarter of the current on the same gate area. The PMOS master is 1 by 0.5 um, the same area and
  current density as the 2 by 0.25 um master at four times the current, and the sources, also
  0.5 um long, copy it 12 and 16 times, so the chain runs on nearly the same currents. ``blk_dline``
  at tt reads 17.7 uA in the master branch (the new ``master_ua``) and 21.0 uA for the whole block
  with no search, against 72.8 uA before; the rest is the share node's sink of about 1 uA and the
  leakage of the latches and gates.

  - The series pair follows the supply more steeply than the parallel pair. In scratch runs of the
    ``blk_dline`` deck at fs outside sign-off, D(15) at 1.62 V and -20 C grew from 2.42 to 3.09 ns
    while at 1.98 V and 85 C it fell from 0.59 to 0.56 ns. Two variants of the same runs put the
    cause in the series pair: with the parallel pair and the 0.5 um PMOS alone, D(15) at 1.62 V
    and -20 C was 1.83 ns, and with one 0.7 um long pull-down copy 1.80 ns (that copy drew 27.9 uA
    at 1.98 V and 85 C, above the series pair's 24.8).
  - In ``cross`` the held codes at fs now spread from 7 to 13 over the four extremes (9 to 13
    before), and the worst case moved from a code held at 1.98 V and used at 1.62 V to one held at
    1.62 V and -20 C and used at 1.98 V and 85 C (204 ps at fs_hot, against 272 ps before). The
    ``drift`` samples gained: their smallest margins are 319 and 275 ps in segments 0 and 1
    (186 and 124 ps before), but the spread under mismatch grew from 90 to 106 ps to 114 to 129 ps
    (one sigma), so the 300 ps of the ``model_margin`` row, set at three sigma of the old spread, is
    2.3 to 2.6 sigma of the new one. The row was left at 300 ps.
  - ``top`` held codes 9, 7, 10, 6 and 10 at tt, ss_cold, ff_hot, sf_cold and fs_hot (8, 7, 9, 5
    and 9 before) with 0 wrong outputs, and search times of 1.59, 3.52, 1.11, 2.12 and 1.40 ns. At
    fs_hot the sweep after calibration read codes 7 to 9 failing and 10 passing, while the logic
    held 10, so the held code there is the sweep's first pass with no spare step over it and
    ``calibration_code`` reads 1 step, its limit. The array's margin at that code is still the tap
    offset (the critical FML stood at 0.010 VDD at the strobe). ``power`` fell from 0.683 to
    0.585 mW at code 8. ``refill`` and ``power`` then moved to code 9, the code now held at tt, where
    they read 0.442 Cm VDD and 0.586 mW.
  - At code 8 the refill figure rose from 0.440 to 0.488 Cm VDD with no change in the array. In
    scratch copies of the ``refill`` deck at tt (4a9e60d and the commit before it, outside sign-off)
    the miss cycle drew 5 fC more from VPRE during the precharge, while word 0's master and slave
    lines and every other master line ended the evaluation within 1 mV of the old run, and the strobe
    came 42 ps earlier. With the time step held at 20 ps the two read 0.445 and 0.467, and with the
    same step, reltol 1e-4 and no device bypass both read 0.449. The move was the integration of the
    VPRE current on the run's own time points, which leaves about 0.03 of noise in the figure at the
    bench's settings; the tight settings take 3.5 times the CPU time, so the bench keeps its own.

  These figures are from ``signoff sim`` runs of the tree committed as 4a9e60d (schematic periphery,
  extracted array where the bench uses it), except the code-9 figures, which are from the ``.ci/run``
  of 6554667; that run gave the same figures as the ``signoff sim`` runs for every other bench.

Whole-circuit benches
---------------------

- **Starting the transient with ``uic`` left every PMOS body floating.** To save the 60 s operating
  point, the first whole-circuit runs started from ``uic``. The internal body nodes of the kit's
  BSIM4 devices then start at 0 V, and every stored 1 sat at 1.64 V at tt and decayed to 1.2 V, so
  a single-bit miss's stack passed too little charge and 189 outputs read a false match. The benches
  now solve the operating point, which gives a full 1.8 V in the same cells.
- **The first whole-circuit run did not finish in 60 minutes.** With ngspice's default sparse solver
  the 29,000-equation netlist took about 0.1 s a time point. The benches now use KLU, device bypass and
  a 1 ns step limit, and the calibration was changed to a successive-approximation search that
  confirms its code in 11 cycles instead of up to 22, which shortened every whole-circuit pattern.

- **A deck with .meas lines and a .control run is simulated twice.** ``ngspice -b`` ran the power deck
  once for the .control ``run`` and once more for batch mode, and the second pass failed the param
  measure, so ``supply_mw`` had no value after 65 CPU-minutes. The power deck has no .control section
  now. The CPU-time line came from ``rusage cputime``, which prints nothing in ngspice 45, so the decks
  use ``rusage time``. The cell, FML and delay-line block decks still printed no CPU time, since their
  .control sections ended without it; they now end with ``rusage time`` too, and a run of the five
  block benches at tt printed a figure for each.
- **A hand re-run of a mismatch sample gave other results.** The sample re-run outside sign-off lacked
  the ``.spiceinit`` that sets ngspice's ``hsa`` compatibility, and its mismatch differed. Copying the
  ``.spiceinit`` of the sign-off run into the folder reproduced the sample exactly.

Model
-----

- **The model was judged against its own loads (T5).** The model bench compared the model with a
  reduced deck built from the model's typed-in loads at the model's own held code, so a strobe driver
  undersized from inv_8 to inv_2 moved the search time from 1.40 to 1.54 ns and still agreed within
  0.32 %. The transistor side is now the macro itself (``benches/model.sp``: reset, the logic's own
  calibration, one write and a far-end miss in each segment, on the extracted array), and the block
  decks take the wiring of the critical row, the replicas and the search lines from the extracted
  array. In ``signoff sim ... model`` at tt the model held code 3 and gave 1.417 ns, and the macro
  held code 1 and gave 1.366 ns, an error of 3.70 %. The clock, EVAL and START agree within 3 ps. The
  model's FML crosses VDD/2 about 50 ps late, 8 ps of it on the search line and 42 ps in the charge
  sharing and FML discharge, which the block deck gives with schematic cells and lumped wiring. That
  cause is not proven, and the model was not tuned to it.
- **A slip inside a characterised block moved the model and the transistors together.** So the
  planted fault breaks the model's own margin instead: ``model_margin`` runs the block decks and the
  model at every corner and prints the predicted margin from the critical FML at 0.2 VDD to the array
  strobe at the model's held code (307 ps at tt, 1083 at ss_cold, 182 at ff_hot, 589 at sf_cold, 214
  at fs_hot). The planted slip types the offset capacitor's length as 0.48 for 4.8 um, which takes
  the margin to -33 ps at tt and -18 ps at ff_hot.

- **The model held its code two steps above the macro's.** At tt the model held code 3 and the macro
  code 1, which the 10 % row on the search time cannot see. The replica's decision point, its tap
  and its latch agreed within 2 to 7 ps, and replica A's FML fell within 1.2 ps of the critical
  word's, so the whole 48 ps lay in the front end, where the model's FML fell late. The model built
  its critical row from the schematic cell and spine, whose junctions ignore the drawn shared
  diffusions (Cs 34.0 against 30.2 fF). The critical row is now taken from the extracted array as
  drawn, which moved the model's FML trip 18 ps earlier. Two causes are left, each shown in a
  scratch front-end deck: a neighbouring word that misses early in the calibration cycles pulls
  replica A's FML down through 1.03 fF of coupling (about 16 ps), and the lumped search-line gate
  load of the other rows (0.75 fF each) makes SL0 19 ps slower than in the macro. The model keeps
  quiet neighbours and the estimate, so ``code_step_error`` still reads 2 (``signoff sim`` of
  7beb941, post on the macro waveforms of a ``model`` run at tt).
- **The sampling switch made the lumped strobe load too light.** With the edge-sampled sense latch
  the model's replica passes where ``sense_n`` has risen through VDD/2 before STBR rises, and the
  front-end deck ties its latch's strobe low so that ``sense_n`` follows the FML. The strobe deck
  lumped the fourteen idle array latches as 3 fF each, which put the model's STB 59 ps ahead of the
  macro's at the same code, because each latch's strobe input now carries the switch's 3.36 um gate.
  They are real ``ht_fml`` instances now, and STB agrees within 7 ps. The held codes are still three
  steps apart (model 11, macro 8, at tt in the ``.ci/run`` of 66e1866). The model's FML crosses VDD/2
  32 ps late, and the neighbour coupling above adds about 16 ps, which together make about one step.
  The rest is not traced. One candidate is the switch itself, which opens only once STBR is within a
  threshold of VDD, past the mid-rail that the model takes.

Periphery
---------

- **Kit gates made the clock-to-EVAL path too slow.** A timing block of kit gates gave 0.51 ns from
  CLK to EVAL at tt, from the kit's high-threshold PMOS, a four-input completion NAND and large NAND
  inputs on EVAL. The phase gates are now regular-threshold devices that sense LATG alone, which gives
  0.26 ns at tt and 0.38 ns at ss_cold (``blk_sldrv``).
- **The ordering faults hide behind the latch delay.** With LATG wired to CLK alone in a scratch copy
  at ff_hot, ``sl_idle_peak_frac`` and ``write_errors`` still passed, because the latch's own delay
  covered the early opening. Only the ordering margins caught it, so ``order_margin_ns`` is held as a
  row.

- **The phase-order bench spent most of its time in quiet phases.** ``blk_sldrv`` ran four 20 ns
  cycles at a 20 ps step, 4306 time points, although every edge it measures settles within a few
  nanoseconds. It now runs 5 ns phases for two cycles, measures the rising edge at the first clock
  edge after the operating point and the falling edge in a write cycle, and takes 1082 time points.
  Every figure moved by under 1.5 ps, and the ngspice time over five corners fell from 852 s to
  211 s (``signoff sim`` runs of 7beb941 and of the bench before it). Coarser steps of 50 to 200 ps
  moved the figures by up to 26 ps, so the step stays at 20 ps.

- **The nominal code search of the reduced decks sits within step-control noise at ss_cold.**
  Lumping the other words in the nominal decks of ``yield`` and ``cross`` (0.4 fF a cell on the
  load columns' search lines, 2.7 fF a latch on STB, 1.3 and 1.0 fF a word on PRE_N and SMLRST, each
  from a small run) cut ``cross`` by about 23 %, but moved the held code at ss_cold and 1.62 V from 5
  to 6 at -20 C and from 7 to 6 at 85 C. Removing the pieces one at a time showed that only the
  other words' spines moved it, and that with them present but cut off from every shared net EVAL
  came back within 0.2 ps. The decks only step differently. With ``.options trtol=1`` both decks
  hold codes 6 and 7 there, so today's code 5 at that condition is itself a step-control result.
  The lumped decks were not taken, because a held code may not move, and the full decks stay.

- **Gating the calibration registers' clock cost more than it saved.** After calibration the state,
  code, base and bit-index registers only hold their values, so their clock was gated behind a latch
  and an AND gate on the falling edge (a scratch branch of the logic). The flow built a second clock
  tree of clkbuf_16 behind the gate, so the logic read 0.110 mW against 0.097 mW, and the gate's
  insertion delay on the half-cycle paths to the core's inputs left -0.70 ns of setup slack at the
  slow library. The registers keep the free-running clock.
- **The clock tree was built of clkbuf_16.** The flow's default clock tree for twenty registers drew
  43 of the logic's 97 uW at tt. Built from clkbuf_2 and clkbuf_4 (three clkbuf_4 were placed) the
  logic reads 75 uW, with setup slack 0.24 ns and hold slack 0.27 ns as before (``flow`` run of
  754e5c3's configuration). Core and logic then read 0.607 + 0.075 = 0.682 mW at tt, inside the
  0.7 mW that the design review asks of both together, where the local strobe buffers alone would have
  taken the sum to 0.704 mW.

- **The macro drew more than 0.7 mW once its kit cells were simulated as drawn.** The decks took the
  periphery's standard cells from the kit's plain netlists, which carry no junction areas and no wiring,
  and ``power`` integrated the core alone, with the routed logic's power printed beside it and nothing
  gating the sum. Simulated from the kit's layout extracted with capacitance, the core read 0.650 mW at
  tt and code 8 against 0.607 mW, and with the routed logic's 0.075 mW the macro read 0.725 mW against
  at most 0.7 mW (``signoff sim`` of de08fc6, where ``power`` first printed the macro's figure). Scratch
  copies of the deck with one supply a block gave the split below (the drawn one also took the bench's
  input drivers as drawn, which moved the core by 0.0004 mW). Nearly all of the write drivers' 0.046 mW
  is the gate of their 34 latches, which LATG opened in every cycle although a search leaves their
  inputs still. A drawn dlxtn_1 draws 28.6 fJ inside and puts 1.99 fF on its gate a cycle, against 12.4
  fJ and 1.33 fF in the plain netlist (a one-latch deck at tt). The write latches now take their own
  enable, LATW, a NAND of shut_n and the raw WE in ``ht_timing``, so they open only when a write is
  requested and close on LATG's edge. At code 8 the core then read 0.591 mW and the macro 0.666 mW, and
  at code 6, which ``top`` now holds at tt, 0.586 and 0.661 mW (``signoff sim`` of d6da698, and of a
  copy of it with code 8 on the trim inputs).

  .. list-table:: Supply split of the ``power`` deck at tt, code 8 (mW)
     :header-rows: 1

     * - Part
       - Kit cells plain (2eb5106)
       - Kit cells as drawn (de08fc6's circuit)
     * - sense latches and FML precharge (``ht_fml``)
       - 0.169
       - 0.163
     * - search-line drivers and key latches (``ht_sldrv``)
       - 0.139
       - 0.149
     * - precharge supply VPRE (master lines)
       - 0.118
       - 0.117
     * - timing block and its phase lines (``ht_timing``)
       - 0.082
       - 0.090
     * - delay line with its bias (``ht_dline``)
       - 0.080
       - 0.083
     * - write drivers and their latches (``ht_wrdrv``)
       - 0.020
       - 0.046
     * - array cells (VPWR of ``ht_array``)
       - 0.001
       - 0.003
     * - core
       - 0.607
       - 0.651

  The local strobe buffers of the eighteen sense latches take 0.043 mW of the ``ht_fml`` part, and the
  FML precharge with its keeper 0.088 mW.

Drawn array
-----------

These came up while drawing, extracting and putting back the array. The layout figures are from
``signoff run signoff/ht_array.toml``; the simulated ones name their bench.

- **Contact rows broke the mcon spacing.** The rail contacts were first placed at the licon pitch of
  0.34 um, which leaves 0.17 um between mcons where 0.19 um is the rule, and a met1 pad that enclosed
  an mcon by 0.055 um on every side failed the rule of 0.06 um on two opposite sides. The mcons now
  sit on a 0.36 um pitch and every pad has 0.06 um in at least one direction.
- **The n-tap ran to the edge of the array.** The tap strips run through every cell, so at the outer
  edges the n-well enclosed them by nothing instead of 0.18 um. The edge dummies now start their taps
  0.3 um in from the array's edge.
- **A poly contact sat 0.23 um from the p-tap.** The search-line gate contacts below the compare
  stacks are counted against the p-tap as p-diffusion, which needs 0.235 um. They were moved up
  0.01 um.
- **The extracted wiring is heavier than the estimate.** The search lines carry 22 fF of wiring against
  the 8.1 fF estimated, the bit lines 22 fF, a word line 20 fF against 9.6 fF, the master line 18.7 fF
  against 9.6 fF and each slave line 7.5 fF against 4.8 fF, mostly coupling between neighbouring
  met2 columns over 77 um. Cm rose from 78 to 87 fF (``refill`` at tt). With the extracted array
  ``top`` at ss_cold holds code 10 instead of 8, and still reads every output right.
- **xtrtol moves the whole-circuit figures.** With ``set xtrtol=7`` the refill ratio at tt read 0.498
  against 0.473 with ngspice's own trtol of 1, and the search time at ss_cold 3.69 ns against 3.84 ns
  (0.97 against 0.95 ns at ff_hot). In ``cal`` code 0 passed the tt sweep where trtol 1 first passes
  at code 1, and at fs_hot the sweep stepped from a pass at code 1 to a fail at code 2, so the
  logic's confirming search failed and ``cal`` gave no figure in the CI run of 2862faa. ``top``,
  ``cal`` and ``refill`` therefore kept trtol at 1, which roughly doubles their CPU time. Only
  ``power`` runs with xtrtol=7, where the figure moved by under 1 % (0.568 against 0.563 mW at tt).
  ``top`` later moved to trtol 3 (below, under CI cost).
- **A bench node named vdd was split from its own net.** On an instance line of about 100 nodes or
  more, ngspice 45 took the node ``vdd`` for the parameter and made a separate node of it, so the
  first ``array`` run had every pull-up floating at 1.07 V and still counted no wrong read. The deck's
  supply is named ``vpwr``, as in the core.
- **The yield bench's code search first changed its code too early.** Moving the trim code 9 ns after
  the clock edge, not 12 ns as the sweep did, gave code 1 at fs_hot where the sweep gives 2. The search
  now changes it at the same point as the sweep, and holds the sweep's code at all five corners.

CI cost
-------

The CPU times below are ngspice's own analysis times in single ``signoff sim`` runs of one bench at
one corner, on the machine of the CI figures in the README.

- **Each whole-circuit operating point took about 65 s.** With ``rusage all`` the operating point of
  ``top`` took 89 Newton iterations at about 0.75 s each, where a transient iteration takes 15 ms.
  Without the power-up ``.ic`` lines the same operating point took 1.3 s, and ``.nodeset`` in their
  place cost as much as ``.ic``. ngspice's ``CKTload`` clears the matrix row of every ``.ic`` node by
  looking up each of the 31,433 equations in that row, at every iteration. The power-up state now sets q
  alone, and the operating point puts qb at its complement (within 21 nV), which saves about 27 s a run.
- **The sweep of fifteen codes made ``cal`` 27 cycles long.** The row needs only the distance from the
  held code to the sweep's first passing code plus the guard step. The deck now stops in cycle 11, reads
  the held code, and sets four codes from three below it on the trim inputs, so an error of 0 or 1 is
  found exactly and a larger one shows as at least 2. ``cal`` is 16 cycles, and each corner took 8.5 to
  10 CPU-minutes. It gave the same held codes and the same error of 0 at all five corners as the full
  sweep.
- **Writing sixteen words took half of ``refill`` and ``power``.** Both decks now hold their words from
  power-up, and only ``top`` writes the array. ``power`` read 0.568 mW as before. The refill ratio moved
  from 0.473 to 0.510 at tt in a ``signoff sim`` run (0.513 in CI), although word 0's master and slave
  lines and the strobe matched within 2 mV and 1 ps in the two runs: the miss cycle drew 6 fC more from
  VPRE during the precharge at the falling edge, out of about 1290 fC that the other fifteen words draw
  every cycle. That source was not traced further. The figure is a difference of two cycles of the whole
  VPRE charge, so it carries about 8 % of history and step-size noise, and the limit of 0.65 still
  leaves a margin of 0.14.
- **trtol 3 for ``top``.** ``top`` ran with trtol 3 at all five corners in 13.5 to 15 CPU-minutes a
  corner, against about 24 at trtol 1. Every output was right, and the search time came within 0.01 ns
  of the trtol-1 figures of the README (given to two decimals) at tt, ss_cold, ff_hot and fs_hot, and
  about 0.035 ns later at sf_cold (1.976 against 1.94 ns). The held code fell by one step at tt (1
  against 2) and at fs_hot (4 against 5), where the replica race at the first passing code is within the
  step-size noise. ``cal``, which judges the code, and ``refill`` stay at trtol 1.
- **CI still costs more than 150 CPU-minutes.** Three attempts were made on the whole-circuit runs:
  xtrtol=7 (kept for ``power`` only, above), shorter ``top`` and ``cal`` patterns (37 and 27 cycles),
  and the four changes of this section. The ``.ci/run`` on a clean clone of 9f5d06d then took 44.5
  minutes and 205 CPU-minutes on an 8-core machine, against 76 minutes and 329 CPU-minutes before.
  ``top`` still needs 37 cycles at five corners, because the pattern writes all sixteen words, and at 13
  to 15 CPU-minutes a corner it alone takes 65 of the 150 CPU-minutes. A cycle of the whole circuit
  costs about 20 s, set by 31,433 equations for about 5,800 devices (the kit's BSIM4 cards have body and
  source and drain resistances, which add internal nodes), about 200 time points and four Newton
  iterations a point (``rusage all`` in a ``top`` run of seven cycles at tt). The row stays open in
  ``signoff/pending`` with this figure.
- **The extracted loads of the reduced decks and the model bench raised the CI cost again.** The ``.ci/run`` on a clean clone of 3b42af3 took 67
  minutes and 302 CPU-minutes (user and system) on the same 8-core machine, against 44.5 and 205 for
  9f5d06d. The benches' ngspice time was 265 CPU-minutes: ``top`` 75, ``cal`` 51, ``yield`` 45,
  ``cross`` 29, ``refill`` 10, ``model`` 10, ``blk_sldrv`` 10, ``power`` 9, ``array`` 9,
  ``model_margin`` 5 and the other block benches 11. The reduced decks with real cells and sense latches
  on the load columns doubled ``yield`` and ``cross``, and the model's macro deck and ``model_margin``
  are new. ``top`` took as many time points as before at every corner (5223 against 5161 at tt) but
  about 15 % longer a point, under the heavier load of the other benches. ``cross`` now runs one search
  where two extremes hold the same code, which took its tt run from 7.3 to 4.9 CPU-minutes. The
  ``yield`` bench still repeats the same nominal search in each of its 40 samples, about 20
  CPU-minutes. A second run on a clean clone of 84643f0, with the same circuits and nothing else
  running on the machine, took 56 minutes and 252 CPU-minutes (``top`` 70, ``cal`` 42, ``yield`` 37,
  ``cross`` 23). On a 2-core machine these runs would take about 125 to 150 minutes.
- **One calibration a corner serves the pattern and the calibration rows.** ``cal`` ran the logic's
  calibration and a four-code sweep at trtol 1, and ``top`` calibrated again at trtol 3 before writing
  all sixteen words. ``top`` now calibrates, sweeps four codes around its held code on the trim
  override, releases it and runs the pattern, with only the words of the write-path cases written
  (words 12 and 13, complementary and adjacent, and word 15 twice, once under the dropped search). The
  other words are held from power-up, and each written word powers up as the complement of its data, so
  every write flips every bit. The deck is 28 cycles, against 37 for ``top`` and 16 for ``cal``. Its
  five corners took 90 CPU-minutes by ngspice's count in ``signoff sim`` runs of 7beb941 on a loaded
  machine (1007 s at tt, 1118 at ss_cold, 943 at ff_hot, 1312 at sf_cold, 1031 at fs_hot).
- **trtol 3 moves the held code at fs_hot by one step.** The calibration part of the same deck (its
  first 16 cycles) was run again at ngspice's trtol of 1 at all five corners (scratch copies of
  7beb941). The held code, the first passing code of the sweep and the code error were the same at tt,
  ss_cold, ff_hot and sf_cold (held codes 1, 6, 1, 1). At fs_hot trtol 1 held code 3 with the sweep's
  first pass at 2, an error of 0, while trtol 3 held code 2 with the sweep's first pass also at 2, an
  error of 1: the logic's probe of code 1 passed there, and the sweep's search at code 1 failed in the
  same run. The replica race at code 1 is within the step-size noise at fs_hot. The error is within
  the row's one step, and the pattern read every output right at the lower code.
- **The refill and power decks need neither the logic nor its calibration.** Neither row names
  calibration, so both decks drive the core's buffered inputs from their own sources with code 1 on
  the trim inputs, the code the calibration holds at tt, and hold their words from power-up. ``refill``
  is 5 cycles and ``power`` 13, against 16 and 24. ``power`` read 0.657 mW against 0.645 mW on the same
  keys and words, after one warm-up search in place of twelve calibration cycles (``signoff sim`` of
  7beb941).
- **The refill figure now subtracts what the other words add.** Without the calibration cycles the old
  difference of a miss cycle and a match cycle read 0.540 Cm VDD, against 0.511 in the last CI, which
  shows how much of it came from the rest of the array's history. A reference pair now follows: the key
  changes in the same two bits, so the other fifteen words and the search lines see the same change,
  while word 0 misses in both segments in both cycles. The difference of the two differences read
  0.450 Cm VDD at tt, close to the plan's 0.49 (``signoff sim`` of 7beb941).
- **OpenSTA's activity from the ports alone stopped at the calibration multiplexers.** With the key
  ports at an activity of one half and the other inputs held, the state registers carried no activity
  or duty, so the key path read no switching and the routed logic 0.085 mW. The ``flow`` bench now
  simulates the routed netlist in Icarus over the power pattern after the logic's own calibration and
  reads that dump into OpenSTA, with every pin annotated: 0.0968 mW at tt, of which 43 uW is the clock
  tree and 41 uW the registers' clock pins. The output loads into the core's input pins are in neither
  this figure nor ``power``, and the functional cell models count no glitches.
- **The two-core CI did not fit in 110 minutes.** The ``.ci/run`` on a clean clone of 05ff62a with an
  empty HOME, pinned to two cores of this machine, took 8398 s for the ``heist_tag`` spec check alone
  and 153 minutes 57 s (293 CPU-minutes of user and system time) in all. The benches' ngspice time was 257 CPU-minutes (``top`` 85, ``yield`` 66, ``cross``
  41, ``model`` 11, ``power`` 10, ``array`` 10, ``model_margin`` 8, ``refill`` 7, block benches 17). The same decks
  ran 1.5 to 2 times slower here than on the machine of the last 8-core CI (``top`` 17 to 20
  CPU-minutes a corner for 28 cycles against 14 for 37, ``yield`` 66 against 37), so the cycle counts
  are the comparable figure: 28 whole-circuit cycles a corner for the pattern and the calibration rows
  against 53, 5 and 13 for ``refill`` and ``power`` against 16 and 24. The levers left are the
  ``yield`` bench's nominal search, repeated in each of its 40 samples (about half of its time), which
  can only be made lighter once its code no longer sits in step-control noise (above), ``top``'s cost
  a time point, and ``power`` at 48 CPU-seconds a cycle.
- **Two cores within 110 minutes.** The ``.ci/run`` on a clean clone of 66e1866 pinned to two cores
  took 106 minutes 51 s and 205 CPU-minutes, against 153 minutes 57 s and 293 CPU-minutes for 05ff62a
  on the same machine. ``yield`` ran its nominal search once a corner and read 18 CPU-minutes for 41
  runs, against 66 before. The new ``drift`` bench shares its nominal search the same way and
  took 14 CPU-minutes. ``top`` took about 11 CPU-minutes a corner and ``cross`` 36 in all. On all
  eight cores the ``.ci/run`` of fed93bb took 54 minutes 25 s and 228 CPU-minutes, 188 of them
  ngspice. Every bench but ``top`` took more CPU time than on two cores (``cross`` 40 against 36,
  ``model_margin`` 12 against 8), which was not traced further. The
  8-core figures of 45 minutes and 150 CPU-minutes are still missed, so ``ci_budget`` stays open.
- **The bias cut kept CI within two cores.** The ``.ci/run`` on a clean clone of 6554667 pinned to
  two cores took 102 minutes 43 s and 198 CPU-minutes of user and system time, 163 of them ngspice
  (``top`` 59, ``cross`` 29, ``yield`` 19, ``drift`` 14, ``model`` 9, ``array`` 8, ``model_margin``
  7, ``power`` 6, ``refill`` 4, block benches 9). The ``heist_tag`` spec check took 5344 s and its
  faults 425 s. ``cross`` took 7 CPU-minutes less than in the run of 66e1866, and ``top`` 4 more.
- **The array's smallest capacitors are moved to ground (V3, W3).** A build step filters Magic's
  extraction of ``ht_array`` into the netlist that every bench simulates (``scripts/thin_extraction.py``,
  the cell's ``extracted`` key). Each of the 6,394 capacitors under 0.01 fF (27.7 of 2,261 fF) is
  removed and its value added to one capacitor to VGND at each of its nets, so every net keeps its
  total and the reduced decks' lumped loads print the same to 0.001 fF. Deleting them outright, as the
  review first measured, lowered those loads by up to 3 % and saved nothing in the reduced decks. The
  lever was judged on paired ``top`` runs of the landed circuit (b78e26e) with and without it, one
  core each, the two runs of a corner side by side. The outputs, code errors and held codes were the
  same at four corners. At fs_hot the held code rose from 10 to 11 on the first-pass boundary that the
  run without it also shows (held 10 with a code error of 1). At the same held code the search times
  moved by 0.6 to 4.4 ps. The model bench moved by 0.35 % at tt and ``model_margin`` by 0.8 ps at
  ff_hot. ``yield``, ``cross``, ``drift``, ``refill`` and ``power`` were not paired.

  .. list-table:: Paired ``top`` runs, ngspice CPU seconds (time points)
     :header-rows: 1

     * - Corner
       - Without the lever: held, first, error, search
       - With it: held, first, error, search
       - CPU without
       - CPU with
     * - tt
       - 9, 8, 0, 1.5903 ns
       - 9, 8, 0, 1.5897 ns
       - 757.5 (4154)
       - 664.0 (4154)
     * - ss_cold
       - 7, 6, 0, 3.5230 ns
       - 7, 6, 0, 3.5249 ns
       - 1026.8 (4313)
       - 890.6 (4313)
     * - ff_hot
       - 10, 9, 0, 1.1113 ns
       - 10, 9, 0, 1.1107 ns
       - 630.1 (3951)
       - 562.8 (3953)
     * - sf_cold
       - 6, 5, 0, 2.1241 ns
       - 6, 5, 0, 2.1285 ns
       - 754.6 (4169)
       - 704.2 (4169)
     * - fs_hot
       - 10, 10, 1, 1.3984 ns
       - 11, 10, 0, 1.4220 ns
       - 728.5 (4092)
       - 670.5 (4105)

  Over the five corners the lever took 3492 against 3898 CPU-seconds, 0.87 to 0.93 of the time.
- **reltol 2e-3 is not used.** Paired with the extraction lever alone, ``reltol=2e-3`` in the ``top``
  deck took 0.83 of the time at tt and ss_cold (563 against 684 s and 677 against 814 s, side by side)
  and added 12 to 13 ps at the same held code at tt, ss_cold and ff_hot. At sf_cold the held code fell
  from 6 to 5 with a code error of 1, at a corner that the runs without it do not show on a boundary,
  so the lever fails its check.
- **The array bench stepped at its print step.** With no maximum step ngspice stepped at the deck's
  0.1 ns print step. A 1 ns maximum step read 0 errors at tt, ss_cold and ff_hot in 847 against 2612
  time points at tt and about a third of the CPU time (75, 66 and 68 s against 195, 180 and 177 s),
  about 5.7 CPU-minutes a CI run. Figures that no row reads moved: the highest miss FML at tt from
  0.0001 to 0.0037 VDD, the lowest match FML from 0.8982 to 0.8975 VDD.
- **Drawn bench drivers sent the operating point into gmin stepping.** With the benches' own buf_2
  and clkbuf_4 drivers also taken from the kit's layout, Newton's first attempt at the power deck's
  operating point failed and dynamic gmin stepping followed: its first 0.2 ns took 220 iterations and
  233 s, against 98 iterations and 90 s with those two cells from the kit's SPICE (scratch copies at
  tt). The drivers stand for the logic's outputs outside the macro, so they stay the kit's SPICE. The
  periphery's own drawn cells cost no time points: the deck's first 65 ns took 375 accepted points
  against 382 with every kit cell plain.
- **This machine runs the decks about 1.5 times slower, and huge pages take back part of it.** The
  ``.ci/run`` of d6da698 on all eight cores of this machine took 108 minutes and 401 CPU-minutes, with
  its ``yield`` samples stopping early at ss_cold, against 54 minutes and 228 CPU-minutes for fed93bb on
  the machine of the earlier runs. ``top`` at tt on 2eb5106 alone on one core took 872 s here, where the
  pinned ``.ci/run`` of f56f8f0 gave about 590 s a corner. Paired ``top`` runs at tt of 2eb5106 and of
  d6da698 side by side took 980 and 1002 s, so the kit cells as drawn cost little. Each ngspice run
  holds about 3.8 GB, most of it per-instance model data that every device evaluation reads, and the
  kernel here gives transparent huge pages only on request. With
  ``GLIBC_TUNABLES=glibc.malloc.hugetlb=1`` glibc asks for them, and ngspice held 3.9 GB in huge pages.
  Paired ``top`` runs of d6da698 without and with it, four side by side on their own cores, took 1054
  against 851 s at tt and 1094 against 947 s at ss_cold, with every printed figure the same, and the
  power deck of 2eb5106 alone took 188 against 131 s for its first 65 ns. ``.ci/run`` and the Makefile
  set it. The ``.ci/run`` of 86a28d3 pinned to two cores then took 101 minutes 20 s, with 147
  CPU-minutes of ngspice time, of which ``top`` took 45 over its five corners.
- **Work that no row reads.** Every one of ``top``'s 28 cycles is read. ``cross`` also searches each
  extreme at its own code, which only the datasheet's plot reads (up to four reduced-deck runs a
  corner, about 6 of its 32 CPU-minutes), and the match before each judged miss in the ``yield`` and
  ``drift`` samples sets the FML history that the miss is judged on. Both stay.
