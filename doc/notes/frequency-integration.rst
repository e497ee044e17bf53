Frequencies read low from the integration method
===============================================

Symptom
-------

While the run cost was being cut, the tuning deck's run of the high band's code 0 at tt was repeated with other
transient settings, to see what a cheaper step would cost in accuracy. With the project's options (gear, reltol
1e-4, the default truncation-error control) it read 5.89838 GHz. With steps of at most 0.5 ps, gear read 5.91902
GHz and the trapezoidal rule 5.91951 GHz. So every transistor frequency in the project read about 0.36% low in
the high band, and 0.50% low in the low band's code 0.

Cause
-----

Gear's second-order formula adds a phase error of the order of (omega h)^2 a step, and the truncation-error
control left about 85 points a cycle, enough for amplitude but not for the last few tenths of a percent of
frequency. The same formula reads a capacitor's current high: a 1 pF capacitor driven at 5.2 GHz with 60 steps a
cycle, as the model's block runs drive the tank blocks, gave a fundamental 0.27% above omega C V with gear and
exactly omega C V with the trapezoidal rule. The model's capacitances were therefore about 0.27% high, and the
oscillator's frequencies about 0.4% low, so the model's agreement row compared two biased figures.

Runs
----

Each run is the tuning deck's fixture at tt, 52 ns, dl_core and dl_bandsw extracted (the circuits of commit
d0190d0), frequency over ten cycles from 45 ns. CPU is ngspice's own count, with up to eight runs sharing the
machine's eight cores. The error is against the trapezoidal run with 0.5 ps steps (low band: 1 ps).

.. list-table:: High band, code 0
   :header-rows: 1

   * - Setting
     - Points
     - CPU
     - Frequency
     - Error
   * - gear, default step control (as it was)
     - 26,558
     - 92 s
     - 5.89838 GHz
     - -0.36%
   * - trapezoidal, default step control
     - 19,135
     - 70 s
     - 5.90706 GHz
     - -0.21%
   * - gear, trtol 1
     - 52,565
     - 161 s
     - 5.91408 GHz
     - -0.09%
   * - trapezoidal, trtol 1
     - 37,075
     - 124 s
     - 5.91670 GHz
     - -0.05%
   * - trapezoidal, trtol 3
     - 25,724
     - 84 s
     - 5.91310 GHz
     - -0.11%
   * - trapezoidal, steps of at most 2.5 ps (68 a cycle)
     - 20,818
     - 70 s
     - 5.91548 GHz
     - -0.07%
   * - trapezoidal, steps of at most 2.64 ps (64 a cycle)
     - 19,715
     - 57 s
     - 5.91499 GHz
     - -0.08%
   * - trapezoidal, steps of at most 2 ps (85 a cycle)
     - 26,018
     - 86 s
     - 5.91698 GHz
     - -0.04%
   * - gear, steps of at most 0.5 ps
     - 104,017
     - 293 s
     - 5.91902 GHz
     - -0.008%
   * - trapezoidal, steps of at most 0.5 ps
     - 104,017
     - 293 s
     - 5.91951 GHz
     - reference

.. list-table:: Low band, code 0
   :header-rows: 1

   * - Setting
     - Points
     - CPU
     - Frequency
     - Error
   * - gear, default step control (as it was)
     - 10,768
     - 41 s
     - 2.80921 GHz
     - -0.50%
   * - trapezoidal, trtol 2
     - 12,679
     - 44 s
     - 2.82027 GHz
     - -0.11%
   * - trapezoidal, steps of at most 5.54 ps (64 a cycle)
     - 9,443
     - 29 s
     - 2.82107 GHz
     - -0.08%
   * - trapezoidal, steps of at most 4.5 ps (79 a cycle)
     - 11,582
     - 40 s
     - 2.82185 GHz
     - -0.05%
   * - trapezoidal, steps of at most 1 ps
     - 52,017
     - 150 s
     - 2.82330 GHz
     - reference

Fix
---

With a bounded step the trapezoidal rule's error is its frequency warping, (omega h)^2 / 12: 0.071% at 68 points a
cycle and 0.046% at 85 by that formula, against 0.068% and 0.043% measured. The frequency decks (tuning, the band
switch's top code, vtune, and the agreement bench's transistor runs, which are the tuning deck's) integrate by the
trapezoidal rule with a step of at most 1/64 of the code's period (``benches/frequency_step.inc``), and stop two
cycles after the late window instead of at 52 ns. That reads 0.08% low in both bands, a share that is the same at
every code and so cancels in the drift, reach and step rows; 82 points a cycle would read 0.05% low for about 25%
more CPU. The model's block runs integrate by the trapezoidal rule too. The start-up deck keeps gear with its
fixed 4 and 6 ps steps: gear's numerical damping slows the growth and lowers the swing a little, which errs on the
side of both rows. The phase-noise estimate's large-signal run keeps gear as well (its swing reads about 0.4% low,
0.03 dB of the estimate). The whole-circuit deck was already trapezoidal; its frequency only sets the count it
expects, from the same run.

Every end-code frequency rose, by ``signoff sim signoff/dawnlock.toml tuning`` at the three corners on the working
tree after d0190d0 (old: the CI run of 90259d0):

.. list-table::
   :header-rows: 1

   * - Corner
     - Low band code 0
     - Low band code 255
     - High band code 0
     - High band code 127
     - Largest drift
   * - tt
     - 2.80921 to 2.82107 GHz
     - 1.99442 to 2.00253 GHz
     - 5.89838 to 5.91499 GHz
     - 4.48523 to 4.51380 GHz
     - 0.0035 to 0.0130%
   * - slow_cold
     - 2.79678 to 2.80774 GHz
     - 1.93811 to 1.94559 GHz
     - 5.87775 to 5.89553 GHz
     - 4.36428 to 4.39219 GHz
     - 0.0024 to 0.0106%
   * - fast_hot
     - 2.81360 to 2.82586 GHz
     - 2.05567 to 2.06442 GHz
     - 5.90305 to 5.92315 GHz
     - 4.61293 to 4.64507 GHz
     - 0.0136 to 0.0124%

Each row keeps a margin of 2.7% or more. The drift at tt and slow_cold grew, because gear's error differed
between the two windows and hid part of the drift: the runs with 0.5 ps steps drift 0.013% at tt, as the new
setting reads. In the agreement bench the model's worst difference fell from 0.87% to 0.67% at tt (82 points a
cycle) and from 0.89% to 0.69% at slow_cold (64 points a cycle), in the high band's code 0 both times. The
datasheet's vtune sweep deck follows the vtune deck. The settle runs of doc/notes/varactor-gate-settling.rst were
made with gear before this fix; their frequencies are about 0.4% low, and their differences hold.
