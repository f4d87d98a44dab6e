kousa boot ROM read path
========================

kousa is a 16-word by 8-bit differential mask ROM read path on IHP SG13G2, built from 1.2 V sg13_lv
devices only, for a microcontroller that boots from 0.9 V. Each bit is a pair of columns with exactly
one cell contacted, so every read develops a bitline split of known sign with no reference. A replica
bitline times the sense enable, and eight coupling-suppressed latch amplifiers resolve the split. The
SPEED pin selects a fast mode for 1.08 V and above, or a low-voltage mode with a longer development time
for 0.9 V and above. The content is set by the contact mask (``rom/image.hex``). It is programmed with
0x55 in even words and 0xAA in odd words for sign-off.

Figures below come from three levels, named in every table. "Extracted row" means a transistor run with
the sense-amplifier row extracted from its layout, rom_ctrl routed with its extracted wire loads, and
every other block a schematic with estimated wire loads. "Schematic" means the sense_amp schematic with
the drawn row's wiring as its loads and coupling capacitors. "Model" means the real-number model. Unless a row says otherwise, figures
come from the ``signoff run`` of CI named in `Sign-off run`_.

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
       so the CLK high time does not matter.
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
one and pulled down by 7 cells in fast mode or 4 in low-voltage mode, crosses its detector threshold after
the time a real bitline needs to develop its split. SAE_N then falls, the amplifiers resolve, and the
output latches drive DOUT. When the replica has recharged to 90% of VDD, the cycle ends and the next edge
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

PCH_N is the active-low precharge. It rises at the start of a read, and falls again once the amplifiers
have fired, which also ends the wordline. SAE_N stays low until the replica bitline has recharged.

A and SPEED can change right at the rising edge, so the pins need no hold time. The flow times them
arriving half a period before the rising edge, as the benches drive them, and meets that with slack to
spare. RST_N may be released at any time:
the synchroniser takes it on a falling edge, and the first read after release is the first rising edge
after that. If the release falls within about 0.2 ns of the falling edge (the flop's recovery window at
ss_cold, 0.9 V), it is taken one falling edge later and the first rising edge after release makes no
read.

.. image:: read_ss_cold_lv.png

The plot shows the read of word 5 after word 10 at ss_cold, 0.9 V, low-voltage mode, from the read bench
of the sign-off run (extracted sense-amplifier row).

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
     - 7.59 ns (ss, 1.08 V, 125 C)
   * - low-voltage
     - 0
     - 0.9 to 1.32 V
     - -40 to 125 C
     - 13.00 ns (ss_cold, 0.9 V)

The least period is the shortest clock period at which every read of the read bench is right and the
split stays at least 80 mV, found by bisection on the transistor read with the extracted amplifier row
(``make min-period``). By corner it is:

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast mode (1.08 V)
     - Low-voltage mode (0.9 V)
   * - ss, -40 C
     - 7.05 ns
     - 13.00 ns
   * - ss, 125 C
     - 7.59 ns
     - not run
   * - sf, -40 C
     - 5.52 ns
     - 9.50 ns

The tt, fs_hot and ff_hot corners were not run, and are faster than ss. The fast-mode figure at ss and
125 C, which sets the fast mode's least period, was run again on the routed rom_ctrl, the balanced
amplifier row and the present out_latch (``make min-period MIN_PERIOD_CASES="--case ss_cold,1,125"``,
tree of c2f3aa6): 7.59 ns again, with 7.48 ns failing on its split (35 mV, 0 wrong bits). The other
four figures were made on the synthesised rom_ctrl and the first drawing of the row
(``doc/min_period.rst``) and were not run again. The routed block moves CLK to WLEN by less than
0.05 ns at ss_cold in fast mode and adds 0.02 ns to the address path (``doc/flow.rst``), while the least
period is set by the recovery of the bitlines and the replica, so we expect them to hold within the
bisection's step. We clock the benches at 10 ns in fast mode and 20 ns in low-voltage mode.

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
     - extracted row
     - read
   * - function_corners
     - 0 wrong bits
     - 0 over 21 reads at all five corners in both modes
     -
     - extracted row
     - read
   * - access_fast
     - at most 4 ns
     - 3.23 ns at ss_cold, 1.08 V (2.09 ns at tt)
     - 19%
     - extracted row
     - read
   * - access_lv
     - at most 15 ns
     - 6.37 ns at ss_cold, 0.9 V (2.33 ns at tt)
     - 58%
     - extracted row
     - read
   * - split
     - at least 80 mV
     - 139 mV at sf_cold, fast mode (181 mV in low-voltage mode)
     - 74%
     - extracted row
     - read
   * - offset_sigma
     - at most 10 mV
     - 4.67 mV at -40 C, 4.57 mV at 125 C (tt, 0.9 V, 50 samples)
     - 53%
     - extracted row
     - offset
   * - coupling_fraction
     - at least 90%
     - 541% at sf_cold (0.9 V, -40 C; 650% at tt)
     - large
     - schematic
     - coupling
   * - energy
     - at most 3 pJ
     - 2.86 pJ per access at tt, 1.2 V, fast mode
     - 4.7%
     - extracted row
     - read
   * - model_agreement
     - at most 10%
     - 2.53% at ss_cold, low-voltage mode
     - 75%
     - model against extracted row
     - model
   * - standby_leakage (stretch)
     - at most 2 uA
     - 6.49 uA at ff_hot, 1.32 V, 125 C, unmet
     - -224%
     - extracted row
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
     - extracted row
     - read
   * - split_fast_ss_hot
     - at least 80 mV
     - 131 mV at ss, 1.08 V, 125 C
     - 64%
     - extracted row
     - read
   * - model_agreement_fast_ss_hot
     - at most 10%
     - 0.95% at ss, 1.08 V, 125 C
     - 90%
     - model against extracted row
     - model
   * - offset_margin
     - at most 20 mV
     - 17.2 mV at ff_hot (mean 0.17 mV, sigma 5.66 mV, 64 amplifiers)
     - 14%
     - extracted row
     - model
   * - order_vs_lead
     - at least 50 ps
     - 62 ps at ff_hot, amplifier 0 at 25 mV (74 ps at tt)
     - 24%
     - extracted row
     - order
   * - offset_sigma_short
     - at most 10 mV
     - 5.77 mV (tt, 0.9 V, -40 C, 10 samples)
     - 42%
     - extracted row
     - offset
   * - function_walking
     - 0 wrong bits
     - 0 over 21 reads of the walking-bit image in each mode at tt
     -
     - extracted row
     - read_walking
   * - power_up
     - 0 wrong bits
     - 0 for words 0, 5 and 10 after a supply ramp from 0 V with RST_N low, ss_cold, 0.9 V (first access
       6.25 ns)
     -
     - extracted row
     - power_up

In fast mode the slow process is slower at 125 C than at -40 C, so access, split and the model are also
held there. The offset margin is the offset mean's magnitude plus three sigma, against the 25 mV
decision input less 5 mV. The order row holds the technique on the drawing (see `Sense amplifier`_). The
short offset row is the one that the planted latch fault reruns.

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
     - 2.09 ns
     - 2.33 ns
     - 152 mV
     - 225 mV
     - 1.09 ns
   * - ss_cold (1.08 / 0.9 V, -40 C)
     - 3.23 ns
     - 6.37 ns
     - 144 mV
     - 191 mV
     - 1.78 ns
   * - sf_cold (1.08 / 0.9 V, -40 C)
     - 2.55 ns
     - 4.66 ns
     - 139 mV
     - 181 mV
     - 1.39 ns
   * - fs_hot (1.08 / 0.9 V, 125 C)
     - 2.77 ns
     - 4.45 ns
     - 141 mV
     - 184 mV
     - 1.39 ns
   * - ff_hot (1.32 V, 125 C)
     - 1.66 ns
     - 1.95 ns
     - 162 mV
     - 253 mV
     - 0.77 ns
   * - ss at 125 C (1.08 V)
     - 3.49 ns
     - not run
     - 131 mV
     - not run
     - 1.74 ns

.. image:: access_split_corners.png

The energy per access is 2.22 pJ at ss_cold and 3.91 pJ at ff_hot in fast mode. The specification's row
is at tt only.

Sense amplifier
---------------

Each amplifier is a latch whose PMOS pass-gates stay on while the tail node VS falls, so the bitlines
take the enable kick and the latch keeps the split. The pass-gates let go only once VS is below 10% of
VDD. The order row of the project's own holds that on amplifier 0 of the extracted row at every corner
in both modes (see `Electrical characteristics`_).

The offset of an amplifier does not depend on the bit that out_row holds from the read before. The
offset_hold copy of the offset bench (``make offset-states``, extracted row, tt, 0.9 V, seeds 1 to 50, tree of c2f3aa6)
holds bit 0's output latch at 0 or at 1 through the whole bisection instead of resetting it.

.. list-table::
   :header-rows: 1

   * - Stored bit
     - -40 C, mean and sigma
     - 125 C, mean and sigma
   * - 0
     - 0.17 mV, 4.68 mV
     - 0.20 mV, 4.60 mV
   * - 1
     - 0.38 mV, 4.65 mV
     - 0.22 mV, 4.57 mV

The table below compares the amplifier with a copy whose pass-gate gates are wired to ENSAI, in the
schematic and in the drawn row, so that they turn off as soon as the enable rises, before VS falls
(``make suppression``, the planted fault's patch, extracted rows, 0.9 V, tree of c2f3aa6). The
bitline kick is the dip of the mean of BL and BLB from SAE_N falling through VDD/2 to VS reaching 10% of
VDD, and the latch differential is taken at that same instant, on amplifier 0 at 25 mV (order bench, tt
at 27 C and ss_cold at -40 C). The offsets are 50 samples at each of -40 and 125 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Pass-gates on ENSAII (the design)
     - Pass-gates on ENSAI
   * - Bitline kick at enable, tt / ss_cold
     - 79 / 66 mV
     - 0 / 2 mV
   * - Latch common-mode dip to VS at 10%, tt / ss_cold
     - 229 / 186 mV
     - 240 / 188 mV
   * - Latch differential when VS reaches 10% of VDD, tt / ss_cold
     - 47.0 / 48.9 mV
     - 48.9 / 47.9 mV
   * - Offset mean, tt at -40 and 125 C
     - 0.16, 0.19 mV
     - -0.58, -0.46 mV
   * - Offset sigma, tt at -40 and 125 C
     - 4.68, 4.60 mV
     - 4.68, 4.57 mV
   * - Offset mean, ss at -40 and 125 C
     - 0.20, 0.15 mV
     - -0.61, -0.51 mV
   * - Offset sigma, ss at -40 and 125 C
     - 4.58, 4.51 mV
     - 4.68, 4.54 mV

With the pass-gates open, the bitlines carry 66 to 79 mV of the enable's common-mode kick, which the
latch nodes of the copy keep instead. On the balanced row that kick reaches DL and DLB alike, so the
latch differential when VS has fallen is the same in both, and so is the offset sigma. The copy's offset
mean moves by about 0.7 mV. At this input and on this drawing, the delayed turn-off therefore buys little
in offset. The specification asks for the technique, and it costs no row. The copy fails the coupling row (0% at every corner, schematic) by that row's definition, since
its pass-gates are off while VS is still above 10% of VDD. The order bench times the turn-off from
ENSAII, which no longer drives the copy's pass-gates, so its VS-to-turn-off time is not given for the copy.

Standby current
---------------

With the clock stopped after a read, the whole read path draws 6.49 uA at ff_hot (1.32 V, 125 C), from
the transient of the standby bench. The specification's stretch row asks for 2 uA, so that row is unmet.
It gates nothing and is listed as unmet in ``signoff/pending``. The table splits the current by block,
from the operating point with RST_N low and one ammeter on each block's supply (``make standby-blocks``,
ff_hot, extracted amplifier row, run before the row was balanced). The operating point sums to
6.25 uA, 4% below the transient.

.. list-table::
   :header-rows: 1

   * - Block
     - Current at ff_hot
   * - rom_array (256 cells, precharge and equalise)
     - 2.25 uA
   * - row_decoder
     - 1.32 uA
   * - replica_timing
     - 0.97 uA
   * - sa_row (extracted)
     - 0.65 uA
   * - rom_ctrl
     - 0.74 uA
   * - out_row
     - 0.33 uA
   * - total
     - 6.25 uA

The array and the row decoder draw more than half of it.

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
     - 2.094 ns
     - 2.113 ns
     - 0.93%
     - 1.81%
     - 153.1 mV
     - 154.2 mV
     - -0.05, 5.50 mV
     - 2.7e-06
     - 226 s
   * - tt
     - low-voltage, 1.2 V
     - 2.330 ns
     - 2.346 ns
     - 0.68%
     - 1.23%
     - 226.0 mV
     - 227.5 mV
     - -0.05, 5.50 mV
     - 2.7e-06
     - 247 s
   * - ss_cold
     - fast, 1.08 V
     - 3.230 ns
     - 3.280 ns
     - 1.55%
     - 3.72%
     - 145.2 mV
     - 145.9 mV
     - -0.20, 5.34 mV
     - 1.4e-06
     - 211 s
   * - ss_cold
     - low-voltage, 0.9 V
     - 6.323 ns
     - 6.484 ns
     - 2.53%
     - 4.42%
     - 189.5 mV
     - 191.2 mV
     - -0.16, 5.29 mV
     - 1.2e-06
     - 199 s
   * - sf_cold
     - fast, 1.08 V
     - 2.548 ns
     - 2.583 ns
     - 1.40%
     - 3.07%
     - 140.4 mV
     - 141.4 mV
     - -0.21, 5.36 mV
     - 1.6e-06
     - 223 s
   * - sf_cold
     - low-voltage, 0.9 V
     - 4.646 ns
     - 4.746 ns
     - 2.16%
     - 4.19%
     - 180.1 mV
     - 181.5 mV
     - -0.25, 5.29 mV
     - 1.2e-06
     - 217 s
   * - fs_hot
     - fast, 1.08 V
     - 2.772 ns
     - 2.786 ns
     - 0.51%
     - 1.10%
     - 141.5 mV
     - 142.5 mV
     - -0.01, 5.45 mV
     - 2.3e-06
     - 207 s
   * - fs_hot
     - low-voltage, 0.9 V
     - 4.455 ns
     - 4.469 ns
     - 0.31%
     - 0.80%
     - 183.6 mV
     - 184.8 mV
     - -0.02, 5.27 mV
     - 1.0e-06
     - 205 s
   * - ff_hot
     - fast, 1.32 V
     - 1.658 ns
     - 1.662 ns
     - 0.27%
     - 0.51%
     - 162.5 mV
     - 163.5 mV
     - 0.17, 5.66 mV
     - 5.1e-06
     - 227 s
   * - ff_hot
     - low-voltage, 1.32 V
     - 1.947 ns
     - 1.946 ns
     - 0.04%
     - 0.08%
     - 254.5 mV
     - 255.3 mV
     - 0.17, 5.66 mV
     - 5.1e-06
     - 243 s
   * - ss at 125 C
     - fast, 1.08 V
     - 3.491 ns
     - 3.524 ns
     - 0.95%
     - 2.00%
     - 131.5 mV
     - 132.3 mV
     - -0.12, 5.32 mV
     - 1.3e-06
     - 205 s

The error stays below 2.6% against the specification's 10%, and below 4.5% on the access less the
decoder delay, which the model takes from a block run without the amplifiers' decision (rom_ctrl,
replica_timing, the row decoder and the array, with sa_row idle, on the read's words). The offset of the
model bench comes from 64 amplifiers (eight of the extracted row at each of eight seeds), and reads 5.3 to
5.7 mV where the offset row's 50 samples of one amplifier read 4.6 to 4.7 mV. Its mean is within 0.25 mV
of zero at every corner, and the offset_margin row holds the mean's magnitude plus three sigma to 20 mV.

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
     - 649 mV
     - 2.16 mV, 5.19 mV
     - 0.028 wrong (p = 2.8e-6)
   * - 125 C
     - 10,000
     - 0
     - 688 mV
     - 3.13 mV, 5.19 mV
     - 0.063 wrong (p = 6.3e-6)

So the run saw no wrong decision where the model expects 0.09. A run this long can only bound the rate:
with none in 20,000, the rate is below 1.5e-4 at 95% confidence. The model's figure depends on the far
tail of the offset distribution, which 64 amplifiers do not show. The run was made on 2026-12-25 with
the commands of the target, each temperature with two jobs (``-j 2``), and took 10,140 s of CPU for the
decisions (45 and 42 minutes of wall time). Its model bench runs came from the synthesised rom_ctrl, which
does not enter the offsets. The run was made on the first drawing of the amplifier row, with the output
latch that loaded DL and DLB by its stored bit, and was not run again on the balanced row. The model
expects 0.0008 to 0.0041 wrong decisions in 800 at 25 mV over the corners (model bench of the sign-off
run).

Plots
-----

.. image:: offset_histogram.png

.. image:: sa_row_layout.png

The plots are made by ``make plots`` (``scripts/plots.py``) from the run folders of the sign-off run
below, and the layout from the GDS that its build drew.

Sign-off run
------------

The figures of this datasheet that name no other run come from ``.ci/run`` on a clean clone of main
(commit 55ea502) with an empty HOME, on 2026-12-25. It built every netlist, the layout of sa_row and the
routed rom_ctrl from source, ran ``make read``, 263 pytest cases and the project's LU.b, wide-metal and
wiring-balance checks, and then ``signoff run`` on each configuration, in 1437 s of wall time on 8 cores.
The plots were drawn from the run folders of an earlier run on 1192d97, which gave the same figures. ``signoff/kousa.toml`` ended in ``SIGNOFF PASS``:
every row of the specification was measured, every binding row and every row of the project's own was
met, and its four planted faults were caught. The standby stretch row is printed as missed and gates
nothing. ``signoff/sense_row.toml`` ended in ``SIGNOFF PASS`` (0 DRC errors, LVS match, resolve time of
the extracted row within 1 ns at tt, ss_cold and ff_hot) and caught its layout fault (substrate ties left
out). ``signoff/pending`` lists what stays open: the standby stretch row and the replica slew ratio of
DR-3, a design criterion of the project's own.
