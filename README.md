# kousa

kousa is the read path of a 16-word by 8-bit differential mask ROM on IHP SG13G2, built from sg13_lv
devices only. It boots a microcontroller from 0.9 V. Every bit is a pair of complementary columns with
exactly one cell contacted, so each read develops a split of known sign with no reference. A replica
bitline times the sense enable, and eight coupling-suppressed latch amplifiers turn the split into rail
levels. A SPEED pin selects fast mode (1.08 to 1.32 V, fewer cells of development) or low-voltage mode
(0.9 to 1.32 V, a longer development time).

```
 CLK RST_N A[3:0] SPEED
  |     |     |     |
 +-------------------+ ADDR, ADDR_N +-------------+ WL[15:0] +--------------------+
 | rom_ctrl          |------------->| row_decoder |--------->| rom_array 16 x 16  |
 | reset sync, flops |              +-------------+          | precharge, equalise|
 +-------------------+                  ^ WLEN               +--------------------+
   | FAST, RESET_N                      |                     BL[7:0] | BLB[7:0]
   v                                    |                             v
 +--------------------------------------+---+  SAE_N  +--------------------------+
 | replica_timing: start flop, replica      |-------->| sa_row: 8 x sense_amp    |
 | column and wordlines, detectors, done    |         +--------------------------+
 +------------------------------------------+              DL[7:0] | DLB[7:0]
   | PCH_N to rom_array                                            v
                                             RESET_N --> +--------------------------+
                                                         | out_row: 8 x out_latch   |--> DOUT[7:0]
                                                         +--------------------------+
```

## Results

The datasheet (`doc/datasheet.rst`) gives every row with its corner, margin and run. The read, power-up,
standby and model benches simulate the drawn array, replica column and sense-amplifier row as extracted
from their layouts (wiring capacitance, `parasitics = "c"`), and rom_ctrl as routed by the OpenROAD flow
with its extracted wire loads. The offset, decisions and order benches simulate the extracted
sense-amplifier row with out_row. The row decoder, the replica logic and out_row are still schematics
with estimated wire loads. The coupling bench
simulates the sense_amp schematic, as the specification sets it, with the drawn row's wiring as its
estimates, coupling capacitors included. The drawn row passes the kit's DRC and LVS in `signoff run
signoff/sense_row.toml`, and in every amplifier each net couples to DL as its mirror couples to DLB
within 0.02 fF (`make balance`, `doc/layout.rst`).

`signoff run signoff/column.toml` checks DRC and LVS of the drawn array, its walking-bit copy and the
replica column, and holds rows on the extracted array and column with schematic leaves around them: the
column discharge with the amplifier row on the bitlines, 186 to 441 mV/ns against at least 120 mV/ns over
its three corners and 126 mV/ns at ss, 0.9 V, 125 C, a row of its own, and the replica's enable delay, wordline to SAE_N, against its share of the access in
each mode, with 0.50 ns to spare at ss, 1.08 V, 125 C in fast mode (`doc/array_layout.rst`). Its planted
fault, an array script that reads each word from its top bit, fails LVS of rom_array.

<img src="doc/sa_row_layout.png" alt="sa_row as drawn" width="52%"> <img src="doc/column_stack_layout.png" alt="sa_row with rom_array above it and rt_column beside the array" width="40%">

sa_row as drawn (left) and the column stack (right): sa_row with rom_array abutted above it and rt_column
beside the array, plotted by `make plots` from the GDS that `make layout` builds from the layout scripts
of 5d025b1 (sa_row) and 787a707 (array and column).

The figures below come from the `signoff run` of CI on a clean clone of 5903c67 (see Runtime).

| Row | Limit | Typical (tt) | Worst corner | Level | Run |
|---|---|---|---|---|---|
| function_typical, function_corners | 0 wrong bits | 0 in both modes | 0 at all five corners in both modes | extracted array, column and row | read |
| access_fast | at most 4 ns | 2.10 ns | 3.24 ns at ss_cold, 1.08 V | extracted array, column and row | read |
| access_lv | at most 15 ns | 2.34 ns | 6.41 ns at ss_cold, 0.9 V | extracted array, column and row | read |
| split | at least 80 mV | 159 mV fast, 235 mV low-voltage | 147 mV at sf_cold, fast mode | extracted array, column and row | read |
| offset_sigma | at most 10 mV | 4.94 mV at -40 C, 4.87 mV at 125 C (0.9 V, 50 samples) | only typical process | extracted row | offset |
| coupling_fraction | at least 90% | 805% (0.9 V, -40 C) | 676% at sf (0.9 V, -40 C) | schematic | coupling |
| energy | at most 3 pJ | 2.72 pJ per access (1.2 V, fast mode) | only typical | extracted array, column and row | read |
| model_agreement | at most 10% | 1.01% fast, 0.66% low-voltage | 2.78% at ss_cold, low-voltage mode | model against extracted blocks | model |
| logic_bench, logic_reset | 0 | 0 failed checks, 0 unknown outputs | no corner | RTL in Icarus | logic |
| flow_setup, flow_hold, flow_violations | at least 0 ns, 0 | | 0.177 ns setup (slow), 0.132 ns hold (fast), 0 violations | routed rom_ctrl | flow |
| standby_leakage (stretch) | at most 2 uA | | 6.41 uA at ff_hot, 1.32 V, 125 C, unmet | extracted array, column and row | standby |
| wrong_decisions (stretch) | reported | 0 wrong in 100 samples of eight decisions at -40 C and at 125 C (0.9 V, 25 mV) | only typical process | extracted row | decisions |
| access_fast_ss_hot (own) | at most 4 ns | | 3.49 ns at ss, 1.08 V, 125 C | extracted array, column and row | read |
| split_fast_ss_hot (own) | at least 80 mV | | 138 mV at ss, 1.08 V, 125 C | extracted array, column and row | read |
| model_agreement_fast_ss_hot (own) | at most 10% | | 0.86% at ss, 1.08 V, 125 C | model against extracted blocks | model |
| model_agreement_less_dec (own) | at most 10% | 1.83% fast, 1.30% low-voltage | 4.09% at ss_cold, low-voltage mode | model against extracted blocks | model |
| model_agreement_less_dec_fast_ss_hot (own) | at most 10% | | 1.72% at ss, 1.08 V, 125 C | model against extracted blocks | model |
| offset_margin (own) | at most 20 mV | 17.7 mV | 18.8 mV at ff_hot (mean 0.57 mV, sigma 6.09 mV) | extracted row | model |
| offset_margin_high_cold (own) | at most 20 mV | | 18.1 mV at ff, 1.32 V, -40 C (mean 0.29 mV, sigma 5.93 mV); 17.6 mV at sf | extracted row | model |
| order_vs_lead (own) | at least 50 ps | 86.4 ps | 71.9 ps at ff_hot | extracted row | order |
| order_vs_lead_ff_cold (own) | at least 50 ps | | 56.7 ps at ff, 1.32 V, -40 C (16 samples, 56.7 to 60.8 ps) | extracted row | order |
| dout_held (own) | at most 10% of VDD | 0.0028% | 0.0081% at ff_hot | extracted row | order |
| dout_held_ff_cold (own) | at most 10% of VDD | | 0.0054% at ff, 1.32 V, -40 C (16 samples) | extracted row | order |
| offset_sigma_short (own) | at most 10 mV | 4.37 mV (0.9 V, -40 C, 10 samples) | only typical process | extracted row | offset |
| function_walking (own) | 0 wrong bits | 0 in both modes (walking-bit image) | only typical | extracted array, column and row | read_walking |
| function_walking_short (own) | 0 wrong bits | 0 in fast mode (words 1 and 3 of the walking-bit image) | only typical | extracted array, column and row | read_walking_short |
| power_up (own) | 0 wrong bits | | 0 at ss_cold, 0.9 V, words 0, 5 and 10 after a supply ramp with RST_N low (first access 6.28 ns) | extracted array, column and row | power_up |
| energy_target (own, stretch) | at most 2.25 pJ | 2.72 pJ per access (1.2 V, fast mode), unmet | only typical | extracted array, column and row | read |

The energy has 9.5% of margin, short of the project's target of 25% (2.25 pJ), which is a stretch row
listed in `signoff/pending`. The amplifier row and the replica's drive of SAE_N take most of a read
(datasheet, section Read energy). rom_ctrl is routed without the stock flow's clock tree and port
buffers, which added 0.27 pJ to a read in its first routing (`doc/failures.rst`).

The order rows time the technique on the drawing: on amplifier 0 of the extracted row at 25 mV, VS falls
below 10% of VDD 71.9 to 152.5 ps before the earlier of the two pass-gates turns off, over the five
corners in both modes, and 56.7 to 60.8 ps over 16 mismatch samples at ff, 1.32 V, -40 C, the cold end of
the fast corner, where MP5 charges ENSAII fastest against the tail. There the bitlines have dropped by
about 0.33 V together when the pass-gates let go (table in the datasheet, section Sense amplifier).
The coupling fraction reads far above 100% because the latch already regenerates while VS
falls and keeps regenerating into the bitlines until the pass-gates turn off. With the pass-gate gates
wired to ENSAI (the planted fault) the pass-gates turn off before VS falls and the coupling bench reads 0
(see the design review, R3-1 and R4-3).

The offset margin (mean's magnitude plus three sigma of the 64 amplifiers of the model bench) is 18.8 mV
at ff_hot and 17.6 to 18.1 mV at 1.32 V and -40 C, against 20 mV, and the offset mean is within 0.6 mV of
zero at every corner. The offset rows use fixed seeds, and the extraction lists the devices in another
order whenever the drawing changes, so the same seeds then land on other devices: four sizes of MP5 read
4.0 to 6.1 mV of offset sigma at tt, 0.9 V, -40 C, in no order of their window, which moved by 23 ps at
most (`doc/failures.rst`). Each
out_latch input sits at the foot of its stack, so its gate load on DL and DLB does not depend on the bit
it holds (R4-2). With out_row holding 0 or 1 instead of reset, the
offset mean is -0.35 to -0.07 mV and the sigma 4.83 to 4.94 mV (`make offset-states`, tree of 2927ccf).

Inside the read, CLK to WLEN is 1.31 ns and CLK to the selected wordline 1.79 ns at ss_cold in fast mode.
The WLEN delay keeps the 30% margin over the address path of the routed rom_ctrl with 0.36 ns to spare
in the transistor bench and 0.177 ns of setup slack in the flow's derated timing (R2-1).

A long mismatch run outside CI (`make long-decisions`, tree of 2927ccf) made 20,000 decisions at 25 mV on
the extracted row, 10,000 each at -40 and 125 C (tt, 0.9 V), with no wrong decision. The model predicted
0.07 from the model bench's offsets at the same points.

## Use

`make read` builds the netlists, the routed rom_ctrl and the layout, runs the transistor read at the
typical corner in both modes and prints the words read with their figures. `make check` builds the same,
runs the tests and the project's own layout checks, then `signoff run` on each configuration in
`signoff/`, then prints `signoff/pending`. Both first install the Python packages the
scripts import (numpy, scipy, pytest, klayout and matplotlib, from `requirements.txt`), so they work on a
fresh machine that has the kit and the tools below.

```
make read
make check
```

The project needs `signoff`, the sign-off command installed on the design machines, besides ngspice,
xschem, Yosys, Icarus Verilog, Magic, KLayout, OpenROAD with its flow scripts under `$FLOW_HOME`, and the
IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. Until then
the items that are still open are listed in `signoff/pending`, which CI prints. `.ci/run` installs what
the checks use, builds the netlists, the layout and the model on its clean checkout, then runs `make read`
beside `make check`, so the first command stays tested, and prints the read's log after the sign-off. `make rules` measures LU.b and the wide-metal spacing on each drawn cell (the sense-amplifier row, both
arrays and the replica column) with our own script, and `make balance` extracts the row and checks that every amplifier's DL and DLB carry the
same wiring within 0.05 fF, and that each net's coupling to DL matches its mirror's coupling to DLB
within 0.02 fF. `make read-images` reads the other ROM images in `tests/cases/` at ss_cold and sf_cold
in both modes, one image after another, outside CI (`doc/images.rst`). `make plots` draws the datasheet's
plots from the run folders that `make check` leaves in `build/signoff/kousa`.

The datasheet is `doc/datasheet.rst`.

The recorded runs stay outside CI and run the benches through `bench/records.toml`:

| Target | Runs | CPU | Last run on |
|---|---|---|---|
| `make min-period` | least clock period at ss_cold and sf_cold in both modes and at ss 125 C in fast mode; `MIN_PERIOD_CASES="--case ss_cold,1,125"` runs one case | 36 min of wall time on three processes | 5906fc5 |
| `make crossings` | each block's shortest bench, the order and column benches among them, at ss 125 C, ff -40 C, sf 1.32 V -40 C, ff 0.9 V 125 C and the passive corners on tt | about 40 min (14 min of wall time on three processes) | 5906fc5 |
| `make slew-ratio` | replica and real bitline slews against N, tt, ss_cold and sf_cold, both modes | 2 min | 5906fc5 |
| `make latch-restore` | out_latch trip points at every corner in both modes and at ff, 1.32 V, -40 C, and the higher latch node after SAE_N rises in the read at sf_cold, both modes | 8 min | 5906fc5 |
| `make reset-release` | reads with RST_N released 0 ps to 1 ns before the first falling CLK edge, ss_cold | 22 min | the first drawing of the row |
| `make offset-passgate` | offset sigma, extracted as in CI, and on a copied schematic with mismatch on every device and on the pass-gates only | 57 min | the first drawing of the row |
| `make long-decisions` | 20,000 decisions at 25 mV on the extracted row (decisions bench, 1250 seeds at -40 and at 125 C, tt, 0.9 V) and the model's prediction beside them | 102 min | 2927ccf |
| `make standby-blocks` | standby current of each block at ff_hot, operating point with RST_N low | under 1 min | 886625a |
| `make energy-split` | energy of a read by block supply, 16 reads in fast mode at tt and at ff, 1.32 V, -40 C | 15 min | 127b090 |
| `make wlen-margin` | WLEN margin over the address path of the replica's kit flop and of the routed rom_ctrl, ss in fast mode at -40 and 125 C | 4 min | 5906fc5 |
| `make offset-states` | offset of amplifier 0 with out_row holding 0 and holding 1, tt, 0.9 V, -40 and 125 C, 50 samples each | 29 min | 2927ccf |
| `make lean-offset` | offset of amplifier 0 without mismatch, with 0.1 fF more from DL to each net that `make balance` weighs in turn, tt, 0.9 V, -40 C | 4 min | 5d025b1 |
| `make suppression` | order bench and offset on the extracted row and on a copy with the pass-gates on ENSAI, tt and ss_cold at 0.9 V, offsets at -40 and 125 C | 57 min | 2927ccf |
| `make fault-predecode` | the read at tt in fast mode on a copy with the ADDR[3:2] predecode lines swapped; fails unless the read counts wrong bits | 5 min | 5906fc5 |
| `make crossed-lines` | the specification's and the walking-bit read at tt in both modes on a copy with the data lines of bits 1 and 3 crossed | 19 min | 2927ccf |
| `make fault-latch-model` | the model bench at tt, 0.9 V on the clone and on a copy with the latch pair at minimum size (below) | 9 min | 2927ccf |

`make fault-latch-model` runs the model bench at tt, 0.9 V, 27 C in low-voltage mode, on the clone and on
a copy with the latch pair at minimum size, and fails unless the model's 800 seeded decisions at 25 mV,
each with an offset drawn from the run's mean and sigma, give no wrong one on the clone and at least 50
on the copy (0 and 143 on 2927ccf, offset sigma 5.57 and 26.31 mV, 7.5 min of ngspice CPU,
`doc/model_bench.rst`).

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | A rising edge starts a read. The cycle is self-timed after that edge. |
| RST_N | input | Active low. Asserts at once and releases on a falling CLK edge through two flops. Clears the address and FAST, holds precharge on and DOUT at 0. |
| A[3:0] | input | Word address, registered on the rising CLK edge. |
| SPEED | input | 1 selects fast mode, 0 low-voltage mode. Registered with the address. |
| DOUT[7:0] | output | Read data, held until the next read resolves. Each drives 20 fF. |
| VDD, VSS | supply | 0.9 to 1.32 V in low-voltage mode, 1.08 to 1.32 V in fast mode, -40 to 125 C. |

The benches clock at 10 ns in fast mode and 20 ns in low-voltage mode. The read fails below 6.72 ns in
fast mode (ss, 125 C) and 11.50 ns in low-voltage mode (ss_cold), as the minimum clock period notes
record (tree of 5906fc5); the fast and skewed corners were not run there.

## Repository

| Folder | Holds |
|---|---|
| `rtl/` | rom_ctrl in SystemVerilog |
| `model/` | the real-number SystemVerilog model of the read path and its runner (`doc/model.rst`) |
| `xschem/` | leaf schematics (gates, cell, sense amplifier, output latch, replica parts) |
| `layout/` | the Magic scripts that draw sa_row, the ROM arrays and the replica column |
| `flow/` | ORFS settings and constraints of rom_ctrl, run by `scripts/flow.sh` (`doc/flow.rst`) |
| `spice/` | hand-written upper levels and the top `kousa.spice`; `rom_array.spice` is generated by `scripts/gen_array.py` |
| `rom/` | the ROM image and the generated word-to-row map |
| `bench/` | ngspice testbenches; `decoder`, `replica` and `sense_path` are block benches outside sign-off; `bench/model/` holds the model bench's block decks and `bench/logic/` the logic bench and reset test |
| `scripts/` | array generator, rom_ctrl flow and netlist writer, read post-processing, model bench and its parameter extraction, logic bench runner, layout rule measure, wiring balance of the extracted row, mean and sigma of recorded runs, datasheet plots |
| `tests/` | pytest tests, `tests/faults/` with deliberate test bugs, and `tests/cases/` with test inputs |
| `signoff/` | `kousa.toml`, `sense_row.toml` for the drawn sa_row, `column.toml` for the drawn array and replica column, the copied limits and `pending` |
| `doc/` | datasheet and its plots, design review table, failure notes, notes on the model, the logic, the flow, the layout of sa_row and the layout rules we measure ourselves |

## Runtime

The whole of `.ci/run` on a clean clone of main (5903c67) with an empty HOME took 1558 s (26 minutes) of
wall time on 8 cores, and ended in `SIGNOFF PASS` for all three configurations: `kousa.toml` with 29 of
29 rows and four planted faults caught, `sense_row.toml` and `column.toml` with their layout faults
caught. The benches of `kousa.toml` took 1384 s there and its planted faults 61 s, while `column.toml` and
`sense_row.toml` ran beside it. CI on 305c511, which differs from 5903c67 in documents and one Makefile
comment, took 1614 s (benches 1458 s, faults 54 s) with every figure equal, and CI on a5eb590, which
shares the drawing helpers between the Magic scripts and adds the row column_discharge_ss_hot (126 mV/ns
against 120 mV/ns), took 1452 s (benches 1311 s, faults 50 s) with every other figure equal. CI on
72cfbb1, with the data-line fault still on the two whole walking-bit reads and the configurations one
after another, took 1742 s (benches 1305 s, faults 267 s). Earlier trees took 1494 to 1753 s, and the time of one tree moves by about 9% from run to run.

`make check` on 5906fc5, after a build on an otherwise idle machine, took 1560 s of wall time and 150
minutes of CPU, with the configurations one after another and the data-line fault on the whole reads;
the benches of `kousa.toml` took 1192 s and its faults 275 s. Its figures agree with the CI run's to the
digits given above, but for the standby current (6.55 uA), the model's errors at ss, 1.08 V, 125 C (0.81%
and 1.63% against 0.86% and 1.72%) and the low-voltage split at ss_cold (203 against 204 mV). Between the
two trees the replica's idle rows lost their inverters (886625a).

Each bench's time below is the sum of its runs' wall times in the run on 5906fc5, with eight processes
sharing the eight cores, so it is close to the bench's CPU. The model bench runs two ngspice processes at
a time and its ngspice CPU is given instead.

| Bench or fault | Runs | Time |
|---|---|---|
| read | 11 (five corners in both modes, and ss at 125 C in fast mode) | 2731 s, 208 to 285 s a run |
| read_walking | 2 (tt, both modes) | 481 s |
| read_walking_short | 1 (tt, fast mode) | about 40 s |
| model | 13 (11 at the corners, and 2 of offset_margin_high_cold at 1.32 V and -40 C) | 3298 s of ngspice CPU, 234 to 285 s a run |
| offset | 100 (50 samples at -40 and at 125 C; offset_sigma_short takes the first ten at -40 C) | 916 s |
| decisions | 200 | 454 s |
| order | 26 (five corners in both modes, and 16 samples at ff, 1.32 V, -40 C) | 339 s, 8 to 21 s a run |
| coupling | 5 | 58 s |
| power_up | 1 | 54 s |
| standby | 1 | 23 s |
| logic, flow | 1 each | under 1 s each |
| fault `data_lines_crossed` (function_walking_short) | 1 short read | about 40 s (two whole reads, 493 s, on 5906fc5) |
| fault `latch_minimum_size` (offset_sigma_short) | 10 offset runs | 85 s |
| fault `pass_gates_on_ensai` (coupling_fraction) | 5 coupling runs | 58 s |
| fault `reset_rising` (logic_bench) | 2 Icarus runs | 1 s |
| fault `no_substrate_ties` (`make rules`, in `sense_row.toml`) | 1 | 36 s with the copy and its layout |
| column (`column.toml`) | 4 (tt, ss_cold, ff_hot, and ss at 0.9 V and 125 C) | 34 s for the three corners, 11 to 13 s a run |
| replica_column (`column.toml`) | 7 (three corners in both modes, and ss at 1.08 V and 125 C in fast mode) | 32 s, 4 to 5 s a run |
| fault `array_bits_reversed` (LVS of rom_array, in `column.toml`) | 1 | 2 s |

`column.toml` and `sense_row.toml` run beside `kousa.toml` in `make check`; DRC, LVS and extraction of
their cells take under 10 s each.

The whole of CI is about 160 minutes of CPU (150 for `make check`, with the build and `make read`
besides), so on a 2-core machine it takes about 80 minutes, within the 120 allowed.
