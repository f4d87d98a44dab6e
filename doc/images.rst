Other ROM images
================

The sign-off reads the checkerboard image of the specification. ``make read-images`` reads the project's
other images in ``tests/cases/`` at ss_cold and sf_cold in both modes, each in a copy of the tree with
its own array netlist, and fails unless every run reads every word. It is not part of CI.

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

Results of ``make read-images`` on the schematic, 2026-12-25 (access in ns, split in mV, wrong bits over
the 21 reads of the read bench):

.. list-table::
   :header-rows: 1

   * - Image
     - ss_cold, low-voltage
     - ss_cold, fast
     - sf_cold, low-voltage
     - sf_cold, fast
   * - column_15_1
     - 0 wrong, 5.98 ns, 211 mV
     - 0 wrong, 3.04 ns, 162 mV
     - 0 wrong, 4.39 ns, 201 mV
     - 0 wrong, 2.41 ns, 158 mV
   * - random
     - 0 wrong, 5.99 ns, 214 mV
     - 0 wrong, 3.05 ns, 164 mV
     - 0 wrong, 4.40 ns, 203 mV
     - 0 wrong, 2.42 ns, 160 mV
   * - walking
     - 0 wrong, 5.99 ns, 219 mV
     - 0 wrong, 3.05 ns, 167 mV
     - 0 wrong, 4.39 ns, 207 mV
     - 0 wrong, 2.41 ns, 163 mV

The four runs of one image took 810 to 840 s of CPU, about 210 s a run. Before the read deck had its
shunt option (see the failure notes, "Read stopped by a ROM image"), the walking image stopped at sf_cold
in fast mode with a time step too small at 67 ns, and the other eleven runs read every word with the same
figures to within 1%.
