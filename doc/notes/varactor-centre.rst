Varactor reach at vdd missed in the low band at fast_hot
========================================================

Symptom
-------

The project's row vtune_high asks that vtune at vdd lowers the frequency by 0.5% or more from mid-control, in
both bands at every corner (the vtune bench, low band code 128, high band code 64). With dl_core and dl_bandsw
extracted, the CI run of commit 1a6328d gave 0.497% at fast_hot in the low band, against 0.584% on the schematic.

Cause
-----

The varactor's C-V curve sits at a different place against mid-control at each corner: at fast_hot mid-control
is near the top of the curve, so vtune at 0 reaches far (1.10%) and vtune at vdd little; at slow_cold the reverse
(0.54% at 0, 1.14% at vdd). The low band's total reach at fast_hot was about 1.6%, and the centres of the two
corners lie about 0.6% apart, so the two weak ends cannot both clear 0.5% with room. Extraction took the figure
from 0.584% to 0.497%; the drawn band switch adds about 0.27 pF across the L1 branch, which lowers the varactor's
share of the tank, but that cause was not isolated by a run.

Attempts
--------

All runs are ``signoff sim signoff/dawnlock.toml vtune`` with dl_core and dl_bandsw extracted, low band.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - vtune at vdd, fast_hot
     - vtune at 0, slow_cold
   * - 1
     - replica reference moved from vdd/2 to 0.6 vdd (80 um varactors)
     - 0.497%, missed
     - 0.541%
   * - 2a
     - varactors 80 um to 100 um a side, reference 0.6 vdd
     - 0.496%, missed
     - 0.588%
   * - 2b
     - 100 um, reference 0.615 vdd
     - 0.564%
     - 0.528%
   * - 2c (kept)
     - 100 um, reference 0.611 vdd
     - 0.546%
     - 0.547%

A wider varactor alone widened the reach only on the side that was already long (2a), since at fast_hot
mid-control sits near the top of the curve either way. Widening it and then moving the reference by 0.011 vdd
put the centre between the two corners (2c).

Fix
---

Both varactors are 100 um wide, and the mid-control reference is 0.611 vdd (``xrmid_t`` 6.615 um,
``xrmid_b`` 10.385 um). At 2c every vtune row is met at the three corners in both bands: the worst reaches are
0.546% (vdd, fast_hot, low band) and 0.547% (0, slow_cold, low band); tt gives 0.80% and 1.00%. The tuning rows
still hold (slow_cold high band code 0 at 5.869 GHz, fast_hot low band code 255 at 2.054 GHz). The margins are
thin, a tenth of the row; the varactor's reach would grow more cheaply with a larger coupling cap, which was not
tried.

Wells on vdd
------------

The varactors' wells and the replica's moved from vtune to vdd (doc/notes/varactor-gate-settling.rst and the
tuning law's row), with 2.5 kOhm gate resistors and vtune driven through 1 kOhm. At the 0.611 vdd reference the
vtune bench then gave 0.543% (vtune at 0, slow_cold, low band) and 0.770% (vtune at vdd, fast_hot, low band). A
reference of 0.590 vdd gave 0.634% and 0.648%, and 0.580 vdd gave 0.661% and 0.599% (``signoff sim
signoff/dawnlock.toml vtune``, low band, schematic dl_tune with dl_core and dl_bandsw extracted). The reference is
now 0.590 vdd (``xrmid_t`` 6.97 um, ``xrmid_b`` 10.03 um), which leaves about 0.13% above the row where 0.045%
was left before.
