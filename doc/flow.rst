rom_ctrl through the OpenROAD flow
==================================

rom_ctrl is the only logic in the read path: a two-flop reset synchroniser on the falling CLK edge and
five kit flops (sg13g2_dfrbp_1) that register A[3:0] and SPEED. It goes through the kit's stock ORFS flow
(platform ihp-sg13g2) unchanged, driven by ``scripts/flow.sh WORK_DIR`` with the settings in
``flow/config.mk`` and the constraints in ``flow/constraint.sdc``. The script runs make on the flow's own
Makefile from the work folder, with ``WORK_HOME`` set to it, so nothing is written under ``$FLOW_HOME``.
After the final report it runs the platform's KLayout rules on the merged GDS, and then times the routed
result once per corner in a fresh OpenROAD session (``flow/sta.tcl``) with the flow's SPEF and our SDC.

The routed netlist, with its clock tree, port buffers and the extracted capacitance of every net, is
what the transistor benches simulate as rom_ctrl (``make netlists``, see below).

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Setting
     - Value
     - Why
   * - ``CORNERS``
     - slow fast
     - The flow repairs both corners. The Liberty is the kit's own (``libs.ref``), 1.08 V at 125 C and
       1.32 V at -40 C, the same release as the SPICE models of the read.
   * - ``DIE_AREA``, ``CORE_AREA``
     - 96.00 by 95.76 um, core 60.48 by 60.48 um
     - The stock grid needs a core this wide for its TopMetal straps (PDN-0185 on a 46 um core). The
       core origin lies on the routing grid.
   * - ``IO_CONSTRAINTS``
     - inputs west, outputs east
     - Keeps the flops together between the bus and the decoder.
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - Liberty's fanout limit of 8 also binds the clock tree.
   * - ``CTS_ARGS``
     - the stock arguments and ``-dont_use_dummy_load``
     - The dummy load (a buf_8) balanced the two leaves and only cost energy.
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - Repair runs after the SDC is read again with the tree propagated.
   * - ``HOLD_SLACK_MARGIN``, ``SETUP_SLACK_MARGIN``
     - 0.05 ns, 0.02 ns
     -
   * - ``MAKE_TRACKS``, ``FASTROUTE_TCL``
     - 0.48 by 0.42 um on Metal1 to Metal5, layer adjustment 0.3
     - The platform's tracks miss the cells' pin grid.
   * - ``FILL_CELLS``
     - sg13g2_fill_1, sg13g2_fill_2
     - No decap cells as filler.

Constraints
-----------

The clock is timed at 10 ns, the period of the fast-mode read. The kit's Liberty stops at 1.08 V, so
the low-voltage mode (20 ns at 0.9 V) is shown by the transistor read only. A 5% derate
(``set_timing_derate -early 0.95`` and ``-late 1.05``) is in the SDC, so every session that reads it times
with it. Every input is driven by a kit buf_1, as in the read bench.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Port
     - Constraint
     - Source
   * - A[3:0], SPEED
     - input delay 5 ns (max), 0 ns (min)
     - The bench changes them on the falling edge. For hold the source may change at the rising edge.
   * - RST_N
     - input delay 2 ns after the falling edge
     - The bench releases it 0.2 T after a falling edge. The synchroniser handles any other release.
   * - ADDR[3:0], ADDR_N[3:0], FAST
     - CLK to pin at most 0.610 ns, 10 fF load
     - The WLEN budget of R2-1 (below).
   * - RESET_N
     - output delay 1 ns, 30 fF load
     - Leaves on the falling edge and must release the start flop and output latches by the next rising edge.

The address budget comes from the replica timing. WLEN must rise at least 30% later than the address
path, which runs from CLK through the flop to a predecoded line. In the replica_ctrl bench at ss,
1.08 V and 125 C (the slow Liberty's point), WLEN rose 1.125 ns after CLK and a predecode gate took
0.255 ns behind its address line, so CLK to every address line may take 1.125 / 1.3 - 0.255 = 0.610 ns.

Results
-------

Figures from ``signoff sim signoff/kousa.toml flow --corner tt`` (2026-12-25), which runs the script in
its own folder. Slack is with the 5% derate and the flow's SPEF, which the platform's OpenRCX rules
extract at nominal capacitance for both corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow (1.08 V, 125 C)
     - Fast (1.32 V, -40 C)
   * - Setup slack
     - -0.239 ns (CLK to FAST)
     - 0.256 ns
   * - Hold slack
     - 0.275 ns
     - 0.117 ns (first to second synchroniser flop)
   * - Slew, capacitance and fanout violations
     - 0
     - 0

Detailed routing ends with 0 violations and the antenna check with 0 nets. The platform's KLayout rules
find no width, space or enclosure error in the merged GDS. They do flag 15 global density and coverage
rules (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and 2), which are met on the assembled chip with its
fill and are printed apart as ``density_findings``. The flow bench counts routing, antenna, electrical
and other KLayout violations in ``route_violations``, which is 0.

The block has 34 cells in 624 um2 (fillers left out):

.. list-table::
   :header-rows: 1

   * - Cells
     - Count
     - Job
   * - sg13g2_dfrbp_1, sg13g2_dfrbpq_1
     - 5, 2
     - address and mode registers, reset synchroniser
   * - sg13g2_buf_2
     - 3
     - clock tree: a root and two leaves
   * - sg13g2_inv_2
     - 2
     - falling-edge clock of the synchroniser
   * - sg13g2_buf_1, sg13g2_buf_2
     - 6 in, 10 out
     - port buffers (nine outputs upsized to buf_2 by timing repair)
   * - sg13g2_dlygate4sd3_1
     - 5
     - hold buffers on A[3:0] and SPEED
   * - sg13g2_tiehi
     - 1
     - D of the first synchroniser flop

The setup miss is the address budget. At the slow corner CLK reaches the flops through the root and a
leaf buffer in 0.339 ns, the flop takes 0.371 ns and the output buffer 0.139 ns, so FAST arrives
0.849 ns after CLK against 0.610 ns, and the ADDR lines about as late. Timing repair can only size
the output buffers. The tree itself has two levels even on seven flops, with or without sink
clustering. The row ``flow_setup`` stays open
in ``signoff/pending`` until the WLEN delay or the address path changes.

The routed netlist in the read
------------------------------

``make netlists`` runs the flow into ``build/flow`` and writes ``build/cells/rom_ctrl.spice`` from
``6_final.v`` and ``6_final.spef`` (``scripts/netlist_spice.py --spef``). The port order of the
subcircuit is the one the top level uses. Each net gets its total extracted capacitance as one kit
``cparasitic`` to VSS, so the wire loads follow the cap corner as the schematic estimates do. Coupling
capacitance is lumped to ground and wire resistance is left out, as in the extraction of sa_row. The 778
filler cells carry no devices and are dropped by the flow's Verilog writer. The kit has no tap cells.
An output that the flow leaves open gets a node of its own.

The routed rom_ctrl brings its clock tree, port buffers and hold buffers into every bench that reads
the whole path. CLK now sees one buffer input instead of seven flop clock pins, so the replica's start
flop gets a sharper edge and WLEN rises earlier. The address lines settle later.

.. list-table::
   :header-rows: 1

   * - Read, fast mode
     - Synthesised rom_ctrl
     - Routed rom_ctrl
   * - Access, ss_cold (1.08 V, -40 C)
     - 3.151 ns
     - 3.075 ns
   * - Access, ss at 125 C
     - 3.424 ns
     - 3.363 ns
   * - CLK to WLEN, ss_cold
     - 1.261 ns
     - 1.192 ns
   * - Last predecode settle, ss_cold
     - 0.614 ns
     - 0.957 ns
   * - Energy per access, ss_cold
     - 2.190 pJ
     - 2.388 pJ
   * - Energy per access, tt (1.2 V, 27 C)
     - 2.81 pJ (CI, before)
     - 3.056 pJ

The figures come from ``signoff sim signoff/kousa.toml read --corner ss_cold --at speed=1``, run on the
commit before this change and on this one, and from ``--corner tt`` for the routed energy (extracted
sa_row, schematic blocks). Every read had 0 wrong bits. The energy row (at most 3 pJ at tt) is missed by 0.056 pJ. A probe deck of rom_ctrl alone (not
kept) put the routed block at 0.55 pJ a cycle against 0.23 pJ synthesised, of which the clock tree and
the flops' clock pins, now fed from VDD instead of the bench's driver, take about 0.13 pJ, the dummy
load (since removed) 0.07 pJ and the hold buffers 0.04 pJ.

The whole sign-off with the routed rom_ctrl (``signoff run signoff/kousa.toml -j 3``, 2026-12-25, 137
minutes of CPU) held every other row it ran. Every read at every corner had 0 wrong bits, the worst
access was 3.075 ns in fast mode and 6.06 ns in low-voltage mode (both ss_cold), the least split 139 mV
(sf_cold, fast mode), and the power-up read had 0 wrong bits. The stretch row standby_leakage went from
6.29 to 7.03 uA at ff_hot. The run ends in ``SIGNOFF FAIL`` on the energy row alone, besides the rows
that ``signoff/pending`` lists.

R2-1 on the routed netlist
--------------------------

The replica bench times its address path with its own kit flop, clocked straight from CLK. The
replica_ctrl bench (``bench/replica_ctrl.spice``, run from ``bench/records.toml``) keeps that reference
and adds rom_ctrl ahead of replica_timing, as the top level wires it: CLK from the pin, FAST and RESET_N
from rom_ctrl. A[3:0] alternates between words 15 and 0, so every ADDR and ADDR_N line rises once and
falls once, and each drives a predecode probe with four rows behind it.

.. list-table::
   :header-rows: 1

   * - Fast mode, 1.08 V
     - ss_cold (-40 C)
     - ss at 125 C
   * - CLK to WLEN
     - 1.138 ns
     - 1.125 ns
   * - Reference address path (kit flop), margin
     - 0.580 ns, 96.1%
     - 0.581 ns, 93.8%
   * - CLK to the latest ADDR or ADDR_N line (routed rom_ctrl)
     - 0.760 ns
     - 0.742 ns
   * - Address path through the routed rom_ctrl, margin
     - 0.966 ns, 17.7%
     - 0.959 ns, 17.3%
   * - WLEN slack over 30%
     - -0.119 ns
     - -0.122 ns

These come from ``signoff sim bench/records.toml replica_ctrl --corner ss_cold --at speed=1`` and the same
with ``--at temp=125`` (schematic blocks, routed rom_ctrl). The replica bench itself, run the same way,
gave 98.1% and 95.1% of margin, and 0.120 and 0.107 ns of slack over 30% plus three buffer delays
(0.089 ns each). With the synthesised rom_ctrl the replica_ctrl bench gave 0.591 ns and 95.6% at ss and
125 C. ``make wlen-margin`` runs both benches at both temperatures.

So the routed rom_ctrl adds 0.38 to 0.39 ns to the address path, about 4.3 kit buffer delays, where the
WLEN chain keeps three. The margin falls to 17 to 18%. WLEN still rises after every address line has
settled, and every read above selected exactly one wordline, but the 30% rule of the replica timing is
not held. The three buffer delays are needed, so they stay, and the circuit is left as it is. Holding
30% would take about 0.12 ns more of WLEN delay at ss_cold. Two more stages of the chain (0.09 ns each)
would give it, and would add as much to CLK to wordline and to the access. That is open in
``signoff/pending`` (``wlen_margin_routed``).

Runtime
-------

The flow bench took 47 s of user and 14 s of system CPU (53 s of wall time with three OpenROAD threads)
for the flow, the KLayout rules and the two timing sessions. ``make build/cells/rom_ctrl.spice`` took
50 s and 15 s (56 s of wall time), nearly all of it the same flow, since the Yosys read and the SPICE
writer take under a second. A replica_ctrl run takes 90 to 110 s of CPU and a read at ss_cold in fast
mode about 265 s.
