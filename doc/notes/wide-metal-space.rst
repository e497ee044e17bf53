Spacing beside wide metal in the drawn core
===========================================

Symptom
-------

A KLayout check of the kit's rule Mn.e, outside the sign-off, found 24 places in dl_core where two Metal3
stripes stood 0.22 um apart. Mn.e sets 0.24 um between lines of Metal2 to Metal5 where at least one is wider than
0.39 um and the two run side by side for more than 1.0 um. The stripes over a strip's straps are all wider than
that and run side by side over the whole strip: two places in each pair row and each mirror row, four in the
dump, and one in each of the bias diode's strip, the high-band switch and the two control pMOS. The sign-off's
DRC passed on the same GDS.

Cause
-----

``layout/dl_core.tcl`` spaced the stripes of a strip 0.22 um apart, which meets the plain minimum space (Mn.b,
0.21 um) but not Mn.e, and no check that ran found the places. The kit's KLayout deck, which the sign-off runs, checks M1.e, M1.f, Mn.e and Mn.f
as a separation between a metal and that metal's own wide part (the metal sized down and up by half the rule's
width), with KLayout's default shielding. Each wide line is on both layers with the same edge. Run on that GDS in
a KLayout script, that separation found none of the places with shielding on and all of them, from both sides,
with shielding off; a plain space check with the same run length found the same 24.

Fix
---

The stripes of every strip stand 0.24 um apart. A net's stripes are a little narrower (1.49 um in a pair row,
0.49 um in a mirror row, 0.80 um in the dump); every current-density check in the script still passes and no via
count changed (doc/notes/core-current-density.rst). Magic's extraction of ``make layout`` gives 1119 fF of wiring
in all, against 1140 fF before, and 213 fF from each tank node to the other nets, against 215 fF; the devices are
unchanged.

``flow/wide_metal_space.py`` makes the kit's separation with shielding off, with the values read from the
deck's own rule table, on Metal1 to Metal5 of each drawn cell, and ``make layout`` keeps no GDS that breaks it.
Its tests (``tests/test_wide_metal_space.py``) cover lines at, under and beside the rule, both drawn cells, and a
planted bug, ``tests/faults/core_stripe_gap.patch``, that sets the stripes back to 0.22 um, where it finds the 24
places. dl_bandsw breaks none of these rules.
