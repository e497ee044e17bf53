Oscillator frequency drifting for hundreds of nanoseconds
========================================================

Symptom
-------

The tuning, vtune and agreement benches read the oscillation 22 to 30 ns after enable. A 300 ns run of the high
band's code 37 at tt (``benches/settle.sp``, dl_core and dl_bandsw extracted, the landed dl_tune) read
5.33581 GHz at 25 ns, 5.33305 GHz at 100 ns and 5.33049 GHz at 200 ns, still falling, 0.10% in all. Every
frequency figure, and the model that was compared with them, described an oscillator that had not settled.

Cause
-----

The same run printed the mean of each AC-coupled bias over ten cycles. The buffer's gates, the band switch's
terminals, the tail and the bank's plates held within 1 mV from 25 ns on. The varactors' gates fell from
248.6 to 242.8 mV and the shared gate bias from 239.1 to 238.1 mV. The varactor's C-V curve is strongly non-linear,
so the oscillation changes the mean charge under each gate and in its channel. That charge is pumped out of the
gates through their 92.5 kOhm resistors (about 150 ns with the gate's 1.6 pF), and out of vtune through the
bench's source.

Fix
---

Each step was run with ``benches/settle.sp`` at tt, schematic dl_tune with the drawn cells extracted.

.. list-table::
   :header-rows: 1

   * - Step
     - Change
     - What the run showed
   * - 1
     - gate resistors 5 kOhm (rppd), well on vdd
     - The gates followed the shared bias within 0.7 mV, but the bias itself fell from 190.7 to 183.1 mV over
       200 ns, because the replica's diode sees about 20 kOhm and carried the pumped charge. The frequency still
       moved 0.14%. ``.noise`` put 25 nV/rtHz at 1 MHz on the shared bias, which moves both varactors together.
   * - 2
     - 60 pF on the shared bias
     - The bias held within 0.7 mV of its operating point and its noise at 1 MHz fell to 2.2 nV/rtHz. vtune
       dipped 17 mV at 10 ns and recovered in about 23 ns through the bench's 10 kOhm and vtune's 2.3 pF, so
       the frequency still fell 0.075% from 25 to 50 ns.
   * - 3
     - vtune driven through 1 kOhm in the benches
     - High band code 37 moved 0.021% from 20 to 40 ns and 0.003% from 50 to 70 ns. Low band code 112 moved
       0.004% from 20 to 40 ns.
   * - 4 (kept)
     - gate resistors 2.5 kOhm
     - High band code 0, the largest Kvco, moved 0.019% from 20 to 40 ns and none from 40 to 50 ns. The gates
       settle in about 5 ns; the rest of the drift follows the buffer's gate bias and the swing.

The varactor's gate resistors are 2.5 kOhm of rppd, and the shared gate bias has 60 pF of cap_cmim. The charge
that the varactors pump into vtune at start-up is about 40 fC. The benches drive vtune through 1 kOhm, the
impedance that a loop filter's shunt capacitor presents over tens of nanoseconds. Through 10 kOhm the start-up
charge takes about 100 ns to leave vtune, and in a loop it is a small step that the loop corrects.

Every bench that reads a frequency now reads it in ten cycles from 45 ns and prints its drift against ten cycles
from 25 ns (``benches/read_oscillation.inc``). The project's row holds that drift at 0.02% in both bands at every
corner. The same include voids a run whose tank swing at its end is under 200 mV or still grows by more than 2%
between its last two windows. Run with the core held off (start-up deck at tt, high band code 0), the old
measure read a t90 of 0 ns on the thermal kick, and the guard voided the run.

The shared bias still holds about 0.8 mV of pumped charge for microseconds (60 pF against about 30 kOhm).
At the high band's code 37 that is about 0.015% of frequency, below the drift row and far below the calibration's
limit.

Long runs
---------

``make settle`` runs one band at a time to 3 us at tt. Its two runs were made on the circuits of commit 0716c96,
dl_core and dl_bandsw extracted, each reading ten cycles at each time.

.. list-table::
   :header-rows: 1

   * - Time
     - High band, code 37
     - Low band, code 112
   * - 20 ns
     - 5.34648 GHz
     - 2.35757 GHz
   * - 40 ns
     - 5.34599 GHz
     - 2.35760 GHz
   * - 70 ns
     - 5.34588 GHz
     - 2.35758 GHz
   * - 150 ns
     - 5.34588 GHz
     - 2.35760 GHz
   * - 500 ns
     - 5.34559 GHz
     - 2.35755 GHz
   * - 1 to 2.9 us
     - 5.34474 to 5.34759 GHz
     - 2.35738 to 2.35793 GHz

From 40 ns to 500 ns both bands hold within 0.008%. From 1 us on the readings jump between values that differ by
about one picosecond over ten cycles, 0.05% in the high band and 0.02% in the low band, and do not trend; that
is the run's time resolution this far into it, not a drift. Over the 3 us the shared gate bias fell from 161.6 to
161.0 mV in the high band's run, the pumped charge leaving it, about 0.01% of frequency by the sensitivity above.
The band switch's terminals moved by under 1 mV and the buffer's gate bias by under 3 mV after 30 ns.
