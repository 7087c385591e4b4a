heist-tag datasheet
===================

heist-tag is a 16-word by 16-bit binary CAM macro on SKY130 (1.8 V core devices) for the tag lookup
of a translation buffer. A search starts at the rising clock edge and ends when a self-timed strobe
latches each word's final match line. Each word's master match line is split into two segments of
eight bits with a slave line each, so a mismatch shares charge instead of discharging the whole line.
Two replica words let the logic choose, at reset, the shortest strobe code at which a far-end
single-bit miss still reads correctly, and it holds that code with one guard step.

The array is drawn and extracted (capacitance only), and ``top``, ``cal``, ``refill``, ``power`` and
``array`` simulate its extracted netlist with the other blocks as schematics. ``yield``, ``cross``,
``model`` and the block benches are schematic runs. Each figure names the bench that made it. Unless
a figure names another run, it is from the ``.ci/run`` made on a clean clone of 9f5d06d.

Operation
---------

- The high clock phase evaluates and the low phase precharges. Inputs are sampled by latches that are
  transparent in the low phase and close before EVAL rises.
- A write (``we``) raises the selected word line for the high phase. A write wins over a search in the
  same cycle, and that cycle's ``match_valid`` stays low.
- A search (``se``) drives the key onto the search lines. Each word's match output is valid at the
  search time after the rising edge and is held until the next strobe. ``match_valid`` marks the
  cycles whose outputs come from an accepted search.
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
     - 1.45
     - 3.82
     - 0.96
     - 1.97
     - 1.29
     - ``top``
   * - Wrong match outputs in the pattern after calibration
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - ``top``
   * - Held code, trtol 1
     -
     - 2
     - 10
     - 1
     - 1
     - 5
     - ``cal``
   * - Held code, trtol 3
     -
     - 1
     - 10
     - 1
     - 1
     - 4
     - ``top``
   * - Calibration, cycles from reset release to ``cal_done``
     - at most 32
     - 10
     - 10
     - 10
     - 10
     - 10
     - ``cal``
   * - Held code against the static sweep (steps)
     - at most 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - ``cal``
   * - Searches failing with a code held at another supply and temperature extreme
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - ``cross``

.. list-table::
   :header-rows: 1
   :widths: 45 20 20 15

   * - Figure
     - Limit
     - Value
     - Bench
   * - Supply power at 50 MHz on random data, tt (mW)
     - at most 0.7
     - 0.568
     - ``power``
   * - Master-line refill after a miss in both segments (Cm VDD)
     - at most 0.65
     - 0.513 at tt (Cm 87.0 fF, of which 18.7 fF is extracted wiring)
     - ``refill``
   * - Critical-row yield at ss_cold, 40 mismatch samples, code from the nominal circuit
     - at least 0.975
     - 1.0 (40 of 40, smallest margins 904 ps in segment 0 and 890 ps in segment 1)
     - ``yield``
   * - Model search time against the transistors, tt (%)
     - at most 10
     - 0.20 (1.402 against 1.404 ns)
     - ``model``

In the ``cross`` row the smallest margin is 75 ps, at fs_hot, between a miss's FML reaching 0.2 VDD
and the strobe. The power figure covers the macro's own supply and precharge supply, without the
logic. ``top`` runs at ngspice's trtol of 3 and ``cal`` at 1, and the held code differs by one step at
tt and fs_hot, where the replica race at the first passing code is within the step-size noise.
``refill`` and ``power`` hold their words from power-up. The refill read 0.477 Cm VDD at ss_cold
and 0.504 at ff_hot on the extracted array (``signoff sim`` of 9f5d06d, outside CI).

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

Stage delays of a far-end single-bit miss from the ``model`` bench, which characterises each stage on
the reduced deck (critical row, replicas, delay line, timing and search-line drivers) at the code the
nominal calibration holds. The tt column is from the CI run named above; the ss_cold column, the path bench
at the slow corner, is from ``signoff sim signoff/heist_tag.toml model --corner ss_cold`` on the
same circuits.

.. list-table::
   :header-rows: 1
   :widths: 50 20 20

   * - Stage (ns)
     - tt
     - ss_cold
   * - clk pin to EVAL
     - 0.252
     - 0.366
   * - EVAL to START of the delay line
     - 0.128
     - 0.208
   * - EVAL to the far-end search line
     - 0.116
     - 0.170
   * - search line to SML past the pull-down threshold
     - 0.157
     - 0.405
   * - SML past the threshold to FML at VDD/2
     - 0.240
     - 0.652
   * - SML past the threshold to FML at 0.2 VDD
     - 0.312
     - 0.898
   * - START to STB at the held code (1 at tt, 9 at ss_cold)
     - 0.697
     - 2.651
   * - strobe buffer
     - 0.136
     - 0.213
   * - sense latch, STB to match output
     - 0.189
     - 0.287
   * - search time, model
     - 1.402
     - 3.725
   * - search time, transistors of the reduced deck
     - 1.404
     - 3.724

Delay line
----------

The delay line is one current-starved stage with a binary trim of 15 unit capacitors of 5.3 fF, then an offset
stage on the tracking current alone. The replica strobe STBR is taken after the trimmed stage and
the array strobe STB after the offset stage, so the offset covers the critical row's spread and the
drift of a held code between supply and temperature extremes. The bias draws 31 uA at tt, which
the power figure includes. Figures from ``blk_dline``:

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
     - 0.178
     - 0.298
     - 0.130
     - 0.240
     - 0.155
   * - D(15), START to STBR at code 15
     - 0.602
     - 1.453
     - 0.306
     - 0.858
     - 0.475
   * - smallest step between codes
     - 0.016
     - 0.051
     - 0.007
     - 0.027
     - 0.012
   * - largest step between codes
     - 0.031
     - 0.088
     - 0.013
     - 0.049
     - 0.024
   * - tap offset, STBR to STB
     - 0.651
     - 1.892
     - 0.354
     - 0.914
     - 0.527
   * - STB pulse width
     - 0.394
     - 0.630
     - 0.318
     - 0.530
     - 0.356

.. image:: img/dline_delay.png

.. image:: img/search_time.png

.. image:: img/yield_margin.png

The plots are drawn by ``make plots`` (``scripts/plot_datasheet.py``) from the run named above.

Limitations
-----------

- Only the array is drawn. The periphery is simulated as schematics with estimated wire loads, and
  the reduced decks of ``yield``, ``cross`` and ``model`` still use the schematic cells with typed-in
  loads.
- At tt, ff_hot and sf_cold code 0 already passes, so the held code sits at the bottom of the range
  and the guard step is the only quantization margin left there.
- The search time at ss_cold (3.82 ns) misses the 3 ns goal, because the trim units and the tap
  offset were enlarged so that a code held at one supply and temperature extreme still reads at the
  others, and so that the range reaches fs at 1.62 V. At the nominal ss_cold condition the strobe
  then comes 1.6 ns after a miss's FML has reached 0.2 VDD (``model``, ``model_margin_ps``), so most
  of that offset is slack there.
