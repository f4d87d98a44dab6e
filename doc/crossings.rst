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
has one. At the two passive corners they run at the rows' -40 C (coupling) and -40 and 125 C (offset).
The offset bench ran 10 fixed seeds (1 to 10) at each point instead of the 50 of its row. The read bench
ran in fast mode at ss and 125 C only, since that is slower than ss_cold in fast mode.

Results
-------

These runs were made on the first drawing of the sense-amplifier row, with MP5 at 1.3 um and the first
out_latch, and were not run again after the row was balanced and those two changed (see the design
review, R4-1 to R4-3). The offset and read benches simulate the extracted sense-amplifier row. The decoder bench has no
amplifier, and the replica, sense path and coupling benches use the sense_amp schematic with the drawn
row's wire loads. Every other block is a schematic. Where a block bench runs in both modes, the figures
are given as low-voltage / fast. The decoder bench is judged on its wrong-wordline and wrong-bit counts,
the replica bench on both of its reads resolving with a positive WLEN slack (the R2-1 margin of three
buffer delays beyond 30%), and the sense path bench on its DOUT errors. The coupling, offset and read
benches are judged on the specification's rows.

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
     - 0 wrong wordlines, 0 wrong bits. WLEN to wordline 0.72 / 0.45 ns, largest glitch 0.9 / 1.5 mV,
       bitline slew 220 / 342 mV/ns, restore 0.66 / 0.46 ns.
     - yes
     - ss_hot/blocks
   * - decoder
     - ff at -40 C
     - 0 wrong wordlines, 0 wrong bits. WLEN to wordline 0.19 ns, glitch 2.8 mV, slew 1467 mV/ns,
       restore 0.18 ns (both modes at 1.32 V).
     - yes
     - ff_cold/blocks
   * - decoder
     - ff, low supply, 125 C
     - 0 wrong wordlines, 0 wrong bits. WLEN to wordline 0.41 / 0.29 ns, glitch 3.0 / 4.8 mV, slew 424 /
       608 mV/ns, restore 0.36 / 0.27 ns.
     - yes
     - ff_low_hot/blocks
   * - decoder
     - passives wcs
     - 0 wrong wordlines, 0 wrong bits. WLEN to wordline 0.28 ns, glitch 1.8 mV, slew 703 mV/ns, restore
       0.31 ns.
     - yes
     - tt_rc_wcs/blocks
   * - decoder
     - passives bcs
     - 0 wrong wordlines, 0 wrong bits. WLEN to wordline 0.28 ns, glitch 2.1 mV, slew 835 mV/ns, restore
       0.27 ns.
     - yes
     - tt_rc_bcs/blocks
   * - replica
     - ss at 125 C
     - Both reads resolve. Split 191 / 128 mV, WLEN slack 0.19 / 0.11 ns, replica at 97.1 / 95.8% of VDD
       when SAE_N rises, ENSAII to PCH_N 3.09 / 1.97 ns, cycle 10.1 / 6.22 ns.
     - yes
     - ss_hot/blocks
   * - replica
     - ff at -40 C
     - Both reads resolve. Split 252 / 168 mV, WLEN slack 43 / 44 ps, restore 93.2 / 93.2%, ENSAII to
       PCH_N 0.82 / 0.81 ns, cycle 2.60 / 2.46 ns.
     - yes
     - ff_cold/blocks
   * - replica
     - ff, low supply, 125 C
     - Both reads resolve. Split 173 / 132 mV, WLEN slack 103 / 66 ps, restore 94.8 / 93.8%, ENSAII to
       PCH_N 1.77 / 1.27 ns, cycle 5.78 / 3.97 ns.
     - yes
     - ff_low_hot/blocks
   * - replica
     - passives wcs
     - Both reads resolve. Split 222 / 147 mV, WLEN slack 68 / 67 ps, restore 94.1 / 94.1%, ENSAII to
       PCH_N 1.24 / 1.24 ns, cycle 4.05 / 3.82 ns.
     - yes
     - tt_rc_wcs/blocks
   * - replica
     - passives bcs
     - Both reads resolve. Split 225 / 150 mV, WLEN slack 68 / 69 ps, restore 94.7 / 94.7%, ENSAII to
       PCH_N 1.23 / 1.23 ns, cycle 3.97 / 3.75 ns.
     - yes
     - tt_rc_bcs/blocks
   * - sense_path
     - ss at 125 C
     - 0 DOUT errors, SAE_N to DOUT 1.13 ns (0.9 V).
     - yes
     - ss_hot/amplifier
   * - sense_path
     - ff at -40 C
     - 0 DOUT errors, SAE_N to DOUT 0.24 ns (1.32 V).
     - yes
     - ff_cold/amplifier
   * - sense_path
     - ff, low supply, 125 C
     - 0 DOUT errors, SAE_N to DOUT 0.60 ns (0.9 V).
     - yes
     - ff_low_hot/amplifier
   * - sense_path
     - passives wcs
     - 0 DOUT errors, SAE_N to DOUT 0.40 ns (1.2 V).
     - yes
     - tt_rc_wcs/amplifier
   * - sense_path
     - passives bcs
     - 0 DOUT errors, SAE_N to DOUT 0.38 ns (1.2 V).
     - yes
     - tt_rc_bcs/amplifier
   * - coupling
     - ss at 125 C
     - 659% (at least 90%), VS at 2.2% of VDD at pass-gate turn-off.
     - yes
     - ss_hot/amplifier
   * - coupling
     - ff at -40 C
     - 808%, VS at 2.3% of VDD.
     - yes
     - ff_cold/amplifier
   * - coupling
     - ff, low supply, 125 C
     - 431%, VS at 2.8% of VDD. The lowest fraction of the crossings.
     - yes
     - ff_low_hot/amplifier
   * - coupling
     - passives wcs
     - 763% at -40 C, VS at 2.2% of VDD.
     - yes
     - tt_rc_wcs/amplifier
   * - coupling
     - passives bcs
     - 719% at -40 C, VS at 2.0% of VDD.
     - yes
     - tt_rc_bcs/amplifier
   * - offset
     - ss at 125 C
     - Sigma 2.17 mV (at most 10 mV), 10 seeds.
     - yes
     - ss_hot/offset
   * - offset
     - ff at -40 C
     - Sigma 2.44 mV, 10 seeds.
     - yes
     - ff_cold/offset
   * - offset
     - ff, low supply, 125 C
     - Sigma 2.27 mV, 10 seeds.
     - yes
     - ff_low_hot/offset
   * - offset
     - passives wcs
     - Sigma 2.32 mV at -40 C and 2.36 mV at 125 C, 10 seeds.
     - yes
     - tt_rc_wcs/offset
   * - offset
     - passives bcs
     - Sigma 2.32 mV at -40 C and 2.36 mV at 125 C, 10 seeds.
     - yes
     - tt_rc_bcs/offset
   * - read, fast mode
     - ss at 125 C
     - 0 wrong bits, access 3.42 ns (at most 4 ns), split 131 mV (at least 80 mV), energy 2.25 pJ.
     - yes
     - ss_hot/read

Every block works at every crossing and every row holds. The offset sigmas rest on 10 seeds only. The
same seeds give 2.32 mV at tt, 0.9 V and -40 C, where all 50 give 4.65 mV, so the crossings move the
offset little, but their absolute values are low by the luck of those seeds. The coupling fraction at
ff, 0.9 V and 125 C is 431%, the lowest of all, though far above its 90%. The WLEN slack at ff and
-40 C is 43 to 44 ps, close to the 40 ps that the replica timing leaves at ff_hot.

Running it
----------

::

    make crossings

The target runs ``signoff sim bench/records.toml BENCH --corner CORNER --at ... --out
build/crossings/NAME/GROUP`` for the decoder and replica benches in both modes, the sense path and
coupling benches, and the offset bench with ``--samples 10`` at each crossing, then the read bench at ss
and 125 C in fast mode. The runs and logs are under ``build/crossings``. The passive corners are the
corners ``tt_rc_wcs`` and ``tt_rc_bcs`` of ``bench/records.toml``. All of it took 44 CPU minutes and 20
minutes on three cores.

A first run of the target, on the schematic of the amplifier before its loads came from the drawn row,
stopped at once at ff, 0.9 V and 125 C, because the fast mode's supply override reached benches that have
no fast mode and the decoder bench did not name ``vdd`` on its supply line. Both were fixed. Every block
worked at every crossing in that run too, and the figures above come from a full run of the fixed
target on the drawn row.
