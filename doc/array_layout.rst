Layout of the array and the replica column
==========================================

``layout/rom_array.tcl`` draws the 16 by 16 cells of a ROM image with the column precharge, and
``layout/rt_column.tcl`` the replica column with the dummy loads of its two wordlines. Both paint every
layer by hand in Magic and share their cell, column and rail procs in ``layout/rom_cells.tcl``::

   make layout

writes ``build/layout/rom_array.gds`` from ``rom/image.hex``, ``build/layout/rom_array_walking.gds`` from
``tests/cases/image_walking.hex`` and ``build/layout/rt_column.gds``. The array script reads the image named
by ``ROM_IMAGE`` and names its cell after ``ROM_CELL``, so a new image changes that one input. It reads the
image as ``scripts/gen_array.py`` does and puts word w in row w, and LVS against the generated netlist
checks that the two agree.

Floorplan
---------

The array uses sa_row's frame: 68 um wide (x = -2 to 66) and 39.5 um tall, so it abuts the top of sa_row
(y = 43.5 there). BL of bit b runs at x = 8b + 2 and BLB at 8b + 6, in Metal2 over the cells, and drops at
the bottom through Via2 and Via3 to a 0.3 um Metal4 pin that ends on the array's lower edge, right over
sa_row's pin of the same name. ``tests/test_array_abutment.py`` checks that on the two GDS files.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Height (um)
     - Contents
   * - 0 to 0.75
     - Metal4 bitline pins and the via stacks to Metal2
   * - 1.0 to 36.0
     - eight pairs of rows at 4.4 um, rows 0 and 1 at the bottom
   * - 36.6 to 39.5
     - NWell with the precharge, the equaliser, the PCH_N line and the VDD rail with its well ties

A pair of rows is drain, gate, shared source, gate, drain from the bottom up (4.18 um of active), and the
facing drains of two pairs keep 0.22 um apart, so the row pitch is 2.2 um. The 1.5 um gate length sets it:
each row is mostly gate. Each cell keeps its own drain, because an uncontacted drain must not join its
neighbour's. The cell is 0.15 um wide under the gate and 0.3 um at its contacts, with the wide parts
0.07 um from the gate. A contacted drain has a contact, a Metal1 pad and a Via1 stacked on it; an
uncontacted one is bare active. Every column is drawn alike, and BL and BLB are the same column 4 um apart.

Each cell's gate is 1.5 um of poly over its channel and runs 0.18 um past the active on either side
(Gat.c). Between the cells the wordline narrows to 0.3 um of poly on the gates' centre line, from its pin
on Metal1 at the left edge, where the row drivers will sit, to the last column. At 0.3 um a poly contact
still fits in the line (0.16 um with 0.07 um of poly round it), and fringe is already about three
quarters of the line's capacitance, so a narrower line would save little and add resistance fast
(extracted wiring of WL0 with ``signoff extract`` on copies of the array script at each width, 787a707,
not kept):

.. list-table::
   :header-rows: 1

   * - Poly between cells (um)
     - 1.5
     - 0.8
     - 0.5
     - 0.3
     - 0.2
     - 0.16
   * - WL0 wiring (fF)
     - 18.2
     - 13.7
     - 12.0
     - 10.9
     - 10.4
     - 10.2
   * - End-to-end poly (squares)
     - 42
     - 75
     - 116
     - 190
     - 283
     - 352

A wordline carries about 10.9 fF of wiring besides its 16 gates. From the pin's contact to the last cell
it is about 190 squares, 1.3 kOhm at the kit's 7 Ohm per square (1.1 to 1.5 kOhm over its resistor
corners), against about 29 fF of gates at tt, 1.2 V. Spread along the line, that puts the last cell's
gate about 26 ps behind the first one's (an RC ladder with the row driver, not kept), small beside the
driver's own rise, so the wordline has no strap. Each pair's sources share a 0.3 um Metal1 VSS line with substrate ties midway between the columns,
and the lines meet on Metal2 straps at both ends. Every N+ area lies within 2.7 um of a tie (LU.b).

MP1 and MP2 sit at the top of their bitlines with their drains on the bitline vias and their sources
on the VDD rail. MP3 lies across the middle of the pair, one contact towards each bitline on mirrored
Metal1, and its gate joins the pair's PCH_N poly line at the centre, where a poly contact taps the
Metal2 PCH_N line that runs the width of the array.

Replica column
--------------

rt_column sits to the right of the array, its origin on the array's lower right corner, in the same row
grid. It is 14 um wide and as tall as the array. Its VSS lines, PCH_N line and VDD rail continue the
array's when the two abut.

The two replica wordlines are exclusive: RWL1 alone rises in low-voltage mode and pulls RBL down through
N_LV = 4 cells, RWL2 alone in fast mode through N_FAST = 7.

- Even rows are RWL1 and odd rows RWL2. Each row's poly, drawn as the array's, runs from the replica
  column through a second column of cells (x = 6) to a tap at x = 11.6. The tap's Metal1 reaches its
  wordline's Metal2 strap, RWL1's at x = 10.6 and RWL2's at x = 12.6, which hold the pins. With the
  straps on either side of the taps no pad passes under the other wordline's strap. Each wordline has
  16 gates, eight in each column.
- RBL is a bitline like the array's, at x = 2, with its Metal4 pin at the bottom edge and drain contacts
  on 11 of the 16 rows: rows 2, 6, 10 and 14 of RWL1 and rows 1, 3, 5, 7, 9, 11 and 15 of RWL2. The two
  groups are interleaved over the whole column, so each mode sees the same RBL wire between its cells
  and the precharge: their mean distances to it differ by 0.1 um. Rows 0, 4, 8, 12 and 13 and the whole
  second column keep open drains.
- The precharge PMOS (0.6/0.13 um) sits where a column's does, with the BL half of a bit's gate line and
  tap, and the same Metal1 run towards the equaliser, which the replica has none of.

``spice/rt_column.spice`` holds the same 32 cells and the precharge device.

Checks and wiring
-----------------

``signoff run signoff/column.toml`` checks DRC and LVS of the three cells and holds the two rows of
`Benches`_ on the extracted rom_array and rt_column. ``make rules`` runs the project's LU.b and
wide-metal script on each. sa_row, rom_array and rt_column placed together as above also pass the kit's
deck.

.. image:: column_stack_layout.png

The plot shows sa_row with rom_array abutted above it and rt_column beside the array, from the GDS that
the layout scripts of 787a707 draw, through ``scripts/plots.py``, which ``make plots`` runs with the other
plots.

``signoff extract signoff/column.toml rom_array rt_column`` gives, summed over ground and coupling
capacitors (extracted layout, scripts of 787a707):

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - BL and BLB, inner columns
     - 3.83 to 3.84
   * - BL0 and BLB7, next to the VSS straps
     - 3.93 and 3.91
   * - BL to BLB of the same bit
     - 0.48
   * - WL0, WL7, WL15
     - 10.9, 10.9, 11.0
   * - PCH_N (array)
     - 15.2
   * - PCH_N (replica)
     - 2.3
   * - RBL
     - 4.62
   * - RWL1, RWL2
     - 15.7, 16.1

RWL1 and RWL2 each count 2.1 fF to the other, which the idle one's driver holds low. The junctions are not
in these figures; the extracted devices carry them as areas and perimeters.

Benches
-------

Both benches simulate the extracted cell (``parasitics = "c"``) with schematic leaves of ``build/sch``
around it, at the configuration's three corners. The figures below come from ``signoff run
signoff/column.toml`` in CI on a clean clone of 5903c67, and those at ss, 1.08 V, 125 C from ``signoff sim
signoff/column.toml column replica_column --corner ss_cold --at temp=125 --at vdd=1.08`` on the tree of
5906fc5, whose array and column are the same.

``bench/column.spice`` precharges rom_array, raises row 0 through the decoder's ``dec_row`` driver, and
times each discharged bitline from 50 to 150 mV below its level at the wordline's VDD/2 crossing. Word 0
(0x55) discharges BLB of the even bits and BL of the odd ones. The idle amplifiers (sense_amp schematic,
SAE_N high) and the output latches hang on the bitlines as in the read, so the latch nodes follow the
bitlines through the open pass-gates and the amplifiers' floating tail nodes take charge from both lines.

.. list-table::
   :header-rows: 1

   * - Corner
     - Slew of the discharged lines
     - Drop of the other line
   * - tt (1.2 V, 27 C)
     - 410.2 to 410.9 mV/ns
     - 35.1 mV
   * - ss_cold (0.9 V, -40 C)
     - 186.4 to 186.7 mV/ns
     - 37.9 mV
   * - ff_hot (1.32 V, 125 C)
     - 439.7 to 440.5 mV/ns
     - 35.9 mV
   * - ss, 1.08 V, 125 C
     - 194.2 to 194.9 mV/ns
     - not run
   * - ss, 0.9 V, 125 C
     - 125.8 mV/ns and up
     - not run

A weaker cell slows the replica as much as the bitline, since both are the same cell, so the slew floor
follows from the access. At ss, 1.08 V, 125 C, the slowest point of fast mode, the replica takes 1.00 ns
from its wordline to SAE_N and the read leaves 0.51 ns of access margin (3.49 ns against 4 ns), so the
cell may become 1.00 / 1.51 = 0.66 times as strong, and the slew at ss_cold may fall from 186 to about
123 mV/ns. The row ``column_discharge`` holds every discharged line at least 120 mV/ns at all three
corners. At ss, 0.9 V, 125 C, which is none of them, the column is slowest, 125.8 mV/ns (``make
crossings``, tree of 80713bf), so ``column_discharge_ss_hot`` holds the same floor
there.

``bench/replica_column.spice`` drives one replica wordline through ``dec_row``, RWL1 in low-voltage mode
and RWL2 in fast mode, while the other row driver holds its line low. RBL carries the idle amplifier input
and output latch that replica_timing hangs on it, and the enable detector ``rt_enable``, the restore
detector ``rt_restore`` and ``rt_done``. SAE_N drives eight amplifiers, 25 fF of wire across them (sa_row's
extraction) and 5 fF from the replica (``spice/kousa.spice``). The enable delay runs from the driven
wordline at VDD/2 to SAE_N at VDD/2.

The replica may take its delay at the slowest point of its mode plus the read's access margin there.
In fast mode that is 1.00 + (4 - 3.49) = 1.51 ns at ss, 1.08 V, 125 C, and in low-voltage mode
1.50 + (15 - 6.41) = 10.09 ns at ss_cold, 0.9 V. The budgets are 1.5 and 10.0 ns. The bench prints the
slack of its mode, the budget less the delay, and the row ``enable_delay`` holds it at least 0 in both
modes at every corner, and ``enable_delay_fast_ss_hot`` at ss, 1.08 V, 125 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast mode, RWL2 alone
     - Low-voltage mode, RWL1 alone
   * - tt (1.2 V, 27 C)
     - 0.567 ns (slack 0.93 ns)
     - 0.815 ns (slack 9.19 ns)
   * - ss_cold (1.08 / 0.9 V, -40 C)
     - 0.722 ns (slack 0.78 ns)
     - 1.497 ns (slack 8.50 ns)
   * - ff_hot (1.32 V, 125 C)
     - 0.573 ns (slack 0.93 ns)
     - 0.881 ns (slack 9.12 ns)
   * - ss, 1.08 V, 125 C
     - 1.004 ns (slack 0.50 ns)
     - not held
