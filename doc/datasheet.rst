heist-tag datasheet
===================

heist-tag is a 16-word by 16-bit binary CAM macro on SKY130 (1.8 V core devices) for the tag lookup
of a translation buffer. A search starts at the rising clock edge and ends when a self-timed strobe
latches each word's final match line. Each word's master match line is split into two segments of
eight bits with a slave line each, so a mismatch shares charge instead of discharging the whole line.
Two replica words let the logic choose, at reset, the shortest strobe code at which a far-end
single-bit miss still reads correctly, and it holds that code with one guard step.

The array is drawn and extracted (capacitance only), and ``top``, ``refill``, ``power``, ``model`` and
``array`` simulate its extracted netlist with the other blocks as schematics. The kit's standard cells
inside those blocks are simulated from the kit's layout, extracted with capacitance, in every bench.
The reduced decks of ``yield`` and ``cross`` and the model's block decks use schematic cells with the
extracted wiring, and the block benches are schematic runs. Each figure names the bench that made it.
Unless a figure names another run, it is from the ``.ci/run`` made on a clean clone of 86a28d3, pinned to
two cores.

Operation
---------

- The high clock phase evaluates and the low phase precharges. Inputs are sampled by latches that are
  transparent in the low phase and close before EVAL rises.
- A write (``we``) raises the selected word line for the high phase. A write wins over a search in the
  same cycle, and that cycle's ``match_valid`` stays low.
- A search (``se``) drives the key onto the search lines. Each word's match output is valid at the
  search time after the rising edge and is held until the next strobe. ``match_valid`` marks the
  cycles whose outputs come from an accepted search.
- Each sense latch buffers its own strobe and samples its final match line at the buffered rising
  edge. The trip inverter can flag a miss only until the second buffer inverter turns the sampling
  switch off, and the fourth then opens the set and reset gates, which turn the latch over. The
  replica latches on STBR are the same circuit, so the offset from STBR to STB is the margin the
  array holds.
- After ``rst_n`` is released the logic writes both replicas, searches them with a successive
  approximation over the 16 codes, adds one guard step, confirms the held code with one more search,
  and raises ``cal_done``. ``cal_fail`` rises instead when no code with a spare step passes or the
  confirmation fails; the macro then runs at code 15. User accesses are ignored until either flag
  rises.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 8 8 60

   * - Port
     - Dir
     - Width
     - Function
   * - clk
     - in
     - 1
     - high phase evaluates, low phase precharges, 50 MHz nominal, 50 % duty
   * - rst_n
     - in
     - 1
     - asynchronous assert, release at the falling edge, starts calibration
   * - se, key
     - in
     - 1, 16
     - search this cycle with this key, set up in the low phase
   * - we, waddr, wdata
     - in
     - 1, 4, 16
     - write ``wdata`` to word ``waddr`` this cycle
   * - match
     - out
     - 16
     - one output per word, held until the next strobe
   * - match_valid
     - out
     - 1
     - this cycle's match outputs come from an accepted search
   * - cal_done, cal_fail, cal_code
     - out
     - 1, 1, 4
     - calibration settled, calibration failed, trim code in use
   * - VPWR, VGND
     - supply
     -
     - one supply, 1.62 to 1.98 V, junction temperature -20 to 85 C

Characteristics
---------------

Corners: tt (1.8 V, 25 C), ss_cold (1.62 V, -20 C, RC high), ff_hot (1.98 V, 85 C, RC low),
sf_cold (1.62 V, -20 C) and fs_hot (1.98 V, 85 C).

The rows marked schematic are from ``signoff sim ... --schematic`` runs of 3b42af3 outside CI, with
the schematic array and its estimated wire loads in place of the extracted one (the power-up state
renamed to the schematic array's nodes in a scratch copy). Every other whole-circuit figure is on the
extracted array. The wrong outputs were 0 at every corner in both views.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 10 10 12

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Bench
   * - Search time, clk to the latest match output of the timed cycles (ns)
     - at most 5
     - 1.66
     - 3.60
     - 1.13
     - 2.25
     - 1.47
     - ``top``
   * - Search time as above, schematic array, 3b42af3 before the edge-sampled strobe (ns)
     - at most 5
     - 1.41
     - 2.89
     - 1.00
     - 1.95
     - 1.21
     - ``top``, schematic
   * - Held code, schematic array, 3b42af3 before the edge-sampled strobe
     -
     - 1
     - 2
     - 1
     - 1
     - 1
     - ``top``, schematic
   * - Wrong match outputs in the pattern after calibration
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - ``top``
   * - Held code
     -
     - 6
     - 6
     - 4
     - 4
     - 7
     - ``top``
   * - First passing code of the calibration sweep
     - 1 to 13
     - 5
     - 5
     - 3
     - 3
     - 6
     - ``top``
   * - Calibration, cycles from reset release to ``cal_done``
     - at most 32
     - 10
     - 10
     - 10
     - 10
     - 10
     - ``top``
   * - Held code against the static sweep (steps)
     - at most 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - ``top``
   * - Searches failing with a code held at another supply and temperature extreme
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - ``cross``
   * - Smallest margin of those searches, read at STB's midpoint (ps)
     -
     - 215
     - 329
     - 175
     - 253
     - 92
     - ``cross``
   * - Code held at 1.62 V and -20 C, used at 1.62 V and 85 C, share of 40 mismatch samples
     - at least 0.975
     -
     -
     -
     -
     - 1.0
     - ``drift``
   * - Model's predicted margin at its held code, at the latch's decision point (ps)
     - at least 300
     - 516
     - 1256
     - 335
     - 761
     - 425
     - ``model_margin``
   * - Setup time of an array latch on STB, FML at 0.2 VDD ahead of STB's midpoint (ps)
     -
     - -105.0
     - -131.4
     - -90.3
     - -95.7
     - -108.1
     - ``blk_fml``
   * - Setup time of a replica latch on STBR, as above (ps)
     -
     - -102.9
     - -124.3
     - -89.4
     - -88.5
     - -108.5
     - ``blk_fml``
   * - Difference of the two setup times (ps)
     - at most 20
     - 2.1
     - 7.0
     - 0.9
     - 7.2
     - 0.4
     - ``blk_fml``
   * - Delay-line supply current at rest, the whole block (uA)
     -
     - 22.8
     - 9.1
     - 39.2
     - 16.2
     - 26.8
     - ``blk_dline``
   * - Delay-line bias, master branch (uA)
     -
     - 17.7
     - 4.8
     - 32.4
     - 11.5
     - 20.9
     - ``blk_dline``

.. list-table::
   :header-rows: 1
   :widths: 45 20 20 15

   * - Figure
     - Limit
     - Value
     - Bench
   * - Supply power of the macro at 50 MHz on random data, tt (mW)
     - at most 0.7
     - 0.661: the core 0.586 at code 6 on transistors with the kit cells as drawn, and the routed
       logic 0.075 over the same searches
     - ``power``
   * - Master-line refill after a miss in both segments (Cm VDD)
     - at most 0.65
     - 0.439 at tt, word 0's own (Cm 87.0 fF, of which 18.7 fF is extracted wiring). The difference
       of the miss and match cycles alone reads 0.515. Schematic array 0.460 (Cm 68.4 fF, 3b42af3,
       the older figure)
     - ``refill``
   * - Critical-row yield at ss_cold, 40 mismatch samples, code from the nominal circuit
     - at least 0.975
     - 1.0 (40 of 40 at code 7). Smallest margins 702 ps in segment 0 and 737 ps in segment 1, at the
       array latch's decision point
     - ``yield``
   * - Model search time against the transistors, tt (%)
     - at most 10
     - 4.50 (1.694 against 1.621 ns, held codes 9 and 6)
     - ``model``

The schematic figures in this table are from the same ``--schematic`` runs. The schematic refill
was computed by ``measure.refill_ratio`` from that run's waveform, because its post stops where it
looks for the extracted wiring that the schematic array does not have.

In the ``cross`` row the margin is from a miss's FML reaching 0.2 VDD to STB's midpoint, which lies
90 to 150 ps ahead of the array latch's decision point. The ``yield``, ``drift`` and ``model_margin``
margins and the ``yield`` and ``drift`` verdicts are read at that decision point, STB's midpoint less
the array latch's setup time measured by the sweep of ``blk_fml`` at the same corner and condition.
The ``drift`` row holds 40 mismatch samples at fs_hot with the code calibrated on the nominal circuit
at 1.62 V and -20 C, searched at 1.62 V and 85 C, the pair that ``cross`` shows worst at fs. It held
code 6 and passed 40 of 40 samples, the smallest margins 61 ps in segment 0 and 50 ps in segment 1.
The power figure is the macro's, the core's supply and precharge supply on transistors and the routed
logic's power, which the bench takes from the build's routed netlist by a gate-level simulation of the
same searches and OpenSTA at the typical Liberty. ``refill`` and ``power`` hold their words from
power-up and drive the core without the logic, at code 6. The refill figure carries about 0.03 of integration
noise at the bench's time-step settings (design notes, delay line). Before the delay line's bias was rebuilt, and with the
older refill figure, the refill read 0.477 Cm VDD at ss_cold and 0.504 at ff_hot on the extracted
array (``signoff sim`` of 9f5d06d, outside CI).

Energy per search
-----------------

The ``power`` bench integrates the macro supply and the precharge supply over twelve searches on
random keys at tt, after a warm-up search, with the core driven at code 6 without the logic, and adds
the routed logic's power over the same searches. From the CI run named above:

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Part
     - pJ per search
     - fJ per bit per search
   * - Macro with its logic (measured)
     - 13.2
     - 51.6
   * - Core, supply and precharge supply (measured)
     - 11.7
     - 45.7
   * - Array alone: master lines from the precharge supply (measured) and search lines (computed)
     - 4.2
     - 16.4

The precharge supply delivered 1.30 pC a search, or 2.35 pJ. The search lines are computed, not
measured: in each of the 16 columns one of SL and SLB rises, with 22.1 fF of extracted wiring and 18
compare gates of about 0.75 fF, which gives 16 x 35.6 fF x (1.8 V)^2 = 1.85 pJ. The FML precharge of
the missing words is not counted. Published CAMs usually quote the array alone, so the second row is
the one to set beside them.

Layout
------

The array is drawn by ``layout/ht_array.py`` (klayout.db, logic rules) and signed off alone by
``signoff run signoff/ht_array.toml``: DRC clean in KLayout and Magic, LVS matched in Netgen, and the
``array`` bench at 0 wrong reads at tt, ss_cold and ff_hot on the extracted netlist (worst miss and
match levels are printed by the bench). The cell is 2.90 by 4.30 um, the spine 12.45 by 4.30 um, and
the array 5037 um2 (the ``lvs`` figure), or 19.7 um2 per stored bit. Rows are mirrored in pairs about
their rails, segment 1 is mirrored about the spine, every word and both replicas use the same cells,
the replicas are the two rows farthest from the search-line pins, and a dummy column stands at each
edge.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Extracted wiring, row 0 (fF)
     - drawn
     - earlier estimate
   * - master line
     - 18.7
     - 9.6
   * - each slave line
     - 7.5
     - 4.8
   * - FML
     - 6.3
     - 5.3
   * - word line
     - 20.2
     - 9.6
   * - search line
     - 22.1
     - 8.1
   * - bit line
     - 21.9
     - 8.1

.. image:: img/ht_array.png

Search path
-----------

Stage delays of a far-end single-bit miss from the behavioural model, which characterises each stage
on block decks with the extracted array's wiring and the critical row as drawn, at the code its own
calibration holds. The model columns are from ``model_margin`` in the CI run named above. The macro
column is the extracted macro of the ``model`` bench at tt, which calibrated itself to code 6, read at
its own nodes. The model holds code 9 there, three steps above the macro (``model_code`` in
``signoff/pending``). Its replica fails code 6 by 34 ps, about the 37 ps by which its FML reaches
0.2 VDD after the macro's.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Stage (ns)
     - model, tt
     - macro, tt
     - model, ss_cold
   * - clk pin to EVAL
     - 0.242
     - 0.241
     - 0.345
   * - EVAL to START of the delay line
     - 0.176
     - 0.177
     - 0.287
   * - EVAL to the far-end search line
     - 0.142
     -
     - 0.210
   * - search line to SML past the pull-down threshold
     - 0.176
     -
     - 0.438
   * - SML past the threshold to FML at VDD/2
     - 0.277
     -
     - 0.795
   * - clk pin to FML at VDD/2
     - 0.837
     - 0.803
     - 1.787
   * - clk pin to FML at 0.2 VDD
     - 0.921
     - 0.884
     - 2.087
   * - array latch setup, FML at 0.2 VDD ahead of STB (negative: after it)
     - -0.105
     -
     - -0.131
   * - START to STB at the held code (9 at tt, 8 at ss_cold)
     - 0.914
     -
     - 2.580
   * - clk pin to STB
     - 1.332
     - 1.254
     - 3.212
   * - strobe buffer, delay-line tap to STB
     - 0.119
     -
     - 0.186
   * - sense latch, STB to match output
     - 0.362
     -
     - 0.571
   * - search time
     - 1.694
     - 1.621
     - 3.783

Delay line
----------

The delay line is one current-starved stage with a binary trim of 15 unit capacitors of 5.3 fF and a
fixed capacitor of one unit, then an offset stage of about 41 fF. The replica strobe STBR is taken after the trimmed stage and the array strobe STB after
the offset stage, so the offset covers the critical row's spread and the drift of a held code between
supply and temperature extremes. Both stages run on one tracking current: eight pairs of the cell's lvt
compare devices lift a share node to a slave line's level, and two copies of the FML pull-down in
series turn that level into the master current, so the line slows as the slave-line discharge does.
A PMOS master of 1 by 0.5 um mirrors it into sources that copy it 12 and 16 times. The whole block
draws 23 uA at tt with no search, 17.7 uA of it in the master branch, which the power figure includes
(73 uA before the two copies were put in series). Figures from ``blk_dline`` in the CI run named
above:

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure (ns)
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - D(0), START to STBR at code 0
     - 0.239
     - 0.561
     - 0.165
     - 0.342
     - 0.203
   * - D(15), START to STBR at code 15
     - 0.618
     - 2.382
     - 0.341
     - 0.921
     - 0.537
   * - smallest step between codes
     - 0.021
     - 0.109
     - 0.010
     - 0.034
     - 0.017
   * - largest step between codes
     - 0.029
     - 0.130
     - 0.013
     - 0.044
     - 0.025
   * - tap offset, STBR to STB
     - 0.447
     - 1.053
     - 0.295
     - 0.669
     - 0.365
   * - STB pulse width
     - 0.472
     - 0.759
     - 0.374
     - 0.637
     - 0.417

.. image:: img/dline_delay.png

.. image:: img/search_time.png

.. image:: img/yield_margin.png

.. image:: img/search_supply_temp.png

The last plot is the critical row's clock-to-output time on the reduced deck of ``cross``, at each
supply and temperature extreme with the code calibrated there, for each process.

The plots are drawn by ``make plots`` (``scripts/plot_datasheet.py``) from the run named above.

Limitations
-----------

- Only the array is drawn. The periphery is simulated as schematics with estimated wire loads, with
  its kit cells from the kit's layout. The reduced decks of ``yield`` and ``cross`` use schematic cells
  with the extracted array's wiring, and real cells for the other words only on the two columns of the
  judged misses.
- The first passing code lies at 3 to 6 at the five corners and at 0 to 11 over the supply and
  temperature extremes of ``cross``. At sf with 1.98 V code 0 already passes in ``cross`` at both
  temperatures, so no trim is left below it there, and ff_hot and sf_cold land at 3 in ``top``.
- The search time at ss_cold (3.60 ns) misses the 3 ns goal. The tap offset runs on the tracking
  current, so it is longest at ss_cold (1.05 ns), where the worst ``yield`` sample still keeps
  702 ps. An offset part that follows the supply alone is not built.
- ``cross`` reads its levels and margins at STB's midpoint, 90 to 150 ps ahead of the latch's
  decision point, so its margins understate the latch's.
- The model holds its code three steps above the macro's at tt (``model_code`` in
  ``signoff/pending``).
- The macro with its logic draws 0.661 mW at tt (the core 0.586 mW on transistors with the kit cells
  as drawn, the routed logic 0.075 mW), 0.039 mW inside the specification's 0.7 mW.
- The refill figure carries about 0.03 Cm VDD of integration noise at the bench's time-step settings,
  which its margin of 0.21 to the limit covers.
