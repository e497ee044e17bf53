Doubler swing short of 400 mVpp in the first cut
================================================

Symptom
-------

The first cut of dl_doubler summed the push-push pair's drain current in a 600 ohm resistor and drove a
differential pair from that node through a coupling capacitor, with the load coil on the pair's drains. It drew
1.6 mA and gave 254 mVpp between dbl_p and dbl_n at 4.6 GHz and 231 mVpp at 5.64 GHz, against the
specification's 400 mVpp. The runs were scratch decks at tt with dl_buffer and dl_prescaler driven by an ideal
tank voltage of 0.56 V differential, the schematic doubler and its coil loaded with 150 fF on each output.

Cause
-----

The buffer's lo is limited, so its 2f content sits in the edges, and the pair's summed current carried only
0.18 mA at 2f for 0.4 mA of average current. The summing node's resistor and its 60 fF gave a pole near 4.5 GHz,
and a differential pair driven on one gate converts with half its transconductance. Widening the pair alone
was bounded by the 50 fF allowed on each lo output.

Fix
---

The pair's current now flows, through a cascode, straight into the tuned load on dbl_n, and an inverting stage
with a gain near one drives dbl_p from dbl_n, so no resistive node lies on the 2f path. The pair is as wide as
the input allowance leaves (48 um a side, about 44 fF on each lo output) and biased at its threshold, and
1.5 kohm beside each coil half sets the loaded Q to cover 4.5 to 5.7 GHz. The doubler deck (``signoff sim
signoff/dawnlock.toml doubler``, schematic doubler on the oscillator's lo) now reads 548 and 702 mVpp at
slow_cold and 491 and 496 mVpp at fast_hot, at code 127 and code 0, for 0.88 to 0.99 mA.
