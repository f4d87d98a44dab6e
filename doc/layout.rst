Layout of sa_row
================

sa_row holds the eight sense amplifiers side by side, one per bit pair, at a pitch of 8 um. The row is
68 um wide (the eight amplifiers and a 2 um end on each side for the supply straps) and 43.15 um tall.
``layout/sa_row.tcl`` draws it in Magic with the kit's device generators and writes
``build/layout/sa_row.gds``::

   make layout

which runs ``magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout/sa_row.tcl``. Every device is a generated ``sg13_lv_nmos`` or ``sg13_lv_pmos`` with the
generator's own vias switched off. The script adds a short Metal1 leg and a via on each terminal, on
the side away from the gate contacts, because the generator's vias on 0.3 um devices break the Metal1
and Via1 spacing rules.

.. image:: sa_row_layout.png

The plot comes from the built GDS, through ``scripts/plot_layout.py`` under KLayout, which ``make plots``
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
   * - 42.15 to 43.15
     - VSS rail at 42.55
     - substrate ties
   * - 38.0 to 42.15
     - enable head, NMOS
     - MN6 and MNI2
   * - 37.2 to 38.0
     - VDD rail at 37.6
     - well ties of the upper well
   * - 33.25 to 37.2
     - enable head, PMOS
     - MP5 and MPI2
   * - 28.25 to 33.25
     - pass-gates
     - MP1 and MP2, with the ENSAII bar above them
   * - 22.05 to 28.25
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
of each latch row. A channel holds one DL bar and one DLB bar with an empty track between them.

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
     - DLB 26.3, DL 27.4, pass-gate pads 27.95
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
- every latch strip and gate stub runs on to the far track of its channel, so DL and DLB reach equally
  deep and each crosses the other's bar;
- DL and DLB bars never lie on neighbouring tracks, which keeps their mutual capacitance (counted twice
  in the latch's differential load) small.

Balance
-------

A bar takes on the coupling of whatever lies beside it, so the two bars of one channel differ even when
they are equally long. The first drawing put the VS bar on the top track of channel d, 1.1 um from the
DLB bar and 2.2 um from the DL bar, and the upper bar of channel a under the pass-gate bars. In every
amplifier DLB then carried 0.29 to 0.31 fF more than DL and VS coupled 0.12 fF more to DLB. We took VS
out of the channel as described above, swapped the bars of channel a and moved the pass-gates 0.315 um
outwards so that DL and DLB need no bar on the pass track. Channel a lost a track, and the row is 0.55 um
lower. The orders of the four channels were picked from the extraction so that what each bar lies next
to is shared out between DL and DLB. Two trims even out the rest: the inner VS bar runs 0.25 um beyond
its strips towards the DLB bar above it, and the DLB bar of channel b runs 0.15 um beyond the strips at
each end. Both are set at the top of ``layout/sa_row.tcl``.

``make balance`` extracts the row (``signoff extract signoff/sense_row.toml sa_row``) and runs
``scripts/row_balance.py`` on it. The script sums every capacitor on each net and fails when DL and DLB
of any amplifier differ by more than 0.05 fF, when VS couples to them more than 0.02 fF apart, or when a
net, an amplifier or a line of the netlist cannot be read. The figures below come from that run at
f81bef2, in fF, with the first drawing (ab4b2a1) beside them. Amplifiers 1 to 6 read alike.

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
     - 10.432
     - 10.431
     - -0.000
     - 1.186
     - 1.185
     - 2.048
     - 1.642
     - 4.653
   * - 1 to 6
     - 10.418
     - 10.416
     - -0.003
     - 1.186
     - 1.185
     - 2.048
     - 1.642
     - 4.653
   * - 7
     - 10.430
     - 10.434
     - +0.004
     - 1.186
     - 1.185
     - 2.048
     - 1.642
     - 4.653
   * - 0, first drawing
     - 10.012
     - 10.307
     - +0.296
     - 1.004
     - 1.126
     - 2.042
     - 1.617
     - 4.635
   * - 7, first drawing
     - 10.005
     - 10.313
     - +0.308
     - 1.004
     - 1.126
     - 2.042
     - 1.617
     - 4.634

The balanced row carries more wiring on DL (10.43 against 10.01 fF) and on VS (7.83 against 7.56 fF),
where 0.24 fF of the 0.27 fF is coupling to DL and DLB. The order row on the extracted row moved by 0.1 to 0.5 ps (61.8 ps
at ff_hot against 61.9 ps), and the resolve row by at most 5 ps.

The lean was not what made the offset mean positive. With mismatch off and an 11-step bisection
(scratch copies of ``bench/offset.spice``, not kept), amplifier 0 read +2.28 mV on the first drawing and
+2.49 mV on the balanced row at tt, 0.9 V, -40 C, and +7.12 and +6.80 mV at ff_hot. Without the out_row
load the same runs read -0.15 and +0.05 mV at tt and +0.24 and -0.08 mV at ff_hot, and with DL and DLB
swapped at the out_row inputs the 7-step bench read -2.54 mV. The mean therefore comes from the
out_latch input, which loaded DL and DLB according to its stored bit (0 after reset in the bench), and
the old wiring lean was worth about 0.2 to 0.3 mV of it. Each out_latch input NMOS now sits at the foot
of its stack, and the offset mean of the model bench's 64 amplifiers is within 0.25 mV of zero at every
corner (see the design review, R4-2).

Sign-off's extraction of the balanced row gives DL and DLB 10.43 fF of wiring, VS 7.83 fF, ENSAI
19.5 fF and ENSAII 5.05 fF for amplifier 0, each summed over its ground and coupling capacitors. The
sense_amp schematic, which the coupling bench and the replica simulate, carries these as its estimated
wire loads: ENSAI to VS (2.05 fF), ENSAI to ENSAII (1.64 fF) and DL to DLB (4.65 fF) as coupling
capacitors, and the rest of each net to VSS (5.78 fF on DL, DLB and VS, 15.85 fF on ENSAI and 3.41 fF on
ENSAII). Its finger counts are those of the drawing. ENSAIB (3.8 fF) and the row's share of BL and BLB
(2.6 fF each) have no load in the schematic. The first estimates were 2 fF on DL and DLB and 1 fF on the
other nodes, and the first drawing's were 10, 10, 7.5, 20 and 5 fF, all to VSS.

Ties and rails
--------------

Five rails of 0.8 um run the full width of the row in Metal1 and Metal2 with a Via1 row between them.
Each has a tap row under it: substrate ties under the two VSS rails (13.1 um and 42.55 um) and well ties
under the three VDD rails (0.6 um, 21.65 um and 37.6 um). Every NMOS lies within 6 um of a substrate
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

The figures below come from ``signoff run signoff/sense_row.toml`` on the balanced row at f81bef2. The
whole run took 11 s of wall time and 30 s of CPU time, with KLayout's DRC on one thread and the planted
fault included. The first drawing (ab4b2a1) read 0.307, 0.856 and 0.260 ns in the same run.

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
     - 139 devices and 35 ports match
   * - resolve, tt (1.2 V, 27 C)
     - at most 1 ns
     - 0.309 ns
   * - resolve, ss_cold (0.9 V, -40 C)
     - at most 1 ns
     - 0.861 ns
   * - resolve, ff_hot (1.32 V, 125 C)
     - at most 1 ns
     - 0.261 ns

With the 2.5 um tail of the first drawing the row read 0.333, 0.947 and 0.281 ns. The same bench on the
schematic of sa_row without wire loads (``signoff sim signoff/sense_row.toml sense_row --schematic``, 2.5 um
tail) read 0.232 ns at tt, 0.638 ns at ss_cold and 0.194 ns at ff_hot, so the wiring of ENSAI, VS and the
latch nodes costs about 0.3 ns at ss_cold.

In ``signoff/kousa.toml`` sa_row has its layout with ``parasitics = "c"``, so the read, offset and
decisions benches simulate the extracted row and its wiring replaces the estimated loads. The coupling
bench and the replica still use the sense_amp schematic with its estimates. The schematic of sa_row that
LVS compares is sense_amp netlisted a second time with ``set lvs_ignore 1``, which leaves out the eight
wire loads marked ``lvs_ignore=open``.

Planted fault
-------------

``tests/faults/no_substrate_ties.patch`` leaves out the substrate ties under both VSS rails. On a copy
of the balanced row with the patch applied, the kit's DRC reported 88 LU.b markers and LVS found the
bodies of all 48 NMOS (parallel halves merged) on an untied substrate. On the first drawing the resolve
row still passed with the patch. It is a ``[[fault]]`` of ``signoff/sense_row.toml`` aimed at the
project's own LU.b check (``make rules``), which reports all 88 N+ areas of the row beyond 20 um of a tie.
On the clean row the worst N+ point lies 5.35 um from a tie.

``tests/faults/latch_minimum_size.patch`` draws every latch half at the kit's minimum size, in the
schematic and in the script. It is a ``[[fault]]`` of ``signoff/kousa.toml`` aimed at offset_sigma. On
the balanced row (f81bef2) a 10-sample offset run of its extracted row read 35.8 mV (tt, 0.9 V, -40 C,
no sample beyond the bisection's 64 mV), against 25.9 mV on the first drawing. The patched row passes
the kit's DRC and LVS, and its resolve row misses at ss_cold (1.25 ns against 1 ns).
