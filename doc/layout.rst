Layout of sa_row
================

sa_row holds the eight sense amplifiers side by side, one per bit pair, at a pitch of 8 um. The row is
68 um wide (the eight amplifiers and a 2 um end on each side for the supply straps) and 43.7 um tall.
``layout/sa_row.tcl`` draws it in Magic with the kit's device generators and writes
``build/layout/sa_row.gds``::

   make layout

which runs ``magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout/sa_row.tcl``. Every device is a generated ``sg13_lv_nmos`` or ``sg13_lv_pmos`` with the
generator's own vias switched off. The script adds a short Metal1 leg and a via on each terminal, on
the side away from the gate contacts, because the generator's vias on 0.3 um devices break the Metal1
and Via1 spacing rules.

.. image:: sa_row_layout.png

The plot comes from the GDS built at 5d025b1, through ``scripts/plot_layout.py`` under KLayout, which ``make plots``
runs with the other datasheet plots.

Pitch
-----

The amplifier pitch is the pitch of one bit pair. The widest band of an amplifier is the latch row: six
slots of 1.3 um for a dummy, the four halves and a second dummy, 7.5 um in all, so 8 um is the smallest
round pitch that keeps the rows of neighbouring amplifiers apart. The 16 by 8 array would draw its
columns at 4 um. When the array grows to 64 columns with the 4:1 column mux, the same amplifier sits
under four column pairs, and a column becomes 1 um wide, which still holds the one-NMOS cell and a
Metal2 bitline.

Floorplan of one amplifier
--------------------------

Each band is a row of devices or a channel of Metal3 tracks. Rows have their gate contacts on one side
and their source and drain strips (Metal2) on the other, so a strip can always run straight to its track
or through to a rail. Metal4 columns join the channels and carry BL, BLB, DL and DLB to the edges.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Height (um)
     - Band
     - Contents
   * - 42.7 to 43.7
     - VSS rail at 43.1
     - substrate ties
   * - 38.55 to 42.7
     - enable head, NMOS
     - MN6 and MNI2
   * - 37.75 to 38.55
     - VDD rail at 38.15
     - well ties of the upper well
   * - 33.8 to 37.75
     - enable head, PMOS
     - MP5 and MPI2
   * - 28.8 to 33.8
     - pass-gates
     - MP1 and MP2, with the ENSAII bar above them
   * - 22.05 to 28.8
     - latch PMOS
     - ABBA row of MP3 and MP4 halves between channels b and a
   * - 21.25 to 22.05
     - VDD rail at 21.65
     - well ties of the upper well
   * - 13.5 to 21.25
     - latch NMOS
     - ABBA row of MN2 and MN3 halves between channels d and c
   * - 12.7 to 13.5
     - VSS rail at 13.1
     - substrate ties
   * - 5.9 to 12.7
     - tail
     - SAE_N line at 6.3, MNI1 on the centre line and MN1 in two mirrored halves
   * - 0 to 5.9
     - first inverter
     - MPI1 on the centre line, VDD rail at 0.6 with the well ties of the lower well

The latch nodes are joined in four channels of Metal3 tracks at a pitch of 0.55 um, one on each side
of each latch row. A channel holds one DL bar and one DLB bar with an empty track between them, and
channel a has a second empty track between its DL bar and the pass-gate pads.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Channel
     - Tracks, bottom up (um)
     - Neighbours
   * - d, under the NMOS row
     - DL 13.95, DLB 15.05, VS pads 16.15
     - VSS rail below, NMOS strips above
   * - c, over the NMOS row
     - DLB 19.7, DL 20.8
     - NMOS gates below, VDD rail above
   * - b, under the PMOS row
     - DLB 22.5, DL 23.6
     - VDD rail below, PMOS strips above
   * - a, over the PMOS row
     - DLB 26.3, DL 27.4, pass-gate pads 28.5
     - PMOS gates below, pass-gates above

MP5, MN6 and the second inverter sit next to the pass-gates, so ENSAII stays short (5.1 fF of wiring). ENSAI, which the 6 um MPI1 drives, is the net that runs the
height of the amplifier instead.

Common centroid and symmetry
----------------------------

The latch NMOS row reads, from left to right, a dummy, MN2A, MN3A, MN3B, MN2B and a dummy, and the
PMOS row above it has the same order with MP3 for MN2 and MP4 for MN3. The dummies are full devices of
the halves' size, with gate, source and drain on the row's rail (VSS below, VDD above), so LVS drops
them. The contacts of the four halves read VS DL, DLB VS, VS DLB, DL VS (VDD in place of VS in the PMOS
row). Each latch node then has one supply neighbour and one neighbour on the other latch node, and the
row is a mirror image about the amplifier's centre.

The wiring keeps DL and DLB alike, because any difference in what they couple to becomes an offset:

- the pass-gates are mirrored about the centre with BL and BLB outside, and the inner contact of each
  sits right over its DL or DLB column, so the latch node drops straight down and only BL steps out,
  on a short pad, to its column;
- every net that moves while the latch decides (ENSAI, VS, SAE_N) runs on the centre line or on
  mirrored columns, and its bars cross DL and DLB, or BL and BLB, equally often;
- VS has no bar in channel d. The inner VS strips meet on a short bar over the centre and drop on a
  centre column, and each outer strip steps out to its own column, so VS crosses each latch bar once,
  on the centre column;
- every latch strip and NMOS gate stub runs on to the far track of its channel, so DL and DLB reach
  equally deep and each crosses the other's bar. The PMOS gate stubs stop at their own bar, because
  DLB's outer stubs, carried up to the DL bar of channel a, coupled to the next amplifiers' DLB and
  to VDD;
- DL and DLB bars never lie on neighbouring tracks.

The empty tracks do not make the mutual capacitance of DL and DLB (counted twice in the latch's
differential load) small. It is 4.41 fF at 5d025b1, 44% of each node's 10.11 fF, against 4.63 fF on
the first drawing and 4.65 fF on the previous one, because the two nodes' strips, stubs and columns run
side by side and cross. The empty tracks are worth about 1.8 fF of it: a copy of the script at 5d025b1
with every DL and DLB bar on neighbouring tracks extracted 6.19 fF.

Balance
-------

A bar takes on the coupling of whatever lies beside it, so the two bars of one channel differ even when
they are equally long. The first drawing (ab4b2a1) put the VS bar on the top track of channel d, 1.1 um
from the DLB bar and 2.2 um from the DL bar, and in every amplifier DLB carried 0.29 to 0.31 fF more
than DL. The second drawing (f81bef2, unchanged up to efff5d5) took VS out of the channel as described
above and trimmed two bars until DL and DLB carried the same total within 0.004 fF. That total hid leans
that cancelled each other. DLB took 0.12 to 0.13 fF more of VDD, while DL took 0.05 fF more of each
bitline, 0.036 fF more of ENSAII and 0.026 fF more of VSS. A net that moves while the latch decides is
worth more or less offset per femtofarad than a supply (see below), so such a trade cancels only as far
as the worths happen to match, and we now balance each net on its own.

The present drawing (5d025b1) changes only the routing:

- channel a has an empty track under the pass-gate pads, so the row is 0.55 um taller;
- the DL bar of channel a ends just past the latch columns instead of running on under the pass-gates
  and the BL and BLB pads, where it took on ENSAII and the bitlines;
- the PMOS gate stubs stop at their own bar (see above);
- every latch bar has its own trim, set at the top of ``layout/sa_row.tcl``. The DLB bar of channel c
  runs 0.3 um further towards the dummies' VSS, the DL bar of channel b 0.3 um further towards the outer
  VDD strips, and the DL bar of channel a stops 0.7 um short of the outer gates. The inner VS bar runs
  0.15 um past its strips.

``make balance`` extracts the row (``signoff extract signoff/sense_row.toml sa_row``) and runs
``scripts/row_balance.py`` on it. The script sums every capacitor on each net and fails, in any
amplifier, when:

- DL and DLB differ by more than 0.05 fF in all;
- VS couples to them more than 0.02 fF apart;
- a net's coupling to DL and its mirror's coupling to DLB are more than 0.02 fF apart.

The mirror is taken about the amplifier's centre line, as the drawing is. BL mirrors to BLB, and the nets
that run on the centre line or on mirrored columns (VS, ENSAI, ENSAII, ENSAIB, SAE_N, VDD, VSS) mirror to
themselves. DL and DLB couple to each other alike both ways, so that pair is left out. The amplifiers are
placed side by side as copies, not as mirror images, so a net of the amplifier one number higher mirrors to
the mirrored net of the one a number lower. For example, DL of amplifier 4 couples to DL of amplifier 3, and
the script compares that with the coupling of DLB of amplifier 2 to DLB of amplifier 3. At the ends of
the row the mirrored amplifier is missing, and its coupling counts as zero. The script also fails when a
net, an amplifier or a line of the netlist cannot be read, and when a net couples to the latch while its
mirror inside the row has no capacitance at all.

The figures below come from that run at 5d025b1, in fF, with the previous drawing (efff5d5) beside them.
Amplifiers 1 to 6 read alike.

.. list-table::
   :header-rows: 1

   * - Amplifier
     - C(DL)
     - C(DLB)
     - DLB - DL
     - VS to DL
     - VS to DLB
     - ENSAI to VS
     - ENSAI to ENSAII
     - DL to DLB
   * - 0
     - 10.112
     - 10.124
     - +0.012
     - 1.182
     - 1.184
     - 2.048
     - 1.642
     - 4.412
   * - 1 to 6
     - 10.096
     - 10.113
     - +0.018
     - 1.182
     - 1.184
     - 2.048
     - 1.642
     - 4.412
   * - 7
     - 10.110
     - 10.126
     - +0.016
     - 1.182
     - 1.184
     - 2.048
     - 1.642
     - 4.412
   * - 1 to 6, efff5d5
     - 10.418
     - 10.416
     - -0.003
     - 1.186
     - 1.185
     - 2.048
     - 1.642
     - 4.653

The second table gives, for each pair, the coupling of the second net to DLB less that of the first net
to DL. A name with +1 or -1 is a net of the amplifier one number higher or lower. ENSAIB and the
neighbours' ENSAI, at most 0.002 fF in either drawing, are left out.

.. list-table::
   :header-rows: 1

   * - Net to DL, net to DLB
     - Amplifier 0
     - 1 to 6
     - 7
     - 1 to 6, efff5d5
   * - VDD
     - -0.007
     - -0.001
     - +0.008
     - +0.125
   * - VSS
     - -0.014
     - +0.001
     - +0.001
     - -0.026
   * - BL, BLB
     - +0.017
     - +0.017
     - +0.017
     - -0.051
   * - BLB, BL
     - +0.017
     - +0.017
     - +0.017
     - -0.051
   * - ENSAII
     - -0.014
     - -0.014
     - -0.014
     - -0.036
   * - VS
     - +0.002
     - +0.002
     - +0.002
     - -0.001
   * - ENSAI
     - +0.001
     - +0.001
     - +0.001
     - +0.003
   * - SAE_N
     - +0.000
     - -0.000
     - -0.001
     - -0.000
   * - DL+1, DLB-1
     - -0.018
     - -0.002
     - +0.016
     - +0.016
   * - DL-1, DLB+1
     - +0.016
     - -0.002
     - -0.018
     - +0.016
   * - DLB-1, DL+1
     - +0.012
     - +0.000
     - -0.012
     - +0.000

The largest difference left is the coupling to the one neighbour of each end amplifier, 0.018 fF. In
the previous drawing DLB's carried stubs made it 0.027 fF. Inside the row the bitlines lean 0.017 fF
towards DLB and ENSAII 0.014 fF towards DL. The balanced row carries less wiring on DL (10.11 against
10.43 fF), and the resolve row is up to 11 ps faster (see Sign-off). On amplifier 0 the order bench read
62.0 ps at ff_hot (61.9 ps on efff5d5) and 68.2 ps at sf_cold, both in fast mode.

What a lean is worth
--------------------

``make lean-offset`` adds 0.1 fF from DL to one net at a time on a copy of the extracted row and runs a
copy of the offset bench that bisects to 8 uV, on amplifier 0 without mismatch at tt, 0.9 V and -40 C.
At 5d025b1 it read:

.. list-table::
   :header-rows: 1

   * - 0.1 fF more from DL to
     - Offset (mV)
     - Change (mV)
     - Per fF (mV)
   * - nothing
     - -0.237
     -
     -
   * - ENSAI
     - -2.558
     - -2.321
     - -23.2
   * - ENSAII
     - -1.098
     - -0.861
     - -8.6
   * - VS
     - +0.708
     - +0.944
     - +9.4
   * - VDD or VSS
     - -0.797
     - -0.560
     - -5.6
   * - BLB
     - -0.784
     - -0.547
     - -5.5
   * - SAE_N
     - +0.023
     - +0.259
     - +2.6
   * - BL
     - -0.414
     - -0.178
     - -1.8

A supply, and BLB, act as a plain load on DL. ENSAI, ENSAII and VS move while the latch decides and
count for more than a load, VS with the other sign. SAE_N and BL, which the pass-gate joins to DL, count
for less. The 0.02 fF of
the mirror check is therefore worth at most 0.46 mV (on ENSAI) and 0.19 mV on any other net, against an
offset sigma of 4 to 5 mV. A 0.05 fF lean of the total is worth about 0.28 mV as a plain load.

Without mismatch the same bench reads amplifier 0 at -0.24 mV on 5d025b1 and -0.08 mV on efff5d5 (a copy
of efff5d5 with the lean-offset target added). At ss_cold it read -0.21 and -0.05 mV, and at ff_hot -0.31
and -0.02 mV. Weighted by the table, with the neighbours' nets counted as plain loads, the leans of
amplifier 0 come to about -0.06 mV on 5d025b1 and +0.16 mV on efff5d5, most of the latter from DLB0's
coupling to DLB1. So about 0.2 mV of amplifier 0's offset does not come from the wiring lean, and the
previous drawing's leans happened to cancel it.

The lean was never what made the offset mean positive. With mismatch off, on the first drawing and on
f81bef2, amplifier 0 read +2.28 and +2.49 mV at tt, 0.9 V, -40 C and +7.12 and +6.80 mV at ff_hot (an
11-step bisection on scratch copies of ``bench/offset.spice``, not kept). Without the out_row load the
same runs read -0.15 and +0.05 mV at tt and +0.24 and -0.08 mV at ff_hot. The mean came from the
out_latch input, which loaded DL and DLB according to its stored bit. Each out_latch input NMOS now sits
at the foot of its stack (see the design review, R4-2).

The extraction at 727d844 (MP5 at 0.9 by 0.15 um) gives amplifier 0 10.11 fF of wiring on DL and
10.12 fF on DLB, VS 7.81 fF, ENSAI 19.62 fF and ENSAII 5.02 fF, each summed over its ground and coupling
capacitors. The sense_amp schematic, which the coupling bench and the replica simulate, carries these as
its estimated wire loads: ENSAI to VS (2.05 fF), ENSAI to ENSAII (1.61 fF) and DL to DLB (4.41 fF) as
coupling capacitors, and the rest of each net to VSS (5.70 fF on DL, 5.71 fF on DLB, 5.77 fF on VS,
15.96 fF on ENSAI and 3.41 fF on ENSAII). Its finger counts are those of the drawing. The narrower MP5 of
2927ccf (0.7 by 0.13 um) leaves ENSAI with 19.52 fF, ENSAII with 4.96 fF and 1.57 fF between them, and
every other figure above as it was; the schematic keeps the loads of 727d844, which are within 0.1 fF of
these. ENSAIB (3.8 fF)
and the row's share of BL and BLB (2.5 fF each) have no load in the schematic.

Ties and rails
--------------

Five rails of 0.8 um run the full width of the row in Metal1 and Metal2 with a Via1 row between them.
Each has a tap row under it: substrate ties under the two VSS rails (13.1 um and 43.1 um) and well ties
under the three VDD rails (0.6 um, 21.65 um and 38.15 um). Every NMOS lies within 6 um of a substrate
tie, well inside the 20 um of LU.b. The rails of each supply meet in 0.6 um Metal4 straps at both ends
of the row. There is one ground, VSS, which is also the substrate.

Ports
-----

Every port is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Port
     - Layer
     - Place
   * - BL0 to BL7, BLB0 to BLB7
     - Metal4
     - top edge, 2 um either side of each amplifier's centre
   * - DL0 to DL7, DLB0 to DLB7
     - Metal4
     - bottom edge, 1.2 um either side of each amplifier's centre
   * - SAE_N
     - Metal3
     - left end of the line at 6.3 um
   * - VDD, VSS
     - Metal1
     - left ends of the rails at 21.65 um and 13.1 um

Device sizes
------------

The sizes are those of the sense_amp schematic and stand at the top of the script, one line per device.
A change of size is an edit of that line, and the rows move to fit. MPI1 is drawn with an even number of
fingers of at most 3 um, so its ENSAI contacts stay on the centre line, and MN1 is two mirrored halves of
two fingers each. The tail band is drawn for 3 um fingers whatever MN1's size, so MN1 can grow to 6 um
in place. With MN1 at 6 um, MPI1 at 9 um and MP5 at 2.6 um the balanced row passed the kit's DRC, and
every latch half at the kit's minimum size (0.15 um by 0.13 um) passed it too (run on copies of the
script at f81bef2, with LVS reporting only the changed sizes in the first and matching in the second,
where the schematic is patched as well).

Sign-off
--------

``signoff/sense_row.toml`` judges the drawn row: the kit's KLayout DRC deck, LVS of the extracted row
against ``build/cells/sa_row.spice``, and one row on sa_row alone. Its bench, ``bench/sense_row.spice``,
charges floating 8 fF bitlines 25 mV apart with alternating sign, fires SAE_N through a kit buffer and
loads each latch node with the gates of one out_latch input. It prints the worst time over the eight
amplifiers from SAE_N falling through VDD/2 to the latch differential reaching VDD/2. A wrong or
unresolved bit prints 1 us, which fails the row.

The figures below come from ``signoff run signoff/sense_row.toml`` at 5d025b1. The whole run took 18 s
of wall time and 51 s of CPU time, with KLayout's DRC on one thread and the planted fault included. The
previous drawing (efff5d5) read 0.309, 0.861 and 0.261 ns in the same run, and in the run at f81bef2 the
first drawing (ab4b2a1) read 0.307, 0.856 and 0.260 ns.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Check or row
     - Limit
     - Result
   * - DRC, kit deck
     - 0 errors
     - 0
   * - LVS
     - match
     - 136 devices and 35 ports match
   * - resolve, tt (1.2 V, 27 C)
     - at most 1 ns
     - 0.305 ns
   * - resolve, ss_cold (0.9 V, -40 C)
     - at most 1 ns
     - 0.850 ns
   * - resolve, ff_hot (1.32 V, 125 C)
     - at most 1 ns
     - 0.258 ns

With the 2.5 um tail of the first drawing the row read 0.333, 0.947 and 0.281 ns. The same bench on the
schematic of sa_row without wire loads (``signoff sim signoff/sense_row.toml sense_row --schematic``, 2.5 um
tail) read 0.232 ns at tt, 0.638 ns at ss_cold and 0.194 ns at ff_hot, so the wiring of ENSAI, VS and the
latch nodes costs about 0.3 ns at ss_cold.

In ``signoff/kousa.toml`` sa_row has its layout with ``parasitics = "c"``, so the read, offset and
decisions benches simulate the extracted row and its wiring replaces the estimated loads. The coupling
bench and the replica still use the sense_amp schematic with its estimates. The schematic of sa_row that
LVS compares is sense_amp netlisted a second time with ``set lvs_ignore 1``, which leaves out the eight
wire loads marked ``lvs_ignore=open``.

Note that a change to the drawing can change the order in which the extraction lists the devices, and
each mismatch seed then lands on other devices. The redrawn row (5d025b1) lists them in another order
than efff5d5. Its offset_sigma_short read 3.81 mV on the ten seeds against 5.77 mV at efff5d5, and
5.77 mV again with the same netlist's devices put back in efff5d5's order (a copy of the offset bench
on the reordered netlist, not kept). On 50 seeds offset_sigma read 4.04 mV at -40 C and at 125 C
(tt, 0.9 V), against 4.67 and 4.57 mV in the CI run on 55ea502. A sigma over ten or 50 seeds can move
that far with the draws alone, so such a change says nothing about the amplifier. A new size of MP5
reorders the devices too: on the same 50 seeds the offset sigma at -40 C read 4.04, 4.92, 6.12 and
4.94 mV with MP5 at 0.9 by 0.13, 0.9 by 0.14, 0.9 by 0.15 and 0.7 by 0.13 um (failure notes, "Order gap
short at the cold end of the fast corner").

Planted fault
-------------

``tests/faults/no_substrate_ties.patch`` leaves out the substrate ties under both VSS rails. On a copy
of the balanced row with the patch applied, the kit's DRC reported 88 LU.b markers and LVS found the
bodies of all 48 NMOS (parallel halves merged) on an untied substrate. On the first drawing the resolve
row still passed with the patch. It is a ``[[fault]]`` of ``signoff/sense_row.toml`` aimed at the
project's own LU.b check (``make rules``), which reports all 88 N+ areas of the row beyond 20 um of a tie.
On the clean row the worst N+ point lies 5.35 um from a tie.

``tests/faults/latch_minimum_size.patch`` draws every latch half at the kit's minimum size, in the
schematic and in the script. It is a ``[[fault]]`` of ``signoff/kousa.toml`` aimed at
offset_sigma_short, the ten-seed offset row. At f81bef2 the patched row read 35.8 mV there (tt, 0.9 V,
-40 C, no sample beyond the bisection's 64 mV), against 25.9 mV on the first drawing. At 5d025b1 it
reads only 10.01 mV, so the fault fails its row by 0.01 mV. The devices are in another order there
(see Sign-off): with them put back in the order of the patched efff5d5 the same seeds read 35.77 mV,
and 50 seeds in their own order read 23.9 mV (copies of the offset bench, not kept). On the present tree
(2927ccf, MP5 at 0.7 by 0.13 um) the sign-off run's fault reads 26.6 mV there. The patched row
passes the kit's DRC and LVS, and its resolve row misses at ss_cold (1.18 ns against 1 ns at 5d025b1,
1.25 ns at f81bef2).
