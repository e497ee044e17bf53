Design review
=============

The architecture was reviewed before design work began. Each reviewer had only the specification and the plan,
worked concrete cases by hand, and reported faults with a failing case. A second set of cases was read from the
plan and the specification later. The table keeps each case that held for the plan, the fix adopted, and the run
or test that now covers it. Figures in the last column name the run that made them. They are from the schematic (transistors with
estimated wire loads) unless they say extracted.

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 34

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A half-width switch on bit 7 made the step from code 127 to 128 about 3% in frequency, leaving targets
       in the gap 1.3 to 1.6% off.
     - serious
     - Each bit's plate is one square whose area doubles from bit to bit, with a switch whose width doubles
       too. The plates are not copies of a unit plate, so their perimeter grows by only 1.41 a bit and the
       fringe share differs between bits; the steps run shows what that does to the step sizes.
     - ``make review-steps`` (bench ``bank_steps``): largest step 0.24% in the low band (codes 7 to 8) and 0.29% in the high band (codes 3 to 4) at tt; 0.19% and 0.14% at the bit 6 and bit 7 transitions of the low band.
   * - The high band could not start at slow_cold with the pair in strong inversion (gm Rp / 2 of 0.55 to 0.9).
     - serious
     - The pair runs in moderate inversion, Rp is budgeted with every loss, and the high band gets more tail.
     - Bench ``startup`` at every corner in both bands, and ``make review-margin`` (bench ``margin``): gm Rp / 2 is 1.51 or more at every end code and corner, least at the high band's code 127 at fast_hot.
   * - In the low band the band switch's terminals sat at the tank's 0 V, so a negative peak turned the off
       switch on.
     - serious
     - Blocking caps of 10.8 pF a side, with the switch's terminals pulled to vdd when off and to vss when on.
     - Bench ``startup`` prints ``sw_min_v``, the lowest voltage on the switch's terminals. In the low band it stays at 0.68 V or more (slow_cold, code 0).
   * - The capacitance table did not add up, and code 0 of the high band fell beyond the prescaler.
     - serious
     - The table was redone with a fixed trim and corner factors, and the prescaler is qualified from 1.9 to
       6.3 GHz.
     - Bench ``tuning`` at every corner, and ``make review-prescaler`` (bench ``prescaler``): the tuning rows hold at every corner, and the prescaler divides by exactly 64 at 1.9, 2.3, 2.6, 5.0, 5.45 and 6.3 GHz at every corner with 400 mVpp at the tank source.
   * - The whole-circuit run ended before the logic reported its count, and CI would not fit.
     - serious
     - Three reference cycles of wait after enable, the run stops when done rises, and CI is budgeted by
       run count.
     - CPU time of one whole-circuit run and of the whole CI run: see Budgets below.
   * - The varactor sat on its plateau at fast_hot with its gate on the grounded tank.
     - minor
     - Gates AC coupled through 1 pF and biased from a pMOS replica one threshold below vdd/2.
     - Rows ``vtune_low`` and ``vtune_high`` (bench ``vtune``, both bands, every corner): vtune at 0 and at vdd
       each move the frequency by 0.5% or more from mid-control, in opposite directions. The replica's
       reference moved from vdd/2 to 0.611 vdd and the varactors widened to 100 um to centre them between
       fast_hot and slow_cold.
   * - Neighbour checks of the search could leave the band.
     - minor
     - Neighbours are clamped to the band's codes and code[7] is masked in the high band, the first count
       included.
     - Masking of the first count: ``tests/test_dl_cal.py``. The clamps at both ends of both bands: bench ``logic``
       (targets beyond each band's ends).
   * - A dead oscillator hung the logic, and div runs slower than clk_ref at the low band's top codes.
     - minor
     - A timeout of the window plus 16 cycles ends the count with stall, and window levels are held for three
       div periods.
     - ``tests/test_dl_cal.py``: a count with div at 30 MHz, and the stall path with div held still.
   * - A fixed 40 uV start-up kick could hide a slow start at -40 C.
     - minor
     - The kick is sqrt(kT/C) at the run's temperature and the end code's capacitance.
     - Bench ``startup`` prints ``kick_uv`` beside ``ktc_uv``.
   * - Only the whole-circuit bench ran the prescaler, at one unstated code per band, and its 8-cycle window of
       about 17 counts let a ratio error near 6% pass.
     - serious
     - The whole-circuit bench counts at the fastest code of the high band (code 0) and the slowest of the low
       band (code 255), and it fails unless each of four div periods in the window holds 64 tank cycles.
     - Bench ``whole`` prints ``div_ratio_error``; bench ``prescaler`` sweeps 1.9 to 6.3 GHz.
   * - Fine tuning was never tested, and a 1% capacitance rule moves the high band by only 0.44%.
     - serious
     - Bench ``vtune`` measures the frequency at vtune of 0, vdd/2 and vdd at a middle code of each band.
     - Rows ``vtune_low`` and ``vtune_high`` in CI, both bands at every corner (doc/notes/varactor-centre.rst).
   * - A short reset with a new band_in lets the first count start before the band switch's caps recharge.
     - serious
     - The logic waits 48 reference cycles with vco_en low after reset release, so no timing rule falls on
       rst_n.
     - ``tests/test_dl_cal.py`` with ``tests/cases/dl_cal_wait_tb.sv`` (Icarus), and bench ``whole`` with a 20 ns
       reset at every corner.
   * - A symmetric prescaler loses its initial condition while vco_en is low, so a noiseless whole-circuit run
       never starts it (finding 10).
     - serious
     - The latches are symmetric again. The benches give one latch of each divider a charge kick of about
       1 fC and print it (``prescaler_kick_fc``) beside the tank's kick (``tank_kick_mv``).
     - Bench ``whole`` at every corner and bench ``prescaler``; ``make mismatch`` over 30 samples.
   * - The model missed dl_vco's own wire loads (finding 11).
     - serious
     - The model's fixed capacitance counts every wiring capacitor of dl_vco outside the blocks, read from the
       simulated netlist.
     - ``benches/model_params.py`` (bench ``calibration``), and row ``model_agreement`` at every corner.
   * - The band wait was three time constants only at the nominal corner (finding 12).
     - serious
     - The wait is 48 reference cycles, 1.2 us, about 3.3 time constants at slow_cold.
     - ``tests/cases/dl_cal_wait_tb.sv``: vco_en stays low for exactly 48 cycles after release. Bench ``logic`` checks
       that vco_en stays low for 48 cycles after every band change, around a model that keeps div still until the
       switch's terminals are within 10% of their rails (656 ns at tt, from block runs).
   * - band and code fell back to band_in and code_in whenever vco_en was low (finding 13).
     - serious
     - band and code follow the inputs during reset only and hold from release on.
     - ``tests/cases/dl_cal_wait_tb.sv`` changes band_in and code_in right after release and checks that band and
       code hold through the wait.
   * - The run-cost budgets did not add up by run count (finding 14).
     - serious
     - Each bench is budgeted as runs times minutes a run, measured with ngspice's rusage before any cut.
     - ``doc/run_cost.rst``, with the table from the CI run.
   * - The whole-circuit bench stopped before done with the band wait in the logic (finding 15).
     - minor
     - Reset lasts 20 ns and the run stops 72 reference cycles after release, or when done rises.
     - Bench ``whole`` at every corner: done comes 64 to 66 cycles after release.
   * - A dead tank does not raise stall, since the first divider runs free (finding 16).
     - minor
     - The search checks that the count falls by more than target / 32 from code 0 to the top code, and
       otherwise ends with stall.
     - Bench ``logic``: a dead tank with div running free, in both bands.
   * - The planted layout fault (drain and gate swapped in one pair finger) was caught by a 1.05% width change
       against netgen's 1% tolerance (finding 17).
     - minor
     - The planted fault ties one pair finger's gate to its own drain, which merges with neither pair device.
     - The fault in ``signoff/dl_core.toml``, caught by lvs.

Budgets
-------

The figures below are from the schematic and compare with the plan's budgets, which are not rows of the
specification.

.. list-table::
   :header-rows: 1

   * - Budget
     - Plan
     - Measured
     - Run
   * - Core current, high band / low band
     - 3.6 / 2.5 mA
     - 4.7 / 2.5 mA by design
     - The high band's tail was raised so that the swing at slow_cold and the margin at fast_hot meet
       their bars.
   * - Buffer current
     - 3.0 mA
     - 2.88 mA at tt, 3.02 mA at fast_hot
     - bench ``prescaler``
   * - Prescaler current
     - 1.9 mA
     - 1.63 mA at tt with 400 mVpp; 2.05 mA with 1.2 Vpp at 1.9 GHz in a scratch run
     - bench ``prescaler``; the large-swing case was run once outside the repository
   * - Analog supply current at tt
     - 8.8 mA (10.6 mW) in the high band
     - 9.35 mA high band, 7.51 mA low band
     - bench ``power``
   * - One whole-circuit run
     - 8 CPU-minutes
     - 8 minutes in the low band and 19 to 22 minutes in the high band (wall time of each single-thread run in
       the CI run, with 8 runs sharing 8 cores). The high band is over by up to 2.7 times: about 400 ns of
       oscillation at 5.8 GHz, with the co-simulated logic breaking the time steps at each of its events.
     - bench ``whole``
   * - CI
     - 200 CPU-minutes
     - 204 CPU-minutes and 34 minutes of wall time on 8 cores, over by 2%; the nine whole-circuit runs take
       most of it.
     - ``.ci/run`` in a fresh clone
