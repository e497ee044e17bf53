Doubler off current while lo runs
=================================

Symptom
-------

With dbl_en low and the tank running (the low band and the switched-coil high band), the doubler drew 3.1 to
3.3 uA at fast_hot and 1.0 uA at tt, against 1 uA at every corner. Its outputs carried 15 to 20 mVpp. The runs
were scratch decks with dl_buffer and dl_prescaler driven by an ideal tank voltage at 2.37 and 2.83 GHz.

Cause
-----

The pair's gates are AC coupled from lo, and off they rest at vss through their 19 kohm bias resistors. lo
still swings them by about 0.17 V each way, and at fast_hot, where the threshold is near 0.35 V, the peaks
conduct below threshold into the load coil's supply.

Fix
---

A cascode between the pair and dbl_n takes its gate from the enable, so with dbl_en low it opens the pair's
path whatever the gates do. The same scratch decks give 0.14 uA at fast_hot and 0.015 uA at tt with lo running,
and dbl_p and dbl_n rest at vdd through the coil with 0.3 mVpp on them. The cascode also keeps the pair's drain
capacitance off dbl_n. The doubler deck reads its off current before the tank starts (0.10 uA at fast_hot), so
the running case rests on these scratch runs.
