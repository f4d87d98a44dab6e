kousa boot ROM read path
========================

kousa is a 16-word by 8-bit differential mask ROM read path on IHP SG13G2, built from 1.2 V sg13_lv
devices only, for a microcontroller that boots from 0.9 V. Each bit is a pair of columns with exactly
one cell contacted, so every read develops a bitline split of known sign with no reference. A replica
bitline times the sense enable, and eight coupling-suppressed latch amplifiers resolve the split. The
SPEED pin selects a fast mode for 1.08 V and above, or a low-voltage mode with a longer development time
for 0.9 V and above. The content is set by the contact mask (``rom/image.hex``). It is programmed with
0x55 in even words and 0xAA in odd words for sign-off.

Figures below come from three levels, named in every table: the schematic of the blocks with estimated
wire loads, the sense-amplifier row extracted from its layout (the other blocks are schematics), and the
real-number model. Unless a row says otherwise, they come from the ``signoff run`` of CI named in
`Sign-off run`_.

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

A and SPEED need the kit flop's setup and hold around the rising edge. RST_N may be released at any time:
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

The tt, fs_hot and ff_hot corners were not run, and are faster than ss. We clock the benches at 10 ns
in fast mode and 20 ns in low-voltage mode.

Electrical characteristics
--------------------------

Each row is the specification's, held by ``signoff run signoff/kousa.toml`` at the corners of the
locked limits. The corners are tt (1.2 V, 27 C), ss_cold and sf_cold (0.9 V, -40 C), fs_hot (0.9 V,
125 C) and ff_hot (1.32 V, 125 C), with 1.08 V for fast mode at the slow and skewed corners. Margin is
the distance to the limit as a share of the limit.

.. include:: datasheet_rows.rst

Standby current
---------------

With the clock stopped after a read, the whole read path draws 6.29 uA at ff_hot (1.32 V, 125 C), from
the transient of the standby bench. The specification's stretch row asks for 2 uA, so that row is unmet.
It gates nothing and is listed as unmet in ``signoff/pending``. The table splits the current by block,
from the operating point with RST_N low and one ammeter on each block's supply (``make standby-blocks``,
ff_hot, extracted amplifier row). The operating point sums to 6.02 uA, within 5% of the transient.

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
     - 0.51 uA
   * - out_row
     - 0.33 uA
   * - total
     - 6.02 uA

Logic
-----

rom_ctrl is synthesised from SystemVerilog and taken through the kit's stock OpenROAD flow
(``scripts/flow.sh``). The routed netlist, with its clock tree, port buffers and extracted wire loads,
is the one every transistor read simulates.

.. include:: datasheet_logic.rst

Model
-----

``model/kousa_model.sv`` is the real-number model of the read path. Its access is the sum of the
decoder delay, the replica delay of the mode, the regeneration time tau ln(VDD / 2 / split) and the
output delay, with the split equal to the bitline slew times the replica delay. The model bench
(``signoff sim signoff/kousa.toml model``) measures those parameters on block runs at each corner,
runs the model, and compares its access with a four-word transistor read at the same corner.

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
tail of the offset distribution, which 64 amplifiers do not show. The run took 10,140 s of CPU (two
runs of ``signoff sim`` with two jobs each, 45 and 42 minutes of wall time).

Plots
-----

.. image:: access_split_corners.png

.. image:: offset_histogram.png

.. image:: sa_row_layout.png

The plots are made by ``make plots`` (``scripts/plots.py``) from the run folders of a ``signoff run``,
and the layout from the built GDS.

Sign-off run
------------

.. include:: datasheet_run.rst
