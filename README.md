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
         +---v-----v-----v----v--v------|----------------------v---+
         | heist_tag_core                |                          |
         |  ht_timing --> EVAL, LATG, PRE_N, SMLRST, WLEN, START     |
         |  ht_sldrv x16 --> SL/SLB     ht_wrdrv --> BL/BLB, WL     |
         |  ht_array: 18 rows x 16 ht_cell, one ht_spine a row        |
         |     rows 0-15 words, row 16 replica A, row 17 replica B    |
         |  ht_dline (4-bit trim) --> STBR (replicas), STB (words)    |
         |  ht_fml x18: FML precharge, keeper, strobed latch          |
         +----------------------------+------------------------------+
                                      v
                                  match[15:0]
```

## Results

Every figure below is from a schematic simulation (no block is drawn yet) of the named bench, from
the whole `signoff run signoff/heist_tag.toml` that `.ci/run` made on a clean clone of the revision
that set the delay line's trim units to 5.3 fF (8e04d57), at the corner given; the revisions after
it change no circuit. CI makes the whole table again. The datasheet (`doc/datasheet.rst`) has the figures by corner.

| Row | Limit | Figure | Corner | Run | View |
|---|---|---|---|---|---|
| Search time, far-end single-bit miss | at most 5 ns | 3.62 ns (tt 1.40, ff_hot 0.92, sf_cold 1.89, fs_hot 1.23) | ss_cold worst | `top` | schematic |
| Pattern after calibration, wrong outputs (typical) | 0 | 0 | tt | `top` | schematic |
| Pattern after calibration, wrong outputs | 0 | 0 | all five | `top` | schematic |
| Yield, 40 mismatch samples of the critical row | at least 0.975 | 1.0 (40 of 40, smallest margin 905 ps) | ss_cold | `yield` | schematic |
| Master-line refill after a miss in both segments | at most 0.65 Cm VDD | 0.434 (Cm 78.0 fF) | tt | `refill` | schematic |
| Calibration settling | at most 32 cycles | 10 cycles | all five | `cal` | schematic |
| Calibrated code against the sweep | at most 1 step | 0 steps | all five | `cal` | schematic |
| Supply power, 50 MHz, random data | at most 0.7 mW | 0.466 mW | tt | `power` | schematic |
| Model search time against the transistors | at most 10 % | 0.20 % | tt | `model` | model and schematic |
| Logic testbenches, failures and unknown bits after reset | 0, 0 | 0, 0 | none | `logic` (Icarus, SystemVerilog and cocotb) | RTL |
| Routed logic, setup and hold slack, violations | at least 0 ns, 0 | 0.24 ns, 0.26 ns, 0 | ss 1.60 V -40 C and ff 1.95 V -40 C Liberty, 5 % derate | `flow` | routed |
| Code held at one supply and temperature extreme, used at another (project row) | 0 failures | 0 (smallest margin 116 ps, at fs_hot) | all five processes | `cross` | schematic |

The stretch goals: calibration settles in 10 cycles (goal 16), and the search time misses the 3 ns
goal at ss_cold (3.62 ns), because the trim units and the tap offset were enlarged so that a code
held at one supply and temperature extreme reads at the others. The held code is 1 at tt, ff_hot and
sf_cold, 3 at fs_hot and 8 at ss_cold, so code 0 already passes at three corners and the delay line's
range does not centre the first passing code. The power figure excludes the co-simulated logic.
Refill at ss_cold and ff_hot (0.442 and 0.470), every block bench at four crossings beyond the
corners (`make crossings`), and the whole-circuit pattern with the logic's output delay at 1 ps,
0.5 ns and 1 ns at ss_cold, ff_hot and fs_hot (`make bridge-sweep`) were run once outside CI on the
same circuits; every block row held, and all nine bridge runs gave 0 wrong outputs, with the
search time within 6 ps of the CI run at each corner.

The rows not yet met, and the parts not yet built, are listed with their reasons in
`signoff/pending`.

## Blocks

| Block | File | Contents |
|---|---|---|
| `ht_cell` | `netlist/ht_cell.sp` | 6T storage and two lvt compare stacks, search-line device on the MML side |
| `ht_spine` | `netlist/ht_spine.sp` | MML precharge, MOS capacitor, SML resets, two lvt FML pull-downs |
| `ht_fml` | `netlist/ht_fml.sp` | FML precharge, keeper, strobed set/reset latch, output driver |
| `ht_dline` | `netlist/ht_dline.sp` | code latches, tracking bias, current-starved chain with binary trim, replica and array strobes |
| `ht_sldrv` | `netlist/ht_sldrv.sp` | key latch and SL/SLB drivers for one bit |
| `ht_wrdrv` | `netlist/ht_wrdrv.sp` | write-data latches and bit-line drivers, row latches and word-line drivers |
| `ht_timing` | `netlist/ht_timing.sp` | se/we latches and the phase generation |
| `ht_array` | `netlist/ht_array.sp` | 18 rows with wire loads, written by `scripts/gen_netlists.py` |
| `heist_tag_core` | `netlist/heist_tag_core.sp` | the analog macro, written by `scripts/gen_netlists.py` |
| `ht_ctrl` | `rtl/ht_ctrl.sv` | the logic, co-simulated through d_cosim with Verilator |

## Tools

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, OpenROAD-flow-scripts under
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
| `make cal CORNER=ss_cold` | the static code sweep, then the logic's own calibration, at one corner |
| `make mc VDD=1.62 T=-20` | the yield bench with its mismatch samples at the slow corner |
| `make blocks` | every block bench at every corner |
| `make crossings` | every block bench at the crossings beyond the corners |
| `make bridge-sweep` | the whole-circuit pattern at ss_cold, ff_hot and fs_hot with the logic's output delay from 1 ps to 1 ns |
| `make model-check` | the model's search time against the transistors' at tt |
| `make flow` | the logic through the kit's OpenROAD flow, with slow and fast timing |
| `make plots` | the datasheet's plots from the last whole sign-off run |
| `signoff run signoff/heist_tag.toml` | the whole sign-off, as CI runs it |

The logic sees the macro's inputs through flat vectors, because ngspice's Verilator shim maps at most
32 bits per port. `make` checks that Verilator kept the port order that the benches' bridge lists
assume.
