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

Every figure below comes from the schematic and was taken before the amplifiers were drawn. sa_row is
now drawn (see the layout notes in `doc/layout.rst`), and the benches that reach it simulate its
extracted layout, but the read has not been rerun on it yet, which stays open in `signoff/pending`.
The drawn row passes DRC and LVS in `signoff run signoff/sense_row.toml`. Reads were run on 2026-12-25 with
`signoff sim signoff/kousa.toml read --corner tt,ss_cold,sf_cold,fs_hot,ff_hot --at speed=0,1`, the other
benches with `signoff sim signoff/kousa.toml BENCH` at the corners named.

| Row | Limit | Typical (tt) | Worst corner | Run |
|---|---|---|---|---|
| function_typical, function_corners | 0 wrong bits | 0 in both modes | 0 at all five corners in both modes | read |
| access_fast | at most 4 ns | 1.99 ns | 3.06 ns at ss_cold, 1.08 V | read |
| access_lv | at most 15 ns | 2.19 ns | 6.02 ns at ss_cold, 0.9 V | read |
| split | at least 80 mV | 177 mV fast, 256 mV low-voltage | 163 mV at sf_cold, fast mode | read |
| offset_sigma | at most 10 mV | 4.38 mV at -40 C, 4.67 mV at 125 C (0.9 V, 50 samples) | only typical process | offset |
| coupling_fraction | at least 90% | 694% (0.9 V, -40 C) | 444% at sf (0.9 V, -40 C) | coupling |
| energy | at most 3 pJ | 2.41 pJ per access (1.2 V, fast mode) | only typical | read |
| standby_leakage (stretch) | at most 2 uA | 0.027 uA | 6.11 uA at ff_hot, 1.32 V, 125 C | standby |
| wrong_decisions (stretch) | reported | 0 wrong in 100 samples of eight decisions at -40 C and at 125 C (0.9 V, 25 mV, sign-off run of the first commit) | only typical process | decisions |

The coupling fraction reads far above 100% because the latch already regenerates while VS falls and keeps
regenerating into the bitlines until the pass-gates turn off 16 to 60 ps later. With MP5 four times wider
the pass-gates close before VS has fallen, and the bench reads 0 (see the design review, DR-2 and R2-2).

Inside the read, CLK to WLEN is 1.27 ns and CLK to the selected wordline 1.74 ns at ss_cold in fast mode.
The WLEN delay keeps the 30% margin over the address path plus three kit buffer delays for the clock tree
and port buffers of the routed rom_ctrl, which the read does not simulate yet.

## Use

`make read` runs the transistor read at the typical corner in both modes and prints the words read with
their figures. `make layout` draws sa_row into `build/layout/sa_row.gds`. `make check` builds the
netlists and the layout, runs the tests, then `signoff run` on each configuration in `signoff/`, then
prints `signoff/pending`.

```
make read
make check
```

The project needs `signoff`, the sign-off command installed on the design machines, besides ngspice,
xschem, Yosys, Magic, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is
signed off. Until then the items that are still open are listed in `signoff/pending`, which CI prints.
`.ci/run` installs what the checks import (numpy, pytest and klayout from `requirements.txt`) and runs `make check`.
`make rules` measures LU.b and the wide-metal spacing on the drawn sense-amplifier row with our own script.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | A rising edge starts a read. The cycle is self-timed after that edge. |
| RST_N | input | Active low. Asserts at once and releases on a falling CLK edge through two flops. Clears the address and FAST, holds precharge on and DOUT at 0. |
| A[3:0] | input | Word address, registered on the rising CLK edge. |
| SPEED | input | 1 selects fast mode, 0 low-voltage mode. Registered with the address. |
| DOUT[7:0] | output | Read data, held until the next read resolves. Each drives 20 fF. |
| VDD, VSS | supply | 0.9 to 1.32 V in low-voltage mode, 1.08 to 1.32 V in fast mode, -40 to 125 C. |

The benches clock at 10 ns in fast mode and 20 ns in low-voltage mode. The minimum period of each mode has
not been measured yet.

## Repository

| Folder | Holds |
|---|---|
| `rtl/` | rom_ctrl in SystemVerilog |
| `xschem/` | leaf schematics (gates, cell, sense amplifier, output latch, replica parts) |
| `layout/` | the Magic script that draws sa_row |
| `spice/` | hand-written upper levels and the top `kousa.spice`; `rom_array.spice` is generated by `scripts/gen_array.py` |
| `rom/` | the ROM image and the generated word-to-row map |
| `bench/` | ngspice testbenches; `decoder`, `replica` and `sense_path` are block benches outside sign-off |
| `scripts/` | array generator, rom_ctrl netlist writer, read post-processing, layout rule measure, layout plot |
| `tests/` | pytest tests, `tests/faults/` with deliberate test bugs, and `tests/cases/` with test inputs |
| `layout/` | the Magic script that draws sa_row |
| `signoff/` | `kousa.toml`, `sense_row.toml` for the drawn sa_row, the copied limits and `pending` |
| `doc/` | design review table, failure notes, the layout of sa_row and the layout rules we measure ourselves |

## Runtime

CPU time of one run of each bench at ss_cold, measured on this machine with `/usr/bin/time` around one
ngspice process (read) or around `signoff sim ... --corner ss_cold -j 1` (the others, averaged over the
runs of the call):

| Bench | Runs in one sign-off | CPU of one run at ss_cold |
|---|---|---|
| read, fast mode | 5 | 188 s |
| read, low-voltage mode | 5 | 189 s |
| offset | 100 (50 samples at two temperatures) | 11.5 s |
| decisions | 200 (100 samples at two temperatures) | 2.0 s |
| coupling | 5, and 5 more for the planted fault | 9.9 s |
| standby | 1 | 22 s |

A read stays well under the 8 CPU minutes allowed for it. The whole of `.ci/run` on a clean clone of the
first commit took 446 s of wall time on 8 cores (57 CPU minutes), and ended in `SIGNOFF OPEN` with the
rows of the model, the logic and the flow open. The sign-off figures of that run agree with the table
above.
