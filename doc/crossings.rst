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

Every figure comes from the schematic. Where a block bench runs in both modes, the figures are given as
low-voltage / fast. The decoder bench is judged on its wrong-wordline and wrong-bit counts, the replica
bench on both of its reads resolving with a positive WLEN slack (the R2-1 margin of three buffer delays
beyond 30%), and the sense path bench on its DOUT errors. The coupling, offset and read benches are judged
on the specification's rows.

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
     - Both reads resolve. Split 184 / 140 mV, WLEN slack 0.19 / 0.11 ns, replica at 98.5 / 97.8% of VDD
       when SAE_N rises, ENSAII to PCH_N 3.18 / 2.04 ns, cycle 9.91 / 6.14 ns.
     - yes
     - ss_hot/blocks
   * - replica
     - ff at -40 C
     - Both reads resolve. Split 269 / 182 mV, WLEN slack 44 / 43 ps, restore 95.8 / 95.9%, ENSAII to
       PCH_N 0.84 / 0.84 ns, cycle 2.56 / 2.44 ns.
     - yes
     - ff_cold/blocks
   * - replica
     - ff, low supply, 125 C
     - Both reads resolve. Split 184 / 143 mV, WLEN slack 103 / 66 ps, restore 97.0 / 96.3%, ENSAII to
       PCH_N 1.82 / 1.31 ns, cycle 5.68 / 3.93 ns.
     - yes
     - ff_low_hot/blocks
   * - replica
     - passives wcs
     - Both reads resolve. Split 239 / 161 mV, WLEN slack 68 / 68 ps, restore 96.7 / 96.7%, ENSAII to
       PCH_N 1.28 / 1.28 ns, cycle 3.97 / 3.78 ns.
     - yes
     - tt_rc_wcs/blocks
   * - replica
     - passives bcs
     - Both reads resolve. Split 240 / 162 mV, WLEN slack 69 / 68 ps, restore 96.9 / 96.9%, ENSAII to
       PCH_N 1.27 / 1.27 ns, cycle 3.91 / 3.72 ns.
     - yes
     - tt_rc_bcs/blocks
   * - sense_path
     - ss at 125 C
     - 0 DOUT errors, SAE_N to DOUT 1.00 ns (0.9 V).
     - yes
     - ss_hot/amplifier
   * - sense_path
     - ff at -40 C
     - 0 DOUT errors, SAE_N to DOUT 0.22 ns (1.32 V).
     - yes
     - ff_cold/amplifier
   * - sense_path
     - ff, low supply, 125 C
     - 0 DOUT errors, SAE_N to DOUT 0.54 ns (0.9 V).
     - yes
     - ff_low_hot/amplifier
   * - sense_path
     - passives wcs
     - 0 DOUT errors, SAE_N to DOUT 0.36 ns (1.2 V).
     - yes
     - tt_rc_wcs/amplifier
   * - sense_path
     - passives bcs
     - 0 DOUT errors, SAE_N to DOUT 0.35 ns (1.2 V).
     - yes
     - tt_rc_bcs/amplifier
   * - coupling
     - ss at 125 C
     - 690% (at least 90%), VS at 1.8% of VDD at pass-gate turn-off.
     - yes
     - ss_hot/amplifier
   * - coupling
     - ff at -40 C
     - 810%, VS at 2.0% of VDD.
     - yes
     - ff_cold/amplifier
   * - coupling
     - ff, low supply, 125 C
     - 395%, VS at 2.5% of VDD. The lowest fraction of the crossings.
     - yes
     - ff_low_hot/amplifier
   * - coupling
     - passives wcs
     - 737% at -40 C, VS at 1.7% of VDD.
     - yes
     - tt_rc_wcs/amplifier
   * - coupling
     - passives bcs
     - 677% at -40 C, VS at 1.6% of VDD.
     - yes
     - tt_rc_bcs/amplifier
   * - offset
     - ss at 125 C
     - Sigma 4.51 mV (at most 10 mV), 10 seeds.
     - yes
     - ss_hot/offset
   * - offset
     - ff at -40 C
     - Sigma 4.07 mV, 10 seeds.
     - yes
     - ff_cold/offset
   * - offset
     - ff, low supply, 125 C
     - Sigma 7.19 mV, 10 seeds. The highest of the crossings.
     - yes
     - ff_low_hot/offset
   * - offset
     - passives wcs
     - Sigma 3.95 mV at -40 C and 6.20 mV at 125 C, 10 seeds.
     - yes
     - tt_rc_wcs/offset
   * - offset
     - passives bcs
     - Sigma 3.98 mV at -40 C and 6.44 mV at 125 C, 10 seeds.
     - yes
     - tt_rc_bcs/offset
   * - read, fast mode
     - ss at 125 C
     - 0 wrong bits, access 3.28 ns (at most 4 ns), split 151 mV (at least 80 mV), energy 1.99 pJ.
     - yes
     - ss_hot/read

Every block works at every crossing and every row holds. Two figures are worth watching. The offset
sigma at ff, 0.9 V and 125 C is 7.19 mV from only 10 seeds, against a limit of 10 mV that the
specification sets at typical process, and a 10-seed sigma can be off by a quarter. The coupling fraction
there is 395%, the lowest of all, though far above its 90%. The WLEN slack at ff and -40 C is 43 to 44 ps,
close to the 40 ps that the replica timing leaves at ff_hot.

Running it
----------

::

    make crossings

The target runs ``signoff sim bench/records.toml BENCH --corner CORNER --at ... --out
build/crossings/NAME/GROUP`` for the decoder and replica benches in both modes, the sense path and
coupling benches, and the offset bench with ``--samples 10`` at each crossing, then the read bench at ss
and 125 C in fast mode. The runs and logs are under ``build/crossings``. The passive corners are the
corners ``tt_rc_wcs`` and ``tt_rc_bcs`` of ``bench/records.toml``. All of it took about 31 CPU minutes
and 15 minutes on three cores.

The first run of the target stopped at once at ff, 0.9 V and 125 C, because the fast mode's supply
override reached benches that have no fast mode and the decoder bench did not name ``vdd`` on its supply
line. Both were fixed and that crossing was run again with the same commands.
