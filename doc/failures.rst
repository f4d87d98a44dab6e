Design failures
===============

Each failure met while building the read path, with its cause and the fix. Every figure here comes from
the schematic, in the bench named beside it, run with ``signoff sim`` at the corner given, except in the
notes on the drawing of sa_row, which say where a figure comes from the extracted layout.

Cell current too high
---------------------

The first cell (0.3 um by 0.13 um) slewed a bitline at about 5 V/ns at ff_hot, so the bitline kept
falling by hundreds of millivolts during the detector and driver delay and the split could not be held
near the replica's swing divided by N. The cell is now 0.15 um by 1.5 um, which slews 946 mV/ns at ff_hot
and 336 mV/ns at ss_cold, 0.9 V (decoder block bench).

Start flop D from a tie cell
----------------------------

The start flop's D came from the kit's tie-high cell. After a supply ramp at ss_cold, 0.9 V, that cell
took about 10 ns to bias itself (replica block bench), so D was still low at the first edge and the first read was lost. D is
tied straight to VDD now.

Precharge back before the pass-gates were off
---------------------------------------------

With a done delay of two minimum inverters, PCH_N fell 63 ps before ENSAII reached VDD/2 at ff_hot, so the
precharge pulled the latch nodes through half-open pass-gates. The done delay is four inverters of 0.3 um
length, which leaves 51 ps at ff_hot and 0.26 ns at tt (replica block bench).

Tail sized for a planted fault
------------------------------

The tail was first cut to 1 um and then held at 2.5 um so that an MP5 four times wider, the planted fault
of the time, still closed the pass-gates before VS fell. That sized the amplifier for the fault, not for
its own job, and left only 16 ps between VS reaching 10% of VDD and the pass-gate turn-off at sf_cold
(coupling bench, 0.9 V, -40 C, schematic with the first 2 fF wire-load estimates), which a layout
parasitic on VS could reverse. The tail is 5 um now, chosen for that margin: 66 to 102 ps at the five
corners at 0.9 V and -40 C, and 49 ps at ff_hot at its own 1.32 V and 125 C, in the same bench. A wider tail buys little, because the SAE_N to ENSAI edge and the latch load set the
fall. The planted fault is now the pass-gate gates wired to ENSAI, and the coupling bench times the
turn-off on MP1's own source-gate voltage, so a gate wired to another net is timed as it turns off.

Latch regenerating into the bitlines
------------------------------------

In the first cut the pass-gates turned off about 285 ps after VS had fallen, at 0.9 V and -40 C. The latch
regenerated with the bitlines attached, pulled the losing bitline down and read 2700 to 3100% in the
coupling bench, and a half-width MP5 read higher still. The enable timing was retuned: the tail became 2.5 um,
the first local inverter 6 um of PMOS and MP5 1.3 um by 0.13 um, so the pass-gates turn off 16 to 60 ps
after VS falls below 10% of VDD at the five corners. The latch regenerates already while VS falls, and the
corners skew the tail against MP5 by about 45 ps, so the fraction is still 444 to 811% (coupling bench,
0.9 V, -40 C, five corners, and 1.08 V at ss).

Slow latch node recovery
------------------------

In the sense path block bench at ss_cold the second read failed at first. DLB took about 1.5 ns to recover
through MP2 after the pass-gates reopened, and the bench's 0.8 ns of precharge was too short. The bench now
precharges for 2.75 ns. The recovery bears on the minimum period (DR-6).

Decision input moved by the bench's sinks
-----------------------------------------

In the decisions bench at 125 C some samples saw a bitline split near 0 mV instead of 25 mV, because the
weak sinks that developed it had mismatch of their own. The bench now charges each bitline through a bench PMOS
switch from one of two sources 25 mV apart and floats them before SAE_N falls, and it prints the least
input it saw (24.5 mV or more in 40 samples at tt, 0.9 V, -40 and 125 C).

Replica cell netlist refused
----------------------------

signoff resolves a cell's subcircuits from that cell's own netlist and the other listed cells. The
replica_timing netlist lacked the decoder, cell and output latch leaves it instantiates, so every read was
refused. The Makefile now puts those leaves into the replica_timing netlist as well.

Read too slow
-------------

The first full read at tt took 5.5 CPU minutes in fast mode with a relative tolerance of 1e-4, so the
low-voltage read would have passed the 8-minute cap. A tolerance of 1e-3 with KLU was 2.7 times faster,
but at ss_cold in fast mode it stopped once with a time step too small, and against 1e-4 it moved CLK to
WLEN by 9% and the access by 5%. The maximum step made no difference, because the edges set the step.
The read and standby benches run with 3e-4 and KLU, 1.6 times faster than 1e-4 and within 2.6% of it on
every timing figure of that run.

Replica bench with no operating point
-------------------------------------

The replica block bench found no DC solution at ss_cold, 1.08 V: the operating point gave NaN and the
kit tie cells' bias node barely moved. The bench now ramps the supply from zero with uic and releases
RESET_N before the first edge. The read and standby benches still start from an operating point, which
converged at every corner. The power-up bench now ramps the whole read path from 0 V with RST_N low and
reads words 0, 5 and 10 with 0 wrong bits at ss_cold and tt in both modes (extracted sa_row). Its first flop
took the release on the first falling edge after it, so the tie cell on that flop's D was high by then.

Read stopped by a ROM image
---------------------------

With the walking-bit image the read at sf_cold in fast mode stopped at 67 ns with "timestep too small"
(trouble node xb_clk.net1, the bench's clock buffer), just as the amplifiers fired for word 4. An image
tried earlier stopped the same way at ss_cold in low-voltage mode. The named node is static at that
instant, so it only marks where the solution was lost. The same deck ran through with the default sparse
solver in place of KLU (219 s of CPU), with a relative tolerance of 1e-4 (303 s), and with a shunt of 1 pS
from every node to ground (184 s), and all three read every word with the access within 1.3% of each
other. A 1 TOhm resistor on each of the 153 nodes that have no DC path (the drains of uncontacted cells
and of the replica's open cells) fixed the operating point, which then needed no gmin stepping, but the
run stopped at the same instant, so those nodes are not the whole cause. The read runs with
``rshunt=1e12`` now, which adds about 3 nA, and ``make read-images`` reads three other images at ss_cold
and sf_cold in both modes with no stop and no wrong bit.

Generated vias on small devices
-------------------------------

With the kit generator's own vias, every 0.3 um device of sa_row broke the Metal1 spacing, Via1 spacing
and Metal1 area rules of the kit's KLayout deck, because the source and drain vias sat 0.19 um from the
gate via. The generator now draws the devices without vias, and ``layout/sa_row.tcl`` adds a Metal1 leg
and a via on each terminal on the side away from the gate contacts.

ENSAII along the latch
----------------------

In the first drawing of sa_row, MP5 and MN6 sat with the first inverter at the bottom of the amplifier,
and ENSAII ran the full height between DL and DLB. It carried 12.7 fF of wiring against the schematic's
1 fF estimate, 4.5 fF and 5.4 fF of it to DL and DLB, which would slow the pass-gate turn-off that MP5
times. MP5, MN6 and the second inverter now sit next to the pass-gates, and ENSAII carries 5.2 fF
(sign-off extraction). ENSAI, driven by the 6 um MPI1, runs the height instead.

Latch wiring out of balance
---------------------------

With the extracted row, the offset bench without mismatch (tt, 1.2 V, ``--samples 0``) read -24.5 mV
on the first drawing and -14.1 mV once the enable head had moved, against -5.8 mV on the schematic. The
DLB bars lay next to the VS and ENSAII bars, DL had the outer contacts of the ABBA rows next to the
dummies and 1.7 fF more wiring than DLB, and ENSAI and the enable devices sat on one side. The fix keeps
DL and DLB alike: the contacts read VS DL, DLB VS, VS DLB,
DL VS, every moving net runs on the centre line or on mirrored columns, and the DL and DLB bars and
strips have equal length. Run outside the project's benches, on a copy of the offset bench with the
out_row load replaced by equal gate loads, the drawn row then read +0.53 mV at tt against -0.50 mV for
the schematic. In the same copy, dropping one of the two mirrored ENSAI columns moved it to -8.4 mV, so
the symmetry is not a refinement.

Latch nodes coupled to each other
---------------------------------

With DL and DLB bars on neighbouring tracks and their Metal4 columns 1.2 um apart, the two nodes shared
6.1 fF of coupling, which the latch sees twice in its differential load. The sense_row bench read the
extracted row at 1.006 ns at ss_cold against its 1 ns limit. An empty track now separates DL and DLB bars, the columns are
2.4 um apart and the ABBA slots 1.3 um wide, and the row reads 0.947 ns at ss_cold (``signoff run
signoff/sense_row.toml``, extracted).

Replica bench stopped at the precharge leaf
-------------------------------------------

The replica block bench placed arr_pre devices for the PCH_N load, but no netlist that the bench brings
in defines arr_pre, so every run stopped at an unknown subcircuit. The measured column pair now comes
from a rom_array instance with row 0 selected, which carries the same column and precharge devices.

Start flop missed the first edge in the slew-ratio bench
--------------------------------------------------------

The slew-ratio bench first copied the replica bench's timing, with RESET_N released 2 ns before the first
CLK edge. There RESET_N also drives the eight output latches, and at ss_cold in low-voltage mode the start
flop's reset let go only 0.35 ns before the edge, so no read started. The bench now releases RESET_N 4 ns
before the edge.

Read runs doubled by the rows at 125 C
--------------------------------------

The rows of the slow corner at 125 C in fast mode give their own temperature, so every
``signoff sim ... read`` that names a corner but no temperature also reads at 125 C. The first
minimum-period bisection got two post logs for each step, took each step as a failure and ran twice the
reads. The bisection now passes the temperature of each case.

Wire loads of the amplifier estimated too low
---------------------------------------------

The sense_amp schematic carried 2 fF on DL and DLB and 1 fF on VS, ENSAI and ENSAII. The drawn row
extracts 10, 10, 7.6, 19.9 and 5.2 fF (``signoff extract signoff/sense_row.toml sa_row``), so the coupling
bench and the replica had timed a lighter amplifier than the one that is read. The schematic now carries
the extracted values. With them VS still fell below 10% of VDD 65 to 106 ps before the pass-gate turn-off
at the five corners (coupling bench, 0.9 V, -40 C, schematic), and the access at ss_cold in fast mode went from 3.06 ns
(first cut, schematic) to 3.15 ns (extracted row).

Offset bench load on a stored state
-----------------------------------

The offset bench left out_row's latch in whatever state the operating point gave it, and the NAND
latch loads DL and DLB unequally depending on that state. The same bench read -5.8 mV without mismatch on
the schematic and +4.7 mV on the extracted row, partly from the stored state alone. The offset and
decisions benches now hold RESET_N low for the first nanosecond, so out_row starts from its reset state.

Decisions read mid-regeneration
-------------------------------

The decisions bench read the latch 0.4 ns after SAE_N. On the extracted row at 0.9 V and -40 C the latch
had only 37 to 46 mV by then, so the bench mostly read back its 25 mV input. It now reads at 1 ns, the
resolve budget at 0.9 V, where the least latch differential over 100 samples is 706 mV (tt, -40 and
125 C, extracted row).

Second read of the model's sense deck lost at ss_cold
-----------------------------------------------------

The sense deck of the model bench first precharged for 3 ns between its two reads. At ss_cold, 0.9 V, the
losing latch node held its bitline down through the reopened pass-gate until VS had recharged, about 3.5
ns (extracted sa_row), so the second read still saw the first read's levels and the split came out of
sign. The deck now precharges for 6.2 ns.

Replica deck timed from a clock glitch
--------------------------------------

In the model bench's replica deck the supply ramps from zero, and the clock buffer's output crossed half
the supply for a moment at 0.18 ns. The first measured cycle took that as the CLK edge and read 17.6 ns at
ss_cold, 0.9 V (extracted sa_row). The edge is now the last rising CLK crossing ahead of the wordline, and
the test waveform carries such a glitch.

Fast-mode cycle cut off at the low-voltage supply
-------------------------------------------------

The replica deck first ran one period of its own mode, 10 ns in fast mode. In a low-voltage run at ss_cold
it runs fast mode at 0.9 V too, where the cycle takes 11.5 ns (extracted sa_row), so the start flop's
reset had not been released when the run ended and the bench failed. The deck now runs 20 ns after its one
CLK edge in either mode.

Power grid on a small core
--------------------------

The first floorplan of rom_ctrl had a 46 um square core, and the flow's stock power grid stopped with
PDN-0185, because its TopMetal1 straps start 13.6 um into the core and need about 54 um. The core is now
60.48 um square, most of it filler.

Routed rom_ctrl behind the WLEN margin
--------------------------------------

The WLEN delay was sized for the address path of a bare kit flop plus three buffer delays (0.27 ns at
ss_cold, 1.08 V) for the clock tree and port buffers of the routed rom_ctrl. The stock flow builds a
root and a leaf clock buffer even on seven flops and puts a buffer on every output, and these add 0.38 to
0.39 ns (replica_ctrl bench, ss_cold and ss at 125 C in fast mode, routed rom_ctrl with its extracted
wire loads, other blocks schematic). WLEN then led the address path by 17.3 to 17.7% instead of 30%,
and the flow's setup slack against the same budget was -0.239 ns at the slow Liberty corner. A larger
CTS cluster diameter, no sink clustering and buf_4 in the tree all left two buffer levels and the same
delay. Without port buffers the slack was still -0.135 ns. We now take the clock off before the tree
builder runs (``flow/pre_cts.tcl``), so the seven flops hang on the CLK pin as they did in the
synthesised netlist, and leave the ports unbuffered. The SDC times CLK from the pin with the edge that the
read bench's buf_1 gives it, because the WLEN budget is measured from the pin. See R2-1 in the design
review for the margin that this gives.

Read energy of the drawn row
----------------------------

On the first cut's schematic the read at tt in fast mode took 2.41 pJ per access against the 3 pJ limit
(read bench, 1.2 V). The drawn row carries about 20 fF of ENSAI wiring and 10 fF on each latch node per
amplifier, SAE_N crosses the row on 25 fF, and the tail is 5 um (see `Tail sized for a planted fault`_).
With these and the routed rom_ctrl, which charges its flops' clock pins and its hold buffers from VDD,
the read keeps only 4.7% of the limit (extracted row). That left no room for the stock flow's clock
tree and port buffers, which rom_ctrl is now routed without (see `Read energy with the routed
rom_ctrl`_).

Read energy with the routed rom_ctrl
------------------------------------

With the first routed rom_ctrl the read at tt in fast mode took 3.126 pJ per access against the 3 pJ
limit, up from 2.81 pJ. Before, the flops' clock pins hung on the CLK pin and were charged by the bench's
driver, so the read never counted them. The clock tree charged them from VDD, and the hold and port
buffers switched with the address. A probe deck of rom_ctrl alone at tt (not kept) showed 0.55 pJ a cycle
against 0.23 pJ synthesised, 0.07 pJ of it in the dummy load that the tree builder hangs on the lighter
leaf and 0.04 pJ in the hold buffers. Without the dummy load the read took 3.056 pJ, and without the port
buffers 2.99 pJ, with 0.40 pJ in rom_ctrl (a copy of the read bench with its own supply for rom_ctrl and
replica_timing, tt, fast mode, not kept). Without the clock tree the read takes 2.86 pJ, 0.27 pJ of it in
rom_ctrl.

Model bench without its clock load after routing
------------------------------------------------

The model bench's replica deck stood in for rom_ctrl's clock load with five kit flops and two
``sg13g2_inv_1``. The synthesised rom_ctrl used that inverter, so the cell netlist that signoff hands a
command bench carried it. The routed rom_ctrl uses ``sg13g2_inv_2`` instead, and in the first CI run on
it every replica deck stopped with "unknown subckt", so model_agreement had no value at any corner. The
deck now loads CLK with the routed rom_ctrl itself, which is also the true load.

Pass-gates let go too early on the drawn row
--------------------------------------------

Timed on amplifier 0 of the extracted row (order bench, 25 mV), VS fell below 10% of VDD only 48 ps
before the pass-gate turn-off at ff_hot and 48 ps before it at sf_cold in fast mode (1.08 V), against
the 50 ps the order needs. The schematic had read 53 ps at ff_hot. MP5 went from 1.3 um to 0.9 um, so
ENSAII rises later, and MP5 also loads ENSAI less, so VS falls a few picoseconds sooner. VS now falls
62 ps ahead of the turn-off at ff_hot (order bench), the resolve time fell slightly at every corner, and the read energy at tt stayed at
2.85 pJ (read bench, tt and ss_cold in fast mode, extracted row).

VS bar between the latch bars
-----------------------------

The first try at balancing the row put the VS bar between the DL and DLB bars. That balanced VS, but
the carried VS strips ran beside the latch strips and raised VS's coupling to 1.38 to 1.62 fF per node
(``make balance``). VS now reaches the tail on short pads and a centre Metal4 column besides its two
outer columns.

Channel swap shorted DLB to VDD
-------------------------------

In the redraw the rail heights were tied to a named track of the latch channel, so swapping two tracks
put the VDD rail on DLB's bar and LVS found DLB shorted to VDD. Each channel is now an ordered list of
tracks, and its rail follows the last one.

Totals balanced by trading leans
--------------------------------

The balanced row (f81bef2) met ``make balance`` on the totals: DL and DLB carried the same wiring within
0.004 fF and VS coupled to each within 0.001 fF. Compared net by net (``make balance`` at efff5d5, the same
drawing), DLB took 0.12 to 0.13 fF more of VDD, and DL 0.05 fF more of each bitline, 0.036 fF more of
ENSAII and 0.026 fF more of VSS. The two trims had been set to even out the totals, so they traded a lean
to a supply against leans to moving nets, whose offset per femtofarad differs. The script now compares
each net's coupling to DL with its mirror's coupling to DLB, and the redrawn row (5d025b1) keeps every
pair within 0.018 fF.

Offset mean from the stored output bit
--------------------------------------

On the first drawing the model bench's offset mean was 5.8 mV at tt and 8.3 mV at ff_hot, and its mean
plus three sigma 24.6 mV against the 20 mV of the offset_margin row. Balancing the wiring moved it
little, to 1.8 to 7.0 mV over the corners, because the wiring lean was worth only 0.2 to 0.3 mV. On the balanced row, without mismatch, the
offset bench read +2.6 mV with out_row holding 0 and -2.6 mV holding 1 at tt, 0.9 V, and +6.8 and
-6.8 mV at ff_hot, 1.32 V. In
out_latch each input NMOS sat at the top of its stack. With the bit that grounds the stack below it, its
channel was on and loaded the amplifier with its whole gate capacitance, while the other input's stack
floated and loaded it with little. Each input NMOS now sits at the foot of its stack, with its source on
VSS, and the same runs read within the bisection's 1 mV bracket of zero (0.5 mV either side) for both
stored bits at both corners (offset_hold copy of the offset bench, ``--samples 0``).

Model offset deck without an operating point
--------------------------------------------

At ss_cold in low-voltage mode the model bench's offset deck lost its operating point with seed 8:
gmin and source stepping failed on the second bisection step and ngspice fell back to a transient
operating point, so the bench failed and model_agreement had no figure there. The deck now has 1 pS from
every node to ground, as the other model decks do, which moved that seed's offsets by at most 0.5 uV.

Recorded runs picked up the rows at 125 C
-----------------------------------------

The new own rows at ss and 125 C add a 125 C point to every run that names a corner but no temperature.
``make fault-latch-model`` then fed two expected-wrong counts into its check, and ``make read`` and
``make fault-predecode`` ran twice the reads. Each now passes its temperature, and the latch target
requires exactly one run folder.

Two routings of rom_ctrl
------------------------

The benches simulated the rom_ctrl that ``make netlists`` routed into ``build/flow``, while the flow
bench routed it again in its own folder and timed that copy. The two runs gave the same netlist and
SPEF apart from the SPEF's date, but nothing checked it. There is now one routed run: the flow bench reads
its reports and fails when the routed netlist is older than its sources.

Image reads without wiring on sa_row
------------------------------------

``make read-images`` and ``make fault-predecode`` copied the tree without ``build/`` and made only the
netlists, so the drawn sa_row fell back to its LVS netlist with no wiring. The image splits read 211 to
219 mV at ss_cold in low-voltage mode against 183 to 190 mV on the extracted row, and the access up to
0.32 ns short. fault-predecode also dropped signoff's exit status, so a read that could not run read as a
fault not caught. Both copies now build the layout, and fault-predecode counts the fault as caught only
when the read finished and reported wrong bits.

First command failed on a clean clone
-------------------------------------

``make read`` made the netlists but not the layout, so on a fresh clone the read stopped on the missing
``build/layout/sa_row.gds``. CI ran only ``make check``, which builds the layout, so nothing tested the
README's first command. ``read`` now depends on the layout, and ``.ci/run`` runs ``make read`` first.

Checkerboard blind to column swaps
----------------------------------

With 0x55 and 0xAA in the array, two columns of the same parity crossed anywhere from the array to DOUT
read 0 wrong bits. The walking-bit image is now read in CI from its own array and word-to-row map
(function_walking, tt, both modes), and a planted fault crosses bits 1 and 3 into out_row.

Model read stopped at ss_cold in low-voltage mode
-------------------------------------------------

In the first CI run on the balanced row, the model bench's four-word read stopped with "timestep too
small" at 42.7 ns, as the second word's outputs switched, at ss_cold in low-voltage mode, so
model_agreement and offset_margin had no figure there. The read bench, with the same options, ran
through. The four-word read now steps at most 50 ps instead of 100 ps. Copies of all eleven model reads
ran through with 50 ps and gave the accesses of 100 ps within 0.5%; a relative tolerance of 1e-4 ran
through too, but moved the accesses by up to 1.5% away from the block decks' tolerance of 3e-4.

Operating point found by source stepping refused
------------------------------------------------

``make fault-latch-model`` failed on the clean tree at tt, 0.9 V: in the offset deck with seed 2, ngspice
printed "Dynamic gmin stepping failed" and "True gmin stepping failed" and then found the operating
point by source stepping, but the model bench failed the run on any line holding "failed". A valid
operating point was thrown away. The bench now passes those two warnings, and still fails when source
stepping fails or ngspice falls back to a transient operating point, with tests of both logs.

Order gap short at the cold end of the fast corner
--------------------------------------------------

The order bench timed only the pass-gate on BL, and only at the five corners. At ff, 1.32 V, -40 C,
which lies inside the fast mode's range, VS led the turn-off by 50.1 ps on BL's pass-gate and 48.6 ps on
BLB's, which lets go about 1.5 ps earlier because its bitline is the lower one. Over 16 fixed-seed
mismatch samples the order gap on the earlier pass-gate read 45.7 to 50.6 ps against 50 ps (order bench,
extracted row, MP5 at 0.9 by 0.13 um). MP5 is the device that sets the delay, and at the cold fast end
it charges ENSAII fastest against the tail. We tried it at five sizes at that point, timing both
pass-gates (order bench, extracted row; the 16 samples are seeds 1 to 16). The window columns are the
nominal order bench at tt, 0.9 V, -40 C, the offset row's point: SAE_N to the turn-off, and the drop of
the bitlines' common mode by then. The samples of 0.9 by 0.13 um and the gaps of 0.9 by 0.16 um come
from runs before the row was rebalanced; every other figure from copies of 14ce010 with MP5 changed and
from the sign-off runs of 14ce010 and 2927ccf.

.. list-table::
   :header-rows: 1

   * - MP5 (um)
     - Gap, nominal
     - Gap, 16 samples
     - Window at tt, 0.9 V
     - Bitline drop at tt, 0.9 V
   * - 0.9 by 0.13
     - 48.6 ps
     - 45.7 to 50.6 ps
     - 485 ps
     - 141 mV
   * - 0.9 by 0.14
     - 53.2 ps
     - 51.7 to 55.6 ps
     - 493 ps
     - 153 mV
   * - 0.9 by 0.15
     - 57.3 ps
     - 55.2 to 59.9 ps
     - 499 ps
     - 163 mV
   * - 0.7 by 0.13
     - 58.1 ps
     - 56.7 to 60.8 ps
     - 508 ps
     - 177 mV
   * - 0.9 by 0.16
     - 60.9 ps
     - 59.0 to 63.9 ps
     - not run
     - not run

MP5 was first lengthened to 0.9 by 0.15 um (14ce010). With it, ``make check`` read an offset sigma of
6.12 mV at tt, 0.9 V, -40 C (50 samples) and an offset margin of 19.8 mV at ff_hot, 0.2 mV inside its
20 mV, where a copy of the same tree with MP5 at 0.9 by 0.13 um read 4.04 mV and 17.4 mV. The window moved by only 14 ps at the
offset row's point, though, and the extraction lists the devices in another order for each MP5 size,
so each fixed seed lands on other devices: 0.9 by 0.14 um read 4.92 mV and 0.7 by 0.13 um 4.94 mV on
the same seeds, with windows on either side of 0.9 by 0.15 um's (offset bench, 50 samples, copies of
the tree). The offset figures of the sizes are therefore different draws, and we did not take them as a
property of MP5's size. On the circuit's own criteria 0.9 by 0.15 and 0.7 by 0.13 um are close: the
narrower one gives 1.5 ps more on the worst sample (56.7 ps) at the kit's least length, as the other
enable devices have, keeps the pass-gates on 9 ps longer at tt, 0.9 V, and drops the bitlines about the
same at ff, 1.32 V, -40 C (331 against 327 mV). MP5 is now 0.7 by 0.13 um. The bench now times both pass-gates and takes the earlier, and an own row
holds the order gap at ff, 1.32 V, -40 C over 16 samples. The offset margin at 1.32 V and -40 C, between the
corners, came within 0.5 mV of its limit with MP5 at 0.15 um (model bench, fast and skewed process), so
that point is an own row too.

Wordline poly as wide as the gate
---------------------------------

The first drawing of rom_array ran each wordline across the array in poly 1.5 um wide, the cell's gate
length. Extracted, WL0 carried 18.4 fF of wiring against the 5 fF that the row decoder's schematic had
estimated, and each replica wordline about 21 fF, and the read at tt in fast mode took 2.93 pJ, 2.4%
under the 3 pJ limit (``make energy-split``, tree of d88b8ae). Between the cells the poly is now 0.3 um
wide, the narrowest line that still takes a contact. WL0 carries 10.9 fF and its 190 squares of
silicided poly about 1.3 kOhm, which puts the far cell 26 ps behind the near one at tt (an RC ladder with
the row driver, not kept). The benches extract capacitance only, so they do not see that lag.

Read energy short of its target
-------------------------------

The project aims the read energy 25% under the 3 pJ limit, at 2.25 pJ at tt, 1.2 V, fast mode. With the
array and the replica column drawn it read 2.93 pJ. Split by block supply (``make energy-split``), most
of it lies in the amplifier row and the replica, not in the array:

.. list-table::
   :header-rows: 1

   * - Tree
     - Change
     - Energy at tt
   * - d88b8ae
     - array and replica column drawn, wordlines 1.5 um wide
     - 2.93 pJ
   * - copy of d88b8ae
     - wordlines ended at sense enable (WLEN gated by SAE_N)
     - 2.89 pJ
   * - copy of d88b8ae with the replica logic of 127b090, its column a schematic with the drawn wiring as estimates
     - and only the mode's replica wordline rises
     - 2.73 pJ
   * - 127b090
     - and the drawn column with exclusive wordlines, wordline poly 0.3 um between cells
     - 2.72 pJ

Ending the wordline at sense enable saves little at tt, because the wordline fell only a few hundred
picoseconds after SAE_N there, but the losing bitline now stops near the split at every corner. Raising
only the mode's replica wordline saves a whole wordline's switching in fast mode (0.16 pJ). A probe deck
of the replica with one supply for each group of devices (tt, fast mode, before the drawing, not kept)
showed 0.25 pJ in its two wordlines, 0.20 pJ in driving SAE_N to the eight amplifiers, 0.14 pJ in the
WLEN delay, 0.10 pJ in the start flop and 0.08 pJ in PCH_N.

The rest belongs to the amplifier row. By the extracted capacitances (an estimate, not a run), its
0.76 pJ charges the ENSAI node of each amplifier (19.6 fF of drawn wiring besides the tail's gate and
MPI1's drain) and the pass-gate gates on ENSAII, and the replica pays for SAE_N into MPI1's 6 um gates.
The latch node that loses is restored through its pass-gate from the precharged bitline, which we
estimate at about 0.3 pJ of the array's 0.48 pJ. These are set by the offset (the latch area), the order
of the tail against MP5 and the drawn ENSAI wiring, so the target would need a new amplifier row. The read takes 2.72 pJ (9.5% under the limit), and the target stays a stretch row,
unmet, in ``signoff/pending``.

Column discharge criterion set on an estimate
---------------------------------------------

The cell was sized for about 340 mV/ns at ss, 0.9 V, -40 C and under 1 V/ns at ff_hot into a bitline
loaded with 10 fF, the decoder bench's estimate of the amplifier behind its open pass-gates, and the
cell's schematic gave that figure as the slew into a loaded bitline. The drawn array with the idle
amplifiers and output latches on its bitlines slews 186 mV/ns at ss_cold and 440 mV/ns at ff_hot
(column bench, tree of 5906fc5): the latch nodes follow the bitlines through the open pass-gates, and
the floating tail node takes charge from both lines. The first cut of the column bench held its row on
the 10 fF copy. The row now holds the drawn array with the amplifiers on it, against a floor taken from
the access budget, and the cell's schematic gives the drawn column's figures. The read had always
carried the real load, so no access or split figure changes.

CI close to its 30 minutes
--------------------------

With the array and the replica column extracted, each transistor read took about 14% longer (read bench,
11 runs, 2731 s against 2388 s in all, sign-off runs of 5906fc5 and 14ce010), and ``.ci/run`` on a clean
clone of 72cfbb1 took 1742 s, 58 s inside its 30 minutes. The planted data-line fault reran the two
walking-bit reads at the end, about 270 s with six cores idle, and the two configurations of the drawn
blocks ran one after the other behind kousa.toml. The fault now reruns a read of two words of the
walking-bit image (own row function_walking_short, about 40 s), which it fails with 4 wrong bits, and
``make check`` runs the drawn blocks' configurations beside kousa.toml.
