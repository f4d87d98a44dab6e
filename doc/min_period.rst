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

Every figure below comes from the schematic (read bench, the read post, sense amplifier with the 5 um
tail). The bisection runs six steps between 3 and 10 ns in fast mode and between 4 and 20 ns in
low-voltage mode, so the period found is within 0.11 ns (fast) or 0.25 ns (low-voltage) of the true
limit of the bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode, supply
     - Least passing period
     - Passing run next to it
     - Failing run next to it
   * - ss_cold (-40 C)
     - fast, 1.08 V
     - 6.61 ns
     - 6.61 ns: 0 wrong bits, split 128 mV, access 3.05 ns
     - 6.50 ns: 72 wrong bits
   * - sf_cold (-40 C)
     - fast, 1.08 V
     - 5.19 ns
     - 5.19 ns: 0 wrong bits, split 100 mV, access 2.43 ns
     - 5.08 ns: 80 wrong bits
   * - ss at 125 C
     - fast, 1.08 V
     - 7.16 ns
     - 7.16 ns: 0 wrong bits, split 88 mV, access 3.31 ns
     - 7.05 ns: 0 wrong bits, split 4 mV
   * - ss_cold (-40 C)
     - low-voltage, 0.9 V
     - 12.75 ns
     - 12.75 ns: 0 wrong bits, split 219 mV, access 5.97 ns
     - 12.50 ns: 48 wrong bits
   * - sf_cold (-40 C)
     - low-voltage, 0.9 V
     - 9.25 ns
     - 9.25 ns: 0 wrong bits, split 206 mV, access 4.39 ns
     - 9.00 ns: 88 wrong bits

So the least period is 7.16 ns in fast mode, set by the slow corner at 125 C, and 12.75 ns in
low-voltage mode, set by ss_cold. The benches run at 10 ns and 20 ns, which leaves 40% and 57% over those
figures. The tt, ff_hot and fs_hot corners were not run.

In fast mode the split shrinks before any bit goes wrong. At ss and 125 C with a 7.05 ns period every read
after the first started from bitlines that had not recovered, and the splits were 4 to 38 mV while the
words still read right, because the schematic has no mismatch. At ss_cold the split drops from 167 mV at
6.94 ns to 128 mV at 6.61 ns. The split criterion sets the limit there, and a datasheet period should
keep some margin above these figures. In low-voltage mode the split holds near 210 to 220 mV right down to
the failing period, where whole reads are lost.

The runs of each step are in ``build/min_period``, one folder per case and period.

Running it
----------

::

    make min-period

This calls ``scripts/min_period.py --steps 6 -j 3``, which runs
``signoff sim signoff/kousa.toml read --corner CORNER --at temp=TEMP --at speed=SPEED --at T=PERIOD``
for the five cases in parallel, three at a time. The temperature is always given, because the rows of the
slow corner at 125 C would otherwise add a second read at 125 C to every run. The 30 reads took 74 CPU
minutes and 30 minutes on three cores.
