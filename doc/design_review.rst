Design review
=============

The plan was reviewed before any circuit existed, by reviewers who read only the specification, the plan, the
locked limits, the reference paper and the kit. A second reading of the plan and the specification added two
cases (R2-1 and R2-2). Nothing was simulated in either review. A review of the first cut, which tried the
read as a new user would, added R3-1 to R3-6, and a review of the drawn amplifier row, the model and the
tests added R4-1 to R4-15, and a review of the balanced row, the model and the tests added R5-1 to
R5-10. R5-11 came from the runs at the crossings that followed. The table keeps each finding with the fix that went into the design and the
test or run that covers it. Each figure names its bench or recorded run and its level: the sense_amp
schematic, the extracted amplifier row (with rom_ctrl routed and the other blocks as schematics), or the
model. The recorded runs quoted in DR-7 and DR-10 were made on the first drawing of the row, before R4-1
to R4-3 changed it, and were not run again. Those of DR-1, DR-3,
DR-4, R2-1, R3-5, R4-8 and R4-11 were run again on the balanced row (R5-9). Once the array and the replica
column were drawn, with the replica's wordlines made exclusive and the wordlines ended at sense enable,
DR-3, DR-5, DR-6 and DR-11 were run again on the extracted array, column and row.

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
       lines. A recorded read (``make fault-predecode``, tt, fast mode, extracted array, column and row) on
       a copy with the PHI1 and PHI2 predecode lines swapped reported 88 wrong bits (eleven accesses of
       words 4 to 11, each counted as eight) with every other figure equal to the clean read (2.10 ns,
       159 mV, 2.72 pJ, tree of 5906fc5, 230 s of CPU). The first run of this target made only the netlists in its copy, so sa_row fell back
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
       slew_ratio bench, extracted array, replica column and sa_row, replica logic schematic, tree of
       5906fc5) of column pair 0 of rom_array with sa_row and out_row beside replica_timing. From each
       wordline at VDD/2 to SAE_N at VDD/2 the replica falls 2.87, 3.07 and 3.16 times as fast as the real
       bitline in low-voltage mode at tt, ss_cold and sf_cold (N_LV = 4), and 4.75, 4.84 and 4.93 times in
       fast mode (N_FAST = 7), 21 to 32% below N. Up to the replica's VDD/2 crossing the ratios are 3.11,
       3.57 and 3.41, and 5.53, 5.97 and 5.78, 11 to 22% below N. Before the array and the column were
       drawn the whole-development ratios were 14 to 26% below N (tree of 2927ccf). These miss the plan's
       N within 10% and stay in ``signoff/pending``. The miss is on the safe side of the failing case:
       the replica carries its detectors and three more drains than a column, and by SAE_N it has fallen
       nearly to VSS (1.06 to 1.10 V of swing in fast mode), where its cells carry less current, so it
       fires later than N real columns would and the split is larger than the replica's swing over N.
       The ratio moves by 4% over the three corners in fast mode and 10% in low-voltage mode, so the split
       tracks, and the same runs read 154 to 246 mV. The split rows hold it at every corner and at ss,
       1.08 V, 125 C (at least 138 mV in the sign-off run), and ``make crossings`` reads it at the
       crossings. Matching N would take load off RBL and bring the split down towards the swing over N.
   * - DR-4
     - medium
     - SAE_N returned high at half restore and MN6 on SAE_N reopened the pass-gates before the tail was off,
       so DOUT could change after it was valid.
     - MN6 is driven by a second local inverter from ENSAI. SAE_N and the start flop's reset are held until
       the restore detector and its delay see the replica above 0.9 VDD.
     - Now: the read post checks DOUT again 50 ps before the next edge. The replica block bench prints the
       replica level when SAE_N rises (95 to 99% of VDD at tt, ss_cold, sf_cold and ff_hot). Recorded read
       at sf_cold (``make latch-restore``, a copy of the read bench with the latch nodes saved, extracted
       sa_row, drawn array and replica column, tree of 5906fc5): from each SAE_N rise to the next wordline,
       the higher of DL and DLB stays at or above 883 mV in low-voltage mode (0.9 V) and 1055 mV in fast
       mode (1.08 V), over the eight
       bits and 21 reads, which all read 0 wrong bits. The out_latch trips at 470 mV (DL) and 469 mV (DLB)
       at 0.9 V and at 546 mV (DL) and 545 mV (DLB) at 1.08 V (latch_threshold bench, schematic, DC sweep
       of one input with the other low, sf_cold), which leaves 413 and 508 mV.
   * - DR-5
     - medium
     - A NAND3 predecode without an inverter fires three neighbours during precharge; the detector inverter
       made SAE_N high during a read.
     - NAND3 and NAND2 predecode each with an inverter, so every predecoded line is active high. The
       detector gives SAE and an inverting driver gives SAE_N, which falls to fire.
     - Now: the wordline check of DR-1 and the energy row at tt. ``make energy-split`` splits the read's
       energy by block supply (datasheet, section Read energy).
   * - DR-6
     - medium
     - A CLK edge before the self-timed cycle ends loads a new address while WLEN is high.
     - The minimum period of each mode is a condition of use in the datasheet. The restore detector ends
       the cycle.
     - Recorded (``make min-period``, read bench, extracted array, replica column and sa_row, six-step
       bisection over the period, tree of 5906fc5): the least passing period is 6.17 ns at ss_cold,
       4.86 ns at sf_cold and 6.72 ns at ss and 125 C in fast mode, and 11.50 ns at ss_cold and 8.25 ns at
       sf_cold in low-voltage mode. The failing runs next to them read 0 wrong bits with splits of 33, 39
       and 42 mV in fast mode, a read with its split of the wrong sign at ss_cold and 80 wrong bits at
       sf_cold in low-voltage mode. The runs are listed in the minimum clock period notes.
   * - DR-7
     - medium
     - RST_N released inside the flops' recovery window lets the address flops and the start flop leave
       reset on different edges.
     - rom_ctrl releases reset through two flops on the falling CLK edge, and drives the registers and
       RESET_N from the same synchroniser.
     - Now: every read run releases RST_N and checks the first read. Recorded reads at ss_cold in
       low-voltage mode (``make reset-release``, a copy of the read bench, extracted sa_row) with RST_N released
       0, 50, 100, 300 ps and 1 ns before the first falling CLK edge, which is the rising edge at the
       synchroniser flops' clock pin (rom_ctrl clocks them through an inverter). At the pins the releases came
       87, 137, 191, 387 and 1087 ps before it. With 191 ps or less the first flop did not take the release on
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
     - Each replica wordline has a copy of the predecode gate and the row driver and 16 cell gates, drawn
       in rt_column with about 16 fF of wiring against a real wordline's 11 fF. Only the mode's replica
       wordline rises.
     - Now: the replica block bench prints the replica wordline's lag behind the selected wordline at
       VDD/2, 2.7 to 13.3 ps at the five corners and the two passive ones in both modes (replica bench,
       extracted array and column, with the idle rows as their NAND2 alone).
   * - DR-12
     - medium
     - A planted fault caught only by a read row would add 80 CPU minutes.
     - Each planted fault aims at a short row (coupling, offset, the LU.b check, the logic bench).
     - Now: six faults in CI, each on a short row: ``pass_gates_on_ensai`` (coupling_fraction, five
       coupling runs), ``latch_minimum_size`` (offset_sigma_short, ten offset runs at tt, 0.9 V, -40 C,
       R4-14), ``data_lines_crossed`` (function_walking_short, a read of words 1 and 3 of the walking-bit
       image at tt in fast mode, R4-11), ``no_substrate_ties``
       (the project's LU.b check, seconds), ``array_bits_reversed`` (the array script reading each word
       from its top bit, LVS of rom_array in ``signoff/column.toml``, seconds) and ``reset_rising`` (the
       reset synchroniser clocked on the rising edge, logic_bench, two Icarus runs of under a second; 12
       failed checks on a patched copy, logic bench notes). Their time is in the CI timing of the README. ``make fault-latch-model`` shows
       the latch fault moving the model's seeded wrong decisions at 25 mV (R4-8).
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
       temp=-40,125``, ``make wlen-margin``, tree of 5906fc5) put rom_ctrl ahead of replica_timing: WLEN is
       behind the address path by 87.6% at ss_cold and 86.7% at 125 C, 0.36 ns over 30%. The three buffer delays stay,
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
       (tree of 1192d97), about 200 s of CPU a run. The walking-bit image is also read in CI (R4-11).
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
   * - R4-1
     - medium
     - The drawn row leaned. In every amplifier DLB carried 0.29 to 0.31 fF more wiring than DL, and VS
       coupled 1.126 fF to DLB against 1.004 fF to DL, because the DLB bar ran 1.1 um from the VS bar and
       the DL bar 2.2 um. An error of one sign in all eight amplifiers does not average out.
     - The row is redrawn: VS reaches the tail on short pads and a centre column, each latch channel's
       track order comes from the extraction, every DL and DLB strip runs to the far track of its
       channel, and the pass-gates sit over the latch columns (``doc/layout.rst``).
     - Now: ``make balance`` in CI extracts the row and fails unless every amplifier carries DL and DLB
       within 0.05 fF, VS couples to each within 0.02 fF, and each net couples to DL as its mirror
       couples to DLB within 0.02 fF (``scripts/row_balance.py``, with tests). The extraction at
       5d025b1 reads at most 0.018, 0.002 and 0.018 fF. f81bef2 met the first two within 0.004 fF
       while VDD leaned 0.13 fF one way and the bitlines and ENSAII the other. Without mismatch the
       lean of the first drawing was worth 0.2 to 0.3 mV of offset (offset bench copies, extracted row),
       and 0.02 fF on the most sensitive net, ENSAI, is worth 0.46 mV (``make lean-offset``,
       ``doc/layout.rst``).
   * - R4-2
     - high
     - The model bench's offset mean was positive at every corner, 1.8 to 7.0 mV, so at ff_hot the mean
       plus three sigma came to about 23.6 mV against the 25 mV decision input. The wiring lean of R4-1
       explained only 0.2 to 0.3 mV of it. out_latch loaded DL and DLB by its stored bit: without
       mismatch the offset was +2.6 and -2.6 mV for a stored 0 and 1 at tt, 0.9 V, and +6.8 and -6.8 mV
       at ff_hot, 1.32 V, and the offset bench only saw the reset state.
     - Each out_latch input NMOS sits at the foot of its stack with its source on VSS, so its gate load
       does not depend on the stored bit. The same runs then read within the bisection's 1 mV bracket
       of zero.
     - Now: the own row offset_margin (mean magnitude plus three sigma of the model bench's 64 offsets,
       at most 20 mV at every corner in both modes, no new simulation) in CI: 16.4 to 18.8 mV over the
       corners, the most at ff_hot (mean 0.57 mV, sigma 6.09 mV), and 17.6 and 18.1 mV at 1.32 V, -40 C
       (offset_margin_high_cold, R5-11). Recorded (``make offset-states``, tt, 0.9 V, 50 samples,
       extracted row, 2927ccf): mean -0.35 and -0.07 mV, sigma 4.94 and 4.86 mV at -40 C for a stored 0
       and 1, and -0.29 and -0.15 mV, 4.85 and 4.83 mV at 125 C. The offset row in CI keeps the reset
       state.
   * - R4-3
     - high
     - The order that defines the amplifier (VS below 10% of VDD, then the pass-gate turn-off) was only
       timed on the schematic, whose drawn loads were lumped to VSS. On amplifier 0 of the extracted row
       VS led the turn-off by 48 ps at ff_hot and 48 ps at sf_cold in fast mode, against 50 ps.
     - MP5 is 0.9 um instead of 1.3 um, so ENSAII rises later and ENSAI carries less load. The resolve time
       fell slightly and the energy stayed at 2.86 pJ.
     - Now: the own row order_vs_lead (order bench, amplifier 0 of the extracted row at 25 mV, turn-off
       where V(BL) or V(BLB) minus V(ENSAII) first falls to the spare PMOS threshold, at least 50 ps) at
       every corner in both modes in CI: 71.9 ps at ff_hot is the least, 152 ps the most (R5-1 for
       MP5's present size).
   * - R4-4
     - medium
     - The sense_amp schematic carried the drawn row's wiring as loads to VSS, so ENSAI's coupling to VS
       and ENSAII and the coupling between DL and DLB were not in the coupling bench, and its finger
       counts differed from the drawing.
     - The schematic carries ENSAI to VS (2.05 fF), ENSAI to ENSAII (1.61 fF) and DL to DLB (4.41 fF) as
       coupling capacitors, the rest of each net to VSS, and the drawn fingers (MN1 4, MPI1 2, MNI1 2).
     - Now: coupling bench in CI on the schematic, 676% at sf_cold the least (0.9 V, -40 C). LVS of the
       drawn row against its schematic in ``signoff run signoff/sense_row.toml``.
   * - R4-5
     - medium
     - Nothing showed what the delayed pass-gate turn-off buys on the drawn row.
     - A recorded comparison with a copy whose pass-gates are wired to ENSAI in schematic and drawing.
     - Recorded (``make suppression``, extracted rows, 0.9 V, tt and ss_cold, tree of 2927ccf): with the
       delay the bitlines take 75 to 88 mV of the enable's common-mode kick; the latch differential when
       VS reaches 10% of VDD is 46 to 49 mV in both; the offsets differ by no more than other draws
       (4.7 to 5.1 mV of sigma, means within 0.4 mV of zero). Table in the datasheet.
   * - R4-6
     - medium
     - The model's t_dec came from a deck that read the whole kousa netlist with the words that the
       comparison also reads, so about 3.4 of the 6.3 ns compared at ss_cold in low-voltage mode was not
       predicted from a block.
     - t_dec comes from a block run without the amplifiers' decision: rom_ctrl, the whole of
       replica_timing (its replica column and SAE_N driver run too), row_decoder and the array, with
       sa_row held idle as the bitlines' load and out_row on RESET_N holding its reset. It reads the
       comparison's words with its stimulus, so its t_dec is the read's CLK to wordline in a smaller deck.
       The full-path figure is printed beside it, and the error on access less t_dec too.
     - Now: model bench in CI. The block's t_dec agrees with the read's CLK to wordline within 5 ps but at sf_cold and ss_cold in
       low-voltage mode (9.5 and 34 ps, where the four-word read steps at most 50 ps and the block deck
       100 ps). The error on the access less t_dec is at most 4.42% (ss_cold, low-voltage mode).
   * - R4-7
     - medium
     - The model was not held at the worst fast-mode point, ss at 125 C.
     - An own row, model_agreement_fast_ss_hot, at most 10%.
     - Now: model bench in CI at ss_cold with 125 C in fast mode: 0.95%.
   * - R4-8
     - medium
     - ``make fault-latch-model`` judged the offset sigma that the block run feeds into the model, not a
       figure the model makes.
     - It judges the model's 800 seeded decisions at 25 mV, each with an offset drawn from the run's mean
       and sigma: none wrong on the clone, at least 50 on the copy. (A hundredfold rise of the expected
       count, judged before, was met by a sigma 29% above the clone's.)
     - Recorded (``make fault-latch-model``, tt, 0.9 V, 27 C, low-voltage mode): 0 wrong decisions in 800
       on the clone and 143 on the copy with the latch pair at minimum size (0.0029 and 138 expected,
       offset sigma 5.57 and 26.31 mV, extracted rows, tree of 2927ccf).
   * - R4-9
     - medium
     - The project's own measurements lacked tests of direction, of a failed simulation and of a swapped
       input.
     - Tests of access_error_pct with known answers both ways (2.100 against 2.000 ns gives 5.00%, 2.000
       against 2.100 ns gives 4.76%), a log with "timestep too small" that must fail the model bench,
       flow_report's worst slack with the two corners' lines swapped, and min_period's main() failing
       when a run leaves no figures.
     - Now: pytest in CI.
   * - R4-10
     - medium
     - The rom_ctrl simulated in the benches and the one that the flow bench timed came from two flow runs.
     - One routed run: ``make netlists`` routes rom_ctrl, the benches simulate its netlist and SPEF, and
       the flow bench reads its reports and fails when the routed netlist is older than its sources.
     - Now: flow bench in CI, and tests of the stale-run check.
   * - R4-11
     - high
     - CI read only 0x55 and 0xAA, so two columns of the same parity swapped in ``kousa.spice``,
       ``sa_row.spice`` or ``out_row.spice`` read no wrong bit.
     - The walking-bit image is read in CI from its own array and word-to-row map (own row
       function_walking, tt, both modes).
     - Now: function_walking in CI, 0 wrong bits. The planted fault ``data_lines_crossed`` crosses bits 1
       and 3 into out_row and fails it with 8 wrong bits in each mode, while the specification's read of
       the same copy reads 0 (``make crossed-lines``, extracted row, tree of 2927ccf). In CI the fault
       reruns function_walking_short, a read of words 1 and 3 of the walking-bit image at tt in fast mode
       (about 40 s against about 250 s for a whole read), which it fails with 4 wrong bits (a copy of
       886625a, not kept).
   * - R4-12
     - medium
     - ``make read-images`` and ``make fault-predecode`` made only the netlists in their copies, so the
       drawn sa_row fell back to its LVS netlist with no wiring, and fault-predecode dropped signoff's exit
       status.
     - Both copies build the layout, and fault-predecode counts the fault as caught only when the read
       finished and reported wrong bits.
     - Recorded reruns: DR-1 and R3-3.
   * - R4-13
     - medium
     - ``make read``, the README's first command, failed on a clean clone with an empty HOME, because it
       did not build the layout.
     - ``make read`` builds what it reads, and ``.ci/run`` runs it on its clean checkout before
       ``make check``.
     - Now: ``.ci/run``.
   * - R4-14
     - medium
     - The latch fault reran the 100-sample offset row alone for 977 s on two processes, 46% of the CI
       wall time.
     - The fault is aimed at an own row of ten samples at tt, 0.9 V, -40 C (offset_sigma_short), which it
       fails on its merits, and the offset bench sets its levels by alter and steps 50 ps on idle
       stretches (2.4 times faster, offsets within 0.01 mV).
     - Now: offset_sigma_short reads 5.77 mV in CI, and 35.8 mV with the fault. The CI time of each
       bench and fault is in the README.
   * - R4-15
     - low
     - The documents disagreed with the project: the design review called every figure a schematic one,
       DR-8's tolerance and time limit were not those of the read bench and ``signoff/kousa.toml``, the
       turn-off margin was quoted from two runs as if from one, the latch fault's patch misnamed where its
       minimum size came from, the least periods named no rom_ctrl, and the model and flow notes misquoted
       their own tables and hooks.
     - Corrected: each figure names its run and level, DR-8 and R3-1 are rewritten, the sense_amp comments
       say what each size sets, and the least fast-mode period was run again on the routed rom_ctrl.
     - This table, the datasheet's conditions of use and the notes on the model bench and the flow.
   * - R5-1
     - high
     - The order bench timed only the pass-gate on BL, and only at the five corners. At ff, 1.32 V,
       -40 C, inside the fast mode's range, VS led the turn-off by 50.1 ps on BL's pass-gate and 48.6 ps
       on BLB's, which lets go first, and 45.7 to 50.6 ps over 16 mismatch samples, against 50 ps.
     - The bench times both pass-gates and takes the earlier. MP5 is 0.7 by 0.13 um instead of 0.9 by
       0.13 um, so ENSAII rises later (five sizes tried, failure notes). An own row holds the order gap at that
       point over 16 fixed-seed samples.
     - Now: order_vs_lead (five corners, both modes) and order_vs_lead_ff_cold (ff_hot at -40 C, fast
       mode, 16 samples) in CI: 71.9 ps at ff_hot (least of the five corners), 56.7 to 60.8 ps over
       the 16 samples (sign-off run, extracted row). ``make crossings`` runs the order bench at every
       crossing: 58.1 ps at ff, -40 C, 64.1 ps at sf, 1.32 V, -40 C, and 85.8 to 168 ps at the others
       (tree of 2927ccf).
   * - R5-2
     - medium
     - Nothing recorded how long the pass-gates stay on, so nothing showed whether the latch spends its
       drive on the bitlines.
     - The order bench prints the latch differential and the drop of the bitlines' common mode at the
       turn-off. MP5's comment gives the reason for its size, which keeps the window short.
     - Now: order bench in CI, table in the datasheet (section Sense amplifier): 187 to
       270 mV of latch differential and 140 to 326 mV of bitline drop at the five corners, 163 to 453 mV
       and 319 to 343 mV over the 16 samples at ff, 1.32 V, -40 C.
   * - R5-3
     - medium
     - While an amplifier resolves, its winning latch node dips to about 620 mV at ff_hot, so both
       out_latch inputs dip together and the Q of a latch that holds 0 rises by about 110 mV. out_latch's
       comment claimed a 300 mV droop never sets the latch, from a threshold run that predated the
       present stack.
     - The order bench stores a bit in six output latches that they keep through the read (by .ic, with
       RESET_N low for the operating point only) and measures their DOUT into 20 fF. The comment gives
       the trip points of the present stack.
     - Now: own rows dout_held (five corners, both modes) and dout_held_ff_cold (16 samples) in CI:
       at most 0.0081% of VDD (ff_hot) and 0.0054% over the 16 samples, with the held Q moving by up to
       8.2% of VDD inside the latch. latch_threshold on the present stack: 379 to 573 mV over the
       corners in both modes, 42 to 52% of VDD, and 598 to 600 mV at ff, 1.32 V, -40 C (``make
       latch-restore``, tree of e5ab898).
   * - R5-4
     - medium
     - The model's t_dec is the read's own CLK to wordline (the decoder deck runs the same path and words),
       so about half of the compared access at ss_cold in low-voltage mode is not predicted, and
       model_agreement dilutes the error on the part that is.
     - The decoder deck's header and the notes say what it runs. Own rows hold the error on the access
       less t_dec, the part the model predicts from the replica, sense and output blocks.
     - Now: model_agreement_less_dec (every corner, both modes) and model_agreement_less_dec_fast_ss_hot
       in CI: at most 4.48% (ss_cold, low-voltage mode) and 1.97%
       at ss, 1.08 V, 125 C.
   * - R5-5
     - medium
     - The model bench's main() ran to completion in no test. The two printed errors swapped, either
       function's arguments reversed, the 1e9 dropped from t_dec_full or the second read taken instead
       of the worst each left every test passing.
     - ``tests/test_model_bench.py`` runs main() with a stand-in ngspice and vvp that write known,
       unequal results, in both modes with the slowest read first and last, and asserts every printed
       figure. Fourteen broken inputs must fail it.
     - Now: pytest in CI. Each of the five slips, applied to a copy of the script, fails every
       end-to-end case.
   * - R5-6
     - medium
     - ``make fault-latch-model`` computed the expected wrong decisions in closed form, and its
       hundredfold bar was met by a sigma rise of 29%.
     - The model makes 800 seeded decisions at 25 mV, each with an offset drawn from the run's mean and
       sigma. The target needs none wrong on the clone and at least 50 on the copy.
     - Recorded (``make fault-latch-model``, tree of 2927ccf): 0 wrong decisions in 800 on the clone,
       143 on the copy (R4-8).
   * - R5-7
     - medium
     - The balance check compared only VS's coupling to DL and DLB. ENSAII coupled 0.073 fF to DL and
       0.036 fF to DLB, and BLB-DL was 0.084 fF against 0.034 fF for BL-DLB.
     - Every net's coupling to DL is compared with its mirror's coupling to DLB, and the drawing was
       rebalanced (R4-1).
     - Now: ``make balance`` in CI, at most 0.018 fF apart.
   * - R5-8
     - medium
     - The SAE_N driver was sized for 15 fF of wire, while the drawn row puts 25 fF on SAE_N and the top
       level 5 fF more.
     - The edge was measured in the read: 0.61 to 0.69 ns from 90 to 10% at ss_cold, 0.9 V, and 0.19 ns
       at ff, 1.32 V, -40 C. A 4 um MN4 took 2% off the access at ss_cold and added 0.01 pJ a read, and
       the replica times the edge in, so MN4 stays 2 um and its comment gives that reason. The order
       bench's SAE_N edge is within 10 ps of the read's where its order gap is least.
     - Read bench on a copy with MN4 at 4 um, ss_cold in both modes, sf_cold and tt in fast mode (tree of
       5b3d10d, before the row was rebalanced).
   * - R5-9
     - medium
     - The records of DR-1 and R4-11 were on 25ec12c, before the balanced row and the present out_latch,
       and the crossings, latch-restore and long-decision records predated them too.
     - Rerun on the present tree, with ``make crossed-lines`` for R4-11's read.
     - Recorded on 2927ccf, with MP5 at its final size: ``make fault-predecode`` 88 wrong bits with
       every other figure as the clean read's (DR-1), ``make crossed-lines`` 0 wrong bits in the
       specification's read and 8 in each walking read (R4-11), ``make crossings`` every block working
       and every row held at every crossing (R3-5, ``doc/crossings.rst``), ``make latch-restore`` 0 wrong
       bits with the higher latch node at or above 883 and 1054 mV (DR-4), and ``make long-decisions`` 0
       wrong in 20,000 decisions where the model expects 0.07 (datasheet, section Long mismatch run).
   * - R5-10
     - low
     - The documents disagreed with the design: the spare tracks were said to keep DL-DLB small (it is
       4.4 fF, over 40% of each node), the latch fault was said to be aimed at offset_sigma, the tail's
       comment said a wider tail buys little, pending gave the standby figure rounded up, and the
       datasheet told the design's history and gave the model table twice.
     - Corrected, with the history in the failure notes and the model table in the datasheet only.
     - This table, ``doc/layout.rst``, ``doc/model_bench.rst`` and ``signoff/pending``.
   * - R5-11
     - medium
     - The offset margin was held at the five corners only. With MP5 at 0.9 by 0.15 um the model bench
       read 19.8 mV at ff_hot, and 19.6 and 19.5 mV at 1.32 V and -40 C on the fast and skewed process,
       inside the range and at none of the corners, against 20 mV. Its offset sigma had risen from 5.8
       to 6.6 mV at ff_hot, but the extraction lists the devices in another order for each MP5 size, so
       the fixed seeds land on other devices and the rise is not a property of the size.
     - MP5 is 0.7 by 0.13 um for the order gap (R5-1), and the offset margin at 1.32 V and -40 C is an own
       row on the fast and skewed process.
     - Now: offset_margin_high_cold in CI: 18.1 mV on the fast and 17.6 mV on the skewed process
       (sign-off run). The model bench at the other crossings, low-voltage mode (``signoff sim
       signoff/kousa.toml model``, tree of 2927ccf): offset margin 17.2 mV at ff, 0.9 V, 125 C, 16.8 mV at
       ss, 0.9 V, 125 C and 18.0 mV at ss, 1.32 V, 125 C, with access errors of 0.2 to 1.4%.

