Layout of sa_row
================

sa_row holds the eight sense amplifiers side by side, one per bit pair, at a pitch of 8 um. The row is
68 um wide (the eight amplifiers and a 2 um end on each side for the supply straps) and 44.1 um tall.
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
   * - 43.1 to 44.1
     - VSS rail at 43.5
     - substrate ties
   * - 39.0 to 43.1
     - enable head, NMOS
     - MN6 and MNI2
   * - 38.1 to 39.0
     - VDD rail at 38.55
     - well ties of the upper well
   * - 33.8 to 38.1
     - enable head, PMOS
     - MP5 and MPI2
   * - 28.8 to 33.8
     - pass-gates
     - MP1 and MP2, with the ENSAII bar above them
   * - 22.1 to 28.8
     - latch PMOS
     - ABBA row of MP3 and MP4 halves, and the channel that takes BL, BLB, DL and DLB from the
       pass-gates
   * - 21.2 to 22.1
     - VDD rail at 21.65
     - well ties of the upper well
   * - 13.5 to 21.2
     - latch NMOS
     - ABBA row of MN2 and MN3 halves, with the DL, DLB and VS bars below it
   * - 12.7 to 13.5
     - VSS rail at 13.1
     - substrate ties
   * - 5.9 to 12.7
     - tail
     - SAE_N line at 6.3, MNI1 on the centre line and MN1 in two mirrored halves
   * - 0 to 5.9
     - first inverter
     - MPI1 on the centre line, VDD rail at 0.6 with the well ties of the lower well

MP5, MN6 and the second inverter sit next to the pass-gates, so ENSAII stays short (5.2 fF of wiring). ENSAI, which the 6 um MPI1 drives, is the net that runs the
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

- the pass-gates are mirrored about the centre, with BL and BLB outside and DL and DLB inside;
- every net that moves while the latch decides (ENSAI, VS, SAE_N) runs on the centre line or on two
  mirrored columns, and its bars cross DL and DLB, or BL and BLB, equally often;
- a DLB bar is as long as the DL bar of its channel, and each node's strips run as deep as the other's;
- DL and DLB bars never lie on neighbouring tracks, which keeps their mutual capacitance (counted twice
  in the latch's differential load) small.

Sign-off's extraction of the row (``signoff extract signoff/sense_row.toml sa_row``, 5 um tail) gives DL
10.0 fF and DLB 10.3 fF of wiring, VS 7.6 fF, ENSAI 19.9 fF and ENSAII 5.2 fF for bit 0, each summed over
its ground and coupling capacitors. The sense_amp schematic, which the coupling bench and the replica
simulate, carries these as its estimated wire loads (10, 10, 7.5, 20 and 5 fF). The first estimates were
2 fF on DL and DLB and 1 fF on the other nodes.

Ties and rails
--------------

Five rails of 0.8 um run the full width of the row in Metal1 and Metal2 with a Via1 row between them.
Each has a tap row under it: substrate ties under the two VSS rails (13.1 um and 43.5 um) and well ties
under the three VDD rails (0.6 um, 21.65 um and 38.55 um). Every NMOS lies within 6 um of a substrate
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
in place. With MN1 at 6 um, MPI1 at 9 um and MP5 at 2.6 um the row passed the kit's DRC, and the latch
NMOS halves at the kit's minimum size (0.15 um by 0.13 um) passed it too (run on copies of the script,
with LVS reporting only the changed sizes).

Sign-off
--------

``signoff/sense_row.toml`` judges the drawn row: the kit's KLayout DRC deck, LVS of the extracted row
against ``build/cells/sa_row.spice``, and one row on sa_row alone. Its bench, ``bench/sense_row.spice``,
charges floating 8 fF bitlines 25 mV apart with alternating sign, fires SAE_N through a kit buffer and
loads each latch node with the gates of one out_latch input. It prints the worst time over the eight
amplifiers from SAE_N falling through VDD/2 to the latch differential reaching VDD/2. A wrong or
unresolved bit prints 1 us, which fails the row.

The figures below come from ``signoff run signoff/sense_row.toml`` on the extracted layout with the 5 um
tail. The whole run took 11 s of wall time and 30 s of CPU time, with KLayout's DRC on one thread and the
planted fault included.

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
     - 0.311 ns
   * - resolve, ss_cold (0.9 V, -40 C)
     - at most 1 ns
     - 0.871 ns
   * - resolve, ff_hot (1.32 V, 125 C)
     - at most 1 ns
     - 0.262 ns

With the 2.5 um tail of the first drawing the row read 0.333, 0.947 and 0.281 ns. The same bench on the
schematic of sa_row without wire loads (``signoff sim signoff/sense_row.toml sense_row --schematic``, 2.5 um
tail) read 0.232 ns at tt, 0.638 ns at ss_cold and 0.194 ns at ff_hot, so the wiring of ENSAI, VS and the
latch nodes costs about 0.3 ns at ss_cold.

In ``signoff/kousa.toml`` sa_row has its layout with ``parasitics = "c"``, so the read, offset and
decisions benches simulate the extracted row and its wiring replaces the estimated loads. The coupling
bench and the replica still use the sense_amp schematic with its estimates. The schematic of sa_row that
LVS compares is sense_amp netlisted a second time with ``set lvs_ignore 1``, which leaves out the five
estimated wire loads marked ``lvs_ignore=open``.

Planted fault
-------------

``tests/faults/no_substrate_ties.patch`` leaves out the substrate ties under both VSS rails. On a copy
with the patch applied, the kit's DRC reported 88 LU.b markers and LVS found the bodies of all 48 NMOS
(parallel halves merged) on an untied substrate, while the resolve row still passed. It is a ``[[fault]]`` of ``signoff/sense_row.toml`` aimed at the
project's own LU.b check (``make rules``), which reports all 88 N+ areas of the row beyond 20 um of a tie.
On the clean row the worst N+ point lies 5.35 um from a tie.

``tests/faults/latch_minimum_size.patch`` draws every latch half at the kit's minimum size, in the
schematic and in the script. It is a ``[[fault]]`` of ``signoff/kousa.toml`` aimed at offset_sigma: a
10-sample offset run on its extracted row read 25.9 mV (tt, 0.9 V, -40 C).
