Real-number model
=================

``model/kousa_model.sv`` stands for the analog part of the read path, from the outputs of rom_ctrl to
DOUT: the row decoder, the array, the replica timing, the sense amplifiers and the output latches. It is
event driven, with real variables for times and voltages, and runs in Icarus next to the RTL of rom_ctrl.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - A rising edge with RESET_N high starts a read.
   * - RESET_N
     - input
     - From rom_ctrl. Low holds DOUT at 0 and ends a read in progress.
   * - FAST
     - input
     - Registered mode, sampled when the wordline rises.
   * - ADDR[3:0], ADDR_N[3:0]
     - input
     - Registered address and its complement, sampled when the wordline rises.
   * - DOUT[7:0]
     - output
     - Read data, changed only at the access time of a read.

A read
------

A read starts on the rising CLK edge. After ``t_dec`` the selected wordline rises, and the model samples
ADDR, ADDR_N and FAST at that moment, as the decoder and the replica see them once WLEN has fired. The
address is predecoded in pairs of bits as in the row decoder, and exactly one of the 16 rows must come
up, otherwise the read gives X. Word w sits on row w, which is what the array generator's word-to-row map
holds today; the model does not read the map.

The replica of the registered mode fires SAE_N ``t_rep`` after the wordline. By then the bitlines of each
pair have split by

    split = slew x t_rep

and the latch takes

    t_reg = tau ln((VDD / 2) / split)

to regenerate to half the supply, or no time at all when the split is already larger than that. The
output latch then drives DOUT after ``t_out``. The access time from the rising CLK edge is

    access = t_dec + t_rep + t_reg + t_out

For example, with the logic bench's parameters in low-voltage mode (``tests/cases/model_ss_cold.params``)
the split is 129 mV/ns x 1.48 ns = 190.9 mV, the regeneration 0.058 ns x ln(450 / 190.9) = 0.050 ns,
and the access 3.40 + 1.48 + 0.050 + 1.38 = 6.31 ns. The model keeps the access and split of the last
read that resolved in ``last_access_ns`` and ``last_split_mv``.

Amplifier offset
----------------

Each of the eight amplifiers gets an input offset drawn at time 0 from a normal distribution with the
file's mean and sigma (Box-Muller on the simulator's ``$random``, seed ``+model_seed``, 20261225 by
default). The input of an amplifier is V(BL) - V(BLB). A 1 bit keeps BL high, so its input is +split,
and the amplifier reads 1 when its input is above its offset. A bit therefore decides wrong when the
split is smaller than the offset that stands against it: an offset above +split for a 1, below -split
for a 0.

For records too long for transistors, the function ``p_wrong(v)`` gives the probability of a wrong
decision at an input of v or -v with equal chance:

    p = 0.5 [ Q((v - mean) / sigma) + Q((v + mean) / sigma) ]

where Q is the upper tail of the standard normal and v is taken as a magnitude. SystemVerilog has no
erfc, so Q(x) = erfc(x / sqrt 2) / 2 uses the Chebyshev fit of erfc in Numerical Recipes (Section 6.2,
fractional error below 1.2e-7 everywhere). The pytest tests compare it with scipy at 0 to 7 sigma, down to
Q(7) = 1.28e-12, within 2e-6.

The function ``wrong_decisions(v, n)`` makes the decisions themselves: n decisions at +v, -v, +v, ...,
each against an offset of its own drawn from the file's mean and sigma, and counts those that decide
wrong. The draws use the same Box-Muller on ``$random`` and go on from the model seed after the eight
amplifiers' offsets; every call starts there again, so a seed gives one count and the reads are not
touched. A 32-bit draw puts the largest offset at 6.77 sigma, so with sigma below v / 6.77 no decision
can be wrong.

Reset, power-up and short periods
---------------------------------

The model mirrors out_latch. Its output gate is a NAND of the latch's Q and RESET_N followed by the
driver, so DOUT is low while RESET_N is low, and RESET_N also forces the latch's other side high, which
leaves Q low when reset lets go. The model therefore drives DOUT to 0 as soon as RESET_N falls, abandons
a read in progress (the start flop in replica_timing is reset as well), starts no read while RESET_N is
low, and keeps DOUT at 0 after the release until the first read resolves. The set-reset latch has no
defined state at power-up, so DOUT is X until RESET_N first goes low.

Each mode has a self-timed cycle, ``t_cycle``, from the rising CLK edge to the end of the restore. A
rising edge that comes earlier is outside the datasheet. The model then makes the read, gives X for it at
its access time, and counts it in ``early_edges``. If the read before it has not resolved yet, that one
gives X too, because its address would change under an open wordline.

Parameters
----------

The model reads a parameter file given by ``+model_params=PATH``, one ``name value`` pair a line, with
``#`` starting a comment. Every name below must be there exactly once. A missing file or name, an unknown
or repeated name, a line that does not parse, or a value that the equations cannot take (a supply, slew,
replica delay, offset sigma or cycle that is not positive, a negative ``t_dec`` or ``tau``, or a
``t_out`` so negative that DOUT would come before SAE_N) stops the simulation with ``$fatal``. The ROM image
is read from ``+model_image=PATH`` (``rom/image.hex`` by default) in the array generator's format: one hex
byte a line in word order, ``#`` comments, 16 words.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
   * - vdd_v
     - V
     - supply
   * - t_dec_ns
     - ns
     - CLK rising at VDD/2 to the selected wordline rising through VDD/2
   * - t_rep_fast_ns, t_rep_lv_ns
     - ns
     - selected wordline at VDD/2 to SAE_N falling through VDD/2, fast and low-voltage mode
   * - slew_mv_per_ns
     - mV/ns
     - rate of the bitline differential between wordline and enable
   * - tau_ns
     - ns
     - latch regeneration time constant
   * - t_out_ns
     - ns
     - SAE_N falling to DOUT at VDD/2, less the regeneration time
   * - offset_mean_mv, offset_sigma_mv
     - mV
     - amplifier input offset
   * - t_cycle_fast_ns, t_cycle_lv_ns
     - ns
     - CLK rising to the end of the self-timed cycle, the least period of the mode

The parameters of a corner come from block runs at that corner, which the model bench makes
(``doc/model_bench.rst``). The project also holds two hand-typed files in ``tests/cases/``.
``model_ss_cold.params`` is the logic bench's, typed from the model bench's run at ss_cold in
low-voltage mode with the least periods of the minimum clock period notes.
``model_equations.params`` is a made-up set for the test of the equations, in which the two modes differ
in every term.

Model runner
------------

``model/model_run.sv`` puts rom_ctrl (RTL with the kit's flop model) and the model together and reads a
list of words. ``make model-run`` builds ``build/model/model_run.vvp`` with ``iverilog -g2012`` (Icarus 13.0
on the design machines). CLK rises at (k + 0.5) T, RST_N is released at 0.2 T, and read r takes rising
edge r + 2, with its address set on the falling edge before, as in the read bench. The clock stops low
after the last read. Each word is checked against the image when its read resolves and again 1 ps before
the next edge, and a bit counts once if it is wrong or X at either.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Default
     - Meaning
   * - ``+model_params=PATH``
     - none, required
     - parameter file
   * - ``+model_image=PATH``, ``+model_seed=N``
     - ``rom/image.hex``, 20261225
     - as for the model
   * - ``+period_ns=T``
     - 10
     - clock period
   * - ``+fast=0|1``
     - 1
     - SPEED pin
   * - ``+words=HEX``
     - ``0123456789abcdeff0a57``
     - word addresses in read order, one hex digit each (the read bench's order by default)
   * - ``+input_mv=V``
     - 25
     - input of ``p_wrong``
   * - ``+decisions=N``
     - 800
     - number of decisions for ``wrong_expected`` and ``wrong_decisions``

It prints ``access_ns`` (worst access of the reads), ``split_mv`` (least split), ``bit_errors``,
``p_wrong`` (at ``+input_mv``), ``wrong_expected`` (decisions times ``p_wrong``), ``wrong_decisions``
(the count of ``wrong_decisions`` at ``+input_mv`` over the decisions) and one ``param_NAME = value``
line for each parameter as read, and nothing else. A read that never resolves or
a bad option stops it with ``$fatal``. For example::

    make model-run
    vvp -n build/model/model_run.vvp +model_params=tests/cases/model_ss_cold.params +fast=0 +period_ns=20

prints ``access_ns = 6.3097``, ``split_mv = 190.920``, ``bit_errors = 0``, ``p_wrong = 1.395154e-06``
and ``wrong_decisions = 0``.

Tests
-----

``tests/test_model.py`` builds the runner and runs it in Icarus. With ``model_equations.params`` it checks
access and split in both modes against the equations computed in Python to 0.2 ps and 2 uV, the case of
a split above half the supply, ``p_wrong`` and ``wrong_expected`` against scipy, ``wrong_decisions``
within 4.5 binomial sigma of its expected count at one sigma of offset (20,000 decisions, four seeds),
with a mean of 25 mV (only the positive half can be wrong) and against ``p_wrong``, none where sigma is
3 mV, the same count again with the same seed, the echo of every parameter, X data for edges inside the cycle, offsets wide enough to decide wrong (repeatable with the
same seed, different with others), every way a parameter file or image can be wrong, and an image with
comments.

What the model leaves out
-------------------------

- One supply and one set of delays per file. The decoder and output delays do not depend on the mode, so
  a file typed for one mode's supply gives the other mode's access at that supply.
- The split does not depend on the data or period of the read before. The minimum clock period notes
  show it shrinking near the least period in fast mode, which the model does not.
- Regeneration starts from the split alone, not from the split less the offset, so a bit near its offset
  resolves no slower than the others.
- No delay depends on the address, no wordline glitches, no bitline or latch-node recovery, and all eight
  bits change at the same instant with an ideal edge.
- No energy, leakage or noise, and no metastability of the synchroniser or the start flop.
