The logic's transistor deck stuck in its idle state
===================================================

Symptom
-------

``make logic-power`` on commit e2b2f80 ran the synthesised logic (1,051 kit cells) on transistors for 1592 ns at
tt, and vco_en and done never rose. The power bench's gate-level figure had no transistor check on this netlist.

Cause
-----

The deck ran gear with reltol 1e-3 and trtol 40, with steps of up to 1 ns, settings chosen on the first logic of
279 cells. Scratch copies of the deck, run to 400 ns at tt on one thread each, saved the synchroniser, the state
register and the timer. In the run at those settings run_sync[1] rose by 47 ns, and on the next clk_ref edge the
timer took 2 where the RTL loads 3, and the state flops kept the idle state. With the idle state held, the same
edge repeats on every cycle, so the logic never left it. The step after each clock edge was long enough that
some flops of that edge did not resolve. The netlist is not the cause, because the same netlist leaves the idle
state on that edge at tighter settings (below).

.. list-table:: Scratch runs of the deck to 400 ns at tt
   :header-rows: 1

   * - Settings
     - State after release
     - Timer at 100, 200 and 390 ns
     - CPU
   * - trtol 40, steps up to 1 ns (the deck)
     - idle
     - 2, 2, 2
     - 201 s
   * - ngspice's own trtol (7), steps up to 1 ns
     - band wait
     - 4, 8, 16
     - 508 s
   * - trtol 40, steps up to 0.2 ns
     - band wait
     - 4, 8, 16
     - 496 s
   * - ngspice's own trtol, steps up to 0.2 ns
     - band wait
     - 4, 8, 16
     - 535 s

The timer counts one a reference cycle from 4 at 100 ns, as the RTL does. The CPU figures are ngspice's own,
with other simulations sharing the machine.

Fix
---

The deck keeps ngspice's own trtol and its 1 ns step limit. A full run then takes about 35 CPU-minutes, so the
reference configuration gives its one run 60 minutes. It stays outside CI.

Still open
----------

``make logic-power`` on commit b2d5e2f, with ngspice's own trtol, again saw vco_en and done stay low over the
1592 ns run (1512 s of analysis). A third run of the same deck with steps of at most 0.2 ns, saving the state
and timer flops, saw the timer count one a reference cycle to 24 by 600 ns and then hold 25 from about 625 ns to
the end, still in the band wait. The RTL and the gate-level netlist in Icarus count on to 48. The cause of the
hold at 25 is not found, and the logic's power on transistors stays open.
