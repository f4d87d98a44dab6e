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

The datasheet (`doc/datasheet.rst`) gives every row with its corner, margin and run. The read, offset,
decisions, power-up, standby and model benches simulate the drawn sense-amplifier row as extracted from
its layout (wiring capacitance, `parasitics = "c"`) and rom_ctrl as routed by the OpenROAD flow with its
extracted wire loads; every other block is a schematic with estimated wire loads. The coupling bench
simulates the sense_amp schematic, as the specification sets it, with the wire loads of the drawn row as
its estimates. The drawn row passes the kit's DRC and LVS in `signoff run signoff/sense_row.toml` (see
`doc/layout.rst`). The figures below come from the `signoff run` of `.ci/run` on a clean clone of main
(see Runtime).

| Row | Limit | Typical (tt) | Worst corner | Level | Run |
|---|---|---|---|---|---|
| function_typical, function_corners | 0 wrong bits | 0 in both modes | 0 at all five corners in both modes | extracted row | read |
| access_fast | at most 4 ns | 2.07 ns | 3.19 ns at ss_cold, 1.08 V | extracted row | read |
| access_lv | at most 15 ns | 2.30 ns | 6.30 ns at ss_cold, 0.9 V | extracted row | read |
| split | at least 80 mV | 151 mV fast, 224 mV low-voltage | 139 mV at sf_cold, fast mode | extracted row | read |
| offset_sigma | at most 10 mV | 4.65 mV at -40 C, 4.49 mV at 125 C (0.9 V, 50 samples) | only typical process | extracted row | offset |
| coupling_fraction | at least 90% | 742% (0.9 V, -40 C) | 599% at sf (0.9 V, -40 C) | schematic | coupling |
| energy | at most 3 pJ | 2.86 pJ per access (1.2 V, fast mode) | only typical | extracted row | read |
| model_agreement | at most 10% | 1.03% fast, 0.59% low-voltage | 1.69% at ss_cold, low-voltage mode | model against extracted row | model |
| logic_bench, logic_reset | 0 | 0 failed checks, 0 unknown outputs | no corner | RTL in Icarus | logic |
| flow_setup, flow_hold, flow_violations | at least 0 ns, 0 | | 0.177 ns setup (slow), 0.132 ns hold (fast), 0 violations | routed rom_ctrl | flow |
| standby_leakage (stretch) | at most 2 uA | | 6.50 uA at ff_hot, 1.32 V, 125 C, unmet | extracted row | standby |
| wrong_decisions (stretch) | reported | 0 wrong in 100 samples of eight decisions at -40 C and at 125 C (0.9 V, 25 mV) | only typical process | extracted row | decisions |
| access_fast_ss_hot (own) | at most 4 ns | | 3.45 ns at ss, 1.08 V, 125 C | extracted row | read |
| split_fast_ss_hot (own) | at least 80 mV | | 131 mV at ss, 1.08 V, 125 C | extracted row | read |
| power_up (own) | 0 wrong bits | | 0 at ss_cold, 0.9 V, words 0, 5 and 10 after a supply ramp with RST_N low (first access 6.19 ns) | extracted row | power_up |

The energy has 4.6% of margin. It rose from 2.41 pJ on the first cut's schematic, because the drawn row
carries about 20 fF of ENSAI wiring and 10 fF on each latch node per amplifier and SAE_N crosses the row
on 25 fF, because the tail is now 5 um, and because the routed rom_ctrl charges its flops' clock pins
and its hold buffers from VDD. The stock flow's clock tree and port buffers took it to 3.06 pJ, so
rom_ctrl is routed without them (`doc/flow.rst`).

The coupling fraction reads far above 100% because the latch already regenerates while VS falls and keeps
regenerating into the bitlines until the pass-gates turn off. VS falls below 10% of VDD 65 to 106 ps before
the turn-off at the five corners. With the pass-gate gates wired to ENSAI (the planted fault) the
pass-gates turn off before VS falls and the bench reads 0 (see the design review, R3-1).

Inside the read, CLK to WLEN is 1.31 ns and CLK to the selected wordline 1.78 ns at ss_cold in fast mode.
The WLEN delay keeps the 30% margin over the address path of the routed rom_ctrl with 0.33 ns to spare
in the transistor bench and 0.177 ns of setup slack in the flow's derated timing (R2-1).

A long mismatch run outside CI (`make long-decisions`) made 20,000 decisions at 25 mV on the extracted row,
10,000 each at -40 and 125 C (tt, 0.9 V), with no wrong decision. The model predicts 0.09 from the
model bench's offsets at the same points.

## Use

`make read` runs the transistor read at the typical corner in both modes and prints the words read with
their figures. `make check` builds the netlists and the layout, runs the tests, then `signoff run` on each
configuration in `signoff/`, then prints `signoff/pending`. Both first install the Python packages the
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
the checks use and runs `make check`. `make rules` measures LU.b and the wide-metal spacing on the drawn
sense-amplifier row with our own script. `make read-images` reads the other ROM images in `tests/cases/`
at ss_cold and sf_cold in both modes, outside CI (`doc/images.rst`). `make plots` draws the datasheet's
plots from the run folders that `make check` leaves in `build/signoff/kousa`.

The datasheet is `doc/datasheet.rst`.

The recorded runs stay outside CI and run the benches through `bench/records.toml`:

| Target | Runs | CPU |
|---|---|---|
| `make min-period` | least clock period at ss_cold and sf_cold in both modes and at ss 125 C in fast mode | 103 min |
| `make crossings` | each block's shortest bench at ss 125 C, ff -40 C, ff 0.9 V 125 C and the passive corners on tt | 44 min |
| `make slew-ratio` | replica and real bitline slews against N, tt, ss_cold and sf_cold, both modes | 3 min |
| `make latch-restore` | out_latch threshold and the higher latch node after SAE_N rises, sf_cold, both modes | 9 min |
| `make reset-release` | reads with RST_N released 0 ps to 1 ns before the first falling CLK edge, ss_cold | 22 min |
| `make offset-passgate` | offset sigma, extracted as in CI, and on a copied schematic with mismatch on every device and on the pass-gates only | 57 min |
| `make long-decisions` | 20,000 decisions at 25 mV on the extracted row (decisions bench, 1250 seeds at -40 and at 125 C, tt, 0.9 V) and the model's prediction beside them | 176 min |
| `make standby-blocks` | standby current of each block at ff_hot, operating point with RST_N low | under 1 min |
| `make wlen-margin` | WLEN margin over the address path of the replica's kit flop and of the routed rom_ctrl, ss in fast mode at -40 and 125 C | 7 min |

`make fault-latch-model` runs the model bench at tt, 0.9 V in low-voltage mode, on the clone and on a copy
with the latch pair at minimum size, and prints the offset sigma and the model's expected wrong decisions
of both (6 min of CPU, `doc/model_bench.rst`).

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | A rising edge starts a read. The cycle is self-timed after that edge. |
| RST_N | input | Active low. Asserts at once and releases on a falling CLK edge through two flops. Clears the address and FAST, holds precharge on and DOUT at 0. |
| A[3:0] | input | Word address, registered on the rising CLK edge. |
| SPEED | input | 1 selects fast mode, 0 low-voltage mode. Registered with the address. |
| DOUT[7:0] | output | Read data, held until the next read resolves. Each drives 20 fF. |
| VDD, VSS | supply | 0.9 to 1.32 V in low-voltage mode, 1.08 to 1.32 V in fast mode, -40 to 125 C. |

The benches clock at 10 ns in fast mode and 20 ns in low-voltage mode. With the extracted amplifier row
the read fails below 7.59 ns in fast mode (ss, 125 C) and 13.00 ns in low-voltage mode (ss_cold), as the
minimum clock period notes record; the fast and skewed corners were not run there.

## Repository

| Folder | Holds |
|---|---|
| `rtl/` | rom_ctrl in SystemVerilog |
| `model/` | the real-number SystemVerilog model of the read path and its runner (`doc/model.rst`) |
| `xschem/` | leaf schematics (gates, cell, sense amplifier, output latch, replica parts) |
| `layout/` | the Magic script that draws sa_row |
| `flow/` | ORFS settings and constraints of rom_ctrl, run by `scripts/flow.sh` (`doc/flow.rst`) |
| `spice/` | hand-written upper levels and the top `kousa.spice`; `rom_array.spice` is generated by `scripts/gen_array.py` |
| `rom/` | the ROM image and the generated word-to-row map |
| `bench/` | ngspice testbenches; `decoder`, `replica` and `sense_path` are block benches outside sign-off; `bench/model/` holds the model bench's block decks and `bench/logic/` the logic bench and reset test |
| `scripts/` | array generator, rom_ctrl flow and netlist writer, read post-processing, model bench and its parameter extraction, logic bench runner, layout rule measure, datasheet plots |
| `tests/` | pytest tests, `tests/faults/` with deliberate test bugs, and `tests/cases/` with test inputs |
| `signoff/` | `kousa.toml`, `sense_row.toml` for the drawn sa_row, the copied limits and `pending` |
| `doc/` | datasheet and its plots, design review table, failure notes, notes on the model, the logic, the flow, the layout of sa_row and the layout rules we measure ourselves |

## Runtime

The whole of `.ci/run` on a clean clone of main (fd8627b) with an empty HOME took 2309 s (38 minutes) of
wall time on 8 cores and 10,814 s (180 minutes) of CPU, and ended in `SIGNOFF PASS` for both `kousa.toml`
and `sense_row.toml`. Of that, the benches of `kousa.toml` took 1197 s of wall time and its three planted
faults 1021 s, most of it the 100 offset runs of `latch_minimum_size`. A read run took about 206 s of
CPU when it was last timed alone (on the synthesised rom_ctrl), a model bench run 190 to 235 s of ngspice
CPU (36 minutes for its ten runs), the flow bench about one minute, and the logic bench under a second. On a 2-core machine the same CPU is about 90 minutes,
within the 120 allowed, but CI is past the 30 minutes it aims at on 8 cores.
