Unknown partial reading in the first search
===========================================

Symptom
-------

In the logic bench's first case the search read its code 0 count as unknown and ran the top code's count to the
full window, so the 2.30 GHz search took 12,118 cycles, against 10,139 once the div domain started from reset.

Cause
-----

The bench held rst_n low from time zero, and Icarus runs an asynchronous reset only on its falling edge, so the
div domain's flops started unknown. The flop that acknowledges a reading was only written when it differed from
its synchroniser, and an unknown comparison never wrote it. The search before it hid the same start, because its
first count, the only one with an unknown edge count, decided nothing.

Fix
---

The acknowledging flop follows its synchroniser at every div edge, so an unknown start clears within two edges.
The logic bench and the calibration testbench now give rst_n a falling edge after time zero.
