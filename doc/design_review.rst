Design review
=============

The architecture was reviewed before design work began. Each reviewer had only the specification and the plan,
worked concrete cases by hand, and reported faults with a failing case. A second set of cases was read from the
plan and the specification later. The table keeps each case that held for the plan, numbered as in the review's own record (the three cases of
the later reading have no number), the fix adopted, and the run or test that now covers it. Figures in the last column name the run that made them. They are from the schematic (transistors with
estimated wire loads) unless they say extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 28 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A half-width switch on bit 7 made the step from code 127 to 128 about 3% in frequency, leaving targets
       in the gap 1.3 to 1.6% off.
     - serious
     - Each bit's plate is one square whose area doubles from bit to bit, with a switch whose width doubles
       too. The plates are not copies of a unit plate, so their perimeter grows by only 1.41 a bit and the
       fringe share differs between bits; the steps run shows what that does to the step sizes.
     - ``make review-steps`` (bench ``bank_steps``): largest step 0.24% in the low band (codes 7 to 8) and 0.29% in the high band (codes 3 to 4) at tt; 0.19% and 0.14% at the bit 6 and bit 7 transitions of the low band.
   * - 2
     - The high band could not start at slow_cold with the pair in strong inversion (gm Rp / 2 of 0.55 to 0.9).
     - serious
     - The pair runs in moderate inversion, Rp is budgeted with every loss, and the high band gets more tail.
     - Bench ``startup`` at every corner in both bands, and ``make review-margin`` (bench ``margin``): gm Rp / 2 is 1.51 or more at every end code and corner, least at the high band's code 127 at fast_hot.
   * - 3
     - In the low band the band switch's terminals sat at the tank's 0 V, so a negative peak turned the off
       switch on.
     - serious
     - Blocking caps of 10.8 pF a side, with the switch's terminals pulled to vdd when off and to vss when on.
     - Bench ``startup`` prints ``sw_min_v``, the lowest voltage on the switch's terminals. In the low band it stays at 0.68 V or more (slow_cold, code 0).
   * - 4
     - The capacitance table did not add up, and code 0 of the high band fell beyond the prescaler.
     - serious
     - The table was redone with a fixed trim and corner factors, and the prescaler is qualified from 1.9 to
       6.3 GHz.
     - Bench ``tuning`` at every corner, and ``make review-prescaler`` (bench ``prescaler``): the tuning rows hold at every corner, and the prescaler divides by exactly 64 at 1.9, 2.3, 2.6, 5.0, 5.45 and 6.3 GHz at every corner with 400 mVpp at the tank source.
   * - 5
     - The whole-circuit run ended before the logic reported its count, and CI would not fit.
     - serious
     - Three reference cycles of wait after enable, the run stops when done rises, and CI is budgeted by
       run count.
     - CPU time of one whole-circuit run and of the whole CI run: see Budgets below.
   * - 6
     - The varactor sat on its plateau at fast_hot with its gate on the grounded tank.
     - minor
     - Gates AC coupled through 1 pF and biased from a pMOS replica one threshold below vdd/2.
     - Rows ``vtune_low`` and ``vtune_high`` (bench ``vtune``, both bands, every corner): vtune at 0 and at vdd
       each move the frequency by 0.5% or more from mid-control, in opposite directions. The replica's
       reference moved from vdd/2 to 0.611 vdd and the varactors widened to 100 um to centre them between
       fast_hot and slow_cold.
   * - 7
     - Neighbour checks of the search could leave the band.
     - minor
     - Neighbours are clamped to the band's codes and code[7] is masked in the high band, the first count
       included.
     - Masking of the first count: ``tests/test_dl_cal.py``. The clamps at both ends of both bands: bench ``logic``
       (targets beyond each band's ends).
   * - 8
     - A dead oscillator hung the logic, and div runs slower than clk_ref at the low band's top codes.
     - minor
     - A timeout of the window plus 16 cycles ends the count with stall, and window levels are held for three
       div periods.
     - ``tests/test_dl_cal.py``: a count with div at 30 MHz, and the stall path with div held still.
   * - 9
     - A fixed 40 uV start-up kick could hide a slow start at -40 C.
     - minor
     - The kick is sqrt(kT/C) at the run's temperature and the end code's capacitance.
     - Bench ``startup`` prints ``kick_uv`` beside ``ktc_uv``.
   * - --
     - Only the whole-circuit bench ran the prescaler, at one unstated code per band, and its 8-cycle window of
       about 17 counts let a ratio error near 6% pass.
     - serious
     - The whole-circuit bench counts at the fastest code of the high band (code 0) and the slowest of the low
       band (code 255), and it fails unless each of four div periods in the window holds 64 tank cycles.
     - Bench ``whole`` prints ``div_ratio_error``; bench ``prescaler`` sweeps 1.9 to 6.3 GHz.
   * - --
     - Fine tuning was never tested, and a 1% capacitance rule moves the high band by only 0.44%.
     - serious
     - Bench ``vtune`` measures the frequency at vtune of 0, vdd/2 and vdd at a middle code of each band.
     - Rows ``vtune_low`` and ``vtune_high`` in CI, both bands at every corner (doc/notes/varactor-centre.rst).
   * - --
     - A short reset with a new band_in lets the first count start before the band switch's caps recharge.
     - serious
     - The logic waits 48 reference cycles with vco_en low after reset release, so no timing rule falls on
       rst_n.
     - ``tests/test_dl_cal.py`` with ``tests/cases/dl_cal_wait_tb.sv`` (Icarus), and bench ``whole`` with a 20 ns
       reset at every corner.
   * - 10
     - A symmetric prescaler loses its initial condition while vco_en is low, so a noiseless whole-circuit run
       never starts it (finding 10).
     - serious
     - The latches are symmetric again. The benches give one latch of each divider a charge kick of about
       1 fC and print it (``prescaler_kick_fc``) beside the tank's kick (``tank_kick_mv``).
     - Bench ``whole`` at every corner and bench ``prescaler``; ``make mismatch`` over 30 samples.
   * - 11
     - The model missed dl_vco's own wire loads (finding 11).
     - serious
     - The model's fixed capacitance counts every wiring capacitor of dl_vco outside the blocks, read from the
       simulated netlist.
     - ``benches/model_params.py`` (bench ``calibration``), and row ``model_agreement`` at every corner.
   * - 12
     - The band wait was three time constants only at the nominal corner (finding 12).
     - serious
     - The wait is 48 reference cycles, 1.2 us, about 3.3 time constants at slow_cold.
     - ``tests/cases/dl_cal_wait_tb.sv``: vco_en stays low for exactly 48 cycles after release. Bench ``logic`` checks
       that vco_en stays low for 48 cycles after every band change, around a model that keeps div still until the
       switch's terminals are within 10% of their rails (656 ns at tt, from block runs).
   * - 13
     - band and code fell back to band_in and code_in whenever vco_en was low (finding 13).
     - serious
     - band and code follow the inputs during reset only and hold from release on.
     - ``tests/cases/dl_cal_wait_tb.sv`` changes band_in and code_in right after release and checks that band and
       code hold through the wait.
   * - 14
     - The run-cost budgets did not add up by run count (finding 14).
     - serious
     - Each bench is budgeted as runs times minutes a run, measured with ngspice's rusage before any cut.
     - ``doc/run_cost.rst``, with the table from the CI run.
   * - 15
     - The whole-circuit bench stopped before done with the band wait in the logic (finding 15).
     - minor
     - Reset lasts 20 ns and the run stops 72 reference cycles after release, or when done rises.
     - Bench ``whole`` at every corner: done comes 64 to 66 cycles after release.
   * - 16
     - A dead tank does not raise stall, since the first divider runs free (finding 16).
     - minor
     - The search checks that the count falls by more than target / 32 from code 0 to the top code, and
       otherwise ends with stall.
     - Bench ``logic``: a dead tank with div running free, in both bands.
   * - 17
     - The planted layout fault (drain and gate swapped in one pair finger) was caught by a 1.05% width change
       against netgen's 1% tolerance (finding 17).
     - minor
     - The planted fault ties one pair finger's gate to its own drain, which merges with neither pair device.
     - The fault in ``signoff/dl_core.toml``, caught by lvs.

   * - 18
     - dl_core's tank columns were 1.0 um of Metal4 at 2.35 mA each, and the dump path's one 1 um column carried
       the whole tail (4.7 mA) while vco_en was low, over the kit's 2 mA/um.
     - serious
     - Every DC conductor of dl_core and dl_bandsw is sized from the kit's DC current density at its fast_hot
       current, written beside the width, and the layout script stops where a width or via count falls short.
     - ``make layout`` (doc/notes/core-current-density.rst); DRC and LVS in the drawn cells' configurations.
   * - 19
     - No row judged the prescaler's ratio, so a divider giving 65 or 72.8 input cycles passed CI.
     - serious
     - The prescaler bench runs each band's end codes at every corner with 3% beyond (1.85 to 6.3 GHz).
     - Row ``prescaler_ratio``, 0.01 input cycle at every corner.
   * - 20
     - The start-up row passed a tank that never started, with t90 read on the kick.
     - serious
     - Every deck that reads an oscillation voids its run when the swing at its end is under 200 mV or still
       grows by more than 2% between its last two windows (``benches/read_oscillation.inc``).
     - ``tests/test_read_oscillation.py``, and one start-up run at tt with the core held off: t90 read 0 ns and
       the run was voided (doc/notes/varactor-gate-settling.rst).
   * - 21
     - Frequencies were read 22 to 30 ns after enable while the varactors' gate bias still drifted (0.10% over
       200 ns in the high band).
     - serious
     - 2.5 kOhm gate resistors, 60 pF on the gate bias, vtune driven through 1 kOhm, and readings at 45 ns with
       their drift from 25 ns printed. The model's block runs settle before they are read.
     - Rows ``drift_tuning``, ``drift_vtune`` and ``drift_agreement`` (0.02%), and ``make settle``
       (doc/notes/varactor-gate-settling.rst).
   * - 22
     - The frequency rose again below about 0.24 V of vtune, because the varactor's well on vtune accumulated.
     - serious
     - The varactors' and the replica's wells are on vdd, and mid-control moved to 0.590 vdd.
     - Row ``tuning_law`` (bench ``law``) at every corner, and rows ``vtune_low`` and ``vtune_high``.
   * - 23
     - The macro had no off state.
     - serious
     - pwr_en from the logic, low in reset, with off-current and wake-up rows.
     - Not built yet.
   * - 24
     - A target out of reach was set silently to an end code.
     - serious
     - dl_cal raises miss with done when the final count differs from the target by more than target / 256.
     - Bench ``logic``: targets between the bands, beyond each band's end codes and on a code's own frequency.
   * - 25
     - The calibration bench never changed band, and the band wait's margin at slow_cold was about 15%.
     - serious
     - Every other calibration target starts from the opposite band, and the bench prints the wait's margin.
     - Row ``band_wait_margin``, 10% or more at every corner.
   * - 26
     - The records described older designs.
     - serious
     - Every figure comes from one named run of the landed design; crossings and mismatch were rerun.
     - README, doc/datasheet.rst, doc/crossings.rst and doc/run_cost.rst, each naming its run.
   * - 27
     - The agreement bench checked the end codes only, not the steps the calibration rests on.
     - minor
     - It adds the two codes of each band's largest in-band step, read settled.
     - Row ``model_steps``, 20% at every corner.
   * - 28
     - The search spent 13 counts, 671 us in the low band.
     - minor
     - Short counts for the end codes and bits, with a time row.
     - Not built yet.
   * - 29
     - The logic bench's committed parameter file could go stale.
     - minor
     - The agreement bench compares it with a fresh run at tt, value by value.
     - Row ``model_params_file`` at tt.
   * - 30
     - merge_fingers.py averaged unequal finger widths and dropped unknown instance parameters, and the LVS
       fault's build reran only Magic.
     - minor
     - The script stops on either, and the fault's build removes the old netlists and redraws the core.
     - ``tests/test_merge_fingers.py`` and the fault in ``signoff/dl_core.toml``.
   * - 31
     - The kicked fixture gave the prescaler no latch kick.
     - minor
     - The fixture gives one latch of each divider the whole-circuit bench's kick of about 1 fC.
     - Benches ``power``, ``tuning``, ``vtune`` and ``pnoise``.
   * - 32
     - The datasheet lacked what an integrator needs, and ``make test`` needed pytest installed by hand.
     - minor
     - Supply current per band and corner, Kvco, phase-noise estimates, coils, pin levels and a section on what
       is not characterised; ``make test`` installs pytest.
     - doc/datasheet.rst.
   * - 33
     - A faster search deciding bits on 64-cycle counts would miss the 0.5% row.
     - serious
     - Bits are decided on a short count only when it lies more than two counts from the scaled target.
     - Not built yet.
   * - 34
     - The bank-swap fault would go uncaught once dl_tune is drawn.
     - serious
     - The swap is planted in the layout script and the schematic alike once dl_tune is drawn.
     - Not needed yet: dl_tune is a schematic, and the fault is caught by row ``calibration``.
   * - 35
     - A load coil alone would meet the doubler's fundamental row.
     - serious
     - The 20 dB row is taken in the doubler core's own output current, and a 30 dB row at dbl.
     - Not built yet (the doubler is pending).
   * - 36
     - The drift row could not see slow settling, and waiting it out would not fit CI.
     - serious
     - The biases settle in about 5 to 25 ns, and the drift is read between windows 20 ns apart.
     - Rows ``drift_tuning``, ``drift_vtune``, ``drift_agreement``; ``make settle``.
   * - 37
     - The replica's well stayed on vtune while the varactors' moved to vdd.
     - serious
     - The replica's well is on vdd too, and its divider was re-balanced.
     - Rows ``vtune_low`` and ``vtune_high`` (doc/notes/varactor-centre.rst).
   * - 38
     - The phase-noise estimate missed the varactors' bias noise.
     - serious
     - The estimate adds each gate's term and both gates' coherent term from .noise, and prints Kvco and the
       bench vtune source's term apart.
     - Row ``phase_noise`` (stretch) at tt, and ``make pnoise`` in both bands at every corner.
   * - 39
     - The prescaler row reached below the bench's range, and the doubler loads the buffer.
     - minor
     - The prescaler bench runs from 1.85 GHz.
     - Row ``prescaler_ratio``. The doubler's load is not built yet.
   * - 40
     - The kit has no Liberty view at 85 C for the off row's leakage.
     - minor
     - The logic's leakage comes from its synthesised netlist on transistors, behind its switched supply.
     - Row ``off_current`` (benches/powerdown.py), with the logic's switch rows beside it.
   * - 41
     - The miss threshold sat below half the allowed step.
     - minor
     - The bank's step budget is 0.6%.
     - Rows ``bank_step_low`` and ``bank_step_high`` at every corner.

Found in the work
-----------------

These cases were found in the work, not by a reviewer, so they have no number of the review's record.

.. list-table::
   :header-rows: 1
   :widths: 34 8 28 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Gear with the default step control read every oscillator frequency 0.3 to 0.7% low (high band code 0
       at tt: 5.89838 GHz against 5.91951 GHz with 0.5 ps steps), and the model's block runs read capacitances
       0.27% high, so the model's agreement row compared two biased figures (0.87% at tt, 0.67% once both were
       fixed).
     - serious
     - The frequency decks and the model's block runs integrate by the trapezoidal rule, the frequency decks
       with a step of at most 1/64 of the code's period, which reads 0.08% low by the rule's frequency warping.
     - ``benches/frequency_step.inc`` in the tuning, vtune and agreement benches and dl_bandsw's configuration
       (doc/notes/frequency-integration.rst).
   * - ngspice's "Total analysis time", which the run-cost tables summed as CPU time, is elapsed time: a tuning
       run beside nine busy loops printed 76.2 s where its process used 35.7 s of CPU.
     - minor
     - Command benches print their own CPU time, ``.ci/run`` prints the sign-off's CPU time from ``times``, and
       the run-cost table names each column for what it counts.
     - ``benches/run_cost.py`` and doc/run_cost.rst.
   * - The prescaler, disabled, held its converter's output low against the converter's own pmos mirror, since
       the latches' outputs sit at vdd and keep the converter's pair on. It drew 0.24 mA in every band wait, and
       would have held the off current at 238 uA.
     - serious
     - The converter's output is held high while disabled, and div is held low by the output gate.
     - The off-current row (doc/notes/prescaler-disabled-current.rst).
   * - The logic's transistor deck never raised vco_en on the 1,051-cell logic. At trtol 40 the state flops
       missed the edge that leaves idle; with tighter steps the timer held 25 in the band wait.
     - minor
     - The deck takes ngspice's own trtol. The hold at 25 is not explained, and the logic's power on
       transistors stays in the pending list.
     - doc/notes/logic-power-steps.rst.
   * - With vco_en low, gmin stepping fails on dl_vco's operating point, and source stepping takes 4.5 minutes
       once the logic's 1,499 cells are in the same deck.
     - minor
     - The power-down bench runs dl_vco and the logic in two decks, skips gmin stepping on dl_vco's, and gives
       the logic's deck KLU.
     - ``benches/powerdown.py``.
   * - The synthesised logic's 1,499 cells leaked 10.14 uA in reset at fast_hot, over the 10 uA off-current
       limit with dl_vco's 3.95 uA beside it; the kit has no higher-threshold cells.
     - serious
     - The logic's supply is switched off in reset by a pMOS header, its reset is delayed until the switched
       supply is up, and its outputs are clamped low until then (spice/dl_cal_switch.spice).
     - Rows ``off_current``, ``logic_reset_margin``, ``logic_wake``, ``logic_clamp`` and ``logic_droop``
       (doc/notes/logic-leakage-in-reset.rst).
   * - The doubler's push-push pair, biased at its threshold, cancels the fundamental by matching alone: over 30
       mismatch samples at tt (code 127) its summed drain current carried the fundamental at -17.8, -18.4 and
       -19.6 dBc against 2f in 3 samples, over the -20 dBc that CI's three samples met. At dbl it stays at
       -39.3 dBc or lower.
     - serious
     - None yet: a longer pair, a stronger bias or source resistance each cost the lo load, the swing at dbl or
       the 2f gain, and need their own runs. The miss is in the pending list.
     - ``make mismatch`` (doc/crossings.rst, doc/notes/doubler-balance-mismatch.rst).
   * - After a long reset at the cold corners the varactors' gate bias starts far above settled and falls slowly;
       a search then raised miss on targets inside the high band.
     - serious
     - None yet; the datasheet states it.
     - No bench (doc/notes/gate-bias-after-long-reset.rst).
   * - dl_core's Metal3 stripes stood 0.22 um apart in 24 places, under the kit's rule Mn.e (0.24 um beside
       metal wider than 0.39 um over more than 1 um), which the kit's deck, as the sign-off runs it, does not find.
     - serious
     - The stripes stand 0.24 um apart; ``flow/wide_metal_space.py`` checks the rules on spacing beside wide metal.
     - ``make layout`` and ``tests/test_wide_metal_space.py`` (doc/notes/wide-metal-space.rst).

Budgets
-------

The figures below are from the CI run of commit 52aa927 (transistors with dl_core and dl_bandsw extracted, model
where it says so) unless the last column names another run. They compare with the plan's budgets, which are not
rows of the specification.

.. list-table::
   :header-rows: 1

   * - Budget
     - Plan
     - Measured
     - Run
   * - Power at tt, logic included
     - 12 mW high band, 10 mW low band
     - 11.37 mW high band, 9.08 mW low band, 10.18 mW in doubler mode
     - bench ``power``
   * - Start-up
     - 30 ns at the worst end code and corner
     - 26.8 ns (fast_hot, low band, code 255)
     - bench ``startup``
   * - Swing at the buffer input at slow_cold
     - 450 mVpp
     - 462 mVpp
     - bench ``startup``
   * - Largest bank step
     - 0.6%
     - 0.354% (high band, slow_cold)
     - bench ``bank_steps``
   * - Calibrated error
     - 0.25%
     - 0.159% (slow_cold), 0.137% (8 samples), 0.143% in doubler mode (slow_cold)
     - bench ``calibration``, model
   * - Model against transistors
     - 0.5% at the end codes, steps within 20%
     - 0.72% at the end codes, steps within 9.9%
     - bench ``agreement``
   * - Frequency drift over a bench's two windows
     - 0.02%
     - 0.0136% (tt, high band, code 0); 0.0137% at the crossings (fast_cold_high)
     - benches ``tuning``, ``vtune``, ``agreement``; tuning at the crossings (doc/crossings.rst)
   * - Lowest start-up margin gm Rp / 2
     - 1.5
     - 1.33 (slow_hot_low, high band, code 127)
     - ``make crossings`` on commit 0716c96
   * - Search time at 40 MHz
     - 300 us
     - 254 us (fast_hot), over the targets of both bands and doubler mode
     - bench ``calibration``, model
   * - Off current beyond the reference
     - 10 uA
     - 5.42 uA (fast_hot), the logic's cells on transistors behind their switched supply
     - bench ``powerdown``
   * - CI
     - 180 CPU-minutes, 30 minutes on 8 cores
     - 221.0 CPU-minutes by ``times`` and 33.0 minutes, over both; 292.4 and 42.6 in the run of ad09de3
     - ``.ci/run`` in fresh clones of 52aa927 and ad09de3 (doc/run_cost.rst)
