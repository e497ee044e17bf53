The logic alone leaked the whole off-current limit at fast_hot
==============================================================

Symptom
-------

The power-down bench read 14.09 uA of off current at fast_hot against the 10 uA allowed (signoff sim on commit
afcd2ca). Of that, dl_vco drew 3.95 uA and the synthesised logic, 1,499 kit cells held in reset with every input
low, leaked 10.14 uA. At tt the logic leaked 0.33 uA and at slow_cold 0.024 uA.

Cause
-----

Every cell of the kit's library uses the thin-oxide low-voltage devices, and at 85 C and 1.32 V with fast
devices their subthreshold leakage is about thirty times that at tt, about 7 nA a cell. The logic had grown from
1,051 to 1,499 cells with the modes and the faster search; flip-flops, 189 of them, are about 37% of its leakage
by the kit's typical Liberty. No smaller netlist or choice of cells would have halved it: the synthesis already
takes the smallest drive of every cell, and the library has no higher-threshold cells.

Fix
---

The logic's supply is switched off in reset (spice/dl_cal_switch.spice):

- a pMOS header of 120 um from vdd to the logic's own supply vdd_l, off while rst_n is low. A header, not a
  footer, because the cells' n-wells can float with vdd_l while their p-wells are the common substrate;
- the logic's reset is rst_n delayed by sixteen delay cells and a buffer on the always-on supply, so that the
  flops are held in reset until vdd_l is up;
- each of the logic's 28 outputs passes an and2 clamp on the always-on supply, enabled by the delayed reset, so
  every output is low in reset and while vdd_l ramps, and a floating output draws no current through the clamp;
- about 16 pF of gate capacitance on vdd_l carries part of each clock edge's charge.

Scratch runs of benches/powerdown_logic.sp with the switch, before it was committed, on scratch corner headers
written like signoff's:

.. list-table::
   :header-rows: 1

   * - Design
     - Corner
     - Logic leakage in reset
     - Delayed reset after vdd_l at 95%
     - vdd_l's drop at a clock edge
   * - header 40 um, 4 delay cells, no decoupling
     - fast_hot
     - 0.34 uA
     - -0.43 ns (reset released before vdd_l was up)
     - 162 mV
   * - header 120 um, 6 delay cells, 10 pF
     - fast_hot
     - 0.64 uA
     - 0.87 ns
     - 85 mV
   * - header 120 um, 10 delay cells and a buffer, 16 pF
     - fast_hot
     - 0.71 uA
     - 1.13 ns
     - 74 mV
   * - the same
     - tt
     - 0.011 uA
     - 1.06 ns
     - 38 mV
   * - header 120 um, 16 delay cells and a buffer, 16 pF
     - slow_cold
     - 0.0005 uA
     - 3.50 ns
     - 20 mV

The last design is the committed one. signoff sim of the power-down bench at band 1 on it read, at tt, slow_cold
and fast_hot: off current 0.138, 0.0129 and 5.42 uA (the logic 0.013, 0.0005 and 0.80 uA of it), delayed reset
3.13, 3.50 and 2.93 ns after vdd_l at 95%, and vdd_l's drop at the clock edge 38, 20 and 74 mV.
In every run the outputs read right 19 ns after release (pwr_en high, vco_en, band and done low, code 0xa5 from
the latches), and vco_en and a latched-high code bit stayed below 0.5 mV until the delayed reset rose. At
release the header draws up to 27 mA for about 2 ns at fast_hot while it charges vdd_l.

At slow_cold the operating point in reset failed to converge, through gmin and source stepping, with or without a
nodeset on vdd_l. The bench holds vdd_l at 0 for the operating point with an initial condition and lets it float
from there. By the end of the 200 ns of reset it has risen to 1 uV at slow_cold and 6.5 mV at fast_hot, short of
its level of about 16 mV, so the header still sees nearly all of vdd and the leakage reads on the high side: at
fast_hot 0.80 uA from 0 against 0.71 uA from a converged operating point, in scratch runs of the last design.

What the switch changes for a user: band and code read 0 during reset, not band_in and code_in; the latches take
band_in, code_in and dbl as the delayed reset rises, a few ns after rst_n; and the logic's sequence counts
reference cycles from the delayed reset. The whole-circuit bench runs dl_cal's RTL without the switch, so it does
not see that delay.
