Model's div stopped after a code change
=======================================

Symptom
-------

In the CI run of commit 75c07db the calibration bench stopped at slow_cold on a 5.0676 GHz target, and at tt in
mismatch sample 5 on a 2.3264 GHz target, each with stall high and a count of 0. Both searches had started from
the opposite band. Replaying the target before and the failing one in Icarus with that run's parameter file gave
the same stall; the target alone did not.

Cause
-----

A monitor on the logic's window showed the model's div still toggling until the search moved from code 52 to 54,
and no edge after it, with the tank's frequency at 5.0656 GHz. On a change of rate the model carries over the share
of the half period still to run, (edge_due - now) / half period. When the change falls in the same time step as a
due edge that has not run yet, the accumulated edge_due can lie a rounding error before now. The remainder is then
slightly negative, and a negative delay is read as a huge unsigned time, so div never toggled again. The logic
timed out as it must for a dead oscillator. Which search hits it depends on the exact times, so it came up only
when the searches started from the opposite band and the parameters changed.

Fix
---

The remainder is clamped at zero in ``set_rate``. With the fix the same two parameter files gave every result of
their target lists with no stall and no miss (338 targets at slow_cold, 376 at tt sample 5, Icarus on the CI run's
files).
