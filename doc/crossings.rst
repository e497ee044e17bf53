Crossings and mismatch
======================

The three signed-off corners do not cover every combination that the operating range allows. Five more
corners are defined in ``benches/crossings.toml``, which CI does not run, and ``make crossings`` runs each block's
shortest bench there once: start-up at each band's slowest end code, tuning, prescaler, vtune and margin. The
figures below are from that run on 2026-12-23, on the schematic of every block (the drawn cells were not yet
included in the configuration when it ran). The varactors were then 80 um wide with the mid-control reference at
0.6 vdd; they have since been widened to 100 um and the reference moved to 0.611 vdd (doc/notes/varactor-centre.rst),
and the vtune bench was run again at every crossing with that varactor and with dl_core and dl_bandsw extracted
(``signoff sim benches/crossings.toml vtune --corner`` with the five crossings). Its two rows below are from that
run; every other figure is from the first.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - MOS
     - vdd
     - Temperature
     - Passives
   * - slow_hot_low
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - fast_cold_high
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - slow_fast_passives
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - fast_slow_passives
     - ff
     - 1.32 V
     - 85 C
     - wcs

Results
-------

Every row of the specification that these benches measure is met at every crossing, and so is the varactor's
reach. The prescaler fails at one crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst at the crossings
     - Where
     - Limit
   * - Start-up, enable to 90% of the swing
     - 28.1 ns
     - fast_slow_passives, low band, code 255
     - 50 ns or less
   * - Swing at the buffer input
     - 421 mVpp
     - slow_hot_low, high band, code 127
     - 400 mVpp or more (a row at slow_cold only)
   * - Low band, code 0
     - 3.088 GHz
     - fast_slow_passives
     - 2.60 GHz or more
   * - Low band, code 255
     - 2.177 GHz
     - slow_fast_passives
     - 2.30 GHz or less
   * - High band, code 0
     - 5.677 GHz
     - fast_slow_passives
     - 5.45 GHz or more
   * - High band, code 127
     - 4.649 GHz
     - slow_fast_passives
     - 5.00 GHz or less
   * - Frequency rise, vtune from mid-control to 0
     - 0.62%
     - slow_fast_passives, low band
     - 0.5% or more
   * - Frequency fall, vtune from mid-control to vdd
     - 0.64%
     - fast_hot_low, low band
     - 0.5% or more
   * - Start-up margin gm Rp / 2
     - 1.30
     - slow_hot_low, high band, code 127
     - 1.5 in the plan's budget, not a row
   * - Prescaler, divide by 64 from 1.9 to 6.3 GHz
     - no div edge at 1.9 and 2.3 GHz
     - fast_hot_low
     - exactly 64 at every frequency

At ff, 1.08 V and 85 C with the low-resistance passives, the first run's chain gave no edge on ``div`` with
400 mVpp at the tank source at 1.9 and 2.3 GHz, while 2.6 to 6.3 GHz divided by exactly 64. The first CML
divider's hold loop gain falls to 1.09 there, and it followed the clock instead of dividing it. Its loads went
from 4.5 to 4.75 um (doc/notes/prescaler-crossing.rst): 2.3 GHz and above now divide by 64 at that crossing, but
1.9 GHz still gives no edge, and at ss, 1.08 V and 85 C the higher load resistance gives 72.8 input cycles a div
period at 6.3 GHz (``signoff sim benches/crossings.toml prescaler --corner fast_hot_low,slow_hot_low``, on the
schematic of dl_prescaler). A wider hold pair mended 1.9 GHz but made 6.3 GHz worse (85.9). Both misses lie
beyond the specified bands, and the case is listed in ``signoff/pending`` after three recorded attempts.

The start-up margin of 1.30 at slow_hot_low is below the plan's 1.5 budget, although start-up and swing still hold
there. It is recorded, not mended.

Device voltages
---------------

The start-up bench prints the largest gate-to-drain or gate-to-source voltage once the swing has settled
(``stress_pair_v``, ``stress_bandsw_v``, ``stress_bank_v``). It is held against the 1.65 V that the kit's process
specification gives for thin-oxide MOS in its LV MOS sections.

.. list-table:: Largest gate-to-drain or gate-to-source voltage, V
   :header-rows: 1

   * - Crossing, band
     - Pair
     - Band switch
     - Bank switches
   * - slow_hot_low, low
     - 0.60
     - 1.25
     - 1.09
   * - slow_hot_low, high
     - 0.64
     - 1.08
     - 1.20
   * - fast_hot_low, low
     - 0.48
     - 1.28
     - 1.09
   * - fast_hot_low, high
     - 0.53
     - 1.08
     - 1.22
   * - fast_cold_high, low
     - 0.55
     - 1.55
     - 1.33
   * - fast_cold_high, high
     - 0.60
     - 1.32
     - 1.50
   * - slow_fast_passives, low
     - 0.67
     - 1.30
     - 1.09
   * - slow_fast_passives, high
     - 0.72
     - 1.08
     - 1.24
   * - fast_slow_passives, low
     - 0.47
     - 1.50
     - 1.33
   * - fast_slow_passives, high
     - 0.52
     - 1.32
     - 1.45

The largest is 1.55 V, on the off band switch in the low band at fast_cold_high, 0.10 V inside the bar. At
fast_hot in the low band at code 255 the signed-off corner gives 1.52 V on the same device (bench ``startup``,
schematic, scratch run on 2026-12-23).

Mismatch
--------

``make mismatch`` runs the prescaler bench and the bank-steps bench over 30 fixed-seed mismatch samples at tt
(``benches/mismatch.toml``). The figures are from that run on 2026-12-23, on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Yield
     - Worst of 30
     - Limit
   * - Prescaler, worst departure of a div period from 64 input cycles, 1.9 to 6.3 GHz
     - 30 of 30
     - 0.0044 cycle
     - divides by exactly 64
   * - Largest step between adjacent codes, low band
     - 30 of 30
     - 0.248% (codes 3 to 15 hold the largest step)
     - 0.8%
   * - Largest step between adjacent codes, high band
     - 30 of 30
     - 0.301%
     - 0.8%

No step turned negative in any sample: the bench stops with an error, naming the codes, when the frequency
does not fall from one code to the next, and all 30 samples finished. At the bit 6 and bit 7 transitions of the
low band the steps were 0.18 to 0.20% and 0.12 to 0.15%.
