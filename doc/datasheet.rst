Dawnlock datasheet
==================

Dawnlock is a dual-band LC VCO macro for a 2.4/5.2 GHz WLAN radio on IHP SG13G2. A pMOS cross-coupled pair drives
a tank of two lumped coils and a band switch. With the switch open the tank sees L2 alone (1.41 nH) and runs from
2.30 to 2.60 GHz. With it closed, L1's branch is in parallel and the tank runs from 5.00 to 5.45 GHz near 0.51 nH.
An 8-bit binary bank of MIM capacitors sets the coarse frequency and pMOS inversion-mode varactors, AC coupled
to the tank, tune finely. A CML buffer drives the LO outputs and a prescaler divides by 64 for the calibration
logic, which counts the divided clock against a 40 MHz reference.

The performance table below is from the first landing's CI run on the schematic (transistors with estimated wire
loads). dl_core and dl_bandsw are now drawn, and the figures of this revision's CI run on their extracted
netlists are in the README's table of results. The model figures are not available yet, because the model is not
built.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply vdd
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - ibias, drawn out of the pin into vss
     -
     - 100 uA
     -
   * - vtune, through 10 kOhm
     - 0
     - vdd/2
     - vdd
   * - clk_ref
     -
     - 40 MHz
     -

Analog ports (dl_vco)
---------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - one supply for every block
   * - ibias
     - in
     - bias current of 100 uA, drawn out of the pin; the pin is a diode-connected pMOS
   * - vtune
     - in
     - fine tuning, 0 to vdd; mid-control is vdd/2
   * - vco_en
     - in
     - enables the core and the prescaler
   * - band
     - in
     - 0 for the low band, 1 for the high band
   * - c0 to c7
     - in
     - bank code, binary; c7 must be low in the high band
   * - lo_p, lo_n
     - out
     - LO, CML, 150 fF on each
   * - div
     - out
     - tank frequency divided by 64, CMOS

Logic ports (dl_cal)
--------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk_ref
     - in
     - 40 MHz reference
   * - rst_n
     - in
     - asynchronous reset, active low
   * - div
     - in
     - prescaled clock, asynchronous to clk_ref
   * - search
     - in
     - 1 asks for a search after the first count. The search is not built yet, so the logic counts once and
       stops with either level.
   * - window[1:0]
     - in
     - count window of 8, 64, 512 or 2048 reference cycles
   * - target[12:0]
     - in
     - count expected at the target frequency over the window (used by the search)
   * - band_in, code_in[7:0]
     - in
     - band and code of the first count, taken as rst_n rises; they must be steady then
   * - vco_en, band, code[7:0]
     - out
     - to dl_vco; during reset band and code follow band_in and code_in, with code[7] masked in the high band,
       and from reset release on they hold the values taken at release
   * - count[12:0]
     - out
     - last count
   * - done
     - out
     - end of a count
   * - stall
     - out
     - no div edge arrived within the window and 16 more cycles; count is then 0

After reset release the logic holds vco_en low through the first 48 reference cycles, so that the band switch's
blocking caps recharge, and raises it on the 49th rising edge of clk_ref. It then waits 3 reference cycles,
counts div over the window, and raises done with the count. For the 8-cycle window done rises on the 64th rising
edge of clk_ref after reset release with div at 80 MHz, and on the 63rd to the 67th with div from 29 to 100 MHz,
since the end of the window crosses into the div domain and back.

Performance
-----------

.. list-table:: Performance on the schematic, from ``signoff run signoff/dawnlock.toml`` (CI)
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - Low band, code 0
     - vtune at vdd/2
     - 3.123 GHz
     - 3.126 GHz
     - 3.123 GHz
     - 2.60 GHz or more
   * - Low band, code 255
     - vtune at vdd/2
     - 2.086 GHz
     - 2.021 GHz
     - 2.157 GHz
     - 2.30 GHz or less
   * - High band, code 0
     - vtune at vdd/2
     - 5.793 GHz
     - 5.806 GHz
     - 5.779 GHz
     - 5.45 GHz or more
   * - High band, code 127
     - vtune at vdd/2
     - 4.454 GHz
     - 4.331 GHz
     - 4.592 GHz
     - 5.00 GHz or less
   * - Start-up, enable to 90% of the swing
     - worst end code
     - 20.9 ns
     - 19.1 ns
     - 22.0 ns
     - 50 ns or less
   * - Swing at the buffer input
     - worst end code
     - 540 mVpp
     - 504 mVpp
     - 536 mVpp
     - 400 mVpp or more at slow_cold
   * - Lowest voltage on the band switch's terminals
     - low band
     - 0.79 V
     - 0.68 V
     - 0.94 V
     - above 0 V
   * - Supply power, logic included
     - high band / low band
     - 11.30 / 9.09 mW
     -
     -
     - 14 mW or less at tt
   * - Count error of one 8-cycle count
     - high band code 0 / low band code 255
     - 0.10 / 0.50
     - 0.14 / 0.30
     - 0.05 / 0.28
     - 1 count or less
   * - Phase noise at 1 MHz, estimate
     - low band code 119, 2.50 GHz
     - -121.2 dBc/Hz
     -
     -
     - -105 dBc/Hz (stretch)

The phase noise is an estimate from Leeson's formula, with the tank's Q (11.0) and loss from an AC run, the noise
factor (4.2) from .noise of the biased core, and the settled swing from a transient. It is not a phase-noise
simulation. The code is picked from the small-signal resonance nearest 2.45 GHz; it oscillates at 2.50 GHz.

.. figure:: plots/frequency_vs_code.png

   Small-signal tank resonance against code at tt, from ``make review-steps`` on the schematic, drawn by
   ``doc/plots/frequency_vs_code.py``. The shaded bands are the specified ranges. The oscillating tank runs about
   1.5% above the small-signal resonance (5.793 against 5.695 GHz at the high band's code 0).

Design-review runs outside CI, on the schematic:

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``make review-steps`` at tt
     - largest step between adjacent codes 0.24% (low band) and 0.29% (high band)
   * - ``make review-margin``
     - start-up margin gm Rp / 2 of 1.51 or more at every end code and corner
   * - ``make review-prescaler``
     - divides by exactly 64 from 1.9 to 6.3 GHz at every corner with 400 mVpp at the tank source
   * - ``make review-vtune`` at tt
     - vtune at 0 and vdd moves the frequency +1.44% and -0.55% at 2.46 GHz, +1.90% and -0.74% at 4.99 GHz

Layout
------

dl_core and dl_bandsw are drawn by ``layout/dl_core.tcl`` and ``layout/dl_bandsw.tcl`` from the kit's Magic device
generators. The pair is common-centroid by fingers (rows ABBA and BAAB) with dummies at both ends, and the bias
diode sits at the centre of the tail mirror's six rows. The band switch and its blocking caps are symmetric about
the centre line. dl_core is 62.0 by 69.7 um and dl_bandsw 146.0 by 168.4 um. The pictures are drawn by
``doc/plots/layout_png.py`` from the GDS of ``make layout``.

.. figure:: plots/dl_core_layout.png

   dl_core, extracted wiring 1148 fF in all, of which about 153 fF is differential at the tank.

.. figure:: plots/dl_bandsw_layout.png

   dl_bandsw, extracted wiring 685 fF in all, of which 273 fF lies between the switch's terminals.

Magic extracts each finger of the core as a device of its own (538 in all). ``flow/merge_fingers.py`` merges
them into one instance a device, with ng fingers, as the schematic has them, keeping every wiring capacitor, and
the configurations sign off on that netlist.

Known limits
------------

A dead tank with vco_en high still lets the first CML divider run at its own rate, so the logic's stall flag
sees a missing ``div`` only when the prescaler itself is dead or disabled.
