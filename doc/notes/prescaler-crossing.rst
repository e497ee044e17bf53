Prescaler stops at fast_hot_low below 2.6 GHz
=============================================

Symptom
-------

At the fast_hot_low crossing (ff, 1.08 V, 85 C, bcs passives) the prescaler bench gave no edge on ``div`` at
1.9 and 2.3 GHz with 400 mVpp at the tank source, while 2.6 to 6.3 GHz divided by 64
(``signoff sim benches/crossings.toml prescaler --corner fast_hot_low``).

Cause
-----

The first CML divider stops dividing, and the rest of the chain then has nothing to count. The figures below are
from a copy of that run's deck with probes added, at 1.9 GHz, after 10 ns.

.. list-table::
   :header-rows: 1

   * - Node
     - fast_hot_low
     - fast_hot
   * - Buffer output, differential
     - 0.46 Vpp
     - 0.48 Vpp
   * - First divider clock (``clk1_p`` minus ``clk1_n``)
     - 0.37 Vpp
     - 0.38 Vpp
   * - First divider output (``q1_p`` minus ``q1_n``)
     - 0.28 Vpp, one zero crossing per input cycle
     - 0.98 Vpp, one per two input cycles
   * - Clock pair drain in the first latch (``hold``)
     - 0.28 to 0.44 V
     - 0.48 to 0.69 V
   * - Second divider output (``q2_p`` minus ``q2_n``)
     - within 0.1 mV of zero
     - 1.16 Vpp, one per four input cycles
   * - Converter output (``conv_o``)
     - 0.500 to 0.506 V
     - 0.21 to 1.32 V

In the first divider each clock device carries 205 uA at the operating point, and the sine clock moves it
between 81 and 398 uA, so the pair that should be off still carries a fifth of the current. The loads
are about 1.12 kOhm at this corner. During the long hold phase at 1.9 GHz the latch does not
regenerate against the residual track current, and the divider settles into a small orbit at the input rate
instead of dividing. This is the failure of ``prescaler-hold-gain.rst``, now at the low supply. The second
divider (68 uA in each clock device) is then clocked at 1.9 GHz with only 0.21 Vpp, and it stays at its
balanced point.

The hold loop gain was measured with the loop opened at the hold pair's gates and the clock held still.

.. list-table:: Hold loop gain, clock at its crossing and at its peak
   :header-rows: 1

   * - Corner
     - First latch, crossing
     - First latch, 94 mV
     - Second latch, crossing
     - Second latch, 155 mV
   * - tt
     - 1.31
     - 2.11
     - 1.07
     - 2.36
   * - slow_cold
     - 1.51
     - 2.31
     - 1.24
     - 2.63
   * - fast_hot
     - 1.16
     - 1.83
     - 0.96
     - 2.03
   * - fast_hot_low
     - 1.09
     - 1.72
     - 0.91
     - 1.92

fast_hot_low has the lowest gain in both dividers. The second divider is marginal as well: with the first
latch's hold pair widened from 8 to 9 um, the first divider divided at 1.9 GHz (0.83 Vpp) but the second stayed
within 3 mV of its balanced point.

Attempts
--------


Attempt 1. The first divider's load resistors were lengthened from 4.5 to 5 um (``xrp`` and ``xrn`` in
``dl_prescaler_latch1``), about 11% more resistance. This raises the hold gain and the first divider's swing, and
the larger swing also clocks the second divider hard enough. At fast_hot_low and 1.9 GHz the first divider's
output rose to 0.91 Vpp and the second's to 1.00 Vpp, both dividing by 2. The change was first tried in a scratch
copy of ``spice/dl_prescaler.spice``.

.. list-table:: Prescaler bench with 5 um loads, ratio of a div period to input cycles
   :header-rows: 1

   * - Corner
     - 1.9 GHz
     - 2.3 GHz
     - 2.6 GHz
     - 5.0 GHz
     - 5.45 GHz
     - 6.3 GHz
     - Prescaler current
   * - fast_hot_low
     - 64.0001
     - 63.9998
     - 63.9996
     - 63.9990
     - 63.9989
     - 63.9986
     - 1.46 mA
   * - tt
     - 64.0016
     - 63.9999
     - 64.0001
     - 63.9995
     - 63.9994
     - 63.9991
     - 1.65 mA
   * - slow_cold
     - 64.0002
     - 63.9999
     - 63.9999
     - 63.9991
     - 63.9989
     - 63.9990
     - 1.52 mA
   * - fast_hot
     - 64.0000
     - 64.0001
     - 63.9999
     - 63.9999
     - 63.9998
     - 63.9998
     - 1.70 mA

These runs used ngspice directly on the bench deck that signoff wrote for fast_hot_low, with the model corner,
temperature and vdd lines set for each corner and the scratch netlist included. They are not signoff runs.
With the change in the repository's file, ``signoff sim benches/crossings.toml prescaler`` at the five crossings
divided by 64 everywhere except at slow_hot_low (ss, 1.08 V, 85 C, wcs passives) and 6.3 GHz, where a div period
held 79.3 input cycles: the higher load resistance slows the first divider too much there.

Attempt 2. The loads were set to 4.75 um. At fast_hot_low 2.3 GHz and above then divide by 64 and 1.9 GHz gives no
div edge, and at slow_hot_low 1.9 to 5.45 GHz divide by 64 and 6.3 GHz gives 72.8 input cycles a div period
(``signoff sim benches/crossings.toml prescaler --corner fast_hot_low,slow_hot_low``).

Attempt 3. With the 4.75 um loads, the first latch's hold pair was widened from 8 to 9 um in a scratch copy. At
fast_hot_low every frequency from 1.9 to 6.3 GHz then divides by 64, but at slow_hot_low 6.3 GHz gives 85.9 input
cycles a div period, worse than with 8 um, since the wider pair loads the latch's outputs (the same two
crossings, run from a scratch worktree). The change was not kept.

Result
------

The loads stay at 4.75 um. At the two crossings where it was run, every bench frequency inside the specified
bands divides by 64, where 4.5 um lost 2.3 GHz at fast_hot_low. The other three crossings divided at every
frequency with both 4.5 and 5 um and were not run again with 4.75 um. The load resistance alone trades the lowest input frequency at fast and hot
against the highest at slow and hot, so the bench's margins of 1.9 and 6.3 GHz cannot both be met at the low
supply this way. A wider hold pair trades the same way. A change that raises the hold gain without slowing the latch (a larger
tail current in the first divider, at some power) was not tried. The case stays listed as open after three
recorded attempts.
