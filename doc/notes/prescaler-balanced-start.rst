Prescaler never starts in a noiseless run
=========================================

Symptom
-------

With both CML dividers drawn perfectly symmetric, the prescaler bench at tt
showed no edge on ``div``. The first divider's outputs stayed within 4 mV of
each other at 6.3 GHz, and the second divider's outputs were flat.

Cause
-----

A transient run has no noise. At the operating point both latches of a
divider sit at their balanced point, and a purely differential clock keeps
them there, because nothing in the circuit breaks the symmetry.

First fix, withdrawn
--------------------

One load resistor of every CML latch was made 3% longer than the other. That
started the bench, but it put an offset into the product to stand in for the
noise a simulation lacks, and it did not help the whole-circuit bench: while
vco_en is low the prescaler's biases sit at vss and every latch output
returns to vdd, so the divider starts again from its balanced point when the
logic enables the oscillator after the band wait (Design review, finding 10).

Fix
---

The latches are symmetric. The benches break the symmetry as noise would, in
the same way they kick the tank: a current pulse of about 1 fC into one latch
output of each divider (``q1_p`` and ``q2_p``) at the enable edge. The
prescaler bench (benches/prescaler.sp) drives it from a PWL source at 0.5 ns;
the whole-circuit bench (benches/whole.sp) derives it from vco_en through a
2 ns RC and a 1 fF coupling cap, so it arrives once the divider's tails are on. Both print the charge as
``prescaler_kick_fc``, beside the tank's kick.
