Other ROM images
================

The sign-off reads the checkerboard image of the specification, which holds the same value in every
column of one parity. A swap of two such columns anywhere between the array and DOUT would therefore
read no wrong bit. CI reads the walking-bit image too, at tt in both modes, on an array and a map of
its own (row ``function_walking``, zero wrong bits). Its top and read deck are made from
``spice/kousa.spice`` and ``bench/read.spice`` by ``make netlists``, so they follow the hand-written ones.

In the sign-off run named in the datasheet the walking read has 0 wrong bits in both modes (access
2.32 ns in low-voltage and 2.09 ns in fast mode, extracted sa_row and routed rom_ctrl). ``make
crossed-lines`` reads both images at tt in both modes on a copy with the planted fault
``data_lines_crossed``, which crosses the data lines of bits 1 and 3 between sa_row and out_row. On the
tree of 2927ccf the specification's read still has 0 wrong bits in both modes, and the walking read has 8
in each mode (words 1, 3, 9 and 11, two bits each). The target took 1150 s of CPU, with the four reads
on four processes.

``make read-images`` reads the project's other images in ``tests/cases/`` at ss_cold and sf_cold in
both modes, each in a copy of the tree with its own array netlist, and fails unless every run reads every
word. It is not part of CI. The copies build the layout, so the runs simulate sa_row as extracted from
its layout (wiring capacitance) and rom_ctrl as routed by the flow with its extracted wire loads. Every
other block is a schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Image
     - Content
   * - ``image_column_15_1``
     - words 0 to 14 hold 0x0F and word 15 holds 0xF0, so every column pair has 15 cells contacted on
       one side and 1 on the other, both ways round
   * - ``image_random``
     - random bytes, ``scripts/random_image.py --seed 2026``
   * - ``image_walking``
     - a walking one in words 0 to 7 and a walking zero in words 8 to 15

Results of ``make read-images IMAGE_JOBS=4`` on commit 1192d97 (the balanced amplifier row and the
out_latch with its inputs at the foot of their stacks), extracted sa_row and routed rom_ctrl (access in
ns, split in mV, wrong bits over the 21 reads of the read bench):

.. list-table::
   :header-rows: 1

   * - Image
     - ss_cold, low-voltage
     - ss_cold, fast
     - sf_cold, low-voltage
     - sf_cold, fast
   * - column_15_1
     - 0 wrong, 6.37 ns, 184 mV
     - 0 wrong, 3.23 ns, 139 mV
     - 0 wrong, 4.66 ns, 175 mV
     - 0 wrong, 2.55 ns, 135 mV
   * - random
     - 0 wrong, 6.38 ns, 187 mV
     - 0 wrong, 3.23 ns, 142 mV
     - 0 wrong, 4.68 ns, 178 mV
     - 0 wrong, 2.55 ns, 137 mV
   * - walking
     - 0 wrong, 6.38 ns, 190 mV
     - 0 wrong, 3.23 ns, 144 mV
     - 0 wrong, 4.66 ns, 181 mV
     - 0 wrong, 2.55 ns, 139 mV

The images ran one after another, each with its four runs at once. The four runs of one image took 762 to
844 s of CPU, about 200 s a run. On commit 898d377, before the row was balanced and the output latch
changed, the same target (one process) read every word as well, with accesses up to 0.08 ns shorter and
splits within 2 mV of these.

An earlier version of this target made only the netlists in its copies, so sa_row fell back to its LVS
netlist, which has no wiring at all. Those runs read every word too, with splits of 211 to 219 mV at
ss_cold in low-voltage mode and access up to 0.32 ns shorter than above. Before the read deck had its shunt
option (see the failure notes, "Read stopped by a ROM image"), the walking image stopped at sf_cold in
fast mode with a time step too small at 67 ns.
