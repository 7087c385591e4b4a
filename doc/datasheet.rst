heist-tag datasheet
===================

heist-tag is a 16-word by 16-bit binary CAM macro on SKY130 (1.8 V core devices) for the tag lookup
of a translation buffer. A search starts at the rising clock edge and ends when a self-timed strobe
latches each word's final match line. Each word's master match line is split into two segments of
eight bits with a slave line each, so a mismatch shares charge instead of discharging the whole line.
Two replica words let the logic choose, at reset, the shortest strobe code at which a far-end
single-bit miss still reads correctly, and it holds that code with one guard step.

The array is drawn and extracted (capacitance only), and ``top``, ``refill``, ``power``, ``model`` and
``array`` simulate its extracted netlist with the other blocks as schematics. The reduced decks of
``yield`` and ``cross`` and the model's block decks use schematic cells with the extracted wiring, and
the block benches are schematic runs. Each figure names the bench that made it. Unless a figure names
another run, it is from the ``.ci/run`` made on a clean clone of 6554667, pinned to two cores.

Operation
---------

- The high clock phase evaluates and the low phase precharges. Inputs are sampled by latches that are
  transparent in the low phase and close before EVAL rises.
- A write (``we``) raises the selected word line for the high phase. A write wins over a search in the
  same cycle, and that cycle's ``match_valid`` stays low.
- A search (``se``) drives the key onto the search lines. Each word's match output is valid at the
  search time after the rising edge and is held until the next strobe. ``match_valid`` marks the
  cycles whose outputs come from an accepted search.
- Each sense latch samples its final match line at the rising edge of its strobe. The trip inverter
  can flag a miss only while the strobe is low, and the pulse then turns the latch over. The replica
  latches sample the same way on STBR, so the offset from STBR to STB is the margin the array holds.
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
     - 1.59
     - 3.52
     - 1.11
     - 2.12
     - 1.40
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
     - 9
     - 7
     - 10
     - 6
     - 10
     - ``top``
   * - First passing code of the calibration sweep
     - 1 to 13
     - 8
     - 6
     - 9
     - 5
     - 10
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
     - 1
     - ``top``
   * - Searches failing with a code held at another supply and temperature extreme
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - ``cross``
   * - Smallest margin of those searches (ps)
     -
     - 319
     - 413
     - 270
     - 350
     - 204
     - ``cross``
   * - Code held at 1.98 V and 85 C, used at 1.62 V and 85 C, share of 40 mismatch samples
     - at least 0.975
     -
     -
     -
     -
     - 1.0
     - ``drift``
   * - Model's predicted margin at its held code (ps)
     - at least 300
     - 495
     - 1186
     - 343
     - 787
     - 363
     - ``model_margin``
   * - Delay-line supply current at rest, the whole block (uA)
     -
     - 21.0
     - 7.3
     - 37.0
     - 14.4
     - 24.8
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
   * - Supply power at 50 MHz on random data, tt (mW)
     - at most 0.7
     - 0.586 at code 9 (schematic array 0.494, 3b42af3, before the edge-sampled strobe, through the
       logic after calibration). The routed logic adds 0.097 (``flow``), for a total of 0.683
     - ``power``
   * - Master-line refill after a miss in both segments (Cm VDD)
     - at most 0.65
     - 0.442 at tt, word 0's own (Cm 87.0 fF, of which 18.7 fF is extracted wiring). The difference
       of the miss and match cycles alone reads 0.517. Schematic array 0.460 (Cm 68.4 fF, 3b42af3,
       the older figure)
     - ``refill``
   * - Critical-row yield at ss_cold, 40 mismatch samples, code from the nominal circuit
     - at least 0.975
     - 1.0 (40 of 40 at code 8). Smallest margins 771 ps in segment 0 and 581 ps in segment 1
     - ``yield``
   * - Model search time against the transistors, tt (%)
     - at most 10
     - 4.23 (1.622 against 1.556 ns, held codes 12 and 9)
     - ``model``

The schematic figures in this table are from the same ``--schematic`` runs. The schematic refill
was computed by ``measure.refill_ratio`` from that run's waveform, because its post stops where it
looks for the extracted wiring that the schematic array does not have.

In the ``cross`` row the margin is from a miss's FML reaching 0.2 VDD to the strobe. The ``drift`` row
holds 40 mismatch samples at fs_hot with the code calibrated on the nominal circuit at 1.98 V and
85 C (13), searched at 1.62 V and 85 C. Its smallest margins were 319 ps in segment 0 and 275 ps in
segment 1. The power figure covers the macro's own supply
and precharge supply, without the logic. ``refill`` and ``power`` hold their words from power-up and
drive the core without the logic, at code 9. The refill figure carries about 0.03 of integration
noise at the bench's time-step settings (design notes, delay line). Before the delay line's bias was rebuilt, and with the
older refill figure, the refill read 0.477 Cm VDD at ss_cold and 0.504 at ff_hot on the extracted
array (``signoff sim`` of 9f5d06d, outside CI).

Energy per search
-----------------

The ``power`` bench integrates the macro supply and the precharge supply over twelve searches on
random keys at tt, after a warm-up search, with the core driven at code 9 without the logic. From the
CI run named above:

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Part
     - pJ per search
     - fJ per bit per search
   * - Macro, supply and precharge supply (measured)
     - 11.7
     - 45.8
   * - Array alone: master lines from the precharge supply (measured) and search lines (computed)
     - 4.2
     - 16.4

The precharge supply delivered 1.30 pC a search, or 2.34 pJ. The search lines are computed, not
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
calibration holds. The model columns are from ``model_margin`` in the CI run named above. The macro column is the extracted macro
of the ``model`` bench at tt, which calibrated itself to code 9, read at its own nodes. The model
holds code 12 there, three steps above the macro (``model_code`` in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Stage (ns)
     - model, tt
     - macro, tt
     - model, ss_cold
   * - clk pin to EVAL
     - 0.252
     - 0.252
     - 0.366
   * - EVAL to START of the delay line
     - 0.128
     - 0.130
     - 0.208
   * - EVAL to the far-end search line
     - 0.141
     -
     - 0.209
   * - search line to SML past the pull-down threshold
     - 0.175
     -
     - 0.436
   * - SML past the threshold to FML at VDD/2
     - 0.276
     -
     - 0.794
   * - clk pin to FML at VDD/2
     - 0.845
     - 0.813
     - 1.805
   * - clk pin to FML at 0.2 VDD
     - 0.928
     - 0.893
     - 2.104
   * - FML at VDD/2 to sense_n at VDD/2, strobe low
     - 0.071
     -
     - 0.254
   * - START to STB at the held code (12 at tt, 8 at ss_cold)
     - 1.043
     -
     - 2.716
   * - clk pin to STB
     - 1.423
     - 1.347
     - 3.290
   * - strobe buffer
     - 0.194
     -
     - 0.304
   * - sense latch, STB to match output
     - 0.199
     -
     - 0.308
   * - search time
     - 1.622
     - 1.556
     - 3.599

Delay line
----------

The delay line is one current-starved stage with a binary trim of 15 unit capacitors of 5.3 fF and a
fixed capacitor of about three units, then an offset stage of about 30 fF. The replica strobe STBR is taken after the trimmed stage and the array strobe STB after
the offset stage, so the offset covers the critical row's spread and the drift of a held code between
supply and temperature extremes. Both stages run on one tracking current: eight pairs of the cell's lvt
compare devices lift a share node to a slave line's level, and two copies of the FML pull-down in
series turn that level into the master current, so the line slows as the slave-line discharge does.
A PMOS master of 1 by 0.5 um mirrors it into sources that copy it 12 and 16 times. The whole block
draws 21 uA at tt with no search, 17.7 uA of it in the master branch, which the power figure includes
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
     - 0.258
     - 0.751
     - 0.167
     - 0.361
     - 0.225
   * - D(15), START to STBR at code 15
     - 0.635
     - 2.589
     - 0.341
     - 0.934
     - 0.559
   * - smallest step between codes
     - 0.021
     - 0.113
     - 0.010
     - 0.032
     - 0.020
   * - largest step between codes
     - 0.027
     - 0.128
     - 0.012
     - 0.044
     - 0.024
   * - tap offset, STBR to STB
     - 0.430
     - 0.919
     - 0.298
     - 0.644
     - 0.352
   * - STB pulse width
     - 0.396
     - 0.631
     - 0.319
     - 0.530
     - 0.356

.. image:: img/dline_delay.png

.. image:: img/search_time.png

.. image:: img/yield_margin.png

.. image:: img/search_supply_temp.png

The last plot is the critical row's clock-to-output time on the reduced deck of ``cross``, at each
supply and temperature extreme with the code calibrated there, for each process.

The plots are drawn by ``make plots`` (``scripts/plot_datasheet.py``) from the run named above.

Limitations
-----------

- Only the array is drawn. The periphery is simulated as schematics with estimated wire loads. The
  reduced decks of ``yield`` and ``cross`` use schematic cells with the extracted array's wiring, and
  real cells for the other words only on the two columns of the judged misses.
- The first passing code lies at 5 to 10 at the five corners and at 5 to 12 over the supply and
  temperature extremes of ``cross``. sf_cold lands at 5, one below the 6 aimed at, in ``top`` and at
  1.98 V and -20 C in ``cross``. At fs_hot the held code is the sweep's first passing code, with no
  spare step over it (``calibration_code`` at 1 step, its limit); the same cycles at trtol 1 held a
  code with a spare step (README, runs outside CI).
- The search time at ss_cold (3.52 ns) misses the 3 ns goal. The tap offset runs on the tracking
  current, so it is longest at ss_cold (0.92 ns), where the worst ``yield`` sample still keeps
  581 ps. An offset part that follows the supply alone is not built.
- The model holds its code three steps above the macro's at tt (``model_code`` in
  ``signoff/pending``).
- The power figure is the analog core's (0.586 mW). The routed logic adds about 0.1 mW at tt
  (``flow``), for a total of 0.683 mW, 0.017 mW inside the 0.7 mW that the row holds for the core.
- The refill figure carries about 0.03 Cm VDD of integration noise at the bench's time-step settings,
  which its margin of 0.21 to the limit covers.
