Calibration bench stopped on a held divider
===========================================

Symptom
-------

``signoff sim signoff/dawnlock.toml calibration --corner fast_hot`` failed at mismatch sample 7 with "the first
divider gave 0 edges with a dead tank". The other samples and corners passed.

Cause
-----

The model's parameter run measures the rate at which the first CML divider runs free when the tank is dead
(``f_div_free_hz``), which the logic bench uses to show that the search flags a free-running divider. With that
sample's mismatch the divider's latches settled after the start kick and held, so there was no rate to measure.
A held divider is a real outcome of mismatch: a dead tank then leaves div still, which the logic reports as a
stall with count 0.

Fix
---

``benches/model_params.py`` gives a rate of 0 when the first divider shows fewer than three edges, and a missing
waveform still fails the run. The calibration itself does not use this parameter.
