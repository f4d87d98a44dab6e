rom_ctrl through the OpenROAD flow
==================================

rom_ctrl is the only logic in the read path: a two-flop reset synchroniser on the falling CLK edge and
five kit flops (sg13g2_dfrbp_1) that register A[3:0] and SPEED. It goes through the kit's ORFS flow
(platform ihp-sg13g2), driven by ``scripts/flow.sh WORK_DIR`` with the settings in ``flow/config.mk``,
the constraints in ``flow/constraint.sdc`` and five hook scripts in ``flow/``. The script runs make on the
flow's own Makefile from the work folder, with ``WORK_HOME`` set to it, so nothing is written under
``$FLOW_HOME``. After the final report it runs the platform's KLayout rules on the merged GDS, and then
times the routed result once per corner in a fresh OpenROAD session (``flow/sta.tcl``) with the flow's
SPEF and our SDC.

The routed netlist, with its hold buffers and the extracted capacitance of every net, is what the
transistor benches simulate as rom_ctrl (``make netlists``, see below). The block has no clock tree and
no port buffers, for the reasons in `Clock and ports`_.

What is stock and what we change
--------------------------------

Every step is the flow's own script, run by its own Makefile, in its own order: synthesis in Yosys
(with the slang front end), floorplan with the platform's power grid, I/O and global placement,
resizing, the clock tree step, global and detailed routing, fill, the final report with its SPEF, and
the platform's KLayout deck. We change it in two ways, and nowhere else.

Settings in ``flow/config.mk`` (table below) pick the kit's own Liberty for the slow and fast corners,
the die and core, the density, the slack margins and the fillers, and turn off two stock actions: timing
repair inside the clock tree step (``SKIP_CTS_REPAIR_TIMING``) and the port buffers
(``DONT_BUFFER_PORTS``).

Hook scripts are Tcl files that the stock scripts source at fixed points when a variable names them.

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Hook
     - Where the flow sources it
     - What it changes
   * - ``flow/io.tcl`` (``IO_CONSTRAINTS``)
     - floorplan, before pin placement
     - Puts the inputs on the west edge and the outputs on the east edge, near the middle. Stock pin
       placement is free.
   * - ``flow/make_tracks.tcl`` (``MAKE_TRACKS``)
     - floorplan, in place of the platform's track script
     - Metal1 to Metal5 get tracks at 0.48 um across and 0.42 um along, the cells' pin grid. The
       platform sets 0.48 um on Metal1 and Metal3, 0.42 um on Metal2 and Metal4 and 3.48 um across on
       Metal5. TopMetal1 and TopMetal2 keep the platform's tracks.
   * - ``flow/fastroute.tcl`` (``FASTROUTE_TCL``)
     - floorplan, in place of the platform's global routing script
     - Same signal layers, with a capacity adjustment of 0.3 where the platform has 0.05.
   * - ``flow/pre_cts.tcl`` (``PRE_CTS_TCL``)
     - start of the clock tree step
     - Deletes the clock, so the tree builder finds no clock net and builds no tree.
   * - ``flow/post_cts.tcl`` (``POST_CTS_TCL``)
     - end of the clock tree step
     - Reads the SDC again with the clock propagated, then runs the stock repair (``repair_timing_helper``),
       detailed placement and the placement check, which the clock tree step would have run itself.

``flow/sta.tcl`` is no hook. It is our own timing session after the flow has finished.

One routed run
--------------

``make netlists`` runs the flow once, into ``build/flow``. The benches simulate the netlist and SPEF of
that run, and the flow bench reads the timing, routing and KLayout reports of the same run
(``scripts/flow_report.py build/flow``). So the block that is timed is exactly the block that is
simulated, as a designer would expect from one place-and-route database. Before it reads anything the
flow bench asks make whether ``build/cells/rom_ctrl.spice`` is up to date, and fails if the RTL, a flow
setting, the flow script or the netlist writer is newer than the run.

The flow bench used to run the flow a second time in its own folder. That gave two routed blocks, which
agree only as far as the flow repeats itself exactly, and nothing compared them. Two runs of the flow on
the design machine did give the same ``6_final.v`` and the same SPEF except for its date line, but a
change of OpenROAD's thread count or release could break that without notice. Reading the run that make
made removes the question and takes a minute of CPU out of CI.

For example, after an edit of ``flow/io.tcl`` without ``make netlists`` the flow bench prints
``flow_report: build/cells/rom_ctrl.spice is older than its sources`` and every flow row is unmeasured.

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
   * - ``PRE_CTS_TCL``
     - ``flow/pre_cts.tcl``
     - Takes the clock off before the tree builder runs, so it builds no tree.
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - Repair runs after the SDC is read again with the clock propagated.
   * - ``DONT_BUFFER_PORTS``
     - 1
     - No buffer on the ports.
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
with it. Every input but CLK is driven by a kit buf_1, as in the read bench. CLK is timed from the pin,
with a 0.24 ns edge, because the WLEN budget below is measured from the pin. That is the edge a buf_1
gives the pin's 37 fF at the slow corner.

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
     - CLK to pin at most 0.651 ns, 10 fF load
     - The WLEN budget of R2-1 (below).
   * - RESET_N
     - output delay 1 ns, 30 fF load
     - Leaves on the falling edge and must release the start flop and output latches by the next rising edge.

The address budget comes from the replica timing. WLEN must rise at least 30% later than the address
path, which runs from CLK through the flop to a predecoded line. In the replica_ctrl bench at ss,
1.08 V and 125 C (the slow Liberty's point), WLEN rose 1.178 ns after CLK and a predecode gate took
0.255 ns behind its address line, so CLK to every address line may take 1.178 / 1.3 - 0.255 = 0.651 ns.

Clock and ports
---------------

The stock flow first built a root and two leaf buffers on the seven flops and put a buffer on every
port. At the slow corner that took CLK to FAST in 0.849 ns (0.339 ns of tree, 0.371 ns of flop, 0.139 ns
of output buffer), 0.239 ns past the address budget, and the read at tt took 3.056 pJ per access, past
the specification's 3 pJ. A larger cluster diameter, no sink clustering and buf_4 in the tree all left
two levels. The flops sit within a few microns of each other, so they need no tree. ``flow/pre_cts.tcl``
deletes the clock before the tree builder runs, the builder finds no clock net, and
``flow/post_cts.tcl`` reads the SDC again before timing repair. With ``DONT_BUFFER_PORTS`` the flops drive
the address lines themselves. The cost is a slower CLK edge on seven clock pins, which the read bench's
buf_1 drives with 0.24 ns at the slow corner. ``doc/failures.rst`` keeps the steps in between.

Results
-------

Figures from ``signoff sim signoff/kousa.toml flow``, which read the run of ``make netlists`` in
``build/flow``. Slack is with the 5% derate and the flow's SPEF, which the platform's OpenRCX rules
extract at nominal capacitance for both corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow (1.08 V, 125 C)
     - Fast (1.32 V, -40 C)
   * - Setup slack
     - 0.177 ns (CLK to ADDR[0], 0.474 ns against 0.651 ns)
     - 0.427 ns
   * - Hold slack
     - 0.307 ns
     - 0.132 ns
   * - Slew, capacitance and fanout violations
     - 0
     - 0

Detailed routing ends with 0 violations and the antenna check with 0 nets. The platform's KLayout rules
find no width, space or enclosure error in the merged GDS. They do flag 15 global density and coverage
rules (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and 2), which are met on the assembled chip with its
fill and are printed apart as ``density_findings``. The flow bench counts routing, antenna, electrical
and other KLayout violations in ``route_violations``, which is 0.

The block has 14 cells in 457 um2 (fillers left out):

.. list-table::
   :header-rows: 1

   * - Cells
     - Count
     - Job
   * - sg13g2_dfrbp_1, sg13g2_dfrbpq_1
     - 5, 2
     - address and mode registers, reset synchroniser
   * - sg13g2_inv_2
     - 1
     - falling-edge clock of the synchroniser
   * - sg13g2_dlygate4sd3_1
     - 5
     - hold buffers on A[3:0] and SPEED
   * - sg13g2_tiehi
     - 1
     - D of the first synchroniser flop

The hold buffers are there because the SDC lets A and SPEED change right at the rising edge. Without
them the datasheet would have to give those pins a hold time.

The routed netlist in the read
------------------------------

``make netlists`` runs the flow into ``build/flow`` and writes ``build/cells/rom_ctrl.spice`` from
``6_final.v`` and ``6_final.spef`` (``scripts/netlist_spice.py --spef``). The port order of the
subcircuit is the one the top level uses. Each net gets its total extracted capacitance as one kit
``cparasitic`` to VSS, so the wire loads follow the cap corner as the schematic estimates do. Coupling
capacitance is lumped to ground and wire resistance is left out, as in the extraction of sa_row. The 778
filler cells carry no devices and are dropped by the flow's Verilog writer. The kit has no tap cells.
An output that the flow leaves open gets a node of its own.

The routed rom_ctrl brings its hold buffers and wire loads into every bench that reads the whole path.
A copy of the read bench with separate supplies for rom_ctrl and replica_timing (tt, fast mode, extracted
sa_row, not kept) put the read at 2.86 pJ per access, 0.27 pJ of it in rom_ctrl, where the version with
the clock tree took 2.99 pJ with 0.40 pJ in rom_ctrl. The figures of the whole read at every corner are
in the datasheet.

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
     - 1.201 ns
     - 1.178 ns
   * - Reference address path (kit flop), margin
     - 0.643 ns, 86.7%
     - 0.634 ns, 85.9%
   * - CLK to the latest ADDR or ADDR_N line (routed rom_ctrl)
     - 0.426 ns
     - 0.404 ns
   * - Address path through the routed rom_ctrl, margin
     - 0.667 ns, 80.1%
     - 0.651 ns, 81.0%
   * - WLEN slack over 30%
     - 0.334 ns
     - 0.332 ns

These come from ``signoff sim bench/records.toml replica_ctrl --corner ss_cold --at speed=1 --at
temp=-40,125`` (schematic blocks, routed rom_ctrl, 2026-12-25). The routed rom_ctrl adds only 0.017 to
0.024 ns to the reference path in the transistor bench, so there the three buffer delays that the WLEN
chain keeps beyond 30% are not used. The flow's timing does use them. It derates by 5% and takes the
slow Liberty, and puts CLK to ADDR at 0.474 ns where the transistor bench reads 0.404 ns. Each stage of
the chain is about 0.09 ns, which moves the address budget by 0.07 ns, so without the three stages the
setup slack of 0.177 ns would fall to about -0.03 ns (an estimate from those figures, not a run). They
stay.
``make wlen-margin`` runs both benches at both temperatures.

Runtime
-------

``make build/cells/rom_ctrl.spice`` took 40 s of user and 12 s of system CPU (44 s of wall time with three
OpenROAD threads), nearly all of it the flow, the KLayout rules and the two timing sessions, since the
Yosys read and the SPICE writer take under a second. The flow bench only reads the reports and asks make,
in under a second of CPU. A replica_ctrl run takes 90 to 110 s of CPU.
