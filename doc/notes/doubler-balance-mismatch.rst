Doubler balance short of -20 dBc in 3 of 30 mismatch samples
============================================================

Symptom
-------

``make mismatch`` runs the doubler bench at tt, the low band's code 127, over 30 fixed-seed mismatch samples
(``signoff sim benches/mismatch.toml doubler --corner tt --samples 30 --at end=1``, on the circuits of commit
6073a80, schematic doubler, dl_core and dl_bandsw extracted). The fundamental against 2f in the push-push pair's
summed drain current, the figure of the row ``doubler_core_fundamental``, was above -20 dBc in 3 samples: -17.8
dBc (sample 29), -18.4 dBc (sample 23) and -19.6 dBc (sample 11). The median of the 30 was -30.4 dBc and the
nominal run -67.1 dBc. CI's three samples (seeds 1 to 3) gave -31.9, -26.8 and -21.1 dBc, all met. At dbl, after
the load coil's selectivity, the fundamental stayed at -39.3 dBc or lower in every sample, inside that row's
-30 dBc.

Cause
-----

The pair cancels the fundamental by matching alone, and it is biased at its threshold for the best 2f
conversion, where its transconductance follows exp((Vgs - Vt) / n UT): a threshold offset of a few millivolts
between the two devices shifts their transconductances by several percent, and the fundamental in the summed
current grows with that difference. The devices are 48 um by 0.13 um, the minimum length, since the 50 fF that
each lo output may carry bounds the gate capacitance behind the 0.15 pF coupling capacitors. This is the reading
of the circuit, not a measured split of the 30 samples by device.

Fix
---

Not made in this change. Each way out costs another figure and needs its own runs: a longer pair lowers the
offset but adds gate capacitance on lo; a stronger bias makes the transconductance less sensitive to the offset
but lowers the 2f conversion and so the swing at dbl (550 mVpp at slow_cold against 400); a small source
resistance under each device divides the transconductance difference but also the 2f gain. The miss stands in
``signoff/pending`` as ``doubler_balance_mismatch`` with these figures.
