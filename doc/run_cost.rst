Run cost
========

Every bench runs one ngspice process on one thread. The decks print ngspice's own count of time points,
rejected points, iterations and analysis time after each transient (``rusage``), so each run's log in the
signoff output folder carries its cost. ``benches/run_cost.py`` sums the runs of a signoff output folder into the
per-bench table below.

Where the time went
-------------------

Each bench was run once at tt with the configuration's settings (gear, reltol 1e-4) before any change, in
scratch copies of the decks that signoff wrote, with a free core for each run. Device loading took 85 to 90% of
every run.

.. list-table:: One run of each bench at tt, before the cut (schematic)
   :header-rows: 1

   * - Bench
     - Time points
     - Rejected
     - Iterations
     - CPU
   * - startup, high band, code 127, ``tran 2p 80n``
     - 40,014
     - 0
     - 116,189
     - 91 s
   * - tuning, four transients of ``tran 2p 30n``
     - 15,020 each
     - 0
     - 44,549 each
     - 142 s
   * - vtune, three transients of ``tran 2p 30n``
     - 15,020 each
     - 0
     - 44,544 each
     - 106 s
   * - prescaler, six frequencies
     - 12,024 at 6.3 GHz
     - 0
     - 36,217 at 6.3 GHz
     - 122 s
   * - whole, low band, code 255
     - 130,888
     - 37,189
     - 393,372
     - 383 s
   * - whole, high band, code 0
     - 348,473
     - 100,057
     - 1,053,066
     - 1,051 s

Two causes stood out. The plain decks gave ``tran`` a 2 ps step, which ngspice also takes as the largest step,
so start-up, tuning and vtune took a point every 2 ps whatever the waveform needed. The whole-circuit deck holds
the logic as an XSPICE device, and ngspice then drops trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A'
devices"), which nearly doubles the points a tank cycle. Its option ``xtrtol`` sets the value used instead.

Relaxed settings and their checks
---------------------------------

A setting was relaxed only where the same run at the tighter setting moves each figure by less than a tenth of
its margin to the limit. All runs below are at tt on the schematic, except where a corner is named.

.. list-table:: Whole circuit, high band, code 0 (count margin 1 count, so a tenth is 0.1)
   :header-rows: 1

   * - Setting
     - CPU
     - Tank frequency
     - Count error
   * - gear, reltol 1e-4, trtol 1 (the configuration)
     - 1,051 s
     - 5.7908 GHz
     - 0.096
   * - gear, reltol 1e-4, xtrtol 7
     - 607 s
     - 5.7731 GHz
     - 0.041
   * - trap, reltol 1e-4, xtrtol 7
     - 424 s
     - 5.7835 GHz
     - 0.073
   * - trap, reltol 1e-4, xtrtol 20 (chosen)
     - 299 s
     - 5.7673 GHz
     - 0.023
   * - gear, reltol 1e-4, xtrtol 20
     - 433 s
     - 5.7471 GHz
     - 0.040
   * - trap, reltol 1e-3, trtol 1
     - 367 s
     - 5.7793 GHz
     - 0.060
   * - gear, reltol 1e-3, trtol 1
     - 502 s
     - 5.7647 GHz
     - 0.015
   * - trap, reltol 1e-3, xtrtol 7
     - 212 s
     - 5.6985 GHz
     - 0.192
   * - gear, reltol 1e-3, xtrtol 7
     - 249 s
     - 5.6175 GHz
     - 0.445

.. list-table:: Whole circuit, low band, code 255
   :header-rows: 1

   * - Setting
     - CPU
     - Tank frequency
     - Count error
   * - gear, reltol 1e-4, trtol 1 (the configuration)
     - 383 s
     - 2.0808 GHz
     - 0.498
   * - gear, reltol 1e-4, xtrtol 7
     - 259 s
     - 2.0695 GHz
     - 0.533
   * - trap, reltol 1e-4, xtrtol 7
     - 162 s
     - 2.0764 GHz
     - 0.511
   * - trap, reltol 1e-3, xtrtol 7
     - 99 s
     - 2.0287 GHz
     - 0.660

The whole-circuit deck now sets ``method=trap xtrtol=20`` for itself, with the configuration's reltol of 1e-4.
The high band's count error moves by 0.073 and its frequency by 0.4%. A looser reltol moved the frequency by 1.6
to 3.0%, so reltol stays. The chosen setting was also run in the low band (count error 0.473 at tt) and at
slow_cold and fast_hot in both bands, after the band wait went into the logic; these runs are not a comparison
at equal conditions, since the sequence changed between them, and they are listed for the steps' stability only:
no run stopped on a time step, and the worst count error was 0.32.

The start-up bench's step went from 2 ps to 4 ps, and the window of its thermal kick became a PWL source, so that
ngspice puts a time point on each edge of the 20 ps pulse whatever the step.

.. list-table:: Start-up, 4 ps against 2 ps (swing margin 104 mV at slow_cold, start-up margin 28 ns)
   :header-rows: 1

   * - Run
     - Step
     - CPU
     - Start-up
     - Swing
   * - slow_cold, high band, code 127
     - 2 ps
     - 105 s
     - 12.68 ns
     - 504.1 mVpp
   * - slow_cold, high band, code 127
     - 4 ps
     - 55 s
     - 12.72 ns
     - 500.6 mVpp
   * - fast_hot, low band, code 255
     - 2 ps
     - 101 s
     - 21.98 ns
     - 542.9 mVpp
   * - fast_hot, low band, code 255
     - 4 ps
     - 47 s
     - 21.99 ns
     - 542.5 mVpp

A 10 ps step moved the slow_cold swing by 9 mV, too close to its tenth, so 4 ps was kept.

The tuning and vtune benches went from a 2 ps to a 10 ps step. At tt the four end-code frequencies moved by 0.32,
0.50, 0.21 and 0.66% (the last at the high band's code 127, whose margin is 10.9%), and CPU fell from 142 to 90 s.
vtune's two reaches moved from +1.435% and -0.546% to +1.436% and -0.545%, and CPU fell from 106 to 50 s.

The logic's own deck inside the power bench (benches/logic_power.sp, the gate netlist on the kit's cell
netlists from reset release to done, about 1.6 us) took most of a power run. Its settings were compared at tt in
scratch copies of the deck, run side by side with other work on the machine, so the CPU figures carry some load.
The power row's margin is 2.7 mW, so a tenth is 0.27 mW; the logic's whole share is under 0.05 mW.

.. list-table:: Logic power deck, tt (every run counted 16 and ended without stall unless it stopped)
   :header-rows: 1

   * - Setting
     - CPU
     - Time points
     - Rejected
     - Logic power
   * - gear, reltol 1e-3, trtol 7 (before)
     - 533 to 592 s
     - 5,925
     - 690
     - 0.04713 mW
   * - gear, reltol 1e-3, trtol 20
     - 429 s
     - 4,496
     - 142
     - 0.04788 mW
   * - gear, reltol 1e-3, trtol 40 (chosen)
     - 370 s
     - 4,113
     - 121
     - 0.04880 mW
   * - gear, reltol 1e-3, trtol 7, step limit 5 ns
     - stopped at 585 ns
     - 
     - 
     - timestep too small
   * - gear, reltol 2e-3, trtol 20
     - stopped at 1.16 us
     - 
     - 
     - timestep too small
   * - gear, reltol 1e-2
     - stopped at 173 ns
     - 
     - 
     - timestep too small
   * - trap, reltol 3e-3
     - stopped at 860 ns
     - 
     - 
     - timestep too small

The chosen setting moves the logic's power by 0.0017 mW. Removing the supply charge meter in favour of an
integral of the sampled current did not help: at reltol 3e-3 with trap the run took 428 s and the count read
back was lost.

Logic power from gate-level activity
------------------------------------

The power bench now takes the logic's share from its gate-level activity and not from the transistor deck. The
synthesised netlist (build/logic/dl_cal_synth.v) runs in Icarus on the kit's Verilog cell models with the
sequence of benches/logic_power.sp (benches/logic_activity_tb.sv), and the testbench fails unless the count read
back is 16 without stall. The VCD spans reset release to done (5.1 to 1585 ns). OpenSTA reads it with the kit's
typical Liberty (benches/logic_activity.tcl) and report_power gives the average over that span. The bench checks
that the span is release to done, and that the activity which report_power took for div is the VCD's count of
div edges divided by that span. Before the run, the bench copies the Liberty into the run folder without the
unconditional internal_power groups of the input pins that also have conditional ones (57 pins of flip-flops,
latches, multiplexers and gates with an inverted input). OpenSTA adds such a group on top of the conditional
ones, which counts the clock energy of every flip-flop about twice.

The logic's figure was compared at tt on the committed RTL, synthesised by flow/synth.tcl in a scratch folder
(279 cells, the same netlist as build/logic). The transistor deck was benches/logic_power.sp as the bench filled
it in before this change, with the configuration's tt header and a start-up file loading the kit's OSDI models on
one thread, and counted 16 without stall. The gate-level runs were made with benches/logic_power_sta.py. The
working tree's RTL with the search (uncommitted, sha256 5c981a87) synthesised to 998 cells in a scratch folder,
and it also counted 16 without stall.

.. list-table:: Logic power at tt, reset release to done
   :header-rows: 1

   * - Run
     - Logic
     - CPU
     - Logic power
   * - transistor deck (gear, reltol 1e-3, trtol 40)
     - committed, 279 cells
     - 397 s
     - 0.04878 mW
   * - gate level, kit Liberty unchanged
     - committed, 279 cells
     - under 1 s
     - 0.1122 mW
   * - gate level, as the bench runs it
     - committed, 279 cells
     - under 1 s
     - 0.05204 mW
   * - gate level, kit Liberty unchanged
     - working tree, 998 cells
     - under 1 s
     - 0.2245 mW
   * - gate level, as the bench runs it
     - working tree, 998 cells
     - under 1 s
     - 0.09834 mW

On the same netlist the gate-level figure is 0.0033 mW (7%) above the transistor deck, about a hundredth of the
power row's tenth of margin. The gate-level run has no gate delays, so glitches are not counted, and the clock
pins take their activity from the 25 ns clock rather than from the VCD, which differs by 0.5% over this span.
One power run at tt in the high band (``signoff sim signoff/dawnlock.toml power --corner tt --at band=1``, the
committed logic in build/logic) took 71 CPU-seconds in all and gave 0.05204 mW for the logic and 11.3 mW in
total. The transistor deck is kept outside CI as ``make logic-power``, which prints both logic figures for the
netlist in build/logic.

Second cut: the model's div, the low band's start-up step
---------------------------------------------------------

The CI run of 73bd55f took 182 CPU-minutes where the run of 83a0ff1 took 141 on the same benches, so the
machine's own speed moves CPU time by about 30% and a run near the plan's 180 CPU-minutes can miss it. Three
levers were measured on 23 December 2026, in scratch copies of the run folders that ``signoff sim`` wrote.

**The model's div in Icarus.** A calibration run spent about half its CPU in Icarus. Profiled with valgrind's
callgrind (instructions counted, not seconds), 672 us of the model alone in the high band (about the length of
one search) took 2.63 G instructions and dl_cal alone 1.48 G. Most of the model's share was the four reads of
``$realtime`` at every div edge, each a VPI call. The edge loop now waits a fixed half period between changes of
rate and reads the time only when the rate changes, where it carries the share of the half period still to run
over to the new rate; the model's time precision went from 1 ps to 1 fs, so the rounding of the wait stays
below 1e-6 of a period. The same 672 us then took 0.93 G instructions. Over every code of both bands at the
committed tt parameters (model/codes_tb.sv), the largest difference between div's rate and the model's frequency
over 64 went from 1.7e-5 (the 1 ps rounding of the measured edges) to 8.8e-8. On 20 targets in each band
(every second one of the first and last 40 targets of a tt calibration run) the old and new models chose the same
band and code for every target, in about 2.3 s against 4.1 s (low band) and 2.9 s against 7.6 s (high band). A
calibration run at tt through ``signoff sim`` then gave the same error as the CI run of 83a0ff1 (0.1386%, and
0.1449% worst over the 8 mismatch samples), with 40 to 48 CPU-seconds in Icarus against 90 to 117 before.

**The start-up bench's step in the low band.** A start-up run takes a point every 4 ps for 80 ns. The low band's
fastest period is 357 ps, so 6 ps there still gives 59 points a period; the high band keeps 4 ps (42 points a
period of 5.9 GHz). The deck sets the step from the band. The swing row's margin is 74 mV at its worst
condition (slow_cold, low band, code 255), so a tenth is 7.4 mV; the start-up row's margin is 23.6 ns, so a
tenth is 2.4 ns.

.. list-table:: Start-up, 6 ps against 4 ps (schematic of the blocks not drawn, dl_core and dl_bandsw extracted)
   :header-rows: 1

   * - Run
     - Step
     - CPU
     - Start-up
     - Swing
   * - slow_cold, low band, code 255
     - 4 ps
     - 60 s
     - 21.31 ns
     - 473.9 mVpp
   * - slow_cold, low band, code 255
     - 6 ps
     - 44 s
     - 21.33 ns
     - 472.9 mVpp
   * - fast_hot, low band, code 255
     - 4 ps
     - 73 s
     - 26.38 ns
     - 499.6 mVpp
   * - fast_hot, low band, code 255
     - 6 ps
     - 45 s
     - 26.42 ns
     - 498.0 mVpp
   * - slow_cold, high band, code 127
     - 4 ps
     - 80 s
     - 11.58 ns
     - 563.9 mVpp
   * - slow_cold, high band, code 127
     - 6 ps
     - 56 s
     - 11.86 ns
     - 556.6 mVpp
   * - fast_hot, high band, code 127
     - 4 ps
     - 68 s
     - 13.77 ns
     - 577.1 mVpp
   * - fast_hot, high band, code 127
     - 6 ps
     - 63 s
     - 14.27 ns
     - 569.4 mVpp

In the low band the figures moved by at most 1.6 mV and 0.04 ns. In the high band the swing moved by 7.3 and
7.7 mV, at or above the row's tenth, and the run at fast_hot saved little, so the high band stays at 4 ps. Some of
these runs shared the machine with other runs, so their CPU figures carry some load.

**The whole-circuit bench, tried and not changed.** One high-band run at tt (code 0, ``trap``, reltol 1e-4,
xtrtol 20, as committed) took 515 s: 99,877 time points, 27,421 rejected, 336,467 iterations. Its first 1.22 us,
the band wait with the oscillator off, took 40 s and 12,982 points; the rest is the oscillation, at about 27
accepted points a tank cycle. The same run with other settings, up to four runs sharing the machine:

.. list-table:: Whole circuit, high band, code 0, tt (count margin 1 count, so a tenth is 0.1)
   :header-rows: 1

   * - Setting
     - CPU
     - Tank frequency
     - Count error
   * - trap, reltol 1e-4, xtrtol 20 (kept)
     - 515 s
     - 5.8699 GHz
     - 0.344
   * - trap, reltol 1e-4, xtrtol 30
     - 463 s
     - 5.8560 GHz
     - 0.300
   * - trap, reltol 1e-4, xtrtol 40
     - 378 s
     - 5.8277 GHz
     - 0.212
   * - trap, reltol 5e-4, xtrtol 20
     - 209 s
     - 5.6793 GHz
     - 0.748
   * - trap, reltol 1e-3, xtrtol 20
     - 147 s
     - 5.3543 GHz
     - 0.268

A looser reltol moves the frequency by 3 to 9%, and xtrtol 40 moves the count error by 0.13. xtrtol 30 stays
within the tenth but saves about a tenth of the run; it was not taken, so that the deck does not drift one
allowed step at a time from the configuration's setting. A smaller largest step would cut the rejected points
in the oscillation but adds a point every few picoseconds to the 1.2 us band wait as well, since a deck has one
largest step for its whole run.

CI runs
-------

``.ci/run`` in a fresh clone of commit b88c1fe, with ../shared beside it and HOME empty, on 8 cores, passed
(dawnlock SIGNOFF OPEN on its pending rows, dl_core and dl_bandsw SIGNOFF PASS). Four helper processes of other
work ran on the machine at the same time (load average 10 to 11), so the times are those of a loaded machine: 27.0
minutes of wall time and 112 CPU-minutes (6,700 s user, 40 s system). The power bench still ran the logic's
transistor deck in this run. Minutes per run are wall times from each run's command and log files
(``python3 benches/run_cost.py build/signoff/dawnlock build/signoff/dl_core build/signoff/dl_bandsw``), with
runs under 0.05 minutes left out.

.. list-table:: CI of b88c1fe, loaded machine
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - Longest run, minutes
     - Minutes in all
   * - dawnlock
     - whole
     - 9
     - 12.0
     - 79.5
   * - dawnlock
     - startup
     - 12
     - 3.7
     - 27.1
   * - dawnlock
     - power
     - 2
     - 11.8
     - 23.0
   * - dawnlock
     - tuning
     - 3
     - 3.4
     - 9.7
   * - dawnlock
     - vtune
     - 6
     - 2.1
     - 9.0
   * - dawnlock
     - pnoise
     - 1
     - 1.2
     - 1.2
   * - dawnlock, fault tail_ratio_half
     - make layout, then startup at slow_cold
     - 3 + 4
     - 2.2
     - 9.2
   * - dl_core
     - startup, drc, fault
     - 10
     - 1.9
     - 5.4
   * - dl_bandsw
     - tuning, drc
     - 6
     - 1.9
     - 6.0
   * - all
     -
     - 73
     - 12.0
     - 170.1

On this loaded machine the high band's whole-circuit runs took 640 to 720 CPU-seconds by ngspice's own count, over
the 10 CPU-minute budget; the same run took 299 s on a quiet machine before the band wait went into the logic,
with the same settings. The logic's transistor deck took 589 to 623 s here against 370 s when run beside one or
two other jobs. The sum of wall minutes per run (170) is above the CPU total (112) because
runs waited for cores.

``.ci/run`` in a fresh clone of commit 7c6db0d, which added the model, the calibration and agreement benches, the
flow, the logic bench and two more faults, and took the logic's power from gate-level activity, passed with
SIGNOFF PASS for dawnlock, dl_core and dl_bandsw. Two helper jobs (datasheet curves and a prescaler trace) ran
beside it for part of the time. It took 30.8 minutes of wall time and 171 CPU-minutes (10,213 s user, 75 s
system). The high band's whole-circuit runs took 475 to 540 CPU-seconds and the low band's 183 to 191 by ngspice's
own count; a calibration run takes about 165 CPU-seconds, half in the block runs for the model's parameters and
half in Icarus.

.. list-table:: CI of 7c6db0d
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - Longest run, minutes
     - Minutes in all
   * - dawnlock
     - whole
     - 9
     - 9.0
     - 60.4
   * - dawnlock
     - calibration (3 corners, 8 samples at tt)
     - 11
     - 3.7
     - 37.7
   * - dawnlock
     - startup
     - 12
     - 2.6
     - 18.8
   * - dawnlock
     - agreement
     - 3
     - 3.8
     - 11.2
   * - dawnlock
     - vtune
     - 6
     - 1.8
     - 8.4
   * - dawnlock
     - flow
     - 1
     - 7.3
     - 7.3
   * - dawnlock
     - tuning
     - 3
     - 2.2
     - 6.4
   * - dawnlock
     - power
     - 2
     - 1.2
     - 1.8
   * - dawnlock
     - pnoise
     - 1
     - 1.3
     - 1.3
   * - dawnlock
     - logic
     - 1
     - 0.1
     - 0.1
   * - dawnlock, fault bank_bits_swap
     - calibration at 3 corners, and the fault's own build
     - 3 + 2
     - 6.7
     - 16.3
   * - dawnlock, fault tail_ratio_half
     - startup at slow_cold, and make layout
     - 4 + 3
     - 2.6
     - 7.6
   * - dawnlock, fault window_short
     - logic
     - 1 + 2
     - 0.1
     - 0.2
   * - dl_core
     - startup, drc, fault
     - 10
     - 1.6
     - 4.4
   * - dl_bandsw
     - tuning, drc
     - 6
     - 2.0
     - 6.0
   * - all
     -
     - 101
     - 9.0
     - 187.8

``.ci/run`` in a fresh clone of commit 83a0ff1 (the prescaler's first divider with 4.75 um loads, the datasheet
and records), with ../shared beside it and HOME empty, on 8 cores with no other work on the machine, passed with
SIGNOFF PASS for dawnlock, dl_core and dl_bandsw. It took 24.6 minutes of wall time and 141 CPU-minutes (8,406 s
user, 64 s system), within the plan's 180 CPU-minutes and 30 minutes. By ngspice's own count the high band's
whole-circuit runs took 357 to 406 CPU-seconds and the low band's 145 to 148; the longest run of any kind took
6.8 minutes, under a third of signoff's 30-minute limit for one run. On 2 cores the same CPU time would take
about 71 minutes.

.. list-table:: CI of 83a0ff1, quiet machine
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - Longest run, minutes
     - Minutes in all
   * - dawnlock
     - whole
     - 9
     - 6.8
     - 46.3
   * - dawnlock
     - calibration (3 corners, 8 samples at tt)
     - 11
     - 2.8
     - 28.1
   * - dawnlock
     - startup
     - 12
     - 2.1
     - 15.9
   * - dawnlock
     - agreement
     - 3
     - 3.1
     - 8.5
   * - dawnlock
     - vtune
     - 6
     - 1.5
     - 6.7
   * - dawnlock
     - flow
     - 1
     - 5.7
     - 5.7
   * - dawnlock
     - tuning
     - 3
     - 1.8
     - 5.5
   * - dawnlock
     - power
     - 2
     - 1.0
     - 1.4
   * - dawnlock
     - pnoise
     - 1
     - 0.8
     - 0.8
   * - dawnlock
     - logic
     - 1
     - 0.1
     - 0.1
   * - dawnlock, fault bank_bits_swap
     - calibration at 3 corners, and the fault's own build
     - 3 + 2
     - 5.3
     - 13.2
   * - dawnlock, fault tail_ratio_half
     - startup at slow_cold, and make layout
     - 4 + 3
     - 2.3
     - 6.6
   * - dawnlock, fault window_short
     - logic
     - 1 + 2
     - 0.1
     - 0.2
   * - dl_core
     - startup, drc, fault
     - 10
     - 1.6
     - 4.4
   * - dl_bandsw
     - tuning, drc
     - 6
     - 1.6
     - 5.1
   * - all
     -
     - 101
     - 6.8
     - 148.5

The same design ran again in ``.ci/run`` on commit 73bd55f, which changed only records, and passed with SIGNOFF
PASS for all three configurations. A `make whole` of another clone shared the machine for its first 2 minutes.
This time it took 33.1 minutes of wall time and 182 CPU-minutes (10,870 s user, 82 s system), and the high band's
whole-circuit runs took 522 to 563 CPU-seconds against 357 to 406 s in the run of 83a0ff1. The longest run took
9.8 minutes. Nothing in the benches changed between the two runs, so the machine's own speed moved CPU time by
about 30%. This run is over the plan's 180 CPU-minutes and 30 minutes. The largest levers left are the high
band's whole-circuit runs (about 40% of the total) and the calibration bench's Icarus time.

``.ci/run`` in a fresh clone of commit ccf9ce1 (the model's div loop, the low band's start-up step, dl_cal's two
settling waits in one state), with ../shared beside it and HOME empty, on 8 cores with no other work on the
machine, passed with SIGNOFF PASS for dawnlock, dl_core and dl_bandsw. It took 24.6 minutes of wall time and 144
CPU-minutes (8,546 s user, 70 s system), within the plan's 180 CPU-minutes and 30 minutes; on 2 cores the same
CPU time would take about 72 minutes. By ngspice's own count the high band's whole-circuit runs took 411 to 477
CPU-seconds and the low band's 176 to 180, against 357 to 406 and 145 to 148 in the run of 83a0ff1 on the same
deck, so the machine ran ngspice about 15% slower than then. A calibration run took 115 to 127 CPU-seconds,
65 to 83 in the block runs and 37 to 58 in Icarus; in the run of 83a0ff1 the calibration bench took 28.1 minutes
in all, here 22.3, and its fault 9.4 against 13.2. The longest run took 8.0 minutes, a high-band whole-circuit
run, under a third of signoff's 30-minute limit for one run.

.. list-table:: CI of ccf9ce1
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - Longest run, minutes
     - Minutes in all
   * - dawnlock
     - whole
     - 9
     - 8.0
     - 54.5
   * - dawnlock
     - calibration (3 corners, 8 samples at tt)
     - 11
     - 2.1
     - 22.3
   * - dawnlock
     - startup
     - 12
     - 2.4
     - 15.1
   * - dawnlock
     - agreement
     - 3
     - 3.2
     - 9.5
   * - dawnlock
     - vtune
     - 6
     - 1.7
     - 7.6
   * - dawnlock
     - tuning
     - 3
     - 2.1
     - 5.8
   * - dawnlock
     - flow
     - 1
     - 5.3
     - 5.3
   * - dawnlock
     - power
     - 2
     - 1.2
     - 1.6
   * - dawnlock
     - pnoise
     - 1
     - 0.9
     - 0.9
   * - dawnlock
     - logic
     - 1
     - 0.1
     - 0.1
   * - dawnlock, fault bank_bits_swap
     - calibration at 3 corners, and the fault's own build
     - 3 + 2
     - 3.8
     - 9.4
   * - dawnlock, fault tail_ratio_half
     - startup at slow_cold, and make layout
     - 4 + 3
     - 2.1
     - 5.8
   * - dawnlock, fault window_short
     - logic
     - 1 + 2
     - 0.1
     - 0.2
   * - dl_core
     - startup, drc, fault
     - 10
     - 1.8
     - 5.1
   * - dl_bandsw
     - tuning, drc
     - 6
     - 2.1
     - 6.1
   * - all
     -
     - 101
     - 8.0
     - 149.2

``make whole`` in a fresh clone of commit b49bb8a (the same design as ccf9ce1), with HOME empty, built the logic
and the drawn core and ran both bands at tt side by side in 7.3 minutes of wall time and 9.9 CPU-minutes in all.
It printed 1.9862 GHz, 489.5 mVpp and count 6 (count error 0.21) in the low band, and 5.8699 GHz, 1178.4 mVpp and
count 18 (count error 0.34) in the high band.

Third round: settled readings and the new rows
----------------------------------------------

Two earlier runs are recorded here for completeness. ``.ci/run`` on commit 7f219bf ended in SIGNOFF FAIL for
dawnlock, because the agreement bench dropped the tuning deck's includes and ``model_agreement`` gave no value
(doc/notes/agreement-lost-fixture.rst); it took 26.6 minutes and 144 CPU-minutes. The fix, bb3c9fa, passed in 23.1
minutes and 134 CPU-minutes.

This round's design reads every frequency at 45 ns instead of 22 to 30 ns, and adds the prescaler, tuning-law,
bank-step and drift rows, the agreement's step codes and the model's settled block runs. The projection before the
CI run, from single runs at tt on a shared machine, was about 215 CPU-minutes. Three cuts were made before it:

- The bank-step bench takes every code's resonance from AC runs at code 0 and each bit alone (each bit is a branch
  of its own), 18 s a corner where an operating point and AC run at each of 384 codes took 5.5 minutes. At tt the
  largest steps matched the full sweep to 0.001% of frequency.
- dl_bandsw's configuration runs only the high band's code 0 that its row reads (``benches/tuning_high_top.sp``).
- The start-up bench stops at 64 ns instead of 80. At slow_cold and fast_hot in the low band at code 255, t90 moved
  by 0.0003 ns and the swing by 0.03 mVpp.

Two cuts were tried and not kept. The model's settled block runs at 30 steps a cycle instead of 60 moved the
low band's large-signal capacitance by 0.21%, about 0.1% of frequency, more than a tenth of the agreement row's
margin. The tuning deck with trapezoidal integration took 25% less time but moved the end-code frequencies by 0.15
to 0.36% at tt, and was not pursued.

``.ci/run`` on commit 75c07db ended in SIGNOFF FAIL for dawnlock: the calibration bench stopped on a stall at
slow_cold and in one mismatch sample (doc/notes/model-div-stopped.rst). It shared the machine with a long settle
run and, in its last minutes, a mismatch run.

``.ci/run`` in a fresh clone of commit 4819994 with HOME empty, on 8 cores with nothing else running, ended in
SIGNOFF PASS for dawnlock, dl_core and dl_bandsw. It took 32.8 minutes of wall time. The per-run table below sums
to 197.9 minutes; each run is one single-thread process, and on the tuning bench ngspice's own analysis time came
within 5% of the run's wall time. Both the 30 minutes and the 180 CPU-minutes of the plan are missed, by 9% and
10%. On 2 cores the same CPU time would take about 100 minutes, within CI's 120. The longest run took 8.9 minutes,
an agreement run, under a third of signoff's 30-minute limit for one run.

.. list-table:: CI of 4819994
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - Longest run, minutes
     - Minutes in all
   * - dawnlock
     - whole
     - 9
     - 8.3
     - 52.1
   * - dawnlock
     - calibration (3 corners, 8 samples at tt)
     - 11
     - 3.2
     - 32.4
   * - dawnlock
     - agreement
     - 3
     - 8.9
     - 26.5
   * - dawnlock
     - vtune
     - 6
     - 3.4
     - 13.3
   * - dawnlock
     - startup
     - 12
     - 2.0
     - 12.0
   * - dawnlock
     - tuning
     - 3
     - 3.8
     - 11.1
   * - dawnlock
     - prescaler
     - 3
     - 2.4
     - 7.0
   * - dawnlock
     - flow
     - 1
     - 6.3
     - 6.3
   * - dawnlock
     - law
     - 3
     - 0.8
     - 2.2
   * - dawnlock
     - power
     - 2
     - 1.1
     - 1.7
   * - dawnlock
     - pnoise
     - 1
     - 1.3
     - 1.3
   * - dawnlock
     - bank_steps
     - 3
     - 0.3
     - 0.8
   * - dawnlock
     - logic
     - 1
     - 0.1
     - 0.1
   * - dawnlock, fault bank_bits_swap
     - calibration at 3 corners, and the fault's own runs
     - 3 + 2
     - 6.1
     - 14.9
   * - dawnlock, fault tail_ratio_half
     - startup at slow_cold, and make layout
     - 4 + 3
     - 1.9
     - 5.2
   * - dawnlock, fault window_short
     - logic
     - 1 + 2
     - 0.1
     - 0.2
   * - dl_core
     - startup, drc, fault
     - 10
     - 1.8
     - 4.8
   * - dl_bandsw
     - tuning, drc
     - 6
     - 2.0
     - 5.9
   * - all
     -
     - 110
     - 8.9
     - 197.9

Against the run of ccf9ce1 the agreement bench grew by 17 minutes (eight transistor runs of 52 ns a corner
where four of 30 ns were, and the settled block runs), the calibration bench by 10 (the settled block runs in each
of its eleven runs), vtune and tuning by 11 together (52 ns runs), and the new prescaler, law and bank-step rows
add 10. The start-up cut saved about 4 and dl_bandsw's single run about half a minute. The budget is over until
the oscillator runs cost less; the next changes to try are a shorter settled block run with the same step, and
reading the agreement's end codes from fewer transistor runs.

``.ci/run`` in a fresh clone of commit 90259d0, which changed only records, the datasheet's curves and the
datasheet data script after 4819994, ended in SIGNOFF PASS for all three configurations in 37.3 minutes of wall
time, with the per-run table summing to 226.7 minutes and the longest run 11.1 minutes. Nothing else of this
project ran on the machine, so the 15% over the run of 4819994 on the same benches is the machine's own spread,
as between the runs of 83a0ff1 and 73bd55f.

Fourth round: the integration method and shorter runs
-----------------------------------------------------

The CI runs of 4819994 and 90259d0 missed both budgets (about 191 and 218 CPU-minutes once a fault's own
``signoff run`` is no longer counted on top of its simulations, and 32.8 and 37.3 minutes). Each change below was
checked with ``signoff sim`` at the conditions named, against the CI run of 90259d0 on the same circuits, whose
figures are deterministic.

- **Integration (doc/notes/frequency-integration.rst).** Testing cheaper steps showed that gear read every
  oscillator frequency 0.3 to 0.7% low. The frequency decks now take trapezoidal steps of 1/64 of the code's
  period and stop two cycles after the late window. At tt the tuning runs took 47,684 points against 57,346 with
  gear, and the vtune runs 22,620 and 46,736 (low and high band) against 23,095 and 49,591 (CI runs of ed9731c and
  90259d0). The change is for accuracy; 82 points a cycle, 0.05% low, would have cost about a quarter more.
- **Whole circuit.** Steps of up to 1 ns through the band wait. High band at tt: 90,624 points in 382 s against
  107,669 in 435 s on the same machine, with the same frequency to six digits (5.88831 GHz); the count moved from
  19 to 18 against 18.40 expected, since done came one reference cycle earlier. Low band at tt: 27,002 points
  against 39,145, with the same frequency and count.
- **Start-up.** The runs stop at 50 ns and read the swing from 40 to 50 ns. At slow_cold and fast_hot, both bands,
  the slower end code: t90 moved by 0.0002 ns or less and the swing by 0.55 mV or less (row margins 23 ns and
  60 mV).
- **The model's settled runs** drive 20 ns instead of 30. The agreement bench at tt read the model's four end-code
  frequencies 0.008% or less higher (2.82781 to 2.82803 GHz at the low band's code 0), under a tenth of the
  calibration row's margin.
- **CI** starts dl_core's and dl_bandsw's configurations beside dawnlock's, one core each, so they no longer wait
  for the macro's last runs.
- ``benches/run_cost.py`` leaves out a fault's own ``signoff run``, which only waits for the simulations under its
  folder; those were counted twice in the tables above (about 7 to 9 minutes a run).

Tried and not kept: the logic's flow at 30% utilisation and 0.50 placement density ran in 250 s against about
440 s, with the same slack, but on a die of 87,105 um2 against 67,748 um2; at 35% and 0.55 its router took as
long as before (340 s), so its run time follows the router's luck more than the density.

``.ci/run`` in a fresh clone of commit ed9731c with HOME empty, on 8 cores, ended in SIGNOFF PASS for dawnlock,
dl_core and dl_bandsw in 23.7 minutes of wall time. For its first few minutes (during ``make all`` and the tests)
one tuning run at five crossings, ``signoff sim benches/crossings.toml tuning``, shared the machine. The per-run
table sums to 166.0 minutes. ngspice's own CPU count (its total analysis time in each deck's log, and each command
bench's printed cpu_s) sums to 143.6 minutes over the decks, calibration, agreement and faults; with the flow,
law, bank-step, power, phase-noise and logic runs and DRC it comes to about 156. dl_core's and dl_bandsw's runs
shared the cores with dawnlock's, so their wall minutes (6.5 and 7.0) overstate their CPU (3.9 and 3.7 by
ngspice's count). The longest run took 7.4 minutes, an agreement run, a quarter of signoff's 30-minute limit for one
run. On 2 cores the same CPU time would take about 80 to 85 minutes, within CI's 120.

.. list-table:: CI of ed9731c
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - Longest run, minutes
     - Minutes in all
   * - dawnlock
     - whole
     - 9
     - 6.7
     - 44.7
   * - dawnlock
     - calibration (3 corners, 8 samples at tt)
     - 11
     - 2.8
     - 26.6
   * - dawnlock
     - agreement
     - 3
     - 7.4
     - 20.6
   * - dawnlock
     - startup
     - 12
     - 2.0
     - 11.6
   * - dawnlock
     - vtune
     - 6
     - 2.6
     - 11.0
   * - dawnlock
     - tuning
     - 3
     - 3.5
     - 10.2
   * - dawnlock
     - flow
     - 1
     - 6.0
     - 6.0
   * - dawnlock
     - prescaler
     - 3
     - 2.0
     - 5.8
   * - dawnlock
     - law, power, phase noise, bank steps, logic
     - 10
     - 1.1
     - 5.3
   * - dawnlock, fault bank_bits_swap
     - calibration at 3 corners
     - 3
     - 2.4
     - 7.0
   * - dawnlock, fault tail_ratio_half
     - startup at slow_cold, and make layout
     - 4 + 2
     - 0.9
     - 2.5
   * - dawnlock, fault window_short
     - logic
     - 1
     - 0.1
     - 0.1
   * - dl_core
     - startup, drc, fault
     - 7
     - 3.4
     - 7.0
   * - dl_bandsw
     - tuning, drc
     - 6
     - 2.9
     - 7.6
   * - all
     -
     - 106
     - 7.4
     - 166.0

Against the run of 90259d0 the whole-circuit bench fell from 65.9 to 44.7 minutes, calibration from 34.7 to 26.6,
agreement from 32.8 to 20.6 and vtune from 15.0 to 11.0. Part of each fall is the machine: the calibration's
Icarus time, which no change touched, was 39.0 s at tt against 46.9 s at slow_cold before (a like-for-like Icarus
figure at tt was not kept), and the runs of 90259d0 and 4819994 differed by 15% on the same benches. The
projection for CI is this run's table, 166.0 minutes by wall time per run (about 156 by ngspice's own count), under
the plan's 180; no run of this change's is left out of it, and the longest single run is 7.4 minutes. A machine 15%
slower would put the same runs near 190 CPU-minutes, over the 180, with a wall time near 27 minutes;
the search of the next issue, at under half of today's 671 us, would take about 15% off each calibration run
(Icarus took 39 of its 130 CPU-seconds at tt).

``.ci/run`` was run once more, in a fresh clone of commit 9833106 (records only since ed9731c) with an empty HOME,
on a quiet machine. It ended in SIGNOFF PASS for all three configurations in 25.3 minutes, but its per-run table
sums to 187.2 minutes, over the plan's 180: whole 48.8, calibration 27.7 (and 7.2 in its fault), agreement 21.3,
vtune 13.0, startup 11.2 (and 2.5 in its fault), tuning 9.4, flow 6.7, prescaler 6.7, law, power, phase noise,
bank steps and logic 6.2, dl_core 14.5 and dl_bandsw 11.6. ngspice's own count was 151.5 minutes against 143.6 on
ed9731c. Most of the rise is dl_core's and dl_bandsw's DRC, which ran on one core each beside dawnlock's eight
and took 12.6 minutes of wall time against 1.1 in the run of ed9731c; the rest is the machine's own spread. The
budget is therefore met by ngspice's count and missed by the per-run table, and ``ci_budget`` is back in
``signoff/pending``. The longest run took 7.9 minutes.

The CPU time of the sign-off
----------------------------

ngspice's "Total analysis time" is elapsed time. A tuning run of one transient at tt, beside nine busy loops on
the eight cores, printed 76.2 s of analysis time where ``/usr/bin/time`` gave 35.7 s of user time. The figures
called ngspice's own CPU count above are therefore elapsed times, close to CPU time only where each run had a free
core. Each command bench now prints ``cpu_s``, the CPU time of its own process and of every process it ran, and
``.ci/run`` prints ``times`` for the sign-off, whose second line is the CPU time of every process that the
sign-off ran (user, then system).

``.ci/run`` was run in a fresh clone of commit b2d5e2f with an empty HOME, while three other design
simulations and the logic's transistor deck shared the machine (a load of 12 to 17 on the eight cores for most of
the run). It ended in SIGNOFF PASS for dawnlock, dl_core and dl_bandsw, with 322 tests passing, in 44.3 minutes of
wall time. ``times`` gave **188.4 CPU-minutes** for the sign-off (187.1 user and 1.4 system), over the plan's 180;
the whole of ``.ci/run`` took 189.0. Per bench, in the run's own counts: whole 111.3, calibration 29.2 (and 8.2 in
its fault), agreement 27.2, vtune 24.1, startup 16.1 (and 3.1 in its fault), tuning 15.1, prescaler 8.0, flow 6.9,
dl_core 10.1 and dl_bandsw 6.4. The whole-circuit runs' count rose from 48.7 to 111.3 minutes against the run of
9833106 and equals their wall time, because it is elapsed time on a loaded machine. The longest single run took
18.6 minutes of wall time, an agreement run, under signoff's 30-minute limit for one run but not far from it on a
machine this loaded. ``ci_budget`` stays in ``signoff/pending``.

Fifth round: the modes
----------------------

``.ci/run`` in a fresh clone of commit ad09de3 (the modes, the doubler and the logic's switched supply) with HOME
empty, on 8 cores with nothing else running, ended in SIGNOFF PASS for dawnlock, dl_core and dl_bandsw with 378
tests passing, in 42.6 minutes of wall time. ``times`` gave **292.4 CPU-minutes** for the sign-off (290.3 user,
2.0 system), over the plan's 180, and the wall time is over its 30 minutes: dawnlock's rows took 36.7 minutes and
its four faults, which signoff runs one after another, 5.2 more. The longest single run was an agreement run of
15.5 minutes, about half of signoff's 30-minute limit for one run. ``ci_budget`` stays in ``signoff/pending``.
The table is ``python3 benches/run_cost.py`` over the run's three output folders; a run's own count is the cpu_s
that a command bench prints, or else ngspice's analysis time, which is elapsed time and close to CPU time here,
since dawnlock's eight runs and the two drawn cells' configurations shared the eight cores.

.. list-table:: CI of ad09de3, own count
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - Longest run, wall minutes
     - Minutes in all
   * - dawnlock
     - whole (6 high band, 3 low band)
     - 9
     - 13.8
     - 88.7
   * - dawnlock
     - agreement
     - 3
     - 15.5
     - 45.2
   * - dawnlock
     - calibration (3 corners, 8 samples at tt)
     - 11
     - 4.3
     - 32.7
   * - dawnlock
     - powerdown (band 1 with the logic on transistors)
     - 6
     - 6.3
     - 18.0
   * - dawnlock
     - startup
     - 12
     - 2.9
     - 17.4
   * - dawnlock
     - vtune
     - 6
     - 4.1
     - 17.4
   * - dawnlock
     - tuning
     - 3
     - 5.3
     - 15.0
   * - dawnlock
     - flow
     - 1
     - 14.5
     - 14.4
   * - dawnlock
     - prescaler
     - 3
     - 2.8
     - 7.7
   * - dawnlock
     - doubler, power, law, phase noise, bank steps, logic
     - 20
     - 2.3
     - 15.2
   * - dawnlock, fault bank_bits_swap
     - calibration at 3 corners
     - 3
     - 2.8
     - 7.8
   * - dawnlock, fault doubler_input_wide
     - doubler
     - 6
     - 0.8
     - 3.8
   * - dawnlock, fault tail_ratio_half
     - startup at slow_cold, and make layout
     - 4 + 2
     - 1.3
     - 3.4
   * - dawnlock, fault window_short
     - logic
     - 1
     - 0.1
     - 0.1
   * - dl_core
     - startup, drc, fault
     - 7
     - 4.0
     - 7.7
   * - dl_bandsw
     - tuning, drc
     - 6
     - 4.5
     - 10.8
   * - all, with 31 cell extractions and checks of under 0.1 minute each
     -
     - 134
     - 15.5
     - 305.4

Against the run of ed9731c (166.0 minutes by the same table) every oscillating bench costs more: whole 88.7
against 44.7, agreement 45.2 against 20.6, tuning 15.0 against 10.2 with the same 47,687 time points at tt,
startup 17.4 against 11.6. The new benches add powerdown 18.0, doubler 5.4 and its fault 3.8. The flow rose from
6.0 to 14.4 minutes, 11.7 of them in the detailed router (702 CPU-seconds), on 1,499 cells against 1,051.

Where the time per point went, measured on copies of this run's own decks (``ngspice -b`` with signoff's start-up
file, ``/usr/bin/time`` for user time), each after the CI run had ended:

- **The doubler.** The tuning deck's high band at code 0, one transient, took 72.7 s with dl_vco as built and
  64.3 s with the doubler's instance commented out, side by side: the doubler's devices, off in every bench but
  its own, cost 13% of each dl_vco point. It is part of the macro's netlist and stays.
- **Load.** The same transient without the doubler took 69.8 s alone, 73 to 80 s each with four copies running
  and 80 to 99 s (87 on average) with eight. ``times`` therefore counts about a quarter more CPU on CI's full
  machine than the same runs would take alone, and ngspice's elapsed figures in the table above inflate alike.
- **Newton tolerance in the frequency decks.** Their steps are fixed at 1/64 of a period, with no rejected
  point, and each point took about 3.4 iterations. reltol 1e-3 in place of 1e-4 took the iterations from 61,891
  to 59,164 and moved the frequency by 0.01%; ngspice's KLU solver gave no gain. Nothing was changed.
- **Steps of 1/48 of a period** in the frequency decks took 13% fewer points in the high band (code 0) and 24%
  fewer in the low band (code 255), and read 0.051% and 0.062% lower. The 1/64 steps were chosen for accuracy
  (doc/notes/frequency-integration.rst); at about 12 CPU-minutes over tuning, vtune and agreement the saving would
  not bring the sum near 180, so they stay.
- **The whole-circuit bench** at tt, high band, four step settings side by side (time points, rejected points,
  user time, frequency, count and count error):

  .. list-table::
     :header-rows: 1

     * - Setting
       - Points
       - Rejected
       - User, s
       - Frequency, GHz
       - Count
       - Count error
     * - xtrtol 20, reltol 1e-4 (as built)
       - 94,639
       - 34,088
       - 472.7
       - 5.92812
       - 18
       - 0.525
     * - trtol 7, reltol 1e-3
       - 52,535
       - 16,843
       - 264.9
       - 5.8651
       - 18
       - 0.328
     * - xtrtol 20, reltol 3e-4
       - 58,876
       - 21,107
       - 298.9
       - 5.87587
       - 19
       - 0.638
     * - xtrtol 20, reltol 1e-3
       - 19,988
       - 3,962
       - 111.2
       - 5.53155
       - 18
       - 0.714

  The second and third settings would save about 40% of the bench, but the frequency moves by 0.9 to 1.1% and the
  count error by 0.11 to 0.20 count, where the plan allows a relaxed setting only if a row's figure moves by less
  than a tenth of its margin (0.048 count here). Not kept.
- **The model's parameter run** (model_blocks_run at tt) took 88.6 s alone: 19.4 s of it is its 41 resets (the
  same deck with every analysis commented out), about 16 s the two 2.5-us band-change transients, and the AC
  sweeps about 1 s. Every calibration and agreement run and each run of the bank-swap fault makes it, 17 runs in
  all. Not changed in this round.
- **The logic on transistors** in the power-down bench (band 1 only) took 291 s of analysis for 604 time points,
  113 ms a Newton iteration on the 1,499 cells.

Every saving found that keeps the plan's accuracy rule (the resets and band-change runs of the model's parameter
run, a shorter reset in the power-down deck) is a few CPU-minutes, and the whole-circuit bench alone, whose nine
runs the specification's rows fix, takes 89 of the 180. The budget is not met by this run, and no change of this
round brings the projected sum under 180; the figures above are those of ad09de3, which lands as it ran.

The model's two new block runs
------------------------------

Commit 52aa927 adds two runs to every run of the model's parameters: the low band's settled run again with the
doubler on (for the doubler's own current) and a run of dl_vco through reset (for the off mode's current),
which the change after it replaced with the power-down bench's own deck, run through ``benches/powerdown.py``.
In ``make model-params`` at tt the settled runs took 61.2 CPU-seconds, about a quarter of it the doubler's (2,940
of its 12,120 time points), and the off run 3.5 s (4.1 s as the power-down deck, which also runs the release): about 18 CPU-seconds for each of the 17 model runs of a CI
(calibration, agreement and the bank-swap fault), about 5 CPU-minutes in all.

``.ci/run`` in a fresh clone of 52aa927 with HOME empty, on 8 cores with nothing else running, ended in SIGNOFF
PASS for dawnlock, dl_core and dl_bandsw with 382 tests passing, in **33.0 minutes**, and ``times`` gave **221.0
CPU-minutes** for the sign-off (219.6 user, 1.4 system): over both budgets, but 71 CPU-minutes under the run of
ad09de3 on the same transistor decks. Every transistor figure of the two runs is the same to the last digit
printed; only the model's rows moved. The difference is the machine: the same whole-circuit run at tt, high band,
took 500 s of analysis against 808 s, and the flow's detailed router 584 against 702 CPU-seconds. Two runs of one
commit's benches can therefore differ by a quarter, and a projection from one run carries that spread.

.. list-table:: CI of 52aa927, own count
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - Longest run, wall minutes
     - Minutes in all
   * - dawnlock
     - whole (6 high band, 3 low band)
     - 9
     - 9.4
     - 58.6
   * - dawnlock
     - agreement
     - 3
     - 11.1
     - 31.6
   * - dawnlock
     - calibration (3 corners, 8 samples at tt)
     - 11
     - 3.4
     - 29.0
   * - dawnlock
     - powerdown
     - 6
     - 5.2
     - 15.2
   * - dawnlock
     - vtune
     - 6
     - 3.2
     - 13.9
   * - dawnlock
     - startup
     - 12
     - 2.4
     - 13.1
   * - dawnlock
     - flow
     - 1
     - 11.8
     - 11.9
   * - dawnlock
     - tuning
     - 3
     - 4.1
     - 11.7
   * - dawnlock
     - prescaler
     - 3
     - 2.6
     - 7.3
   * - dawnlock
     - doubler, power, law, phase noise, bank steps, logic
     - 20
     - 1.7
     - 12.1
   * - dawnlock, fault bank_bits_swap
     - calibration at 3 corners
     - 3
     - 2.5
     - 7.0
   * - dawnlock, fault doubler_input_wide
     - doubler
     - 6
     - 0.6
     - 2.8
   * - dawnlock, fault tail_ratio_half
     - startup at slow_cold, and make layout
     - 4 + 2
     - 0.9
     - 2.5
   * - dawnlock, fault window_short
     - logic
     - 1
     - 0.0
     - 0.0
   * - dl_core
     - startup, drc, fault
     - 7
     - 3.1
     - 6.8
   * - dl_bandsw
     - tuning, drc
     - 6
     - 3.3
     - 11.1
   * - all, with 31 cell extractions and checks of under 0.1 minute each
     -
     - 134
     - 11.8
     - 234.8

Projection for the next change, from this run: 221 CPU-minutes by ``times`` and 33 minutes on 8 cores, or about
290 and 43 on a machine as slow as that of ad09de3's run; on 2 cores about 110 to 145 minutes, against CI's 120.
The 180 is missed either way, and ``ci_budget`` stays in ``signoff/pending``.

The documents change
--------------------

Commit d22d947 changes documents and one comment in spice/dl_vco.spice, so its benches and circuits are those of
9d49aaa. ``.ci/run`` in a fresh clone of d22d947 with HOME empty, on 8 cores with nothing else of this work
running, ended in SIGNOFF PASS for dawnlock, dl_core and dl_bandsw with 380 tests passing, in **64.2 minutes**,
and ``times`` gave **425.4 CPU-minutes** for the sign-off (422.9 user, 2.6 system). Its values.csv gives the same
doc/performance_table.rst, row for row, as the run of 52aa927 (the generator rerun on it, only the caption
differing). The runs that can be compared took about twice as long: tuning 24.0 minutes against 11.7, the whole-circuit bench 116.9
against 58.6, and the flow's detailed router 1,182 CPU-seconds against 584, on the same decks and netlists. The
kernel counted about 2 CPU-minutes of steal time since boot, so the slowness was not another guest taking turns
on these cores; the cause was not found.

.. list-table:: CI of d22d947, own count
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - Longest run, wall minutes
     - Minutes in all
   * - dawnlock
     - whole (6 high band, 3 low band)
     - 9
     - 18.9
     - 116.9
   * - dawnlock
     - agreement
     - 3
     - 21.4
     - 61.7
   * - dawnlock
     - calibration (3 corners, 8 samples at tt)
     - 11
     - 6.9
     - 56.8
   * - dawnlock
     - vtune
     - 6
     - 6.2
     - 27.4
   * - dawnlock
     - powerdown
     - 6
     - 9.0
     - 25.7
   * - dawnlock
     - tuning
     - 3
     - 8.2
     - 24.0
   * - dawnlock
     - flow
     - 1
     - 23.7
     - 23.6
   * - dawnlock
     - startup
     - 12
     - 3.7
     - 22.3
   * - dawnlock
     - prescaler
     - 3
     - 4.9
     - 14.3
   * - dawnlock
     - doubler, power, law, phase noise, bank steps, logic
     - 20
     - 3.1
     - 22.5
   * - dawnlock, fault bank_bits_swap
     - calibration at 3 corners
     - 3
     - 4.5
     - 12.7
   * - dawnlock, fault doubler_input_wide
     - doubler
     - 6
     - 1.1
     - 5.4
   * - dawnlock, fault tail_ratio_half
     - startup at slow_cold, and make layout
     - 4 + 2
     - 1.6
     - 4.6
   * - dawnlock, fault window_short
     - logic
     - 1
     - 0.1
     - 0.1
   * - dl_core
     - startup, drc, fault
     - 7
     - 5.9
     - 12.2
   * - dl_bandsw
     - tuning, drc
     - 6
     - 7.3
     - 10.3
   * - all, with 31 cell extractions and checks of up to 0.2 minute each
     -
     - 134
     - 23.7
     - 441.2

Projection: the same decks have now cost 221, 232, 235, 243, 292 and 425 CPU-minutes by ``times`` over six CI
runs, so the sum is not under the plan's 180 on any machine seen, and ``ci_budget`` stays in ``signoff/pending``.
The longest single runs of this run, the flow (23.7 minutes, 19.8 of them in the detailed router on its one core)
and an agreement run (21.4), are within 30% of signoff's 30-minute limit for one run; each runs on one core, so a
2-core machine does not lengthen them, but a machine as slow as this one and loaded beside them could take them
past it. On 2 cores a machine this slow would need about 215 minutes of wall time. No bench was changed in this
change, so these stand as measured.

The spacing check beside wide metal
-----------------------------------

The change that spaces dl_core's stripes at 0.24 um adds ``flow/wide_metal_space.py`` to ``make layout`` and
``tests/test_wide_metal_space.py`` to the tests. Timed by ``/usr/bin/time`` on that change's tree, outside CI:
the check took 0.38 s of wall time on dl_core's GDS and 0.31 s on dl_bandsw's, and the ten tests 8.9 s (8.0 s
user), most of it one Magic run of the planted copy of dl_core. No deck, bench setting or configuration changed;
the benches that simulate the extracted core read a netlist with 1119 fF of wiring in place of 1140 fF.

``.ci/run`` in a fresh clone of d75d954, the first commit of the change, with HOME empty and nothing else of this
work running, passed 390 tests and failed one row, ``model_params_file``: the committed parameter file had not
been regenerated for the new extraction (33 values differ). Everything else passed, dl_core and dl_bandsw signed
off, and the planted faults were caught 4 of 4 and 1 of 1. It took **62.4 minutes**, and ``times`` gave
**401.4 CPU-minutes** for the sign-off (399.0 user, 2.4 system); ``benches/run_cost.py`` over its three output
folders gives 454.1 wall-minutes in all and 430.6 by the runs' own count. Its longest single runs were the flow
(21.3 minutes), an agreement run (19.7) and a whole-circuit run (16.1). The parameter file was then regenerated
by ``make model-params`` (5.8 minutes, one run at tt), and equals that CI run's own fresh file byte for byte.

``.ci/run`` in a fresh clone of b09b027, the change's second commit, with HOME empty and nothing else of this
work running, passed: 390 tests, SIGNOFF PASS for dawnlock, dl_core and dl_bandsw, and the planted faults caught
4 of 4 and 1 of 1. It took **74.9 minutes**, and ``times`` gave **498.5 CPU-minutes** for the sign-off (495.5
user, 2.9 system), on the same decks as d75d954's run a little over an hour earlier; every compared bench was
slower (the whole-circuit bench 132.8 minutes against 104.5, tuning 28.4 against 24.4). ``benches/run_cost.py``
over its three output folders gives the table below, 552.5 wall-minutes in all.

.. list-table:: CI of b09b027, own count
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - Longest run, wall minutes
     - Minutes in all
   * - dawnlock
     - whole (6 high band, 3 low band)
     - 9
     - 22.5
     - 132.8
   * - dawnlock
     - agreement
     - 3
     - 23.2
     - 67.5
   * - dawnlock
     - calibration (3 corners, 8 samples at tt)
     - 11
     - 8.8
     - 67.4
   * - dawnlock
     - vtune
     - 6
     - 8.4
     - 35.8
   * - dawnlock
     - flow
     - 1
     - 28.5
     - 28.5
   * - dawnlock
     - powerdown
     - 6
     - 10.0
     - 28.5
   * - dawnlock
     - tuning
     - 3
     - 9.9
     - 28.4
   * - dawnlock
     - startup
     - 12
     - 4.6
     - 27.7
   * - dawnlock
     - prescaler
     - 3
     - 6.2
     - 18.1
   * - dawnlock
     - doubler, power, law, phase noise, bank steps, logic
     - 20
     - 3.4
     - 26.8
   * - dawnlock, fault bank_bits_swap
     - calibration at 3 corners
     - 3
     - 5.1
     - 14.2
   * - dawnlock, fault doubler_input_wide
     - doubler
     - 6
     - 1.5
     - 7.0
   * - dawnlock, fault tail_ratio_half
     - startup at slow_cold, and make layout
     - 4 + 2
     - 2.2
     - 6.2
   * - dawnlock, fault window_short
     - logic
     - 1
     - 0.1
     - 0.1
   * - dl_core
     - startup, drc, fault
     - 7
     - 7.5
     - 12.1
   * - dl_bandsw
     - tuning, drc
     - 6
     - 8.3
     - 22.6
   * - all, with 31 cell extractions and checks of up to 0.4 minute each
     -
     - 134
     - 28.5
     - 524.5

Projection: the same decks have now cost 221, 232, 235, 243, 292, 425, 401 and 499 CPU-minutes by ``times``
over eight CI runs, so the sum is not under the plan's 180 on any machine seen, and ``ci_budget`` stays in
``signoff/pending``. This change adds under half a minute (the spacing check and its tests) and cuts nothing. On
2 cores a machine as slow as this run's would need about 250 minutes of wall time. The flow's one run took 28.5
minutes, 24.1 of them in the detailed router on its one core, within 5% of signoff's 30-minute limit for one run;
an agreement run took 23.2 and a whole-circuit run 22.5. Each runs on one core, so a 2-core machine does not
lengthen them, but a machine this slow and loaded beside them could take the flow past the limit. The flow and
those decks are not changed here, so the risk stands, and it is written into ``ci_budget``'s reason.
