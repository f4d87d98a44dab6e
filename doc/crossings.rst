Corner crossings
================

The five sign-off corners pair slow process with cold and fast process with hot. The supply and
temperature ranges also allow the other pairings, and the kit's resistor and capacitor corners move
independently of the transistors. Before the corners count as closed, each block's shortest bench was run
once at those crossings, outside CI:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner and overrides
     - Supply (low-voltage, fast mode)
   * - ss at 125 C
     - ss_cold at 125 C (resistors and capacitors wcs)
     - 0.9 V, 1.08 V
   * - ff at -40 C
     - ff_hot at -40 C (resistors and capacitors bcs)
     - 1.32 V, 1.32 V
   * - sf at 1.32 V and -40 C
     - sf_cold at 1.32 V in both modes
     - 1.32 V, 1.32 V
   * - ff at low supply and 125 C
     - ff_hot at 0.9 V (fast mode 1.08 V) and 125 C
     - 0.9 V, 1.08 V
   * - passives wcs
     - tt transistors, resistors and capacitors wcs, 27 C
     - 1.2 V, 1.2 V
   * - passives bcs
     - tt transistors, resistors and capacitors bcs, 27 C
     - 1.2 V, 1.2 V

The coupling and offset benches keep their rows' own 0.9 V, and the temperature of the crossing where it
has one, except at sf and 1.32 V, where they run at 1.32 V (the offset at the rows' -40 and 125 C). At the
two passive corners they run at the rows' -40 C (coupling) and -40 and 125 C (offset). The offset bench
ran 10 fixed seeds (1 to 10) at each point instead of the 50 of its row. The order bench ran without
mismatch in both modes at the supplies of the crossing. The read bench ran in fast mode at ss and 125 C
only, since that is slower than ss_cold in fast mode.

Results
-------

These runs were made on the tree of 5906fc5 (``make crossings``), with the array and the replica column
drawn. The offset, order and read benches simulate the extracted sense-amplifier row, and the decoder,
replica and read benches the extracted array and replica column. The replica, sense path and coupling
benches use the sense_amp schematic with the drawn row's wire loads. Every other block is a schematic.
The sense path, coupling, offset and order benches hold neither the array nor the replica, and read the
same figures as on the tree of 2927ccf. The decoder, replica, column and replica column benches were run
again at every crossing on the tree of 80713bf, with the idle rows of the replica cut to their NAND2: the
decoder and replica figures below agree with those of 5906fc5, and the column benches' figures are from
that run. Where a block bench runs in both modes, the figures are given as low-voltage / fast. The
decoder bench is judged on its wrong-wordline and wrong-bit counts, the replica bench on both of its
reads resolving with a positive WLEN slack (the R2-1 margin of three buffer delays beyond 30%), and the
sense path bench on its DOUT errors. The coupling, offset, order and read benches are judged on the rows
of the specification and the project's own.

.. list-table::
   :header-rows: 1
   :widths: 10 14 52 8 16

   * - Bench
     - Crossing
     - Figures
     - Works
     - Run
   * - decoder
     - ss at 125 C
     - 0 wrong wordlines, 0 wrong bits. WLEN to wordline 0.73 / 0.46 ns, largest glitch 2.1 / 2.4
       mV, bitline slew 249 / 387 mV/ns, restore 0.65 / 0.44 ns.
     - yes
     - ss_hot/blocks
   * - decoder
     - ff at -40 C
     - 0 wrong wordlines, 0 wrong bits. WLEN to wordline 0.19 ns, glitch 3.6 mV, slew 1582 mV/ns,
       restore 0.17 ns (both modes at 1.32 V).
     - yes
     - ff_cold/blocks
   * - decoder
     - sf, 1.32 V, -40 C
     - 0 wrong wordlines, 0 wrong bits. WLEN to wordline 0.22 ns, glitch 3.2 mV, slew 1128 mV/ns,
       restore 0.21 ns (both modes at 1.32 V).
     - yes
     - sf_high_cold/blocks
   * - decoder
     - ff, low supply, 125 C
     - 0 wrong wordlines, 0 wrong bits. WLEN to wordline 0.42 / 0.30 ns, glitch 3.1 / 4.5 mV, slew
       457 / 655 mV/ns, restore 0.36 / 0.26 ns.
     - yes
     - ff_low_hot/blocks
   * - decoder
     - passives wcs
     - 0 wrong wordlines, 0 wrong bits. WLEN to wordline 0.29 ns, glitch 2.7 mV, slew 797 mV/ns,
       restore 0.29 ns.
     - yes
     - tt_rc_wcs/blocks
   * - decoder
     - passives bcs
     - 0 wrong wordlines, 0 wrong bits. WLEN to wordline 0.29 ns, glitch 2.7 mV, slew 898 mV/ns,
       restore 0.27 ns.
     - yes
     - tt_rc_bcs/blocks
   * - replica
     - ss at 125 C
     - Both reads resolve. Split 139 / 129 mV, WLEN slack 0.20 / 0.11 ns, replica at 97.3 / 96.1% of
       VDD when SAE_N rises, ENSAII to PCH_N 1.81 / 1.15 ns, cycle 8.85 / 5.41 ns.
     - yes
     - ss_hot/blocks
   * - replica
     - ff at -40 C
     - Both reads resolve. Split 257 / 173 mV, WLEN slack 46 / 46 ps, restore 93.5 / 93.6%, ENSAII
       to PCH_N 0.49 / 0.48 ns, cycle 2.29 / 2.14 ns.
     - yes
     - ff_cold/blocks
   * - replica
     - sf, 1.32 V, -40 C
     - Both reads resolve. Split 237 / 159 mV, WLEN slack 52 / 51 ps, restore 95.6 / 95.6%, ENSAII
       to PCH_N 0.58 / 0.57 ns, cycle 2.78 / 2.59 ns.
     - yes
     - sf_high_cold/blocks
   * - replica
     - ff, low supply, 125 C
     - Both reads resolve. Split 176 / 135 mV, WLEN slack 107 / 69 ps, restore 95.1 / 94.3%, ENSAII
       to PCH_N 1.07 / 0.76 ns, cycle 5.12 / 3.48 ns.
     - yes
     - ff_low_hot/blocks
   * - replica
     - passives wcs
     - Both reads resolve. Split 223 / 150 mV, WLEN slack 71 / 71 ps, restore 94.5 / 94.6%, ENSAII
       to PCH_N 0.73 / 0.72 ns, cycle 3.55 / 3.31 ns.
     - yes
     - tt_rc_wcs/blocks
   * - replica
     - passives bcs
     - Both reads resolve. Split 229 / 154 mV, WLEN slack 72 / 72 ps, restore 94.9 / 95.0%, ENSAII
       to PCH_N 0.74 / 0.72 ns, cycle 3.51 / 3.28 ns.
     - yes
     - tt_rc_bcs/blocks
   * - column
     - ss at 125 C
     - Least slew of a discharged bitline with the amplifier row on it 125.8 mV/ns (at least 120), 0.9 V.
       The least of the crossings, held in CI (column_discharge_ss_hot).
     - yes
     - ss_hot/column
   * - column
     - ff at -40 C
     - 737 mV/ns, 1.32 V.
     - yes
     - ff_cold/column
   * - column
     - sf, 1.32 V, -40 C
     - 543 mV/ns.
     - yes
     - sf_high_cold/column
   * - column
     - ff, low supply, 125 C
     - 214 mV/ns, 0.9 V.
     - yes
     - ff_low_hot/column
   * - column
     - passives wcs
     - 401 mV/ns.
     - yes
     - tt_rc_wcs/column
   * - column
     - passives bcs
     - 420 mV/ns.
     - yes
     - tt_rc_bcs/column
   * - replica_column
     - ss at 125 C
     - Wordline to SAE_N 1.96 / 1.00 ns, slack 8.04 / 0.50 ns against the 10.0 / 1.5 ns budgets.
     - yes
     - ss_hot/blocks
   * - replica_column
     - ff at -40 C
     - 0.52 / 0.36 ns, slack 9.48 / 1.14 ns.
     - yes
     - ff_cold/blocks
   * - replica_column
     - sf, 1.32 V, -40 C
     - 0.66 / 0.46 ns, slack 9.35 / 1.05 ns.
     - yes
     - sf_high_cold/blocks
   * - replica_column
     - ff, low supply, 125 C
     - 1.25 / 0.69 ns, slack 8.76 / 0.81 ns.
     - yes
     - ff_low_hot/blocks
   * - replica_column
     - passives wcs
     - 0.83 / 0.57 ns, slack 9.18 / 0.93 ns.
     - yes
     - tt_rc_wcs/blocks
   * - replica_column
     - passives bcs
     - 0.81 / 0.56 ns, slack 9.20 / 0.94 ns.
     - yes
     - tt_rc_bcs/blocks
   * - sense_path
     - ss at 125 C
     - 0 DOUT errors, SAE_N to DOUT 1.11 ns (0.9 V).
     - yes
     - ss_hot/amplifier
   * - sense_path
     - ff at -40 C
     - 0 DOUT errors, SAE_N to DOUT 0.22 ns (1.32 V).
     - yes
     - ff_cold/amplifier
   * - sense_path
     - sf, 1.32 V, -40 C
     - 0 DOUT errors, SAE_N to DOUT 0.28 ns (1.32 V).
     - yes
     - sf_high_cold/amplifier
   * - sense_path
     - ff, low supply, 125 C
     - 0 DOUT errors, SAE_N to DOUT 0.55 ns (0.9 V).
     - yes
     - ff_low_hot/amplifier
   * - sense_path
     - passives wcs
     - 0 DOUT errors, SAE_N to DOUT 0.38 ns (1.2 V).
     - yes
     - tt_rc_wcs/amplifier
   * - sense_path
     - passives bcs
     - 0 DOUT errors, SAE_N to DOUT 0.36 ns (1.2 V).
     - yes
     - tt_rc_bcs/amplifier
   * - coupling
     - ss at 125 C
     - 604% (at least 90%), VS at 1.4% of VDD at pass-gate turn-off.
     - yes
     - ss_hot/amplifier
   * - coupling
     - ff at -40 C
     - 789%, VS at 1.6% of VDD.
     - yes
     - ff_cold/amplifier
   * - coupling
     - sf, 1.32 V, -40 C
     - 850% at 1.32 V, VS at 1.5% of VDD.
     - yes
     - sf_high_cold/amplifier
   * - coupling
     - ff, low supply, 125 C
     - 549%, VS at 2.0% of VDD. The lowest fraction of the crossings.
     - yes
     - ff_low_hot/amplifier
   * - coupling
     - passives wcs
     - 801% at -40 C, VS at 1.4% of VDD.
     - yes
     - tt_rc_wcs/amplifier
   * - coupling
     - passives bcs
     - 810% at -40 C, VS at 1.4% of VDD.
     - yes
     - tt_rc_bcs/amplifier
   * - offset
     - ss at 125 C
     - Sigma 4.30 mV (at most 10 mV), 10 seeds.
     - yes
     - ss_hot/offset
   * - offset
     - ff at -40 C
     - Sigma 4.52 mV, 10 seeds.
     - yes
     - ff_cold/offset
   * - offset
     - sf, 1.32 V, -40 C
     - Sigma 4.72 mV at -40 C and 4.89 mV at 125 C (1.32 V), 10 seeds.
     - yes
     - sf_high_cold/offset
   * - offset
     - ff, low supply, 125 C
     - Sigma 4.62 mV, 10 seeds.
     - yes
     - ff_low_hot/offset
   * - offset
     - passives wcs
     - Sigma 4.37 mV at -40 C and 4.63 mV at 125 C, 10 seeds.
     - yes
     - tt_rc_wcs/offset
   * - offset
     - passives bcs
     - Sigma 4.37 mV at -40 C and 4.63 mV at 125 C, 10 seeds.
     - yes
     - tt_rc_bcs/offset
   * - order
     - ss at 125 C
     - Order gap 168 / 128 ps (at least 50 ps), latch differential at turn-off 184 / 197 mV, bitline drop
       184 / 235 mV, held DOUT 0.0018%.
     - yes
     - ss_hot/order
   * - order
     - ff at -40 C
     - Order gap 58.1 ps, latch differential 284 mV, bitline drop 331 mV, held DOUT 0.0049% (both modes
       at 1.32 V). The shortest order gap of the crossings, held over 16 samples in CI.
     - yes
     - ff_cold/order
   * - order
     - sf, 1.32 V, -40 C
     - Order gap 64.1 ps, latch differential 258 mV, bitline drop 297 mV, held DOUT 0.0028% (both modes
       at 1.32 V).
     - yes
     - sf_high_cold/order
   * - order
     - ff, low supply, 125 C
     - Order gap 110 / 88.9 ps, latch differential 160 / 171 mV, bitline drop 198 / 250 mV, held DOUT
       0.0068%.
     - yes
     - ff_low_hot/order
   * - order
     - passives wcs
     - Order gap 86.9 ps, latch differential 255 mV, bitline drop 275 mV, held DOUT 0.0026%.
     - yes
     - tt_rc_wcs/order
   * - order
     - passives bcs
     - Order gap 85.8 ps, latch differential 246 mV, bitline drop 290 mV, held DOUT 0.0029%.
     - yes
     - tt_rc_bcs/order
   * - read, fast mode
     - ss at 125 C
     - 0 wrong bits, access 3.49 ns (at most 4 ns), split 138 mV (at least 80 mV), energy 2.17 pJ.
     - yes
     - ss_hot/read

Every block works at every crossing and every row holds. The order gap is shortest at ff and -40 C
(58.1 ps without mismatch), which CI holds over 16 samples (order_vs_lead_ff_cold), and next at sf,
1.32 V, -40 C (64.1 ps). The offset sigmas rest on 10 seeds only, and read 4.3 to 4.9 mV where the same
seeds give 4.37 mV at tt, 0.9 V, -40 C in CI (offset_sigma_short), so the crossings move the offset little.
The offset margin of the model bench is not among these benches: it came within 0.5 mV of its limit at
1.32 V and -40 C with MP5 at 0.9 by 0.15 um, so that point is a row of CI (offset_margin_high_cold), and
the model bench in low-voltage mode (``signoff sim signoff/kousa.toml model``, same tree) reads
17.2 mV at ff, 0.9 V, 125 C, 16.8 mV at ss, 0.9 V, 125 C and 18.0 mV at ss, 1.32 V, 125 C. The coupling fraction at
ff, 0.9 V and 125 C is 549%, the lowest of all, though far above its 90%. The WLEN slack at ff and -40 C
is 46 ps, close to the 40 ps that the replica timing leaves at ff_hot. With the wordlines ended at sense
enable, the precharge comes back sooner after the pass-gates turn off, 0.48 ns at ff and -40 C in fast
mode against 0.80 ns before, and the cycle is 0.3 to 0.9 ns shorter.

Running it
----------

::

    make crossings

The target runs ``signoff sim bench/records.toml BENCH --corner CORNER --at ... --out
build/crossings/NAME/GROUP`` for the decoder, replica and replica column benches in both modes, the
column bench, the sense path and coupling benches, the offset bench with ``--samples 10`` and the order
bench in both modes at each crossing, then the read bench at ss and 125 C in fast mode. The fast mode's supply of a crossing goes
only to the benches that have a mode. The runs and logs are under ``build/crossings``. The passive
corners are the corners ``tt_rc_wcs`` and ``tt_rc_bcs`` of ``bench/records.toml``. On the tree of
5906fc5 it took 14 minutes of wall time on three processes, beside the minimum-period runs, before the
column benches joined it; they take under a minute at each crossing.

A first run of the target, on the schematic of the amplifier before its loads came from the drawn row,
stopped at once at ff, 0.9 V and 125 C, because the fast mode's supply override reached benches that have
no fast mode and the decoder bench did not name ``vdd`` on its supply line. Both were fixed.
