Minimum clock period
====================

A read is self-timed after the rising CLK edge, and the next edge must not come before the replica has
restored and the start flop is reset. The datasheet gives the least period for each mode as a condition of
use. We find it on the transistor read bench by shortening its period ``T`` until the read fails.

A period passes when all 21 reads of the read bench have zero wrong bits and the least split at enable is
at least 80 mV. The read post counts eight wrong bits for any access without exactly one selected
wordline above VDD/2 or without exactly one SAE_N pulse, so a period that drops or doubles a read fails.

Results
-------

The read runs the extracted array, replica column and sense-amplifier row, the routed rom_ctrl and the
schematic of every other block (read bench, the read post), on the tree of 5906fc5. The bisection runs
six steps in each case, so the period found is within 0.11 ns (fast) or 0.25 ns (low-voltage) of the
true limit of the bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode, supply
     - Least passing period
     - Passing run next to it
     - Failing run next to it
   * - ss_cold (-40 C)
     - fast, 1.08 V
     - 6.17 ns
     - 6.17 ns: 0 wrong bits, split 100 mV, access 3.26 ns
     - 6.06 ns: 0 wrong bits, split 33 mV
   * - sf_cold (-40 C)
     - fast, 1.08 V
     - 4.86 ns
     - 4.86 ns: 0 wrong bits, split 108 mV, access 2.57 ns
     - 4.75 ns: 0 wrong bits, split 39 mV
   * - ss at 125 C
     - fast, 1.08 V
     - 6.72 ns
     - 6.72 ns: 0 wrong bits, split 84 mV, access 3.52 ns
     - 6.61 ns: 0 wrong bits, split 42 mV
   * - ss_cold (-40 C)
     - low-voltage, 0.9 V
     - 11.50 ns
     - 11.50 ns: 0 wrong bits, split 124 mV, access 6.45 ns
     - 11.25 ns: 0 wrong bits, split of -16 mV on one read
   * - sf_cold (-40 C)
     - low-voltage, 0.9 V
     - 8.25 ns
     - 8.25 ns: 0 wrong bits, split 85 mV, access 4.75 ns
     - 8.00 ns: 80 wrong bits

So the least period is 6.72 ns in fast mode, set by the slow corner at 125 C, and 11.50 ns in
low-voltage mode, set by ss_cold. The benches run at 10 ns and 20 ns, which leaves 49% and 74% over those
figures. The tt, ff_hot and fs_hot corners were not run.

The split shrinks before any bit goes wrong. In fast mode each failing run next to the limit still read
every word, and failed only on the split (33 to 42 mV): a read whose data differ from the read before
starts from bitlines that have not recovered. The words still read right because the read has no
mismatch, so the split criterion sets the limit, and a datasheet period should keep some margin above
these figures. In low-voltage mode at ss_cold the step below the limit read one access with the split of
the wrong sign, and at sf_cold the step below lost whole reads.

Each figure is 0.66 to 1.50 ns shorter than on the tree of c2f3aa6 and the first drawing of the row
(7.05, 5.52 and 7.59 ns in fast mode, 13.00 and 9.50 ns in low-voltage mode). With the wordlines ended at
sense enable the precharge no longer waits for the replica wordline to fall after the start flop is
reset, and the replica block bench reads a cycle 0.3 to 0.9 ns shorter at the crossings
(``doc/crossings.rst``).

The runs of each step are in ``build/min_period``, one folder per case and period.

Running it
----------

::

    make min-period

This calls ``scripts/min_period.py --steps 6 -j 3``, which runs
``signoff sim signoff/kousa.toml read --corner CORNER --at temp=TEMP --at speed=SPEED --at T=PERIOD``
for the five cases in parallel, three at a time. The temperature is always given, because the rows of the
slow corner at 125 C would otherwise add a second read at 125 C to every run. On the tree of 5906fc5 the
30 reads took 36 minutes of wall time on three processes, beside the crossings.
