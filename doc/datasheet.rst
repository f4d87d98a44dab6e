kousa boot ROM read path
========================

kousa is a 16-word by 8-bit differential mask ROM read path on IHP SG13G2, built from 1.2 V sg13_lv
devices only, for a microcontroller that boots from 0.9 V. Each bit is a pair of columns with exactly
one cell contacted, so every read develops a bitline split of known sign with no reference. A replica
bitline times the sense enable, and eight coupling-suppressed latch amplifiers resolve the split. The
SPEED pin selects a fast mode for 1.08 V and above, or a low-voltage mode with a longer development time
for 0.9 V and above. The content is set by the contact mask (``rom/image.hex``). It is programmed with
0x55 in even words and 0xAA in odd words for sign-off.

Figures below come from four levels, named in every table. "Extracted array, column and row" means a
transistor run with rom_array, the replica column and the sense-amplifier row extracted from their
layouts, rom_ctrl routed with its extracted wire loads, and the row decoder, the replica logic and
out_row as schematics with estimated wire loads. "Extracted row" means the same for a bench that holds
only the sense-amplifier row and out_row. "Schematic" means the sense_amp schematic with the drawn row's
wiring as its loads and coupling capacitors. "Model" means the real-number model, whose parameters come
from block runs of the extracted blocks. Unless a row says otherwise, figures come from the sign-off run
named in `Sign-off run`_.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - A rising edge registers A and SPEED and starts a read. The read is self-timed after that edge,
       so the CLK high time does not matter once reset has been released.
   * - RST_N
     - input
     - Active low, asynchronous assert. Releases on a falling CLK edge through two flops. In reset the
       address and FAST are cleared, precharge is on and DOUT is held at 0.
   * - A[3:0]
     - input
     - Word address.
   * - SPEED
     - input
     - 1 for fast mode, 0 for low-voltage mode. Registered with the address, so it can change between
       any two reads.
   * - DOUT[7:0]
     - output
     - Read data. It changes once per read, at the access time, and holds until the next read resolves.
       Each output drives 20 fF.
   * - VDD, VSS
     - supply
     - One supply for the whole read path.

Operation
---------

A read starts at the rising CLK edge. rom_ctrl registers the address and the mode, and the replica
timing's start flop raises WLEN and ends the precharge. The row decoder raises the selected wordline,
and the contacted cell of each column pair discharges one bitline. The replica column, loaded like a real
one, has a wordline for each mode, and only the mode's own rises: it pulls the replica bitline down
through 7 cells in fast mode or 4 in low-voltage mode, so the replica crosses its detector threshold
after the time a real bitline needs to develop its split. SAE_N then falls, the amplifiers resolve, and
the output latches drive DOUT. When the replica has recharged to 90% of VDD, the cycle ends and the next edge
can come.

::

              ___________                     ___________
   CLK   ____|           |___________________|           |______
         ____ _______________________________ __________________
   A     ____X_____ word n __________________X____ word n+1 ____
                  _________
   WL    ________|         |_____________________________________
              _______________
   PCH_N ____|               |___________________________________
         _____________              ______________________________
   SAE_N              |____________|
         ________________ _______________________________________
   DOUT  ________________X_______ data of word n ________________
             |<- access ->|
             |<------------ least period ------------>|

PCH_N is the active-low precharge. It rises at the start of a read. SAE_N ends the wordline as it falls,
so the losing bitline stops near the split, and PCH_N falls again once the start flop is reset and the
replica wordline is low. SAE_N stays low until the replica bitline has recharged.

A and SPEED can change right at the rising edge, so the pins need no hold time. The flow times them
arriving half a period before the rising edge, as the benches drive them, and meets that with slack to
spare. RST_N may be released at any time:
the synchroniser takes it on a falling edge, and the first read after release is the first rising edge
after that. RESET_N rises in the CLK low phase after the release, and must reach the start flop before
the next rising edge. With CLK low for only 2 ns (20 ns period) at ss_cold, 0.9 V, the first rising edge
after release makes no read and DOUT stays 0 (one run in low-voltage mode with the extracted array,
replica column and amplifier row; the run is not one of the project's benches). If the release falls
within about 0.2 ns of the falling edge (the flop's recovery window at ss_cold, 0.9 V), it is taken one
falling edge later and the first rising edge after release makes no read.

.. image:: read_ss_cold_lv.png

The plot shows the read of word 5 after word 10 at ss_cold, 0.9 V, low-voltage mode, from the read bench
of the sign-off run (extracted array, replica column and sense-amplifier row).

Conditions of use
-----------------

.. list-table::
   :header-rows: 1

   * - Mode
     - SPEED
     - Supply
     - Temperature
     - Least clock period
   * - fast
     - 1
     - 1.08 to 1.32 V
     - -40 to 125 C
     - 6.72 ns (ss, 1.08 V, 125 C)
   * - low-voltage
     - 0
     - 0.9 to 1.32 V
     - -40 to 125 C
     - 11.50 ns (ss_cold, 0.9 V)

The least period is the shortest clock period at which every read of the read bench is right and the
split stays at least 80 mV, found by bisection on the transistor read with the extracted array, replica
column and amplifier row (``make min-period``, tree of 5906fc5). By corner it is:

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast mode (1.08 V)
     - Low-voltage mode (0.9 V)
   * - ss, -40 C
     - 6.17 ns
     - 11.50 ns
   * - ss, 125 C
     - 6.72 ns
     - not run
   * - sf, -40 C
     - 4.86 ns
     - 8.25 ns

The tt, fs_hot and ff_hot corners were not run, and are faster than ss. The runs are in
``doc/min_period.rst``. We clock the benches at 10 ns in fast mode and 20 ns in low-voltage mode.

Electrical characteristics
--------------------------

Each row is the specification's, held by ``signoff run signoff/kousa.toml`` at the corners of the
locked limits. The corners are tt (1.2 V, 27 C), ss_cold and sf_cold (0.9 V, -40 C), fs_hot (0.9 V,
125 C) and ff_hot (1.32 V, 125 C), with 1.08 V for fast mode at the slow and skewed corners. Margin is
the distance to the limit as a share of the limit.

.. list-table::
   :header-rows: 1
   :widths: 16 12 30 10 12 20

   * - Row
     - Limit
     - Figure at the worst corner
     - Margin
     - Level
     - Run
   * - function_typical
     - 0 wrong bits
     - 0 over 21 reads in each mode at tt
     -
     - extracted array, column and row
     - read
   * - function_corners
     - 0 wrong bits
     - 0 over 21 reads at all five corners in both modes
     -
     - extracted array, column and row
     - read
   * - access_fast
     - at most 4 ns
     - 3.24 ns at ss_cold, 1.08 V (2.10 ns at tt)
     - 19%
     - extracted array, column and row
     - read
   * - access_lv
     - at most 15 ns
     - 6.41 ns at ss_cold, 0.9 V (2.34 ns at tt)
     - 57%
     - extracted array, column and row
     - read
   * - split
     - at least 80 mV
     - 147 mV at sf_cold, fast mode (191 mV in low-voltage mode)
     - 83%
     - extracted array, column and row
     - read
   * - offset_sigma
     - at most 10 mV
     - 4.94 mV at -40 C, 4.87 mV at 125 C (tt, 0.9 V, 50 samples)
     - 51%
     - extracted row
     - offset
   * - coupling_fraction
     - at least 90%
     - 676% at sf_cold (0.9 V, -40 C; 805% at tt)
     - large
     - schematic
     - coupling
   * - energy
     - at most 3 pJ
     - 2.72 pJ per access at tt, 1.2 V, fast mode
     - 9.5%
     - extracted array, column and row
     - read
   * - model_agreement
     - at most 10%
     - 2.78% at ss_cold, low-voltage mode
     - 72%
     - model against extracted blocks
     - model
   * - standby_leakage (stretch)
     - at most 2 uA
     - 6.41 uA at ff_hot, 1.32 V, 125 C, unmet
     - -221%
     - extracted array, column and row
     - standby
   * - wrong_decisions (stretch)
     - reported
     - 0 in 100 samples of eight decisions at -40 C and at 125 C (tt, 0.9 V, 25 mV)
     -
     - extracted row
     - decisions
   * - logic_bench, logic_reset, flow_setup, flow_hold, flow_violations
     - see `Logic`_
     - all met
     -
     - RTL, routed netlist
     - logic, flow

The project holds rows of its own besides, in the same run.

.. list-table::
   :header-rows: 1
   :widths: 20 12 34 10 12 12

   * - Row
     - Limit
     - Figure at the worst corner
     - Margin
     - Level
     - Run
   * - access_fast_ss_hot
     - at most 4 ns
     - 3.49 ns at ss, 1.08 V, 125 C
     - 13%
     - extracted array, column and row
     - read
   * - split_fast_ss_hot
     - at least 80 mV
     - 138 mV at ss, 1.08 V, 125 C
     - 72%
     - extracted array, column and row
     - read
   * - model_agreement_fast_ss_hot
     - at most 10%
     - 0.86% at ss, 1.08 V, 125 C
     - 91%
     - model against extracted blocks
     - model
   * - model_agreement_less_dec
     - at most 10%
     - 4.09% at ss_cold, low-voltage mode (1.83% at tt, fast mode)
     - 59%
     - model against extracted blocks
     - model
   * - model_agreement_less_dec_fast_ss_hot
     - at most 10%
     - 1.72% at ss, 1.08 V, 125 C
     - 83%
     - model against extracted blocks
     - model
   * - offset_margin
     - at most 20 mV
     - 18.8 mV at ff_hot (mean 0.57 mV, sigma 6.09 mV, 64 amplifiers; 17.7 mV at tt)
     - 5.8%
     - extracted row
     - model
   * - offset_margin_high_cold
     - at most 20 mV
     - 18.1 mV at ff, 1.32 V, -40 C (mean 0.29 mV, sigma 5.93 mV, 64 amplifiers; 17.6 mV at sf)
     - 9.6%
     - extracted row
     - model
   * - order_vs_lead
     - at least 50 ps
     - 71.9 ps at ff_hot, amplifier 0 at 25 mV (86.4 ps at tt)
     - 44%
     - extracted row
     - order
   * - order_vs_lead_ff_cold
     - at least 50 ps
     - 56.7 ps at ff, 1.32 V, -40 C, fast mode (16 samples, 56.7 to 60.8 ps)
     - 13%
     - extracted row
     - order
   * - dout_held
     - at most 10% of VDD
     - 0.0081% at ff_hot (0.0028% at tt)
     - large
     - extracted row
     - order
   * - dout_held_ff_cold
     - at most 10% of VDD
     - 0.0054% at ff, 1.32 V, -40 C, fast mode (16 samples)
     - large
     - extracted row
     - order
   * - offset_sigma_short
     - at most 10 mV
     - 4.37 mV (tt, 0.9 V, -40 C, 10 samples)
     - 56%
     - extracted row
     - offset
   * - function_walking
     - 0 wrong bits
     - 0 over 21 reads of the walking-bit image in each mode at tt
     -
     - extracted array, column and row
     - read_walking
   * - function_walking_short
     - 0 wrong bits
     - 0 over words 1 and 3 of the walking-bit image, read after reset in fast mode at tt
     -
     - extracted array, column and row
     - read_walking_short
   * - power_up
     - 0 wrong bits
     - 0 for words 0, 5 and 10 after a supply ramp from 0 V with RST_N low, ss_cold, 0.9 V (first access
       6.28 ns)
     -
     - extracted array, column and row
     - power_up
   * - energy_target (stretch)
     - at most 2.25 pJ
     - 2.72 pJ per access at tt, 1.2 V, fast mode, unmet
     - -21%
     - extracted array, column and row
     - read

In fast mode the slow process is slower at 125 C than at -40 C, so access, split and the model are also
held there. The model's t_dec is the same simulation of CLK to wordline as the read's, so the rows on the
access less t_dec hold the part that the model predicts from the replica, sense and output blocks on
its own. The offset margin is the offset mean's magnitude plus three sigma, against the 25 mV decision
input less 5 mV. It is the thinnest row, with 1.2 mV to spare at ff_hot. At 1.32 V
and -40 C, on the fast and skewed process, it comes within 1.9 and 2.4 mV of its limit, and that point
lies inside the range but at none of the five corners, so it is a row of its own. The order rows hold the technique on the
drawing, and the held-output rows hold a DOUT that keeps its bit while an amplifier resolves (see
`Sense amplifier`_). The fast process at 1.32 V and -40 C gives the shortest order gap, and mismatch
moves it, so that point is held over 16 fixed-seed samples. The short offset row is the one that the
planted latch fault reruns, and the short walking-bit read, whose words 1 and 3 hold their one in bits 1
and 3, the one that the planted data-line fault reruns. The energy target is the project's aim of 25% under the 3 pJ limit. It is a
stretch row that gates nothing, and it is unmet (see `Read energy`_).

By corner, the read gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Access, fast
     - Access, low-voltage
     - Split, fast
     - Split, low-voltage
     - CLK to wordline, fast
   * - tt (1.2 V, 27 C)
     - 2.10 ns
     - 2.34 ns
     - 159 mV
     - 235 mV
     - 1.09 ns
   * - ss_cold (1.08 / 0.9 V, -40 C)
     - 3.24 ns
     - 6.41 ns
     - 152 mV
     - 204 mV
     - 1.79 ns
   * - sf_cold (1.08 / 0.9 V, -40 C)
     - 2.56 ns
     - 4.69 ns
     - 147 mV
     - 191 mV
     - 1.40 ns
   * - fs_hot (1.08 / 0.9 V, 125 C)
     - 2.78 ns
     - 4.47 ns
     - 148 mV
     - 194 mV
     - 1.40 ns
   * - ff_hot (1.32 V, 125 C)
     - 1.67 ns
     - 1.96 ns
     - 168 mV
     - 264 mV
     - 0.78 ns
   * - ss at 125 C (1.08 V)
     - 3.49 ns
     - not run
     - 138 mV
     - not run
     - 1.75 ns

.. image:: access_split_corners.png

Read energy
-----------

A read in fast mode takes 2.72 pJ at tt (1.2 V, 27 C), against the specification's 3 pJ there, 2.11 pJ at
ss_cold and 3.73 pJ at ff_hot (read bench of the sign-off run), and 3.38 pJ at ff, 1.32 V, -40 C.
``make energy-split`` runs a copy of the read bench with an ammeter on each
block's supply and takes each block's energy over the 16 in-order reads, as the read bench takes the
total (extracted array, replica column and amplifier row, tree of 127b090, which differs from the
sign-off tree in benches and documents only):

.. list-table::
   :header-rows: 1

   * - Block
     - tt, 1.2 V, 27 C
     - ff, 1.32 V, -40 C
   * - rom_ctrl (seven kit flops and five hold buffers)
     - 0.268 pJ
     - 0.337 pJ
   * - row_decoder with the wordline
     - 0.168 pJ
     - 0.213 pJ
   * - rom_array with the precharge and equaliser
     - 0.480 pJ
     - 0.591 pJ
   * - replica_timing with rt_column, driving SAE_N and PCH_N
     - 0.784 pJ
     - 0.984 pJ
   * - sa_row
     - 0.756 pJ
     - 0.948 pJ
   * - out_row with its 20 fF loads
     - 0.260 pJ
     - 0.305 pJ
   * - total
     - 2.716 pJ
     - 3.379 pJ

The amplifier row and the replica take the largest shares. By the extracted capacitances (an estimate,
not a run), each amplifier charges its ENSAI node (19.6 fF of drawn wiring besides the tail's gate and
MPI1's drain) and the pass-gate gates on ENSAII, the replica drives SAE_N into eight 6 um MPI1 gates, and
the latch node that loses is restored from the precharged bitline through its pass-gate. Those are set by
the offset (the latch area), by the order of the tail against MP5 and by the drawing of the row. Only
the mode's replica wordline rises, and the wordlines end at sense enable, so a fast read switches the
selected wordline and one replica wordline. The project's target of 2.25 pJ, a quarter under the limit, is a stretch row and is
unmet; ``doc/failures.rst`` gives the attempts.

Ending the wordline at enable leaves the rest of the cycle in order. The replica block bench at the
five corners and the two passive ones, in both modes (extracted array and column, tree of 886625a),
shows the enable latch holding SAE_N low until the restore, with a second read following in every run,
the restore detector letting SAE_N rise with the replica bitline at 93 to 99% of VDD, and PCH_N falling
0.57 to 2.02 ns after ENSAII has risen, so the precharge comes back only once the pass-gates are off
(0.48 ns at ff, 1.32 V, -40 C, ``doc/crossings.rst``).
The amplifier's order rows are on the order bench, which has no wordline, and the read at every corner
reads 0 wrong bits with DOUT checked again just before the next edge.

Array and replica column
------------------------

rom_array is 68 by 39.5 um, at the amplifier row's pitch of 8 um per bit pair, so its bitline pins abut
sa_row's. The replica column, rt_column, is 14 by 39.5 um beside it in the same row grid. Both are drawn
by Magic scripts of the project's own and pass the kit's DRC and LVS in ``signoff run
signoff/column.toml``, which holds their rows on the extracted cells (``doc/array_layout.rst``).

.. list-table::
   :header-rows: 1
   :widths: 22 20 40 18

   * - Row
     - Limit
     - Figure at the worst corner
     - Level
   * - column_discharge
     - at least 120 mV/ns
     - 186 mV/ns at ss_cold, 0.9 V (410 mV/ns at tt, 440 mV/ns at ff_hot), amplifier row on the
       bitlines
     - extracted array
   * - column_discharge_ss_hot
     - at least 120 mV/ns
     - 126 mV/ns at ss, 0.9 V, 125 C, the slowest point of the range (sign-off run of CI on a5eb590,
       which gave every other figure of this datasheet as on 5903c67)
     - extracted array
   * - enable_delay
     - at least 0 ns of slack
     - 0.78 ns of slack at ss_cold in fast mode (0.72 ns of 1.5 ns), 8.50 ns in low-voltage mode
       (1.50 ns of 10.0 ns)
     - extracted column
   * - enable_delay_fast_ss_hot
     - at least 0 ns of slack
     - 0.50 ns at ss, 1.08 V, 125 C (1.00 ns of 1.5 ns)
     - extracted column

Each wordline carries 16 gates and about 11 fF of drawn poly, each bitline about 3.8 fF of wiring, and
the replica bitline 4.6 fF. The benches extract capacitance only, so the wordline's 1.3 kOhm of poly,
about 26 ps from its first cell to its last at tt (an RC ladder with the row driver, not kept), is not in
them.

Sense amplifier
---------------

Each amplifier is a latch whose PMOS pass-gates stay on while the tail node VS falls, so the bitlines
take the enable kick and the latch keeps the split. The pass-gates let go only once VS is below 10% of
VDD. The order rows of the project's own hold that on amplifier 0 of the extracted row at every corner
in both modes and at ff, 1.32 V, -40 C over 16 samples (see `Electrical characteristics`_). The bench
times the turn-off of both pass-gates and takes the earlier. MP5, the always-on PMOS that charges
ENSAII, sets that delay: at 0.7 by 0.13 um it keeps the order gap above 56 ps on every sample where MP5 is
fastest against the tail, at the cold end of the fast corner.

The pass-gates should not stay on much longer than that, or the latch spends its drive on the bitlines.
The order bench gives the window at the turn-off, on amplifier 0 at 25 mV: the latch differential that
has built up, and how far the bitlines' common mode has dropped since SAE_N fell (the sign-off run's order runs;
1.32 V at ff_hot and tt's own 1.2 V in both modes).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode, supply
     - Order gap
     - Latch differential at turn-off
     - Bitline drop at turn-off
   * - tt
     - both, 1.2 V
     - 86.4 ps
     - 250 mV
     - 282 mV
   * - ss_cold
     - fast, 1.08 V
     - 107.2 ps
     - 270 mV
     - 228 mV
   * - ss_cold
     - low-voltage, 0.9 V
     - 152.5 ps
     - 256 mV
     - 169 mV
   * - sf_cold
     - fast, 1.08 V
     - 82.1 ps
     - 223 mV
     - 207 mV
   * - sf_cold
     - low-voltage, 0.9 V
     - 102.8 ps
     - 197 mV
     - 140 mV
   * - fs_hot
     - fast, 1.08 V
     - 116.6 ps
     - 211 mV
     - 269 mV
   * - fs_hot
     - low-voltage, 0.9 V
     - 152.4 ps
     - 201 mV
     - 218 mV
   * - ff_hot
     - both, 1.32 V
     - 71.9 ps
     - 187 mV
     - 326 mV
   * - ff, -40 C, 16 samples
     - fast, 1.32 V
     - 56.7 to 60.8 ps
     - 163 to 453 mV
     - 319 to 343 mV

At turn-off the latch holds 0.16 to 0.45 V of differential, so it has decided, and the bitlines have
dropped by 0.14 to 0.34 V together, most at 1.32 V where the pass-gates let go latest against the tail.

While an amplifier resolves, both of its latch nodes dip before the loser falls, and so do both inputs of
its output latch. A DOUT that keeps its bit through the read must not move: the order bench stores a bit
in the output latches of bits 2 to 7, which the read gives the same bits again (set by .ic, with RESET_N
low for the operating point only), and the rows dout_held and dout_held_ff_cold hold their largest move
into 20 fF to 10% of VDD. It is 0.0081% at ff_hot, and at most 0.0054% at ff, 1.32 V, -40 C over 16
samples. Inside the latch the move is larger. The winning latch node falls to 458 to 638 mV over the
corners before it recovers, which stays 49 to 138 mV above the output latch's trip point (379 to 573 mV,
latch_threshold bench at the five corners in both modes in ``make latch-restore``, schematic out_row,
tree of e5ab898), least at ff_hot. At ff, 1.32 V, -40 C it falls to 640 mV at least over
the 16 samples, 40 mV above the trip points of 598 and 600 mV there. The held Q moves by up to 8.2% of VDD
(108 mV at ff_hot), and its output buffer does not pass that on.

The offset of an amplifier does not depend on the bit that out_row holds from the read before. The
offset_hold copy of the offset bench (``make offset-states``, extracted row, tt, 0.9 V, seeds 1 to 50,
tree of 2927ccf) holds bit 0's output latch at 0 or at 1 through the whole bisection instead of
resetting it.

.. list-table::
   :header-rows: 1

   * - Stored bit
     - -40 C, mean and sigma
     - 125 C, mean and sigma
   * - 0
     - -0.35 mV, 4.94 mV
     - -0.29 mV, 4.85 mV
   * - 1
     - -0.07 mV, 4.86 mV
     - -0.15 mV, 4.83 mV

The offset row, which resets the latch, reads -0.36 and -0.28 mV of mean and 4.94 and 4.87 mV of sigma
on the same seeds.

The table below compares the amplifier with a copy whose pass-gate gates are wired to ENSAI, in the
schematic and in the drawn row, so that they turn off as soon as the enable rises, before VS falls
(``make suppression``, the planted fault's patch, extracted rows, 0.9 V, tree of 2927ccf). The
bitline kick is the dip of the mean of BL and BLB from SAE_N falling through VDD/2 to VS reaching 10% of
VDD, and the latch differential is taken at that same instant, on amplifier 0 at 25 mV (order bench, tt
at 27 C and ss_cold at -40 C). The offsets are 50 samples at each of -40 and 125 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Pass-gates on ENSAII (the design)
     - Pass-gates on ENSAI
   * - Bitline kick at enable, tt / ss_cold
     - 88 / 75 mV
     - 0 / 2 mV
   * - Latch common-mode dip to VS at 10%, tt / ss_cold
     - 236 / 194 mV
     - 248 / 197 mV
   * - Latch differential when VS reaches 10% of VDD, tt / ss_cold
     - 46.6 / 48.4 mV
     - 47.4 / 46.5 mV
   * - Offset mean, tt at -40 and 125 C
     - -0.36, -0.28 mV
     - -0.23, -0.02 mV
   * - Offset sigma, tt at -40 and 125 C
     - 4.94, 4.87 mV
     - 5.05, 4.71 mV
   * - Offset mean, ss at -40 and 125 C
     - -0.30, -0.33 mV
     - -0.25, -0.17 mV
   * - Offset sigma, ss at -40 and 125 C
     - 4.89, 4.74 mV
     - 5.13, 4.80 mV

With the pass-gates open, the bitlines carry 75 to 88 mV of the enable's common-mode kick, which the
latch nodes of the copy keep instead. On the balanced row that kick reaches DL and DLB alike, so the
latch differential when VS has fallen is about the same in both, and so is the offset. The copy's
extraction lists its devices in its own order, so its seeds are other draws, and its offset moves by no
more than such draws move it. At this input and on this drawing, the delayed turn-off therefore buys
little in offset. The specification asks for the technique, and it costs no row. The copy fails the
coupling row (0% at every corner, schematic) by that row's definition, since its pass-gates are off while
VS is still above 10% of VDD. The order bench times the turn-off from ENSAII, which no longer drives the
copy's pass-gates, so its VS-to-turn-off time is not given for the copy.

Standby current
---------------

With the clock stopped after a read, the whole read path draws 6.41 uA at ff_hot (1.32 V, 125 C), from
the transient of the standby bench. The specification's stretch row asks for 2 uA, so that row is unmet.
It gates nothing and is listed as unmet in ``signoff/pending``. The table splits the current by block,
from the operating point with RST_N low and one ammeter on each block's supply (``make standby-blocks``,
ff_hot, extracted array, replica column and amplifier row). The operating point sums to 6.15 uA, 4%
below the transient. The last column says what cutting each block's share would cost.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Block
     - Current at ff_hot
     - Cost of a cut
   * - rom_array (256 cells, precharge and equalise)
     - 2.25 uA
     - The bitlines stay precharged on 128 contacted cells (the split by device was not run). A weaker
       cell slows the replica with the bitline and spends the 0.51 ns of fast-mode access margin at ss,
       125 C. Precharge off while idle would put a bitline restore ahead of every read's wordline.
   * - row_decoder
     - 1.32 uA
     - The 16 wordline drivers hold their lines low with a 4 um PMOS off in each. A narrower last stage
       slows the rise of 16 gates and 11 fF of poly, and CLK to wordline with it.
   * - replica_timing (logic and rt_column)
     - 0.88 uA
     - Copies of the predecode gate, the row drivers, the WLEN delay and the start flop, which must match
       the real path to track it.
   * - sa_row (extracted)
     - 0.65 uA
     - The tail, MPI1 and the latch, sized for the order and the offset.
   * - rom_ctrl
     - 0.74 uA
     - Seven kit flops and five hold buffers; the buffers carry the hold margin of A and SPEED.
   * - out_row
     - 0.33 uA
     - The 2 um output drivers, sized for 20 fF.
   * - total
     - 6.15 uA
     -

One cut cost no row. The two idle rows that load the replica's predecoded line as a real line is loaded
were whole row drivers, whose inverters never switch. They are now the row NAND2 alone, which keeps the
line's load and takes 0.14 uA off the replica (1.02 uA before). The other cuts would each cost a row's
margin, so none was taken. The array and the row decoder draw more than half of the current.

Logic
-----

rom_ctrl holds a two-flop reset synchroniser on the falling CLK edge and five kit flops for A[3:0] and
SPEED. It is taken through the kit's stock OpenROAD flow (``scripts/flow.sh``, ``doc/flow.rst``) with no
clock tree and no port buffers, and the routed netlist, with its extracted wire loads, is the rom_ctrl
of every transistor bench. The SDC holds CLK to ADDR, ADDR_N and FAST to 0.651 ns at the slow corner,
which keeps WLEN at least 30% behind the address path.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Run
   * - flow_setup
     - at least 0 ns
     - 0.177 ns (slow, 1.08 V, 125 C, CLK to ADDR[0]); 0.427 ns at the fast corner
     - flow bench, 5% derate
   * - flow_hold
     - at least 0 ns
     - 0.132 ns (fast, 1.32 V, -40 C); 0.307 ns at the slow corner
     - flow bench, 5% derate
   * - flow_violations
     - 0
     - 0 (routing, antenna, slew, capacitance, fanout and the kit's KLayout rules)
     - flow bench
   * - logic_bench
     - 0 failed checks
     - 0 of 984 checks over 110 reads
     - logic bench, Icarus, rom_ctrl RTL and the model
   * - logic_reset
     - 0 unknown outputs
     - 0 over 1087 samples
     - reset test, Icarus

The block has 14 cells in 457 um2. Five of them are hold buffers on A and SPEED, because the SDC lets
them change right at the rising edge, so those pins need no hold time. The logic bench reads every
address in both modes back to back, changes SPEED between reads, asserts RST_N in the middle of reads
and releases it near falling and rising edges, and checks the outputs of rom_ctrl and DOUT of the model
(``doc/logic.rst``). Its planted fault, a synchroniser released on the rising edge, fails it with 12
failed checks.

Model
-----

``model/kousa_model.sv`` is the real-number model of the read path (``doc/model.rst``). Its access is the
sum of the decoder delay, the replica delay of the mode, the regeneration time tau ln(VDD / 2 / split)
and the output delay, with the split equal to the bitline slew times the replica delay. The model bench
(``doc/model_bench.rst``) measures those parameters on block runs at each corner, with eight offset
seeds, runs the model, and compares its access with a four-word transistor read at the same corner.
The model can then stand in for the transistors in runs too long for them, such as the wrong-decision
rate below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode, supply
     - Transistor access
     - Model access
     - Error
     - Error less t_dec
     - Transistor split
     - Model split
     - Offset mean, sigma
     - p_wrong at 25 mV
     - ngspice CPU
   * - tt
     - fast, 1.2 V
     - 2.104 ns
     - 2.125 ns
     - 1.01%
     - 1.83%
     - 160.8 mV
     - 164.7 mV
     - 0.26, 5.81 mV
     - 8.7e-06
     - 290 s
   * - tt
     - low-voltage, 1.2 V
     - 2.338 ns
     - 2.354 ns
     - 0.66%
     - 1.30%
     - 237.3 mV
     - 242.7 mV
     - 0.26, 5.81 mV
     - 8.7e-06
     - 324 s
   * - ss_cold
     - fast, 1.08 V
     - 3.243 ns
     - 3.287 ns
     - 1.37%
     - 3.39%
     - 153.3 mV
     - 157.1 mV
     - 0.14, 5.62 mV
     - 4.4e-06
     - 270 s
   * - ss_cold
     - low-voltage, 0.9 V
     - 6.342 ns
     - 6.519 ns
     - 2.78%
     - 4.09%
     - 202.2 mV
     - 208.4 mV
     - 0.14, 5.43 mV
     - 2.1e-06
     - 258 s
   * - sf_cold
     - fast, 1.08 V
     - 2.561 ns
     - 2.594 ns
     - 1.28%
     - 2.66%
     - 148.2 mV
     - 151.3 mV
     - 0.14, 5.63 mV
     - 4.5e-06
     - 288 s
   * - sf_cold
     - low-voltage, 0.9 V
     - 4.669 ns
     - 4.763 ns
     - 2.01%
     - 3.74%
     - 190.0 mV
     - 195.0 mV
     - 0.14, 5.57 mV
     - 3.7e-06
     - 282 s
   * - fs_hot
     - fast, 1.08 V
     - 2.784 ns
     - 2.795 ns
     - 0.40%
     - 0.83%
     - 148.4 mV
     - 152.0 mV
     - 0.33, 5.74 mV
     - 6.9e-06
     - 305 s
   * - fs_hot
     - low-voltage, 0.9 V
     - 4.473 ns
     - 4.485 ns
     - 0.26%
     - 0.74%
     - 192.9 mV
     - 198.0 mV
     - 0.29, 5.58 mV
     - 3.9e-06
     - 303 s
   * - ff_hot
     - fast, 1.32 V
     - 1.669 ns
     - 1.670 ns
     - 0.10%
     - 0.19%
     - 169.2 mV
     - 172.6 mV
     - 0.57, 6.09 mV
     - 2.2e-05
     - 285 s
   * - ff_hot
     - low-voltage, 1.32 V
     - 1.959 ns
     - 1.957 ns
     - 0.07%
     - 0.01%
     - 265.1 mV
     - 269.3 mV
     - 0.57, 6.09 mV
     - 2.2e-05
     - 310 s
   * - ss at 125 C
     - fast, 1.08 V
     - 3.496 ns
     - 3.526 ns
     - 0.86%
     - 1.72%
     - 138.1 mV
     - 141.1 mV
     - 0.25, 5.66 mV
     - 5.0e-06
     - 302 s
   * - ff at -40 C
     - low-voltage, 1.32 V
     - 1.508 ns
     - 1.518 ns
     - 0.71%
     - 1.34%
     - 265.6 mV
     - 271.5 mV
     - 0.29, 5.93 mV
     - 1.3e-05
     - 358 s
   * - sf at 1.32 V
     - low-voltage, 1.32 V
     - 1.844 ns
     - 1.855 ns
     - 0.62%
     - 1.32%
     - 250.3 mV
     - 255.9 mV
     - 0.20, 5.81 mV
     - 8.7e-06
     - 361 s

The last two lines are the runs of offset_margin_high_cold, at -40 C. The error stays below 2.8% against
the specification's 10%, and below 4.1% on the access less t_dec. The model's t_dec comes from the
decoder deck, which runs rom_ctrl, replica_timing for WLEN, the row decoder and the array, with sa_row
idle and out_row held in reset, on the read's words: it is the same simulation of CLK to wordline as the
read's, so it is not a prediction, and the error on the access less t_dec is the error on what the model
predicts from the replica, sense and output blocks. The offset of the model bench comes from 64
amplifiers (eight of the extracted row at each of eight seeds) and reads 5.4 to 6.1 mV, where the offset
row's 50 samples of one amplifier read 4.9 mV. Its mean is within 0.6 mV of zero at every corner. The
offset margin, the mean's magnitude plus three sigma, is 16.4 to 18.8 mV against 20 mV, most at ff_hot,
and 17.6 and 18.1 mV at 1.32 V and -40 C.

.. image:: model_agreement.png

Long mismatch run
-----------------

The specification asks for the count of wrong decisions at a 25 mV input over a long mismatch run. ``make
long-decisions`` runs the decisions bench (all eight amplifiers of the extracted row at 25 mV of
alternating sign) over seeds 1 to 1250 at tt, 0.9 V, at -40 C and again at 125 C, which is 20,000
decisions, and puts the count that the model predicts beside it. The model takes the offset mean and
sigma of the model bench at the same point (64 amplifiers, eight seeds).

.. list-table::
   :header-rows: 1

   * - Temperature
     - Decisions
     - Wrong
     - Least latch differential 1 ns after enable
     - Model offset (mean, sigma)
     - Model prediction
   * - -40 C
     - 10,000
     - 0
     - 701 mV
     - 0.15 mV, 5.51 mV
     - 0.029 wrong (p = 2.9e-6)
   * - 125 C
     - 10,000
     - 0
     - 725 mV
     - 0.31 mV, 5.58 mV
     - 0.038 wrong (p = 3.8e-6)

So the run saw no wrong decision where the model expects 0.07. A run this long can only bound the rate:
with none in 20,000, the rate is below 1.5e-4 at 95% confidence. The model's figure depends on the far
tail of the offset distribution, which 64 amplifiers do not show. The run was made on the tree of 2927ccf
on 2026-12-26 with the commands of the target, each temperature on four processes (``LONG_JOBS=4``)
beside other recorded runs, and took 102 minutes of CPU in all. The model expects 0.0017 to 0.018 wrong
decisions in 800 at 25 mV over the corners (model bench of the sign-off run).

Plots
-----

.. image:: offset_histogram.png

.. image:: sa_row_layout.png

.. image:: column_stack_layout.png

The plots are made by ``make plots`` (``scripts/plots.py``) from the run folders of the sign-off run
below, and the layouts from the GDS that its build drew. The second layout is sa_row with rom_array
abutted above it and rt_column beside the array.

Sign-off run
------------

The figures of this datasheet that name no other run come from the sign-off run of ``.ci/run`` on a clean
clone of 5903c67 with an empty HOME. It built every netlist, the layouts of sa_row, the two arrays and the
replica column, and the routed rom_ctrl from source, ran 310 pytest cases and the project's LU.b,
wide-metal and wiring-balance checks, and then ``signoff run`` on each configuration. The plots were
drawn from its run folders, and the layouts from the GDS that its build drew. ``signoff/kousa.toml``
ended in ``SIGNOFF PASS``: every row of the specification was measured, every binding row and every row
of the project's own (29 of 29) was met, and its four planted faults were caught. The standby and
energy-target stretch rows are printed as missed and gate nothing. ``signoff/sense_row.toml`` ended in
``SIGNOFF PASS`` (0 DRC errors, LVS match, resolve time of the extracted row within 1 ns at tt, ss_cold
and ff_hot) and caught its layout fault (substrate ties left out). ``signoff/column.toml`` ended in
``SIGNOFF PASS`` (0 DRC errors and LVS match on both arrays and the replica column, the column discharge
and the replica's enable delay) and caught its layout fault (the array drawn with each word's bits
reversed). ``signoff/pending`` lists what stays open: the standby and energy-target stretch rows and the
replica slew ratio of DR-3, a design criterion of the project's own. The README gives the time that CI
takes.
