Design review
=============

The plan was reviewed before any circuit existed, by reviewers who read only the specification, the plan, the
locked limits, the reference paper and the kit. A second reading of the plan and the specification added two
cases (R2-1 and R2-2). Nothing was simulated in either review. A review of the first cut, which tried the
read as a new user would, added R3-1 to R3-6, and a review of the drawn amplifier row, the model and the
tests added R4-1 to R4-14. The table keeps each finding with the fix that went into the design and the
test or run that covers it. Each figure names its bench or recorded run and its level: the sense_amp
schematic, the extracted amplifier row (with rom_ctrl routed and the other blocks as schematics), or the
model.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - DR-1
     - high
     - Even words hold 0x55 and odd words 0xAA, so the data depend on ADDR0 alone. Swapped ADDR[3:2]
       predecode lines, a wrong word-to-row map or wordlines that fire in pairs would all read with zero
       wrong bits.
     - The read post counts eight wrong bits for any access where the mapped wordline does not rise above
       VDD/2, another wordline passes 0.25 VDD, or SAE_N does not pulse exactly once. The read order ends
       with 15, 0, 10, 5 and 7. The array generator writes the word-to-row map the post checks.
     - Now: pytest cases of the read post with a wrong wordline, an extra wordline and swapped ADDR[3:2]
       lines. A recorded read (``make fault-predecode``, tt, fast mode, extracted row) on a copy with the
       PHI1 and PHI2 predecode lines swapped reported 88 wrong bits (eleven accesses of words 4 to 11, each
       counted as eight) with every other figure equal to the clean read (2.07 ns, 152 mV, 2.85 pJ, tree
       of 25ec12c). The first run of this target made only the netlists in its copy, so sa_row fell back
       to its LVS netlist with no wiring; the copy now builds the layout (R4-12).
   * - DR-2
     - high
     - Sampling the latch at ENSAII = 0.8 VDD adds one or two regeneration time constants after the
       pass-gates have already turned off, so a weak design reads above 100%.
     - The coupling bench takes the turn-off instant where ENSAII reaches V(BL) minus the pass-gate
       threshold, found in the same deck from a spare PMOS at 100 nA times W/L. The 25 mV develops on
       floating bitlines. The 0.8 VDD reading is printed as a second figure only.
     - Now: coupling bench at all five corners in CI, with the turn-off timed on MP1's own source-gate
       voltage, and the planted fault ``pass_gates_on_ensai`` (pass-gate gates wired to ENSAI), which must
       fail coupling_fraction. In the recorded run of that fault (coupling bench, 0.9 V, -40 C, schematic)
       the pass-gates turned off 23 to 103 ps before VS fell below 10% of VDD, with VS at 42 to 107% of VDD,
       and it read 0 at all five corners. The plan also asked that MP5 at half width must not read higher.
       That check was wrong and is withdrawn: while the pass-gates are on, the latch regenerates into the
       bitlines, so a later turn-off reads more (1098% at tt against 694% for the design, with the 2.5 um
       tail of the first cut).
   * - DR-3
     - high
     - A replica that copies only the column falls about 2.2 N times faster than a real bitline, which also
       carries the amplifier input behind the open pass-gate, so the split lands near 45 to 70 mV.
     - The replica bitline carries a real column's junctions and wire, the column precharge device, an idle
       sense_amp and an out_latch on its latch nodes.
     - Now: the split row in CI at every corner in both modes. Recorded block run (``make slew-ratio``,
       slew_ratio bench, extracted sa_row, other blocks schematic) of column pair 0 of rom_array with
       sa_row and out_row beside replica_timing. From each wordline at VDD/2 to SAE_N at VDD/2 the replica
       falls 3.12, 3.38 and 3.43 times as fast as the real bitline in low-voltage mode at tt, ss_cold and
       sf_cold (N_LV = 4), and 5.19, 5.30 and 5.41 times in fast mode (N_FAST = 7), 14 to 26% below N.
       Up to the replica's VDD/2 crossing the ratios are 3.40, 3.90 and 3.71, and 6.06, 6.54 and 6.36,
       within 10% of N at ss_cold and sf_cold in both modes but 13 to 15% low at tt. These are misses
       against the plan's N within 10%, kept in ``signoff/pending``. The replica is slower than N real
       columns, so the split is more than the replica swing over N, and the same runs read 143 to 229 mV.
   * - DR-4
     - medium
     - SAE_N returned high at half restore and MN6 on SAE_N reopened the pass-gates before the tail was off,
       so DOUT could change after it was valid.
     - MN6 is driven by a second local inverter from ENSAI. SAE_N and the start flop's reset are held until
       the restore detector and its delay see the replica above 0.9 VDD.
     - Now: the read post checks DOUT again 50 ps before the next edge. The replica block bench prints the
       replica level when SAE_N rises (95 to 99% of VDD at tt, ss_cold, sf_cold and ff_hot). Recorded read
       at sf_cold (``make latch-restore``, a copy of the read bench with the latch nodes saved, extracted
       sa_row): from each SAE_N rise to the next wordline, the higher of DL and DLB stays at or above
       883 mV in low-voltage mode (0.9 V) and 1054 mV in fast mode (1.08 V), over the eight bits and 21
       reads, which all read 0 wrong bits. The out_latch trips at 467 mV on either input at 0.9 V and at
       546 mV (DL) and 544 mV (DLB) at 1.08 V (latch_threshold bench, schematic, DC sweep of one input with
       the other low, sf_cold), which leaves 415 and 509 mV.
   * - DR-5
     - medium
     - A NAND3 predecode without an inverter fires three neighbours during precharge; the detector inverter
       made SAE_N high during a read.
     - NAND3 and NAND2 predecode each with an inverter, so every predecoded line is active high. The
       detector gives SAE and an inverting driver gives SAE_N, which falls to fire.
     - Now: the wordline check of DR-1 and the energy row at tt.
   * - DR-6
     - medium
     - A CLK edge before the self-timed cycle ends loads a new address while WLEN is high.
     - The minimum period of each mode is a condition of use in the datasheet. The restore detector ends
       the cycle.
     - Recorded (``make min-period``, read bench, extracted sa_row, six-step bisection over the period):
       the least passing period is 7.05 ns at ss_cold, 5.52 ns at sf_cold and 7.59 ns at ss and 125 C in
       fast mode, and 13.00 ns at ss_cold and 9.50 ns at sf_cold in low-voltage mode. The failing runs
       next to them read 0 wrong bits with splits of 75, 74 and 51 mV in fast mode, and 88 wrong bits at
       both corners in low-voltage mode. The runs are listed in the minimum clock period notes.
   * - DR-7
     - medium
     - RST_N released inside the flops' recovery window lets the address flops and the start flop leave
       reset on different edges.
     - rom_ctrl releases reset through two flops on the falling CLK edge, and drives the registers and
       RESET_N from the same synchroniser.
     - Now: every read run releases RST_N and checks the first read. Recorded reads at ss_cold in
       low-voltage mode (``make reset-release``, a copy of the read bench, extracted sa_row) with RST_N released
       0, 50, 100, 300 ps and 1 ns before the first falling CLK edge, which is the rising edge at the
       synchroniser flops' clock pin (rom_ctrl clocks them through an inverter). At the pins the leads
       were 87, 137, 191, 387 and 1087 ps. With 191 ps or less the first flop did not take the release on
       that edge, and RESET_N rose one period later (61.4 ns instead of 41.4 ns), so the read at the first
       rising edge was not made and the post counts its 8 bits as wrong. The address flops and the start
       flop left reset together on the later edge, and the first read after it (word 1) and every later
       read had 0 wrong bits. With 387 ps and 1 ns the first read (word 0) and all others had 0 wrong
       bits. Now: the logic bench and the reset test in CI (``logic``, rom_ctrl RTL with the kit's flop
       model and the real-number model, Icarus, see the logic bench notes). The bench releases RST_N 100 ps
       before and after a falling and a rising CLK edge and asserts it in mid-read in both modes, and
       checks that RESET_N rises only on the second falling edge after the release, that no read is
       made before it and that the first read after it is right: 0 failures in 984 checks. The reset
       test counted 0 unknown outputs with RST_N low and A and SPEED unknown, with the clock running
       and stopped.
   * - DR-8
     - medium
     - The CPU of the long runs was priced too low, near 400 CPU minutes in all.
     - Low-voltage period 20 ns, seven-step bisection, a coarse step on the standby tail, and a read run
       of a few CPU minutes. The read runs with a relative tolerance of 3e-4, KLU and 1 pS from every node
       to ground (``bench/read.spice``). signoff stops a read run after 20 minutes (``minutes = 20`` in
       ``signoff/kousa.toml``), well above the 3.5 to 4 CPU minutes that one takes.
     - Now: the README records the CPU of each bench and each planted fault and the wall time of CI on 8
       cores.
   * - DR-9
     - medium
     - CLK to wordline could not be 1.0 ns in fast mode at 1.08 V.
     - ADDR_N comes from the flops' Q_N. The read bench prints CLK to WLEN, CLK to wordline and the last
       predecode settle.
     - Now: read bench at ss_cold in CI. CLK to wordline there is 1.78 ns (extracted row, routed
       rom_ctrl, 3e-4 tolerance), above the plan's 1.4 ns line because of the margin of R2-1; the access
       still meets its limit.
   * - DR-10
     - medium
     - Minimum pass-gates add about 7 mV of offset, for about 8.5 mV in all.
     - Pass-gates of at least 0.5 um2, latch lengths well above minimum, a 7 mV budget that counts them.
     - Now: offset bench at tt, 0.9 V, -40 and 125 C, 50 seeds, in CI. Recorded runs (``make
       offset-passgate``, tt, 0.9 V, -40 C, seeds 1 to 50): 4.65 mV with the extracted row as CI runs it,
       4.56 mV on a copied schematic of sa_row (sense_amp with the drawn row's wire loads) with mismatch
       on every device, and 0.54 mV on the same copy with mismatch only in MP1 and MP2. The last copy gives
       every other device of sa_row and out_row, the bench switches and the kit buffers ``mm_ok=0``, the
       kit's per-device switch for its mismatch draw. So the pass-gates add little once the latch decides.
       A first run, before the offset bench reset out_row and on the earlier 2 fF latch-node loads, read
       2.64 mV for the pass-gates alone. Two check runs of the pass-gate copy with those loads (seeds 1 to
       20, not kept as a target) read 2.95 mV without the out_row reset and 0.62 mV with it, so that figure
       came from the output latches settling either way on an unreset start.
   * - DR-11
     - medium
     - Replica wordlines with two or three gates fire early and shrink the split.
     - Each replica wordline has a copy of the predecode gate and the row driver, 16 cell gates and the
       wordline wire.
     - Now: the replica block bench compares the replica and real wordline edges (within 1.5% at tt and
       ss_cold).
   * - DR-12
     - medium
     - A planted fault caught only by a read row would add 80 CPU minutes.
     - Each planted fault aims at a short row (coupling, offset, the LU.b check, the logic bench).
     - Now: five faults in CI, each on a short row: ``pass_gates_on_ensai`` (coupling_fraction, five
       coupling runs), ``latch_minimum_size`` (offset_sigma_short, ten offset runs at tt, 0.9 V, -40 C,
       R4-14), ``data_lines_crossed`` (function_walking, two reads at tt, R4-11), ``no_substrate_ties``
       (the project's LU.b check, seconds) and ``reset_rising`` (the reset synchroniser clocked on the
       rising edge, logic_bench, two Icarus runs of under a second; 12 failed checks on a patched copy,
       logic bench notes). Their time is in the CI timing of the README. ``make fault-latch-model`` shows
       the latch fault moving the model's expected wrong decisions at 25 mV (R4-8).
   * - R2-1
     - medium
     - The address-to-WLEN race is checked on the synthesised rom_ctrl, which has no clock tree or port
       buffers. Three buffers of about 0.1 ns would use up a 30% margin at ss_cold in fast mode.
     - The WLEN delay is built from a copy of the predecode gate and five stages of the kit buffer's sizes,
       and keeps at least three buffer delays beyond the 30% margin at every corner the replica bench ran.
     - Now: the routed rom_ctrl (ORFS flow, hold buffers and extracted wire loads, no clock tree and no
       port buffers) is the rom_ctrl of every bench, and the flow holds CLK to ADDR, ADDR_N and FAST to
       the 0.651 ns that the margin leaves at ss and 125 C, with 0.177 ns of setup slack in
       ``signoff run`` (``doc/flow.rst``). The stock tree and port buffers first added 0.38 ns and left 17%
       of margin, so the flow builds no tree (``doc/failures.rst``). Recorded runs of the replica_ctrl
       bench (``signoff sim bench/records.toml replica_ctrl --corner ss_cold --at speed=1 --at
       temp=-40,125``, schematic blocks) put rom_ctrl ahead of replica_timing: WLEN leads the address
       path by 80.1% at ss_cold and 81.0% at 125 C, 0.33 ns over 30%. The three buffer delays stay,
       because the flow's derated timing needs them.
   * - R2-2
     - medium
     - With MP5 four times wider the pass-gates close before VS falls, the latch still holds the 25 mV, and
       the coupling bench reads about 100%.
     - The coupling bench also measures VS at the turn-off instant and reports the fraction as 0 unless VS
       has fallen below 10% of VDD. Below that the tail is in triode and what is left of the VS swing
       couples only a few millivolts.
     - Now: coupling bench in CI. With the 5 um tail, MP5 four times wider (recorded, coupling bench, 0.9 V,
       -40 C, schematic) still turns the pass-gates off after VS has fallen at tt, ss_cold, fs_hot and ff_hot
       (342 to 441%, VS at 3 to 6% of VDD) and reads 0 only at sf_cold (VS at 12.9%). The design tolerates
       that slip at four corners, which is margin, so it is no longer a planted fault.
   * - R3-1
     - high
     - The tail was held at 2.5 um so that the planted fault (MP5 four times wider) stayed caught. That
       sized the amplifier for the fault and left about 15 ps between VS reaching 10% of VDD and the
       pass-gate turn-off at sf_cold, which a layout parasitic or a mismatch draw could reverse.
     - The tail is 5 um, sized for that margin. The coupling bench times the turn-off on MP1's own
       source-gate voltage, so a pass-gate gate wired to another net is timed where it really turns off.
       The planted fault is now the pass-gate gates wired to ENSAI.
     - When the tail was resized (coupling bench, 0.9 V, -40 C, schematic with the first 2 fF wire-load
       estimates), VS fell below 10% of VDD 66 to 102 ps before the turn-off at the five corners, and 49 ps
       before it at ff_hot at its own 1.32 V and 125 C (recorded). Offset sigma 4.14 mV against 3.74 mV for
       the 2.5 um tail (tt, 0.9 V, -40 C, 20 samples, recorded). Now: the order row on the extracted row at
       every corner in both modes (R4-3), and the fault ``pass_gates_on_ensai`` in CI.
   * - R3-2
     - medium
     - The third check of DR-2 (MP5 at half width must not read higher) contradicts the physics, because
       the latch regenerates into the bitlines while the pass-gates are on.
     - Withdrawn as a wrong case. The threshold-defined instant and the VS condition stay.
     - None needed.
   * - R3-3
     - high
     - A ROM image of other content stopped the read with "timestep too small" at ss_cold in low-voltage
       mode, and the walking-bit image stopped it at sf_cold in fast mode, as the amplifiers fired.
     - The read deck adds 1 pS from every node to ground (``rshunt=1e12``, about 3 nA). See the failure
       notes for what was tried.
     - Now: ``make read-images``, outside CI, reads three images of the project's own at ss_cold and
       sf_cold in both modes (``doc/images.rst``): 0 wrong bits in all twelve runs on the extracted row
       (tree of 898d377), about 200 s of CPU a run. The walking-bit image is also read in CI (R4-11).
   * - R3-4
     - medium
     - The slow process at 125 C in fast mode (1.08 V) is slower than ss_cold: access 3.30 ns against
       3.06 ns, split 150 mV, and CI did not run it.
     - Two rows of the project's own in ``signoff/kousa.toml``, access_fast_ss_hot and split_fast_ss_hot,
       at ss_cold with 125 C in fast mode.
     - Now: read bench in CI at that point.
   * - R3-5
     - medium
     - The corners pair slow with cold and fast with hot, so a block could fail at a crossing that the
       ranges allow and no sign-off corner runs.
     - Each block's shortest bench was run once at ss with 125 C, ff with -40 C, ff with 0.9 V and 125 C,
       and the kit's resistor and capacitor corners against typical transistors.
     - Recorded (``make crossings``, ``doc/crossings.rst``; offset and read on the extracted row, the other
       benches on schematics): every block works and every row holds.
       The slow corner at 125 C in fast mode is kept as rows of the project's own (R3-4).
   * - R3-6
     - medium
     - The first read after power-up could be lost while the kit's tie cells bias themselves.
     - A power-up bench ramps the supply from 0 V with RST_N low, then reads words 0, 5 and 10.
     - Now: the row ``power_up`` of the project's own at ss_cold in low-voltage mode, in CI.

