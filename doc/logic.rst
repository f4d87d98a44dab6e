Logic bench and reset test
==========================

rom_ctrl registers the address and the mode for the analog read path and synchronises the reset. RST_N
asserts at once and is released through two flops clocked on the falling CLK edge, so RESET_N and the
five kit flops (``sg13g2_dfrbp_1``) leave reset one CLK low phase before the rising edge of the first
read (half a period at 50% duty).

.. list-table::
   :header-rows: 1

   * - Register
     - Clock
     - Reset value
     - Drives
   * - ``sync_q[1:0]``
     - falling CLK
     - 00
     - RESET_N (``sync_q[1]``), the flops' RESET_B, the start flop and out_row
   * - ADDR[3:0], ADDR_N[3:0] (Q and Q_N of four kit flops)
     - rising CLK
     - 0, F
     - the row decoder
   * - FAST (Q of a kit flop)
     - rising CLK
     - 0 (low-voltage mode)
     - replica_timing

Both benches simulate the RTL of rom_ctrl with the kit's Verilog model of the flop, in Icarus. Icarus
stops at the ``ifnone`` paths of most cells in the kit's ``sg13g2_stdcell.v``, so make copies the one
flop that rom_ctrl uses into ``build/kit/`` and compiles that with the kit's ``sg13g2_udp.v``. The kit's
models have zero delay and Icarus does not run their timing checks, so a recovery violation shows only as
an edge at the wrong time.

Logic bench
-----------

``bench/logic/logic_tb.sv`` puts rom_ctrl and the real-number model together as a system would use kousa.
The model runs with ``tests/cases/model_ss_cold.params``, typed by hand from the model bench's run at
ss_cold in low-voltage mode. With it the access is 6.31 ns in low-voltage mode and 5.94 ns in fast mode
(fast mode runs at 0.9 V in this file, see the model notes), and the least periods are 13.00 ns and 7.05 ns, so the bench's 10 and 20 ns
periods leave little room. Each cycle starts at a falling edge, where A and SPEED change, and the rising
edge comes half a period later. The sequences, in order:

.. list-table::
   :header-rows: 1

   * - Sequence
     - Period
   * - Power-up with A and SPEED unknown, RST_N asserted at 1 ns, three cycles with random inputs
     - 20 ns
   * - Release 100 ps before a falling edge, then words 0 to 15 and 15, 0, 10, 5, 7 in low-voltage mode
     - 20 ns
   * - The same 21 words in fast mode
     - 10 ns
   * - 24 reads with SPEED changed between reads, each cycle at its mode's period
     - 10 and 20 ns
   * - RST_N asserted 1 ns into a fast read, three cycles in reset, release 100 ps after a rising edge
     - 10 ns
   * - RST_N asserted 2 ns into a low-voltage read, release 100 ps before a rising edge
     - 20 ns
   * - RST_N asserted after a read resolved, release 100 ps after a falling edge
     - 20 ns
   * - Eight reads at each of the datasheet's least periods
     - 13.00 and 7.59 ns
   * - Clock stopped for 200 ns, then four reads
     - 10 ns
   * - One rising edge 6.5 ns after a fast read, inside its self-timed cycle, then four reads
     - 10 ns

When the mode changes from low-voltage to fast, the edge after the last low-voltage read must still be
at least 13 ns later. The bench's cycles give 15 ns there, and before the fast reads at 7.59 ns one fast
read runs in a 20 ns cycle.

The expected behaviour is worked out from the pins and the image alone. The bench reads the ROM image
itself, apart from the model, so a fault in the model's loader shows as wrong words. It checks that:

- RESET_N, ADDR, ADDR_N and FAST are cleared 1 ps after RST_N falls, and DOUT is 0;
- RESET_N rises only with CLK low, on the second falling edge after RST_N rose, and is high at exactly
  the rising edges after that;
- at each rising edge with RESET_N high, ADDR and FAST take A and SPEED (FAST follows SPEED one edge
  later), and in reset they stay 0;
- ADDR_N is the complement of ADDR 1 ps after every CLK edge from the first reset on;
- the model starts exactly one read at each rising edge with RESET_N high and none in reset, and the two
  reads cut by reset never resolve;
- DOUT changes at most once a read, to that read's word, is still that word at the next rising edge, and
  never changes outside a read except to 0 when reset asserts;
- DOUT is never X after the first read, except for the read at the early edge, which must give X while
  the reads after it are right again, and the model counts exactly one early edge.

It prints ``checks`` and ``failures``. It ran 110 reads and 984 checks, with 0 failures. The same bench
read with each of the three images in ``tests/cases/`` (``+model_image=...``, by hand, not in CI) also
gave 0 failures.

Reset test
----------

``bench/logic/reset_tb.sv`` holds rom_ctrl alone. Every 0.5 ns and 1 ps after every CLK edge while RST_N
is low, it counts each bit of ADDR, ADDR_N, FAST and RESET_N that is X or Z, and prints ``reset_unknowns``.
The cases:

- power-up with the clock stopped low and A, SPEED and RST_N unknown, then RST_N low at 2 ns for 50 ns;
- the clock started with reset still held and the inputs unknown, for ten cycles;
- reset asserted in the high phase, in the low phase and on a rising edge, each after four cycles with
  RST_N high and known inputs, with A and SPEED going unknown at the same moment, for six cycles;
- reset asserted with the clock stopped high, and again stopped low, for 50 ns, then with the clock
  running again.

It took 1087 samples and counted 0 unknowns. Note that the synchroniser's ``always_ff`` resets on the
falling edge of RST_N. A testbench that holds RST_N low only by an initial value, with no change at or
after time 0, leaves RESET_N and the flops X until the first falling CLK edge, and forever with the
clock stopped. Drive RST_N low as an event, as both benches do.

Running them
------------

``python3 scripts/logic_bench.py`` (``make logic``) builds both with ``make logic-build``, runs them with
``vvp`` and prints ``failures`` and ``reset_unknowns``. It exits non-zero, printing no figure, if make or
a simulation fails, if a figure is missing, repeated or not a count, or if a bench made no checks. The
messages of the benches go to stderr. signoff runs it as the command bench ``logic`` with no corners, for
the rows logic_bench and logic_reset::

    signoff sim signoff/kousa.toml logic --corner tt

gave ``logic tt: failures=0, reset_unknowns=0`` and both rows met. The two simulations take about 0.3 s.

Planted fault
-------------

``tests/faults/reset_rising.patch`` clocks the synchroniser on the rising CLK edge, so RESET_N rises on
the edge at which the flops sample. It is the [[fault]] ``reset_rising`` in ``signoff/kousa.toml``, built
with ``make logic-build``, and must fail logic_bench. On a copy of the tree with the patch applied, the
same ``signoff sim`` gave ``failures=12`` (logic_bench missed) and ``reset_unknowns=0``. RESET_N rose with
CLK high at each of the four releases. Where the release came 100 ps before a falling edge or 100 ps
after a rising edge, the first read came one period late, so the expected word read 00 and the model made
two reads fewer in all. After the other two releases the first read came on time. The reset test cannot
see this fault, since every output stays known. ``signoff run --only faults`` was not run, because it
runs every fault of the configuration.
