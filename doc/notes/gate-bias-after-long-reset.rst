Search after a long reset at the cold corners
=============================================

Symptom
-------

dl_vco was held in reset until the varactors' gate bias (vgb in dl_tune) sat at its level in reset, taken from the
operating point with pwr_en low, and then released with search high and vtune at vdd/2. It was driven as the top
level drives it: every control from a kit and2 cell, 100 uA drawn out of ibias, vtune through 1 kOhm, 150 fF on
each LO and doubler output, div into one kit buffer, dl_core and dl_bandsw extracted. At slow_cold and at ss,
1.32 V, -40 C vgb started several hundred mV above its settled value and was still well above it while the search took
its first bit decisions; at tt and fast_hot it started nearer and settled within microseconds. The logic
(rtl/dl_cal.sv, window 2048) was then run around a frequency table from transistor runs at slow_cold with that
drift added, over targets across the high band, every other one started from the other band. Its searches ended
further from their targets than from a settled start, still inside the specification's calibrated error, and miss
rose on targets inside the band. At tt and fast_hot no target missed.

These runs were scratch decks, not kept in the repository, and their figures are not repeated here. No bench of
the project starts from this state: the benches start the node from below, at power-up, or after a 1 us reset.

Cause
-----

In reset the bias divider is cut at vdd and the replica's load at vss, so vgb floats on its 60 pF, and over a long
reset the varactors' gate leakage pulls it toward vtune. At release the replica can only pull vgb up, so a node
above its settled value comes down through the replica's rhigh load alone, over several microseconds, while the
search takes its first decisions. Of the corners run, the level in reset lay farthest above the settled value at
the two cold ones.

Fix
---

None in this change. The datasheet states the behaviour (Modes, Calibration sequence, the miss port) and the
README's row on misses names a settled start. Ways out, none of them run: pull vgb below its settled value in
reset, so that the replica pulls it up at release as at power-up; keep the replica's load on in reset, at a cost
in off current; or wait longer before the search after a long reset.
