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

The read runs the extracted sense-amplifier row and the schematic of every other block (read bench, the
read post). The bisection runs six steps between 3 and 10 ns in fast mode and between 4 and 20 ns in
low-voltage mode, so the period found is within 0.11 ns (fast) or 0.25 ns (low-voltage) of the true limit
of the bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode, supply
     - Least passing period
     - Passing run next to it
     - Failing run next to it
   * - ss_cold (-40 C)
     - fast, 1.08 V
     - 7.05 ns
     - 7.05 ns: 0 wrong bits, split 110 mV, access 3.16 ns
     - 6.94 ns: 0 wrong bits, split 75 mV
   * - sf_cold (-40 C)
     - fast, 1.08 V
     - 5.52 ns
     - 5.52 ns: 0 wrong bits, split 113 mV, access 2.51 ns
     - 5.41 ns: 0 wrong bits, split 74 mV
   * - ss at 125 C
     - fast, 1.08 V
     - 7.59 ns
     - 7.59 ns: 0 wrong bits, split 85 mV, access 3.45 ns
     - 7.48 ns: 0 wrong bits, split 51 mV
   * - ss_cold (-40 C)
     - low-voltage, 0.9 V
     - 13.00 ns
     - 13.00 ns: 0 wrong bits, split 123 mV, access 6.25 ns
     - 12.75 ns: 88 wrong bits
   * - sf_cold (-40 C)
     - low-voltage, 0.9 V
     - 9.50 ns
     - 9.50 ns: 0 wrong bits, split 151 mV, access 4.58 ns
     - 9.25 ns: 88 wrong bits

So the least period is 7.59 ns in fast mode, set by the slow corner at 125 C, and 13.00 ns in
low-voltage mode, set by ss_cold. The benches run at 10 ns and 20 ns, which leaves 32% and 54% over those
figures. The tt, ff_hot and fs_hot corners were not run.

The split shrinks before any bit goes wrong. In fast mode each failing run next to the limit still read
every word, and failed only on the split (51 to 75 mV). There a read whose data differ from the read
before starts from bitlines that have not recovered, and keeps 51 to 86 mV against 132 to 147 mV for the
first read, while a read with the same data as the one before gains and reaches about 200 mV. The words
still read right because the schematic has no mismatch, so the split criterion sets the limit,
and a datasheet period should keep some margin above these figures. In low-voltage mode the split
falls from about 190 mV (ss_cold) and 180 mV (sf_cold) at long periods to 123 and 151 mV at the least
passing period, and the next step down loses whole reads.

The case that sets the fast mode's least period, ss at 125 C, was run again on the routed rom_ctrl,
the balanced amplifier row and the out_latch with its inputs at the foot of their stacks (``make
min-period MIN_PERIOD_CASES="--case ss_cold,1,125"``, tree of c2f3aa6). It found 7.59 ns again: 7.59 ns
passed with a split of 81 mV and an access of 3.52 ns, 7.48 ns read every word but kept only 35 mV, and
7.38 ns lost whole reads (88 wrong bits). The other four cases above were run on the synthesised rom_ctrl
and the first drawing of the row, and were not run again.

An earlier run of the same target, on the sense amplifier before its wiring loads came from the drawn
row (schematic, 2 fF on each latch node), found 6.61, 5.19 and 7.16 ns in fast mode and 12.75 and 9.25 ns
in low-voltage mode. The drawn row adds 0.2 to 0.4 ns.

The runs of each step are in ``build/min_period``, one folder per case and period.

Running it
----------

::

    make min-period

This calls ``scripts/min_period.py --steps 6 -j 3``, which runs
``signoff sim signoff/kousa.toml read --corner CORNER --at temp=TEMP --at speed=SPEED --at T=PERIOD``
for the five cases in parallel, three at a time. The temperature is always given, because the rows of the
slow corner at 125 C would otherwise add a second read at 125 C to every run. The 30 reads took 103 CPU
minutes and 41 minutes on three cores.
