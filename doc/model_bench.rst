Model bench
===========

The model bench compares the real-number model (see the notes on the real-number model) with a
transistor read. At each corner and mode it simulates the blocks of the read path in short ngspice decks,
takes the model's parameters from them, writes the parameter file, reads four words with the transistors,
and runs the model on the same words and period. The figure that the model_agreement row judges is::

    access_error_pct = |model access - transistor access| / transistor access x 100

with a limit of 10% at every corner in both modes. ``scripts/model_bench.py`` is a command bench of
``signoff/kousa.toml``, so signoff runs it once per corner and mode and hands it the corner's header and
the netlists of rom_ctrl, row_decoder, replica_timing and out_row and the extracted rom_array, rt_column
and sa_row.

Block runs
----------

Every deck in ``bench/model/`` includes the corner's header, the cells and the kit's buffers, which the
script cuts from the kit's cell netlist. Inputs come through kit buffers, each block is loaded by the next
one, and every DOUT that a deck times drives a 20 fF kit MIM capacitor. The decks use the read bench's
options (KLU, relative tolerance 3e-4, a 1 pS shunt) except the offset deck, which keeps the offset
bench's relative tolerance of 1e-4 and its sparse solver with the same shunt. Each deck writes only the waveforms that the script measures. The
script runs two decks at a time, so a corner run uses two cores.

The decoder deck needs rom_ctrl and replica_timing as well as the decoder, because the address comes
from rom_ctrl and WLEN from the start flop and delay chain in replica_timing. It wires them and the
array as the top level does, so it is not the decoder path alone: the replica column and the SAE_N
driver run too, and the selected cells develop the bitlines. Only the decision and DOUT are left out.
sa_row is there as the bitlines' load, with its enable held off by a kit buffer, so no amplifier
decides. The replica's SAE_N drives a copy of the eight amplifier input inverters at their schematic
sizes with the 25 fF of the extracted row's SAE_N wire, and RESET_N drives out_row with its latch
inputs held at the supply. SAE_N only ends the cycle, so its estimated load cannot move a wordline
edge. The deck takes the read deck's stimulus and words, so its figure and the read's CLK to wordline
(``t_dec_full_ns``) come from the same four edges of the same path, and ``t_dec`` is the read's own
CLK to wordline taken in a smaller deck rather than a prediction from a separate block.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Mode and supply
     - Gives
     - CPU
   * - ``decoder.spice``
     - rom_ctrl, the whole of replica_timing with rt_column, row_decoder and rom_array with an idle sa_row
       and out_row
       on RESET_N, words 0, 15, 10 and 5 after a reset
     - the run's
     - ``t_dec``
     - 40 to 55 s
   * - ``replica.spice``, twice
     - replica_timing and rt_column with the WLEN predecode gates, the row driver of row 0, rom_array,
       sa_row, out_row
       and the clock load of rom_ctrl, one read
     - each mode, both at the run's supply
     - ``t_rep_fast``, ``t_rep_lv``, ``slew``, ``t_cycle_fast``, ``t_cycle_lv``
     - 13 to 18 s each
   * - ``sense.spice``
     - sa_row and out_row on bitlines set by small switches to levels of 80 mV and 320 mV of either sign
     - the run's
     - ``tau``, ``t_out``
     - 3 to 4 s
   * - ``offset.spice``, seeds 1 to 8
     - sa_row and out_row with the kit's mismatch sections, every amplifier bisected on its own input
     - the run's
     - ``offset_mean``, ``offset_sigma``
     - 7 to 13 s each
   * - ``read.spice``
     - the read bench cut to words 0, 15, 10 and 5 after a reset
     - the run's
     - transistor access and split, and ``t_dec_full``
     - 44 to 67 s

The CPU column gives the range over the eleven runs of the CI run on 1192d97, with eight processes on
eight cores. A whole corner run took 214 to 290 s of ngspice CPU in the run of `Results`_, against
5 minutes of CPU in the CI budget. In
earlier runs the CPU of the same run moved by up to 27% with the load of the machine.

The two reads after the reset release the synchroniser with two 4 ns clock cycles and then run at the
benches' period (10 ns in fast mode, 20 ns in low-voltage mode). That cuts the idle reset time of the read
bench, and the four-word read gives the access of the full read bench within 0.8% (2.090 against
2.088 ns at tt in fast mode, 6.314 against 6.363 ns at ss_cold in low-voltage mode, in the run of
`Results`_). The four-word read steps at most 50 ps: with 100 ps it stopped on "timestep too small" at
ss_cold in low-voltage mode.

Parameters
----------

Every time is taken where the signals cross half the supply, with the waveform interpolated between the
simulator's points.

.. list-table::
   :header-rows: 1

   * - Parameter
     - How it is taken
   * - ``vdd_v``
     - supply of the run's mode, from the decoder deck
   * - ``t_dec_ns``
     - CLK rising to the selected wordline rising in the decoder deck, the slowest of the four reads
   * - ``t_rep_fast_ns``, ``t_rep_lv_ns``
     - wordline rising to SAE_N falling in the replica deck of each mode
   * - ``slew_mv_per_ns``
     - least split at SAE_N over the eight bits of word 0, over the wordline-to-SAE_N time, in the run's
       mode
   * - ``tau_ns``, ``t_out_ns``
     - at each of the two input levels the slower of the two output directions counts, with its own split
       at SAE_N; the two SAE_N-to-DOUT delays are solved for delay = tau ln(VDD / 2 / split) + t_out
   * - ``offset_mean_mv``, ``offset_sigma_mv``
     - mean and sample sigma of 64 offsets, the eight amplifiers of sa_row at each of eight seeds
   * - ``t_cycle_fast_ns``, ``t_cycle_lv_ns``
     - CLK rising to the release of the start flop's reset after the restore, in each replica deck

The slew is the split at enable over the development time rather than the change of the differential
between the two instants. When the wordline rises it couples about 10 mV into the contacted bitline, so
the differential starts out of sign, and a difference of the two instants would put the model's split
that much above the read's.

The other mode's replica delay and cycle are measured at the run's supply, so one file describes the
circuit at one supply. In a low-voltage run at ss_cold the fast-mode figures are therefore those of fast
mode at 0.9 V, which the datasheet does not allow, and the file says so in its comment lines.

The offset deck bisects all eight amplifiers at once over 64 mV either side in seven steps, and sets
the bitline levels between steps with ``alter``. A reset with ``alterparam`` would parse the netlist again
on every step, which made the deck twice as slow for the same offsets. Its largest step is 50 ps, which
gave the offsets of a 10 ps step to 0.01 mV. An offset beyond the range is kept at the end reached and
counted in ``offset_clipped``.

Each run writes its parameter file as ``model_params.txt`` in its run folder. The model must echo every
parameter as it was written, or the bench fails.

Figures and rows
----------------

Besides the parameters the bench prints the figures below. Both errors are taken over the transistor
figure, so a model 0.1 ns long on a 2.0 ns read is 5.00% off and a model 0.1 ns short on a 2.1 ns read
is 4.76% off.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is taken
     - Row
   * - ``access_error_pct``
     - \|model access - transistor access\| / transistor access x 100
     - model_agreement (at most 10%, every corner, both modes), and model_agreement_fast_ss_hot (at most
       10%, ss at 1.08 V and 125 C in fast mode, the slowest fast-mode point of the read)
   * - ``t_dec_full_ns``
     - CLK rising to the selected wordline rising in the four-word transistor read, the slowest read
     - none, a cross-check of ``t_dec_ns``
   * - ``access_less_dec_error_pct``
     - the same error on the access less the decoder delay, the model's ``t_dec_ns`` against the read's
       ``t_dec_full_ns``, which shows how well the blocks after the wordline are predicted
     - model_agreement_less_dec (at most 10%, every corner, both modes) and
       model_agreement_less_dec_fast_ss_hot
   * - ``offset_margin_mv``
     - \|offset_mean_mv\| + 3 offset_sigma_mv
     - offset_margin (at most 20 mV, every corner, both modes) and offset_margin_high_cold (fast and
       skewed process at 1.32 V and -40 C), which keep the 25 mV input of the decisions bench 5 mV clear
       of the amplifiers' spread and lean
   * - ``wrong_expected``, ``wrong_decisions``
     - the model's 800 decisions at 25 mV of alternating sign (``+decisions=800``): the expected count,
       800 ``p_wrong``, and the count of seeded decisions, each with an offset drawn from the run's mean
       and sigma (``doc/model.rst``)
     - none; ``make fault-latch-model`` judges ``wrong_decisions``

The offset margin needs no run of its own. A simulator message that reads as an error (``timestep too
small``, an operating point whose gmin and source stepping failed, an abort) fails the bench, even where
ngspice carries on and writes its waveforms. So does a model that prints no whole count of wrong
decisions between 0 and 800.

``tests/test_model_bench.py`` runs the bench's ``main()`` end to end with a stand-in ngspice and vvp
first on PATH, which check the deck each run folder is given and write the waveform files and logs of
the real tools from data with known answers. Every printed figure is checked against a value worked out
from that data, in both modes and with the slowest read first and last, so the two errors, the order of
each function's arguments, the ns scaling of ``t_dec_full_ns`` and the worst of the four reads are
pinned. A run that exits non-zero, stops on ``timestep too small`` or leaves a garbled or short waveform
file, offset log or model output must fail it.

Results
-------

The thirteen runs are those of the sign-off run named in the datasheet (``make check`` on the tree of
2927ccf, section Sign-off run): eleven at the corners and two of offset_margin_high_cold at 1.32 V and
-40 C. sa_row is the extracted row, rom_ctrl is routed with its extracted wire loads, and every other
block is its schematic. The offsets come from the offset deck on the extracted row, and the model's
access, split and ``p_wrong`` from the model with the parameters of that run. The access, split, both
errors, offsets, ``p_wrong`` and ngspice CPU of each run stand in the datasheet, section Model. The table
below gives the rest. The CPU figures come from a run that shared the eight cores with recorded runs, up
to 20 processes at a time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode, supply
     - ``t_dec``, decoder deck and read
     - Offset margin
     - CPU of the decoder deck
   * - tt
     - fast, 1.2 V
     - 1.085 ns, 1.084 ns
     - 17.7 mV
     - 50 s
   * - tt
     - low-voltage, 1.2 V
     - 1.086 ns, 1.085 ns
     - 17.7 mV
     - 57 s
   * - ss_cold
     - fast, 1.08 V
     - 1.782 ns, 1.786 ns
     - 17.0 mV
     - 49 s
   * - ss_cold
     - low-voltage, 0.9 V
     - 3.493 ns, 3.459 ns
     - 16.4 mV
     - 48 s
   * - sf_cold
     - fast, 1.08 V
     - 1.386 ns, 1.385 ns
     - 17.0 mV
     - 50 s
   * - sf_cold
     - low-voltage, 0.9 V
     - 2.486 ns, 2.477 ns
     - 16.9 mV
     - 53 s
   * - fs_hot
     - fast, 1.08 V
     - 1.387 ns, 1.389 ns
     - 17.6 mV
     - 46 s
   * - fs_hot
     - low-voltage, 0.9 V
     - 2.126 ns, 2.131 ns
     - 17.0 mV
     - 50 s
   * - ff_hot
     - fast, 1.32 V
     - 0.769 ns, 0.769 ns
     - 18.8 mV
     - 48 s
   * - ff_hot
     - low-voltage, 1.32 V
     - 0.770 ns, 0.770 ns
     - 18.8 mV
     - 54 s
   * - ss at 125 C
     - fast, 1.08 V
     - 1.740 ns, 1.742 ns
     - 17.2 mV
     - 47 s
   * - ff at -40 C
     - low-voltage, 1.32 V
     - 0.710 ns, 0.710 ns
     - 18.1 mV
     - 64 s
   * - sf at 1.32 V, -40 C
     - low-voltage, 1.32 V
     - 0.850 ns, 0.851 ns
     - 17.6 mV
     - 65 s

The worst error is 2.56% at ss_cold in low-voltage mode, and 0.94% at ss, 125 C in fast mode. The model
runs from 0 to 161 ps long, and its split is 0.5 to 1.6 mV larger than the read's. The decoder deck's
``t_dec`` and the read's CLK to wordline agree within 5 ps in every run but two in low-voltage mode, where
the read's is 9.5 ps (sf_cold) and 34 ps (ss_cold) shorter. The four-word read steps at most 50 ps and
the decoder deck 100 ps. We take that to be the cause, because with 100 ps in both the two agreed within
0.4 ps at every point on the first drawing of the row. The error on the access less ``t_dec`` is about
twice the access error, 0.06 to 4.48%, since the same difference is taken over the shorter time after the
wordline.

On the synthesised rom_ctrl of an earlier run we split the read's access into its stages at ss_cold in
low-voltage mode. CLK to wordline and wordline to SAE_N agreed with the decoder and replica decks within
20 ps, and 105 of the 110 ps then lay between SAE_N and DOUT (1.33 ns in the read, 1.43 ns from the sense
deck's fit). The sense deck takes SAE_N from a kit buffer and has estimated wire for bitlines rather than
a column.

A run took 214 to 290 s of ngspice CPU in that run. At tt and ff_hot both modes run at one supply, so
their offsets are the same draws.

The offset mean is within 0.6 mV of zero at every point and three sigma is 16.3 to 18.3 mV, so the offset
margin is at most 18.8 mV (ff_hot) against its 20 mV. Before each out_latch input moved to the foot of
its stack, the mean was 2.6 to 8.3 mV and the margin missed at tt, fs_hot in fast mode and ff_hot (21.1 to
24.6 mV, runs on the model branch before the balanced row). The model takes the mean into ``p_wrong``,
which is largest at ff_hot (2.2e-5 at 25 mV, or 0.018 wrong decisions expected in the 800 that the
decisions bench makes in 100 samples).

Planted fault
-------------

``make fault-latch-model`` runs the bench at tt, 0.9 V, 27 C, low-voltage mode on the clone and on a copy
with ``tests/faults/latch_minimum_size.patch`` applied. It judges the model's output, not the offset
sigma that the block runs feed in: of the model's 800 seeded decisions at 25 mV (``wrong_decisions``, as
many as the decisions bench makes in 100 samples), none may be wrong on the clone and at least 50 must
be wrong on the copy. A run that prints no whole count, or more than one run folder, fails the target.
Both runs simulate the extracted row of their own layout.

The bar of 50 needs a probability of 0.0625 per decision, which at a mean of zero is a sigma of at least
16.3 mV, about three times the clone's 5.6 mV. The target judged ``wrong_expected`` before, and its
hundredfold rise was met by a sigma only 29% above the clone's. The count is a sample: at the copy's
sigma it is 138 +- 11 in 800, so 50 lies 8 standard deviations below, and at the clone's sigma a single
wrong decision in 800 has a chance of about 0.3% for a seed taken at random. The seed is fixed (the
model's 20261225), so the same parameters give the same count.

It ran on the tree of 2927ccf, two ngspice decks at a time, with 227 s of ngspice CPU on the clone and
225 s on the copy. The whole target, with the netlists, the flow of rom_ctrl and the layout of the copy,
took 515 s of CPU.

.. list-table::
   :header-rows: 1

   * - Figure
     - Clone
     - Latch pair at minimum size
   * - ``wrong_decisions`` of 800
     - 0
     - 143
   * - ``wrong_expected`` in 800 decisions
     - 0.0029
     - 138.1
   * - ``p_wrong`` at 25 mV
     - 3.6e-6
     - 0.173
   * - ``offset_sigma_mv``
     - 5.57
     - 26.31
   * - ``offset_mean_mv``
     - 0.15
     - -3.00
   * - ``offset_clipped`` of 64
     - 0
     - 1
   * - ``tau_ns``
     - 0.053
     - 0.107
   * - ``access_error_pct``
     - 1.28
     - 1.51

The expected wrong decisions rise about 50,000-fold. The smaller latch also loads the bitlines less, so
the patched read develops 230.0 mV against 184.7 mV and reads faster (4.377 ns against 4.463 ns). The
model still follows it within 1.6%.
