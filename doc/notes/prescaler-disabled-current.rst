The prescaler's converter drew current while disabled
=====================================================

Symptom
-------

The first power-down bench read 238 uA of off current at tt beyond the reference's 100 uA, against the 10 uA
allowed. An operating point of dl_vco with pwr_en and vco_en low, listing every device's drain current, put
0.238 mA in the prescaler's converter pull-down and 0.116 to 0.122 mA in each device of the converter.

Cause
-----

With vco_en low the prescaler's biases sit at vss, so its latches' tails are off and their resistor loads hold
both outputs of the second stage at vdd. Those outputs are the gates of the CML-to-CMOS pair, which stays on with
no tail, and joins the pmos mirror's two drains. The pull-down that held the converter's output low therefore
pulled the mirror's diode down through the pair and ran both mirror devices at full current. The same current
flowed in every band wait since the prescaler was built.

Fix
---

The converter's output is held high while disabled, by a pmos to vdd, so the pair and the mirror carry no
current. div itself is held low by the output gate, which now takes the enable.
