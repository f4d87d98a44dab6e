Model bench
===========

The model bench compares the real-number model (see the notes on the real-number model) with a
transistor read. At each corner and mode it simulates the blocks of the read path in short ngspice decks,
takes the model's parameters from them, writes the parameter file, reads four words with the transistors,
and runs the model on the same words and period. The figure that the model_agreement row judges is::

    access_error_pct = |model access - transistor access| / transistor access x 100

with a limit of 10% at every corner in both modes. ``scripts/model_bench.py`` is a command bench of
``signoff/kousa.toml``, so signoff runs it once per corner and mode and hands it the corner's header and
the netlists of rom_ctrl, row_decoder, rom_array, replica_timing, out_row and the extracted sa_row.

Block runs
----------

Every deck in ``bench/model/`` includes the corner's header, the cells and the kit's buffers, which the
script cuts from the kit's cell netlist. Inputs come through kit buffers, each block is loaded by the next
one, and every DOUT that a deck times drives a 20 fF kit MIM capacitor. The decks use the read bench's
options (KLU, relative tolerance 3e-4, a 1 pS shunt) except the offset deck, which keeps the offset
bench's relative tolerance of 1e-4. Each deck writes only the waveforms that the script measures. The
script runs two decks at a time, so a corner run uses two cores. The decoder deck simulates the whole read
path, because the address comes from rom_ctrl and WLEN from the start flop in replica_timing.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Mode and supply
     - Gives
     - CPU
   * - ``decoder.spice``
     - the whole read path (``spice/kousa.spice``), words 15 and 0 after a reset, so every address bit
       rises and then falls
     - the run's
     - ``t_dec``
     - 23 to 36 s
   * - ``replica.spice``, twice
     - replica_timing with the WLEN predecode gates, the row driver of row 0, rom_array, sa_row, out_row
       and the clock load of rom_ctrl, one read
     - each mode, both at the run's supply
     - ``t_rep_fast``, ``t_rep_lv``, ``slew``, ``t_cycle_fast``, ``t_cycle_lv``
     - 12 to 21 s each
   * - ``sense.spice``
     - sa_row and out_row on bitlines set by small switches to levels of 80 mV and 320 mV of either sign
     - the run's
     - ``tau``, ``t_out``
     - 3 to 6 s
   * - ``offset.spice``, seeds 1 to 8
     - sa_row and out_row with the kit's mismatch sections, every amplifier bisected on its own input
     - the run's
     - ``offset_mean``, ``offset_sigma``
     - 9 to 22 s each
   * - ``read.spice``
     - the read bench cut to words 0, 15, 10 and 5 after a reset
     - the run's
     - transistor access and split
     - 42 to 63 s

A whole corner run took 179 to 260 s of ngspice CPU and about 2 minutes on two cores, against 5 minutes
of CPU in the CI budget. The CPU of the same run moved by up to 27% between two runs of all ten, with the
load of the machine.

The two reads after the reset release the synchroniser with two 4 ns clock cycles and then run at the
benches' period (10 ns in fast mode, 20 ns in low-voltage mode). That cuts the idle reset time of the read
bench, and the four-word read gives the same access as the full read bench (2.06 ns at tt in fast mode,
6.20 ns at ss_cold in low-voltage mode).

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
     - CLK rising to the selected wordline rising, the slower of words 15 and 0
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

Results
-------

The ten runs below are those of the ``signoff run`` of CI on a clean clone of main (2026-12-25), with
the routed rom_ctrl. The same runs on the synthesised rom_ctrl, with the command below, read within
0.1 ns of them, and their errors within 0.2 points. Every block but sa_row and rom_ctrl is its schematic, sa_row is the
extracted row, and rom_ctrl is routed with its extracted wire loads. The offsets come from the offset deck on the extracted row,
and the model's access, split and ``p_wrong`` from the model with the parameters of that run.

::

    signoff sim signoff/kousa.toml model --corner tt,ss_cold,sf_cold,fs_hot,ff_hot --at speed=0,1 -j 1


.. list-table::
   :header-rows: 1

   * - Corner
     - Mode, supply
     - Transistor access
     - Model access
     - Error
     - Transistor split
     - Model split
     - Offset mean, sigma
     - p_wrong at 25 mV
     - CPU
   * - tt
     - fast, 1.2 V
     - 2.069 ns
     - 2.090 ns
     - 1.03%
     - 151.4 mV
     - 153.9 mV
     - 4.71, 5.36 mV
     - 3.9e-05
     - 222 s
   * - tt
     - low-voltage, 1.2 V
     - 2.304 ns
     - 2.318 ns
     - 0.59%
     - 224.2 mV
     - 226.6 mV
     - 4.71, 5.36 mV
     - 3.9e-05
     - 234 s
   * - ss_cold
     - fast, 1.08 V
     - 3.188 ns
     - 3.238 ns
     - 1.55%
     - 144.7 mV
     - 146.4 mV
     - 2.92, 5.19 mV
     - 5.3e-06
     - 234 s
   * - ss_cold
     - low-voltage, 0.9 V
     - 6.296 ns
     - 6.402 ns
     - 1.69%
     - 190.0 mV
     - 191.2 mV
     - 1.76, 5.11 mV
     - 1.4e-06
     - 217 s
   * - sf_cold
     - fast, 1.08 V
     - 2.526 ns
     - 2.565 ns
     - 1.53%
     - 139.5 mV
     - 141.3 mV
     - 3.09, 5.30 mV
     - 9.1e-06
     - 225 s
   * - sf_cold
     - low-voltage, 0.9 V
     - 4.634 ns
     - 4.712 ns
     - 1.68%
     - 180.4 mV
     - 181.1 mV
     - 1.86, 5.20 mV
     - 2.2e-06
     - 211 s
   * - fs_hot
     - fast, 1.08 V
     - 2.741 ns
     - 2.756 ns
     - 0.55%
     - 140.7 mV
     - 142.4 mV
     - 4.73, 5.32 mV
     - 3.5e-05
     - 195 s
   * - fs_hot
     - low-voltage, 0.9 V
     - 4.403 ns
     - 4.413 ns
     - 0.24%
     - 183.4 mV
     - 184.9 mV
     - 3.47, 5.21 mV
     - 9.1e-06
     - 187 s
   * - ff_hot
     - fast, 1.32 V
     - 1.651 ns
     - 1.654 ns
     - 0.14%
     - 162.1 mV
     - 163.5 mV
     - 7.00, 5.54 mV
     - 2.9e-04
     - 216 s
   * - ff_hot
     - low-voltage, 1.32 V
     - 1.932 ns
     - 1.931 ns
     - 0.03%
     - 252.6 mV
     - 254.6 mV
     - 7.00, 5.54 mV
     - 2.9e-04
     - 226 s

The worst error is 1.69% at ss_cold in low-voltage mode. The model runs long by 2 to 107 ps in every run
but ff_hot in low-voltage mode, where it is 1 ps short, and its split is 0.7 to 2.4 mV larger than the
read's. On the synthesised rom_ctrl we split the read's access into its stages at ss_cold in low-voltage
mode. CLK to wordline and
wordline to SAE_N agree with the decoder and replica decks within 20 ps, and 105 of the 110 ps lie
between SAE_N and DOUT (1.33 ns in the read, 1.43 ns from the sense deck's fit). The sense deck takes
SAE_N from a kit buffer and has estimated wire for bitlines rather than a column. The ten runs of CI took
36 minutes of ngspice CPU in all. At tt and ff_hot both modes run at one supply, so their offsets are the same
draws.

The offset mean is positive at every corner, from 1.8 mV at ss_cold to 7.0 mV at ff_hot, so the
amplifiers of the extracted row lean towards reading 0 by a third of a sigma to 1.3 sigma. The offset row
judges the sigma alone. The model takes the mean into ``p_wrong``, which is largest at ff_hot (2.9e-4 at
25 mV, or 0.23 wrong decisions expected in the 800 that the decisions bench makes in 100 samples).

Planted fault
-------------

``make fault-latch-model`` runs the bench at tt, 0.9 V, low-voltage mode on the clone and on a copy with
``tests/faults/latch_minimum_size.patch`` applied, and fails unless the copy's offset sigma is at least
twice the clone's. It ran once, on two cores, in 3.3 minutes (6.2 minutes of CPU). Both runs simulate the
extracted row of their own layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - Clone
     - Latch pair at minimum size
   * - ``offset_sigma_mv``
     - 5.18
     - 23.96
   * - ``offset_mean_mv``
     - 2.51
     - -0.94
   * - ``p_wrong`` at 25 mV
     - 3.5e-6
     - 0.149
   * - ``wrong_expected`` in 800 decisions
     - 0.0028
     - 118.8
   * - ``tau_ns``
     - 0.058
     - 0.102
   * - ``access_error_pct``
     - 1.00
     - 1.33

The smaller latch also loads the bitlines less, so the patched read develops 226 mV against 183 mV and
reads faster. The model still follows it within 1.4%.
