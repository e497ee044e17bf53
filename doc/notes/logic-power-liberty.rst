Logic power read twice the transistor figure
============================================

Symptom
-------

The power bench's logic share, taken from a gate-level run of dl_cal's netlist priced by OpenSTA with the kit's
typical Liberty, came out at 0.1122 mW for the 279-cell logic. A transistor run of the same netlist over the same
sequence (``make logic-power``) gave 0.04878 mW.

Cause
-----

In the kit's Liberty, 57 input pins (the clock pins of the flip-flops and latches among them) carry conditional
internal_power groups and one unconditional group as well. OpenSTA adds the unconditional group's energy on top of
the conditional ones for an input pin, so every clock edge at a flip-flop is counted about twice. This was seen
in OpenSTA's power trace of one flip-flop and in its source. Output pins are not affected.

Fix
---

``benches/logic_power_sta.py`` prices the logic with a run-time copy of the Liberty, in the run folder, from which
the unconditional internal_power group of any pin that also has conditional ones is dropped. The copy gives
0.05204 mW, 7% above the transistor run, and the bench fails if no group was dropped, so a changed Liberty is
noticed. doc/run_cost.rst holds both runs.
