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

The wordlines are 1.5 um poly lines across the array, with their pins on Metal1 at the left edge, where the
row drivers will sit. A wordline carries about 18.5 fF of wiring besides its 16 gates, and its poly
resistance (about 43 squares) is small beside the driver, so it has no strap. Each pair's sources share a
0.3 um Metal1 VSS line with substrate ties midway between the columns, and the lines meet on Metal2 straps
at both ends. Every N+ area lies within 2.7 um of a tie (LU.b).

MP1 and MP2 sit at the top of their bitlines with their drains on the bitline vias and their sources
on the VDD rail. MP3 lies across the middle of the pair, one contact towards each bitline on mirrored
Metal1, and its gate joins the pair's PCH_N poly line at the centre, where a poly contact taps the
Metal2 PCH_N line that runs the width of the array.

Replica column
--------------

rt_column sits to the right of the array, its origin on the array's lower right corner, in the same row
grid. It is 14 um wide and as tall as the array. Its VSS lines, PCH_N line and VDD rail continue the
array's when the two abut.

- RBL is a bitline like the array's, at x = 2, with a drain contact on every odd row as in a column of
  the checkerboard and its Metal4 pin at the bottom edge. Rows 1, 3, 5 and 7 are on RWL1, rows 9, 11 and
  13 on RWL2, and row 15 is the off cell, gated by VSS.
- Rows 0 to 7 are RWL1 and rows 8 to 15 RWL2. Each row's poly runs from the replica column through a
  second column of cells (x = 6) to a tap at x = 11.9, and the taps of one wordline meet on a Metal2 strap
  at x = 12.6 that holds its pin. The off cell has a poly stub of its own, tapped to the VSS strap, and
  row 15's load runs on into a third column (x = 10). That gives each wordline 16 gates: eight in the
  replica column (RWL1) or seven (RWL2), and the rest with open drains.
- The precharge PMOS (0.6/0.13 um) sits where a column's does, with the BL half of a bit's gate line and
  tap, and the same Metal1 run towards the equaliser, which the replica has none of.

``spice/rt_column.spice`` holds the same 33 cells and the precharge device.

Checks and wiring
-----------------

``signoff run signoff/column.toml`` checks DRC and LVS of the three cells; the configuration has no bench
row yet, so its spec item stands in ``signoff/pending``. ``make rules`` runs the project's LU.b and
wide-metal script on each. sa_row, rom_array and rt_column placed together as above also pass the kit's
deck.

``signoff extract signoff/column.toml rom_array rt_column`` gives, summed over ground and coupling
capacitors:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - BL and BLB, inner columns
     - 4.01 to 4.03
   * - BL0 and BLB7, next to the VSS straps
     - 4.12 and 4.07
   * - BL to BLB of the same bit
     - 0.48
   * - WL0, WL7, WL15
     - 18.4, 18.5, 19.0
   * - PCH_N (array)
     - 15.2
   * - RBL
     - 4.66
   * - RWL1, RWL2
     - 21.7, 20.9

The junctions are not in these figures; the extracted devices carry them as areas and perimeters.
