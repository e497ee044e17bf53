Search over its time with two windows
=====================================

Symptom
-------

A first version of the faster search counted the end codes and each code bit over 64 reference cycles, and ran a code on to
the full window of 2048 cycles whenever its 64-cycle count lay within two counts of the scaled target. On the
model with the logic bench's tt parameter file, over the calibration bench's 376 band targets and 185 doubler
targets, its longest search took 368.4 us (low band, 2.312 GHz) and 337.6 us on average in the low band, against
the 300 us budget. The error after calibration was 0.126%, as with the final design.

Cause
-----

One count over 64 cycles is 40 MHz of tank frequency, 1.7% at 2.30 GHz. A trial within two counts of its target
can lie up to three counts (5%) away, and the low band's codes are about 0.16% apart near 2.4 GHz, so every trial
within about 30 codes of the result ran to the full window: bits 0 to 5, and often bit 6. Six or seven full
windows take 307 to 358 us on their own, whatever the rest of the sequence does.

Fix
---

A trial's count is also read at 256 and 1024 cycles while it runs on, with the same rule at each reading: the
bit is decided once the reading lies more than two of its own counts from the target scaled to that length, and
otherwise the count goes on to the full window. A reading is taken in the div domain two edges after a mark from
clk_ref, as the window's close is, so it spans exactly the cycles up to its checkpoint. Only the codes next to
the target still run to the full window, and the best code and miss are still chosen on full-window counts. On
the same file and targets the longest search took 253.5 us (low band, 2.30 GHz), 204.1 us in the high band and
232.7 us in doubler mode, with the same error.
