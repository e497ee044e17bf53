Crossings and mismatch
======================

The three signed-off corners do not cover every combination that the operating range allows. Five more
corners are defined in ``benches/crossings.toml``, which CI does not run, and ``make crossings`` runs each block's
shortest bench there once: start-up at each band's slowest end code, tuning, prescaler, vtune and margin. The
figures below are from that run on commit 0716c96 on 2026-12-24, in a worktree of that commit, with dl_core and
dl_bandsw extracted and the other blocks on their schematics. The circuits of 0716c96 are those of the commit
that followed it; between the two only the benches' reading window (the same ten cycles from 45 ns, with the
oscillation guard over its two halves) and the model's block runs changed.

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
reach. Two of the project's rows were missed at one crossing each, the tuning runs' drift and the prescaler's
ratio. The drift holds in the tuning runs made again with trapezoidal steps (below); the prescaler's ratio is
listed in ``signoff/pending``.

.. list-table:: Worst figure over the five crossings
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - start-up, t90
     - 50 ns at most
     - 34.5 ns
     - fast_slow_passives, low band, code 255
   * - swing at the buffer input
     - 400 mVpp at least
     - 428 mVpp
     - slow_hot_low, low band, code 255
   * - low band, code 0
     - 2.60 GHz at least
     - 2.774 GHz
     - fast_slow_passives
   * - low band, code 255
     - 2.30 GHz at most
     - 2.076 GHz
     - slow_fast_passives
   * - high band, code 0
     - 5.45 GHz at least
     - 5.773 GHz
     - fast_slow_passives
   * - high band, code 127
     - 5.00 GHz at most
     - 4.686 GHz
     - slow_fast_passives
   * - vtune at 0, rise from mid-control
     - 0.5% at least
     - 0.685%
     - slow_fast_passives, low band
   * - vtune at vdd, fall from mid-control
     - 0.5% at least
     - 0.785%
     - fast_hot_low, low band
   * - drift of the tuning runs
     - 0.02% at most
     - 0.0216%, missed
     - slow_hot_low, high band, code 127
   * - drift of the vtune runs
     - 0.02% at most
     - 0.0092%
     - fast_hot_low, high band
   * - prescaler, departure from 64
     - 0.01 cycle at most
     - no div at 1.85 GHz; 72.8 cycles at 6.3 GHz
     - fast_hot_low; slow_hot_low
   * - start-up margin gm Rp / 2
     - 1.5 in the plan
     - 1.33
     - slow_hot_low, high band, code 127

The prescaler's misses lie beyond the tank's reach at those crossings. There the low band's code 255 runs at
2.054 GHz and the high band's code 0 at 5.845 GHz, and a scratch run of the same deck at 1.99 and 6.05 GHz (3%
beyond each) divided by 64 within 0.0014 cycle at both crossings (doc/notes/prescaler-crossing.rst). Elsewhere
every frequency from 1.85 to 6.3 GHz divided by 64 within 0.0017 cycle.

The start-up margin of 1.33 at slow_hot_low is below the plan's 1.5 budget, although start-up and swing still hold
there; at fast_slow_passives it is 1.40.

Tuning runs again with trapezoidal steps
----------------------------------------

The figures above were read with gear, which read every frequency 0.3 to 0.7% low and hid part of the drift
(doc/notes/frequency-integration.rst). The tuning bench alone was run again at the five crossings,
``signoff sim benches/crossings.toml tuning`` on the benches of commit ed9731c (working tree after 6b1b213, whose
changes were records only), dl_core and dl_bandsw extracted. The drift that was missed at slow_hot_low, high band
code 127 (0.0216%), is 0.0035% there now, and every run holds the project's 0.02%. The start-up, prescaler, vtune
and margin benches were not run again at the crossings.

.. list-table:: Tuning at the crossings, trapezoidal steps of 1/64 of a period
   :header-rows: 1

   * - Crossing
     - Low band code 0
     - Low band code 255
     - High band code 0
     - High band code 127
     - Largest drift
   * - slow_hot_low
     - 2.79094 GHz
     - 1.93521 GHz
     - 5.86693 GHz
     - 4.36013 GHz
     - 0.0106%
   * - fast_hot_low
     - 2.81207 GHz
     - 2.06326 GHz
     - 5.90601 GHz
     - 4.64309 GHz
     - 0.0112%
   * - fast_cold_high
     - 2.85179 GHz
     - 2.07677 GHz
     - 5.96588 GHz
     - 4.67889 GHz
     - 0.0137%
   * - slow_fast_passives
     - 2.85322 GHz
     - 2.08489 GHz
     - 6.04065 GHz
     - 4.71314 GHz
     - 0.0109%
   * - fast_slow_passives
     - 2.78531 GHz
     - 1.92863 GHz
     - 5.79230 GHz
     - 4.33430 GHz
     - 0.0133%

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
     - 1.24
     - 1.09
   * - slow_hot_low, high
     - 0.65
     - 1.08
     - 1.21
   * - fast_hot_low, low
     - 0.47
     - 1.26
     - 1.09
   * - fast_hot_low, high
     - 0.54
     - 1.08
     - 1.23
   * - fast_cold_high, low
     - 0.55
     - 1.53
     - 1.33
   * - fast_cold_high, high
     - 0.62
     - 1.32
     - 1.51
   * - slow_fast_passives, low
     - 0.67
     - 1.28
     - 1.09
   * - slow_fast_passives, high
     - 0.73
     - 1.08
     - 1.26
   * - fast_slow_passives, low
     - 0.46
     - 1.48
     - 1.33
   * - fast_slow_passives, high
     - 0.53
     - 1.31
     - 1.46

These are at each band's slowest end code. At code 0, where the swing is largest, the off bank switches see more,
and at ss, 1.32 V, -40 C their gate-to-drain voltage exceeds the 1.65 V.

Mismatch
--------

``make mismatch`` runs the prescaler bench and the bank-steps bench over 30 fixed-seed mismatch samples at tt
(``benches/mismatch.toml``), and the doubler bench at the low band's code 127 over the same 30 seeds. The
prescaler and bank-step figures are from that run on commit 99d75a4 (the circuits of 4819994) on 2026-12-24, the
doubler's from its run on the circuits of commit 6073a80, dl_core and dl_bandsw extracted in both.

.. list-table::
   :header-rows: 1

   * - Figure
     - Yield
     - Worst of 30
     - Limit
   * - Prescaler, worst departure of a div period from 64 input cycles, 1.85 to 6.3 GHz
     - 30 of 30
     - 0.0033 cycle (sample 25)
     - 0.01 cycle
   * - Largest step between adjacent codes, low band
     - 30 of 30
     - 0.191% (sample 8)
     - 0.6%
   * - Largest step between adjacent codes, high band
     - 30 of 30
     - 0.319% (sample 8)
     - 0.6%
   * - Doubler, fundamental against 2f in the push-push pair's drain current, code 127
     - 27 of 30
     - -17.8 dBc (sample 29); -18.4 (23) and -19.6 (11) also over
     - -20 dBc
   * - Doubler, fundamental against 2f at dbl, code 127
     - 30 of 30
     - -39.3 dBc (sample 29)
     - -30 dBc

The bank-step bench takes every code's resonance from AC runs at code 0 and with each bit on alone, and checks
that the sum gives back each of those runs' own resonance; it stops with an error, naming the codes, when the
frequency does not fall from one code to the next, and all 30 samples finished.

The doubler's balance misses its -20 dBc in 3 of the 30 samples, while CI's three samples met it; the output
at dbl stays 9 dB inside its own row in every sample (doc/notes/doubler-balance-mismatch.rst, and
``doubler_balance_mismatch`` in ``signoff/pending``). The run's ``doubler_top`` line reads missed only because
``--at end=1`` runs that row at code 127.
