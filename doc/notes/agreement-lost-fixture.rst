Agreement bench lost the tuning deck's fixture
==============================================

Symptom
-------

``.ci/run`` in a fresh clone of commit 7f219bf ended in SIGNOFF FAIL for dawnlock: model_agreement had no value at
any corner. Each run stopped with "ngspice failed in agreement_tuning.sp", whose log has no vector
``xvco.tank_p``. Every other row passed.

Cause
-----

That commit moved the enable driver, the loads, the kick and the dl_vco instance of the tuning deck into
``benches/dl_vco_kicked.inc``, which benches/tuning.sp includes. The agreement bench runs the tuning deck
through a wrapper of its own, and it dropped every ``.include`` line of the deck, since the wrapper held the two
includes that the deck then had. The new include was dropped with them, so the run held no oscillator. The
tuning bench itself, run through signoff, was not affected.

Fix
---

The agreement bench keeps the deck's includes and points each at its file from benches/, so its wrapper gives
only the corner's header and the cell netlist. tests/test_agreement.py checks that every include of the
tuning deck, as the bench passes it on, names a file that exists. ``signoff sim signoff/dawnlock.toml agreement
--corner tt`` then gave 0.72%, as before the move.
