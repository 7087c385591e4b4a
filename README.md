# heist-tag

heist-tag is a 16-word by 16-bit binary CAM macro on SKY130 for the tag lookup of a translation buffer.
Each word's master match line is split into two segments of eight bits, each with a slave line that
takes the master's charge when one of its cells mismatches. The final match line falls once a slave
line passes its pull-down's threshold, and a self-timed strobe latches it. Two replica words let the
logic find, at reset, the shortest strobe delay that still reads a far-end single-bit miss correctly,
and hold that 4-bit code with one guard step.

```
            key  wdata waddr se we        rst_n
             |     |     |    |  |          |
         +---v-----v-----v----v--v----------v---+
         | ht_ctrl (SystemVerilog)               |   calibration search, input multiplexers,
         | calibration, acceptance, trim         |   match_valid, cal_done, cal_fail, cal_code
         +---+-----+-----+----+--+------^-------+
             |key_i|wd_i |row_i se_i we_i  | rep_o[1:0]      code_i[3:0]
   clk ------+-----+-----+----+--+------|----------------------+
         +---v-----v-----v----v--v------|----------------------v----+
         | heist_tag_core                |                           |
         |  ht_timing --> EVAL, LATG, LATW, PRE_N, SMLRST, WLEN, START |
         |  ht_sldrv x16 --> SL/SLB     ht_wrdrv --> BL/BLB, WL      |
         |  ht_array: 18 rows x 16 ht_cell, one ht_spine a row         |
         |     rows 0-15 words, row 16 replica A, row 17 replica B     |
         |  ht_dline (4-bit trim) --> STBR (replicas), STB (words)     |
         |  ht_fml x18: FML precharge, keeper, strobed latch           |
         +----------------------------+-------------------------------+
                                      v
                                  match[15:0]
```

## Results

The array is drawn, and every whole-circuit bench (`top`, `refill`, `power`, `model`) and the `array`
bench simulate its extracted netlist (Magic, capacitance only). That netlist is the project's own: the
build moves each of the 6,394 capacitors under 0.01 fF (27.7 of 2,261 fF) to ground at its own nets
(`scripts/thin_extraction.py`, the cell's `extracted` key), so every net keeps its total. The other
blocks are still schematics with estimated wire loads, and the kit's standard cells inside them
(dlxtn_1, buf_1, and2_4, and3b_1, inv_1, inv_2, inv_4) are simulated from the kit's layout, extracted
with capacitance, in every bench. The benches' own input drivers (buf_2, clkbuf_4) are the kit's SPICE.
The reduced decks of `yield`, `cross` and `drift` use the schematic cells with each net's extracted
wiring from the same netlist, and real cells and sense latches for the other words on the two columns
of the judged misses. `top` calibrates, sweeps four codes around its held code on the trim override,
releases it and runs the pattern, so one calibration a corner gives the pattern and the calibration
rows. `refill` and `power` drive the core's inputs without the logic, with code 6 on the trim inputs
(the code the calibration holds at tt), and hold their words from power-up. Every sense latch buffers
its own strobe, so the replicas on STBR and the array on STB decide at the same point of their
strobes, about 90 to 150 ps after its midpoint. `blk_fml` measures that point as each latch's setup
time, and the `yield`, `drift` and `model_margin` margins and verdicts are read there. Unless a row
names another run, each figure is from the `.ci/run` made on a clean clone of 86a28d3 with an empty HOME,
pinned to two cores of this machine (`taskset -c 0,1 bash .ci/run`), at the corner given. CI makes the
whole table again. The datasheet (`doc/datasheet.rst`) has the figures by corner.

| Row | Limit | Figure | Corner | Run | View |
|---|---|---|---|---|---|
| Search time, latest output of the timed cycles, either edge | at most 5 ns | 3.60 ns (tt 1.66, ff_hot 1.13, sf_cold 2.25, fs_hot 1.47) | ss_cold worst | `top` | extracted array |
| Pattern after calibration, wrong outputs (typical) | 0 | 0 | tt | `top` | extracted array |
| Pattern after calibration, wrong outputs | 0 | 0 | all five | `top` | extracted array |
| Yield, 40 mismatch samples of the critical row, a far-end miss in each segment | at least 0.975 | 1.0 (40 of 40 at code 7, smallest margins 702 ps in segment 0 and 737 ps in segment 1, at the latch's decision point) | ss_cold | `yield` | schematic, extracted wiring |
| Master-line refill after a miss in both segments, word 0's own | at most 0.65 Cm VDD | 0.439 (Cm 87.0 fF, of which 18.7 fF extracted wiring) | tt | `refill` | extracted array |
| Calibration settling | at most 32 cycles | 10 cycles | all five | `top` | extracted array |
| Calibrated code against the sweep | at most 1 step | 0 steps at all five (held codes 6, 6, 4, 4, 7) | all five | `top` | extracted array |
| First passing code of the calibration (project row) | 1 to 13 | 5, 5, 3, 3 and 6 at tt, ss_cold, ff_hot, sf_cold and fs_hot | all five | `top` | extracted array |
| Supply power of the macro, 50 MHz, random data: core on transistors and routed logic | at most 0.7 mW | 0.661 mW (core 0.586 at code 6, routed logic 0.075) | tt | `power` | extracted array, kit cells as drawn; routed logic at tt Liberty with gate-level activity |
| Model search time against the transistors | at most 10 % | 4.50 % (1.694 against 1.621 ns, held codes 9 and 6) | tt | `model` | model and extracted macro |
| Model's held code against the macro's (project row) | at most 1 step | 3 steps (held codes 9 and 6; margin at the macro's code 437 ps) (open) | tt | `model` | model and extracted macro |
| Model's predicted margin at its held code, at the latch's decision point (project row) | at least 300 ps | 335 ps (tt 516, ss_cold 1256, sf_cold 761, fs_hot 425) | ff_hot worst | `model_margin` | model |
| Setup times of the array and replica latches, difference (project row) | at most 20 ps | 7.2 ps (tt 2.1, ss_cold 7.0, ff_hot 0.9, fs_hot 0.4) | sf_cold worst | `blk_fml` | schematic |
| Phase order at both clock edges, at 0.1 and 0.9 VDD | at least 0.001 ns | 0.085 ns (falling edge 0.158 ns) | ff_hot worst | `blk_sldrv` | schematic |
| Logic testbenches, failures and unknown bits after reset | 0, 0 | 0, 0 | none | `logic` (Icarus, SystemVerilog and cocotb) | RTL |
| Routed logic, setup and hold slack, violations | at least 0 ns, 0 | 0.24 ns, 0.27 ns, 0 | ss 1.60 V -40 C and ff 1.95 V -40 C Liberty, 5 % derate | `flow` | routed |
| Code held at one supply and temperature extreme, used at another (project row) | 0 failures | 0 (smallest margin 92 ps at STB's midpoint, at fs_hot) | all five processes | `cross` | schematic, extracted wiring |
| Code held at 1.62 V and -20 C, used at 1.62 V and 85 C, 40 mismatch samples, both far-end misses (project row) | at least 0.975 | 1.0 (40 of 40 at code 6; smallest margins 61 ps in segment 0 and 50 ps in segment 1, at the latch's decision point) | fs_hot | `drift` | schematic, extracted wiring |
| Extracted array alone, wrong reads (`signoff/ht_array.toml`) | 0 | 0 | tt, ss_cold, ff_hot | `array` | extracted array |
| DRC (KLayout, Magic), LVS, layout fault | clean, match, caught | clean, match, caught (area 5037 um2) | | `signoff run signoff/ht_array.toml` | layout |

In that run `signoff run signoff/ht_array.toml` ended in SIGNOFF PASS and `signoff run
signoff/heist_tag.toml` in SIGNOFF OPEN: 29 of 30 rows were met, the open one (the model's held code)
is on the pending list, and the three planted faults were caught. The run exited 0 and pytest passed
423 tests.

The power figure is the macro's: the core's supply and precharge supply on transistors, with the kit
cells as drawn, plus the routed logic's power over the same twelve searches, which the bench's post
takes from the routed netlist of the build (a gate-level simulation in Icarus, then OpenSTA at the
typical Liberty). It is 0.661 mW against at most 0.7 mW. With the kit cells from their plain netlists
the core read 0.607 mW, and as drawn 0.650 mW, which with the logic's 0.075 mW missed the row (0.725
mW, `signoff sim` of de08fc6 at code 8). The write-data and row latches now open only in a cycle that
writes, which took 0.059 mW off the core (design notes, periphery). The delay-line bias draws 23 uA at
tt (`blk_dline`, the whole block at rest).

With the kit cells as drawn, START comes later behind its and3b_1 (EVAL to START 0.176 against 0.128
ns at tt in the model's block deck), so every corner holds a code about two steps lower than before
(held codes 6, 6, 4, 4 and 7 against 8, 7, 6, 4 and 9 in the `.ci/run` of f56f8f0), and the search
time moved by under 0.07 ns (1.66, 3.60, 1.13, 2.25 and 1.47 ns at tt, ss_cold, ff_hot, sf_cold and
fs_hot, against 1.67, 3.60, 1.12, 2.18 and 1.47). The search time is set by a word turning from miss
to match at every corner, and misses the 3 ns stretch goal at ss_cold by 0.60 ns. The first passing
code lies between 3 and 6 at the five corners, and `cross` finds it at code 0 at sf with 1.98 V, so no
trim is left below it there. `cross` still reads its levels and margins at STB's midpoint, ahead of
the latch's decision point, so its figure is stricter than the latch. Its smallest margin, 92 ps at
fs_hot, is for a code held at 1.62 V and -20 C and used at 1.62 V and 85 C, the pair that `drift`
judges. The refill figure is word 0's own: the difference of a miss and a match cycle, less that of a
reference pair on which word 0 misses in both cycles while the key changes in the same two bits. The
old figure (`pair_ratio`) read 0.515. At the bench's time-step settings the figure carries about 0.03
of integration noise (design notes, delay line).

That run took 101 minutes 20 s on two cores, within the 110 minutes of the budget, and 191 CPU-minutes
of user and system time. The sign-off of `heist_tag` took 5061 s for its `spec` check and 723 s for its
faults, and that of `ht_array` 181 s in all. The benches' ngspice time was 147 CPU-minutes: `top` 45,
`cross` 32, `yield` 18, `drift` 15, `model_margin` 9, `model` 8, `power` 4, `refill` 3, `array` 3 and the
block benches 9. ngspice's heap is backed by huge pages through glibc's malloc tunable (design notes,
CI cost). No 8-core run was made of this tree, so the 8-core target of 45 minutes and 150 CPU-minutes
stays on the pending list.

Runs outside the CI run above, with `signoff sim` unless a row names another command, each named by
commit:

| Run | Result |
|---|---|
| `power` at tt on de08fc6, the landed circuit with the kit cells as drawn and the logic added | core 0.6501, logic 0.075, macro 0.7251 mW against at most 0.7 mW, the row missed |
| Scratch copies of the `power` deck at tt with one supply a block, 2eb5106 (kit cells plain) and de08fc6's circuit (kit cells as drawn) | write drivers 0.020 and 0.046 mW, core 0.607 and 0.651 mW (design notes, periphery) |
| `power` at tt on a copy of d6da698 with code 8 on the trim inputs | core 0.5912, macro 0.6662 mW |
| `blk_sldrv` and `blk_wrdrv` at all five corners on de08fc6 and on d6da698 | phase order 0.115 and 0.085 ns at ff_hot, EVAL 25 ps earlier at tt with LATG lighter, the write latches opening 0.36 to 0.69 ns after WL0 falls, 0 wrong cells in both |
| `drift` at fs_hot on d6da698 | 40 of 40 at code 6 |
| `.ci/run` of d6da698 on all eight cores of this machine | 108 minutes 13 s, 401 CPU-minutes; the latch setup failed at ss_cold on a probe left at mid-rail (design notes, match path) |
| `blk_fml` and `model_margin` at ss_cold, and `yield` with its 40 samples, on ad381f2 | setups -131.4 and -124.3 ps, model margin 1255.7 ps, yield 40 of 40 at code 7 |
| `top` at tt of 2eb5106 alone on one core, and of 2eb5106 and d6da698 side by side | 872 s; 980 and 1002 s, the same figures as in CI |
| `top` at tt and ss_cold on d6da698 without and with `GLIBC_TUNABLES=glibc.malloc.hugetlb=1`, four side by side | 1054 against 851 s and 1094 against 947 s, every figure the same (design notes, CI cost) |
| The model's strobe deck at tt and ff_hot on d6da698 with a largest step of 25, 100 and 250 ps | 100 ps moved the replica tap by up to 41 ps, so the step stays at 25 ps |
| `top` at all five corners on b78e26e without and with the extraction that moves capacitors under 0.01 fF to ground, side by side, and with `reltol=2e-3` added | the extraction lever kept outputs, code errors and held codes (fs_hot 10 to 11 on its boundary) and took 0.87 to 0.93 of the CPU time; `reltol=2e-3` moved the held code at sf_cold from 6 to 5, so it is not used (design notes, CI cost) |
| `blk_fml` at all five corners on the landed circuit (b78e26e with the new bench) | setup times differ by 17.7, 52.7, 2.8, 58.3 and 1.0 ps at tt, ss_cold, ff_hot, sf_cold and fs_hot |
| `top` at all five corners with the local strobe buffers and a base capacitor of six unit steps (scratch tree) | first passing codes 2, 1, 0, 0 and 3, so the base capacitor became one unit step |
| `flow` with the calibration registers' clock gated after calibration (scratch branch) | logic 0.110 mW against 0.097 mW, setup slack -0.70 ns, not used |
| `refill` at ss_cold and ff_hot, 9f5d06d (delay line before its bias was rebuilt) | 0.477 and 0.504 Cm VDD (Cm 87.9 and 86.0 fF) |
| `make crossings` (block benches, schematic), 9f5d06d (delay line before its bias was rebuilt) | every block row met at the four crossings |
| `make bridge-sweep` (`top` at ss_cold, ff_hot and fs_hot, logic output delay 1 ps, 0.5 ns and 1 ns), 9f5d06d (delay line before its bias was rebuilt) | 0 wrong outputs in all nine runs |
| `top` at every corner on the schematic array (`--schematic`, power-up state renamed to its nodes in a scratch copy), 3b42af3 | 0 wrong outputs; search time 1.41, 2.89, 1.00, 1.95 and 1.21 ns at tt, ss_cold, ff_hot, sf_cold and fs_hot (held codes 1, 2, 1, 1, 1) |
| `power` and `refill` at tt on the schematic array, the same way, 3b42af3 | 0.494 mW and 0.460 Cm VDD (Cm 68.4 fF, ratio computed from the waveform with `measure.refill_ratio`, since the post looks for extracted wiring) |
| The first 16 cycles of `top` (calibration and sweep) at trtol 1, all five corners, scratch copies of 7beb941 | held codes 1, 6, 1, 1, 3, first passing codes 0, 5, 0, 0, 2, code errors 0 at every corner (at trtol 3 fs_hot holds 2 with an error of 1) |
| `blk_sldrv` at the four crossings (`benches/crossings.toml`), 05ff62a | every block row met; smallest order margin 0.077 ns (ff_hot with high passives), idle search line at most 0.0007 VDD |
| `cross` at all five corners and `yield` at ss_cold, b9d3afd | 0 failures (worst margin 32 ps, at fs_hot) and 40 of 40 (smallest margins 543 and 487 ps), as in CI |
| The first 16 cycles of `top` at trtol 1 at fs_hot, scratch copy of 4a9e60d | held code 11, sweep failing at 8 and 9 and passing at 10 and 11, code error 0 (at trtol 3: held 10, error 1) |
| `blk_dline` at fs, D(15) at 1.62 V and -20 C and at 1.98 V and 85 C, scratch variants of the delay line made while 4a9e60d was designed | bias before the cut 2.42 and 0.591 ns; the committed series pair 3.09 and 0.559 ns; parallel pair with the 0.5 um PMOS 1.83 and 0.539 ns; one 0.7 um pull-down 1.80 and 0.509 ns |
| `refill` deck at tt and code 8 on 4a9e60d and on a7835ec (before the bias cut), scratch copies with more saved nodes and tighter steps | 0.488 and 0.440 Cm VDD at the bench's settings; 0.467 and 0.445 with a 20 ps maximum step; 0.449 and 0.449 with that step, reltol 1e-4 and no bypass |

The rows not yet met, and the parts not yet built, are listed with their reasons in
`signoff/pending`.

## Layout

The array is drawn by `layout/ht_array.py` with klayout.db under the kit's logic rules, and signed off
alone by `signoff run signoff/ht_array.toml` (DRC in KLayout and Magic, LVS in Netgen, capacitance
extraction in Magic). It holds three cells:

| Cell | Size (um) | Contents |
|---|---|---|
| `ht_cell` | 2.90 x 4.30 | compare stacks (lvt) next to the ground rail and p-tap, storage devices above, pull-ups under the supply rail and n-tap |
| `ht_dummy` | 2.90 x 4.30 | the same devices with every signal on VGND; the word line passes over it |
| `ht_spine` | 12.45 x 4.30 | slave-line resets, two-finger lvt FML pull-downs, the 3.5 x 2 um MOS capacitor, the master-line precharge |

Rows are mirrored in pairs about their shared rails, and segment 1 is mirrored about the spine, so
bit 0 and bit 15 are the far ends of their segments. Every word and both replicas use the same cells;
the replicas are rows 16 and 17, at the far end of the search lines, whose pins are on the bottom
edge with the bit lines and the spine's PRE_N, SMLRST and VPRE (met2). The word lines are pinned on
the left edge (met1) and the FMLs on the right edge (met3). A dummy column stands at each edge. The
drawn area is 5037 um2 (the `lvs` figure), or 19.7 um2 per stored bit.

![ht_array](doc/img/ht_array.png)

## Blocks

| Block | File | Contents |
|---|---|---|
| `ht_cell` | `netlist/ht_cell.sp` | 6T storage and two lvt compare stacks, search-line device on the MML side |
| `ht_spine` | `netlist/ht_spine.sp` | MML precharge, MOS capacitor, SML resets, two lvt FML pull-downs |
| `ht_fml` | `netlist/ht_fml.sp` | FML precharge, keeper, local strobe buffer, strobed set/reset latch, output driver |
| `ht_dline` | `netlist/ht_dline.sp` | code latches, tracking bias, current-starved chain with binary trim, replica and array strobes |
| `ht_sldrv` | `netlist/ht_sldrv.sp` | key latch and SL/SLB drivers for one bit |
| `ht_wrdrv` | `netlist/ht_wrdrv.sp` | write-data latches and bit-line drivers, row latches and word-line drivers |
| `ht_timing` | `netlist/ht_timing.sp` | se/we latches, the phase generation and the write latches' enable |
| `ht_array` | `netlist/ht_array.sp`, `layout/ht_array.py` | 18 rows and the edge dummies, written by `scripts/gen_netlists.py`; drawn by a klayout.db script |
| `heist_tag_core` | `netlist/heist_tag_core.sp` | the analog macro, written by `scripts/gen_netlists.py` |
| `ht_ctrl` | `rtl/ht_ctrl.sv` | the logic, co-simulated through d_cosim with Verilator |

## Tools

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic, Netgen, KLayout with
its Python module, OpenROAD-flow-scripts under
`$FLOW_HOME`, Python 3 with numpy, pytest, cocotb and matplotlib, the SKY130 kit under `$PDK_ROOT`,
and the `signoff` command, which judges every row of the
specification. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in
SIGNOFF OPEN has every failure on the pending list.

## Use

| Command | What it does |
|---|---|
| `make test` | builds the co-simulation library and runs the tests (the project's test command) |
| `make typ` | the whole circuit at tt: calibration, then the typical write and search pattern |
| `make corners` | the same at every corner |
| `make cal CORNER=ss_cold` | `top` at one corner: the logic's own calibration, a static sweep of four codes around its held code, then the pattern |
| `make mc VDD=1.62 T=-20` | the yield bench with its mismatch samples at the slow corner |
| `make blocks` | every block bench at every corner |
| `make crossings` | every block bench at the crossings beyond the corners |
| `make bridge-sweep` | the whole-circuit pattern at ss_cold, ff_hot and fs_hot with the logic's output delay from 1 ps to 1 ns |
| `make model-check` | the model's search time against the extracted macro's at tt |
| `make logic` | the logic through the kit's OpenROAD flow into `build/flow/orfs` (part of `make all`) |
| `make flow` | the routed logic's slow and fast timing, routing checks and power at tt |
| `make layout` | draws the array into `build/layout/ht_array.gds` and its picture into `doc/img/ht_array.png` |
| `make plots` | the datasheet's plots from the last whole sign-off run |
| `signoff run signoff/heist_tag.toml` | the whole sign-off of the macro, as CI runs it |
| `signoff run signoff/ht_array.toml` | DRC, LVS and extraction of the drawn array, its `array` bench and the layout fault |

The logic sees the macro's inputs through flat vectors, because ngspice's Verilator shim maps at most
32 bits per port. `make` checks that Verilator kept the port order that the benches' bridge lists
assume.
