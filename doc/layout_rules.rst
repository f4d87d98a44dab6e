Layout rules measured by our own script
=======================================

Two of the kit's rules are measured on each drawn cell by ``scripts/layout_rules.py`` as well as by the
kit's KLayout deck: the latch-up rule LU.b and the wide-metal spacing rules. ``make rules`` runs it on
``build/layout/CELL.gds`` with top cell CELL for sa_row, rom_array, rom_array_walking and rt_column. The script reads the GDS with the klayout Python
module, flattens the top cell, prints one ``name = number`` line per figure and exits non-zero on any
violation. The row is not drawn yet, so ``make rules`` has not been run on it.

Latch-up (LU.b)
---------------

The kit's rule reads: max. space from any portion of N+Activ inside PWell to a pSD-PWell tie is 20 um. We
derive the two areas from the drawn layers exactly as the kit's deck derives ``nact_fet`` and ``ptap``.

.. list-table::
   :header-rows: 1
   :widths: 20 50

   * - Area
     - Derivation (GDS layer/datatype)
   * - Substrate
     - everything outside NWell (31/0) and outside a PWell block (46/21)
   * - N+ active
     - Activ (1/0) not covered by pSD (14/0) or an nSD block (7/21), on substrate
   * - Substrate tie
     - Activ under pSD, on substrate

A tie needs no contact in the kit's derivation, and we ask for none either. A PMOS source in an NWell is
P+ but never a tie, and an N+ area inside an NWell (an NWell tap) is not judged.

For every point of N+ we want the distance to the nearest tie. The ties are grown by sweeping each of their
edges with a 256-sided polygon inscribed in a circle, which gives the Euclidean reach to within 1.5 nm at
20 um, always on the short side. A bisection on the radius, down to one database unit (1 nm), finds the
smallest reach that covers all N+, and that radius is the worst distance. Its place is the centre of what
was left uncovered one step earlier. An N+ area counts as one violation when any part of it lies outside the
20 um reach. With N+ but no tie at all, the worst distance is printed as ``inf`` and every N+ area is a
violation.

Note that the kit's deck is looser. It grows the ties in 40 steps of 0.5 um with octagonal corners and flags
only N+ polygons that do not touch the grown area, so an area that reaches in from 21 um passes there and
fails here. The probe below shows such a case.

Wide-metal spacing
------------------

The space next to a wide line depends on its width and on the length of the parallel run. All limits are
from the kit's rule deck, and a line or run must exceed the figure given. TM2.bR is a recommended rule of
the kit.

.. list-table::
   :header-rows: 1
   :widths: 14 22 14 14 14

   * - Rule
     - Layer (GDS)
     - Wider than
     - Run above
     - Least space
   * - M1.e
     - Metal1 (8/0)
     - 0.30 um
     - 1.0 um
     - 0.22 um
   * - M1.f
     - Metal1
     - 10 um
     - 10 um
     - 0.60 um
   * - M2.e to M5.e
     - Metal2 to Metal5 (10/0, 30/0, 50/0, 67/0)
     - 0.39 um
     - 1.0 um
     - 0.24 um
   * - M2.f to M5.f
     - Metal2 to Metal5
     - 10 um
     - 10 um
     - 0.60 um
   * - TM2.bR
     - TopMetal2 (134/0), outside an inductor marker (27/0)
     - 5 um
     - 50 um
     - 5 um

We follow the deck's construction. The wide part of a layer is what survives shrinking by half the width
and growing back, so a line of exactly 0.30 um is not wide on Metal1. Every edge of the layer is then checked
against the wide part with a Euclidean separation check, keeping only pairs whose projection onto each other
is at least 1 nm longer than the run. The check is taken out to three times the rule's space, so the least
space beside a wide line is reported even when it passes, and pairs closer than the rule's space are
violations. Overlapping markers merge, so two wide lines facing each other count once.

We turn shielding off. With shielding on, as in the deck, a wide line's own edges hide it from the check,
and two wide lines facing each other are never flagged. The kit's deck (``run_drc.py --table=metal1``, one
thread) passed two 0.5 um wide Metal1 lines at 0.21 um over 2 um, while it flagged M1.e on a 0.5 um line
with a 0.2 um wide neighbour at the same space. Our script flags both.

Output
------

Every figure is printed on stdout, lengths and places in um to 1 nm.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Figure
     - Meaning
   * - ``LU.b.nplus_areas``, ``LU.b.ties``
     - N+ areas judged and substrate ties found, after merging
   * - ``LU.b.worst_um``, ``LU.b.worst_x_um``, ``LU.b.worst_y_um``
     - largest distance from any N+ point to the nearest tie, and where
   * - ``LU.b.violations``
     - N+ areas with any part beyond 20 um
   * - ``RULE.wide_lines``
     - wide parts of the rule's layer
   * - ``RULE.pairs``
     - edge pairs beside wide lines within three times the rule's space and with a long enough run
   * - ``RULE.violations``
     - merged markers closer than the rule's space
   * - ``RULE.least_space_um``, ``RULE.least_x_um``, ``RULE.least_y_um``
     - least space among those pairs and the centre of that pair, printed only when there is a pair

The exit status is 0 with no violations, 1 with violations, and 2 when the layout cannot be judged: a
missing or unreadable file, no top cell of the given name, no N+ on substrate, or no shape on Metal1 to
Metal5 and TopMetal2. A layer with no wide line is fine, because the rule has nothing to apply to.

Comparison with the kit's deck
------------------------------

``tests/cases/lu_probe.tcl`` draws one sg13_lv_nmos (w 1.7 um, l 0.3 um, nf 2) with the generator's
substrate ring and three without one, with Magic's generators. Their far sides lie about 9.1 um, 20.5 um and
29.1 um from the ring. We ran it with
``magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tests/cases/lu_probe.tcl``
from the top of the tree, then the kit's deck once (``run_drc.py --path=build/probe/lu_probe.gds
--topcell=lu_probe --mp=1 --no_density``).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - N+ area
     - Kit's deck
     - Our script
   * - the ringed NMOS, and the one at 10 um
     - pass
     - pass
   * - the one across 20 um (far side 20.54 um)
     - pass
     - LU.b violation
   * - the one at 30 um (far side 29.13 um)
     - LU.b marker
     - LU.b violation

Our script printed ``LU.b.worst_um = 29.130`` and two violations. The deck also reported M2.d on the bare
devices' terminals, which this probe does not wire. For the spacing rules, the geometries of the tests in
``tests/test_layout_rules.py`` were drawn into one layout by a script under ``build/`` that is not kept, and
run once through the deck (``--mp=1 --no_density --no_feol``). It agreed with our script on every case except the two where both lines are wide (0.32 um and 0.5 um at
0.21 um), which only our script flagged.

What is not measured
--------------------

The script measures only LU.b and the spacing rules above. LU.a (P+ in NWell to an NWell tie), the
extension rules LU.c and LU.d, the plain minimum spacing rules (M1.b, Mn.b, TM2.b) and the 45-degree rules
are left to the kit's deck, which signoff runs. Pin (datatype 2) and filler (datatype 22) shapes are not
read, as in the deck. Nothing checks that a tie is contacted or connected to ground. TopMetal1 has no
wide-line rule in the kit. The tests cover rectangles only, so 45-degree edges are measured but untested.
