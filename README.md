# Dawnlock

Dawnlock is a dual-band LC VCO macro for a 2.4/5.2 GHz WLAN radio on IHP SG13G2. One pMOS cross-coupled core
drives a tank whose inductor network is changed by a band switch, so the macro covers 2.30 to 2.60 GHz and 5.00
to 5.45 GHz from one supply of 1.08 to 1.32 V over -40 to 85 C. An 8-bit binary MIM bank sets the coarse
frequency and pMOS inversion-mode varactors tune finely. A prescaler divides the tank frequency by 64, and the
calibration logic counts the divided clock against a 40 MHz reference at power-up and searches band and code
for a target frequency. A real-number model of the tank, with parameters from simulations of the blocks, carries
that search over every target at every corner.

```
        vtune        code[7:0]       band
          |              |             |
   +------v--------------v---+   +-----v-----+      +-----------+
   | dl_tune                 |   | dl_bandsw |------| dl_coils  |  L2 1.41 nH, L1 0.99 nH,
   | varactors, 8-bit bank   |   | switch    |      | (lumped)  |  doubler load 9.2 nH
   +-----------+-------------+   +-----------+      +-----+-----+
               |  tank_p / tank_n                         |
   +-----------+------------------------------------------+-+
   | dl_core: pMOS pair, tail mirror from ibias, enable       |
   +-----------+----------------------------------------------+
               |
   +-----------v---+  lo_p / lo_n (150 fF each)
   | dl_buffer     +-------------------------------> LO at f
   +---+-------+---+
       |       |       +-------------+  dbl_p / dbl_n (150 fF each)
       |       +------>| dl_doubler  +-----------> LO at 2f, doubler mode
       |               +-------------+
   +---v----------------------+  div   +---------------+
   | dl_prescaler: /2 /2 /16  +------->| dl_cal (SV)   |<--- clk_ref, 40 MHz, rst_n, dbl
   +--------------------------+        | count, search |---> pwr_en, vco_en, dbl_en,
                                       +-------^-------+     band, code, count,
                                               |             done, stall, miss
                                       dl_cal_switch: supply switched off in reset,
                                       reset delayed, outputs clamped low
```

The macro has four modes. pwr_en, low in reset, turns every block of dl_vco off; it rises at reset release,
and the logic then waits 48 reference cycles before vco_en starts the oscillator. In reset the logic's own
supply is switched off as well, with its outputs clamped low, since its cells alone would leak the whole
off-current limit at fast_hot.

| mode | set by | tank | outputs |
|---|---|---|---|
| off | rst_n low | off | none, div low |
| low band | dbl low, target below 3.8 GHz | L2 | lo at 2.30 to 2.60 GHz |
| high band, switched coil | dbl low, target above 3.8 GHz | L2 and L1 | lo at 5.00 to 5.45 GHz |
| high band, doubler | dbl high | L2, code[7] low | lo at half the frequency, dbl at 5.00 to 5.45 GHz |

## Results

The figures below come from `.ci/run` in a fresh clone of commit 52aa927 on 2026-12-24, with HOME empty, which
ended in `SIGNOFF PASS` for dawnlock, dl_core and dl_bandsw, with 382 tests passing. dl_core and dl_bandsw are
drawn, and every transistor row simulates their extracted netlists. dl_tune, dl_buffer, dl_prescaler, dl_doubler
and the lumped coils are schematics with estimated wire loads, so every transistor row still rests on them; the
sign-off labels such rows "met on the schematic". The worst corner is given. The datasheet (`doc/datasheet.rst`)
has every row at each corner.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| start-up, enable to 90% of the swing | 50 ns at most | 26.8 ns | fast_hot, low band, code 255 | transistors, bench `startup` |
| swing at the buffer input | 400 mVpp at least at slow_cold | 462 mVpp | slow_cold, low band, code 255 | transistors, bench `startup` |
| low band, code 0 | 2.60 GHz at least | 2.808 GHz | slow_cold | transistors, bench `tuning` |
| low band, code 255 | 2.30 GHz at most | 2.064 GHz | fast_hot | transistors, bench `tuning` |
| high band, code 0 | 5.45 GHz at least | 5.895 GHz | slow_cold | transistors, bench `tuning` |
| high band, code 127 | 5.00 GHz at most | 4.646 GHz | fast_hot | transistors, bench `tuning` |
| error after calibration | 0.5% at most | 0.159% | slow_cold | model, bench `calibration` |
| error after calibration, 8 mismatch samples | 0.5% at most | 0.137% | tt, sample 8 | model, bench `calibration` |
| model against transistors at the end codes | 1.5% at most | 0.72% | tt, high band, code 0 | model and transistors, bench `agreement` |
| power, logic included | 14 mW at most at tt | 11.37 mW | tt, high band | transistors, logic from gate-level activity, bench `power` |
| count against the simulated frequency | 1 count at most | 0.65 count | slow_cold, high band | transistors, bench `whole` |
| the same, 3 mismatch samples | 1 count at most | 0.48 count | tt, high band, sample 2 | transistors, bench `whole` |
| logic bench failures | 0 | 0 | | RTL and model in Icarus, bench `logic` |
| outputs unknown after reset | 0 | 0 | | RTL in Icarus, bench `logic` |
| routing violations, setup and hold slack | 0, 0 ns, 0 ns | 0, 7.13 ns, 0.12 ns | slow and fast corners, 5% derate | stock OpenROAD flow, bench `flow` |
| phase noise at 1 MHz, estimate (stretch) | -105 dBc/Hz | -117.3 dBc/Hz | tt, 2.46 GHz | estimate from .noise, tank Q and the varactors' bias noise |

The project's own rows, from the same run:

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| vtune at 0, rise from mid-control | 0.5% at least | 0.645% | slow_cold, low band | transistors, bench `vtune` |
| vtune at vdd, fall from mid-control | 0.5% at least | 0.612% | fast_hot, low band | transistors, bench `vtune` |
| tuning law, largest rise between adjacent vtune points | 0 at most | -0.0024% | fast_hot, low band, code 255 | small-signal resonance, bench `law` |
| drift between windows 20 ns apart | 0.02% at most | 0.0136% | tt, high band, code 0 | transistors, benches `tuning`, `vtune`, `agreement` |
| prescaler, departure from 64 input cycles | 0.01 cycle at most | 0.0031 cycle | tt | transistors, bench `prescaler`, 1.85 to 6.3 GHz |
| largest step between adjacent codes | 0.6% at most | 0.354% | slow_cold, high band | small-signal resonance, bench `bank_steps` |
| band wait's margin over ln 10 time constants | 10% at least | 15.5% | slow_cold | model, bench `calibration` |
| misses on targets inside the bands, from a settled start | 0 | 0 | | RTL and model, bench `calibration` |
| longest search, both bands and doubler mode | 300 us at most | 254 us | fast_hot | RTL and model, bench `calibration` |
| model's largest step against the transistors' | 20% at most | 9.9% | tt, high band | model and transistors, bench `agreement` |
| committed model parameters against a fresh tt run | 0 values | 0 | tt | bench `agreement` |
| power in doubler mode, logic included | 14 mW at most at tt | 10.18 mW | tt, low band code 0, doubler on | transistors, logic from gate-level activity, bench `power` |
| doubler, 2f at the low band's code 0 | 5.45 GHz at least | 5.617 GHz | slow_cold | transistors, bench `doubler` |
| doubler, 2f at the low band's code 127 | 5.00 GHz at most | 4.733 GHz | fast_hot | transistors, bench `doubler` |
| doubler swing at dbl, 150 fF each side | 400 mVpp at least at slow_cold | 550 mVpp | slow_cold, code 127 | transistors, bench `doubler` |
| doubler start-up, vco_en to 90% of the swing at dbl | 50 ns at most | 18.9 ns | fast_hot, code 127 | transistors, bench `doubler` |
| fundamental against 2f in the push-push pair | -20 dBc at most | -51.7 dBc | slow_cold, code 0 | transistors, bench `doubler` |
| the same, 3 mismatch samples | -20 dBc at most | -21.1 dBc | tt, code 127, sample 3 | transistors, bench `doubler` |
| fundamental against 2f at dbl | -30 dBc at most | -69.3 dBc | slow_cold, code 0 | transistors, bench `doubler` |
| doubler current with dbl_en low | 1 uA at most | 0.148 uA | fast_hot, code 0 | transistors, bench `doubler` |
| error after calibration in doubler mode | 0.5% at most | 0.143% | slow_cold | model, bench `calibration` |
| misses on doubler-mode targets | 0 | 0 | | RTL and model, bench `calibration` |
| model's 2f against twice the transistors' frequency | 1.5% at most | 0.266% | fast_hot | model and transistors, bench `agreement` |
| off current in reset, beyond the reference's 100 uA | 10 uA at most | 5.42 uA | fast_hot | transistors, the logic's cells on transistors, bench `powerdown` |
| tail current a reference cycle before vco_en | 1% at most from settled | 0.0004% | tt, low band | transistors, bench `powerdown` |
| the logic's delayed reset after its supply is up | 1 ns at least | 2.93 ns | fast_hot | transistors, bench `powerdown` |
| the logic's outputs at wake-up | 0 wrong | 0 | | transistors, bench `powerdown` |
| outputs held low through reset | 0.1 V at most | 0.43 mV | slow_cold | transistors, bench `powerdown` |
| the logic's supply at the first clock edge, below vdd | 100 mV at most | 74 mV | fast_hot | transistors, bench `powerdown` |

All five planted faults were caught in that run: the pair finger with its gate on its drain (lvs, dl_core's
configuration), the high band's tail branch cut off (swing), one push-push device at twice its width (the
doubler's fundamental), bank bits 2 and 3 swapped (calibration) and the window one cycle short (logic bench).
The run took 33.0 minutes on 8 cores, and `times` gave 221.0 CPU-minutes for the sign-off (219.6 user, 1.4
system), over both of the plan's budgets, 30 minutes and 180 CPU-minutes; the longest single run was the logic's
flow, 11.8 minutes, under half of signoff's 30-minute limit for one run. The run of ad09de3, with the same benches
but for the model's two new block runs, took 42.6 minutes and 292.4 CPU-minutes (`doc/run_cost.rst`, `ci_budget`
in `signoff/pending`). Every oscillator frequency is read with trapezoidal steps of 1/64 of a period, which reads
0.08% low; the gear steps used before commit ed9731c read 0.3 to 0.7% low (`doc/notes/frequency-integration.rst`).
`make crossings` and `make mismatch` are recorded in `doc/crossings.rst`. What is still open is listed in
`signoff/pending`.

## Tools

The sign-off tool `signoff` must be installed on the machine (`signoff help`). It runs the benches at the three
corners and holds every figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`. The machine also needs ngspice with
its XSPICE code models and d_cosim, Icarus Verilog, Yosys with read_slang, Magic, OpenROAD with OpenSTA (`sta`),
OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`, and KLayout's Python module
(`klayout`, which CI installs where it is missing) for the layout's spacing check. The plot generators in
`doc/plots/` import matplotlib, which CI does not need.

## Use

On a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make whole` | builds the logic and the drawn core, and runs the whole circuit at the typical corner in both bands side by side (in the CI run of 52aa927, on a fully loaded machine, about 2.6 CPU-minutes for the low band and 7 to 9.4 for the high band; in the run of ad09de3, 5 and 12 to 14; the same high-band deck rerun beside three other runs took 7.9 CPU-minutes); prints each band's tank frequency, swing at the buffer input and count |
| `make test` | builds the logic and the drawn core, and runs the tests |
| `make layout` | draws dl_core and dl_bandsw with Magic into `build/layout/`, checking every DC conductor against the kit's current density and the spacing beside wide metal against the kit's rules (`flow/wide_metal_space.py`), and merges the core's extracted fingers for simulation |
| `make logic-flow` | places and routes the logic with the stock OpenROAD flow and prints its violations, slack, area and power (11.9 CPU-minutes in the CI run of 52aa927, 9.7 of them in the detailed router; 14.4 in that of ad09de3) |

`make test` installs pytest when it is missing. `make signoff` runs `signoff run` on every configuration in
`signoff/`, as CI does. The design-review runs are
`make review-steps`, `make review-margin` and `make review-prescaler`. Their results are kept in
`doc/design_review.rst`. Outside CI, `make crossings` and `make mismatch` run the crossings and 30 mismatch
samples (the prescaler, the bank steps and the doubler's balance), `make settle` runs one band at a time to 3 us at tt (about 40 CPU-minutes each), `make pnoise` runs the
phase-noise estimate in both bands and for the doubler at every corner, `make logic-power` runs the logic's power on transistors, `make model-params` regenerates the logic
bench's model parameters, and `make datasheet-data` and `make datasheet-plots` remake the datasheet's curves.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, hand-written SPICE: dl_core, dl_bandsw, dl_tune, dl_coils, dl_buffer, dl_prescaler, dl_doubler, the analog top dl_vco, and dl_cal_switch, the logic's switched supply |
| `rtl/` | dl_cal, the calibration logic |
| `model/` | the real-number model of dl_vco and its Icarus testbenches |
| `layout/` | Magic Tcl for the drawn dl_core and dl_bandsw |
| `benches/` | ngspice decks and their Python measurements |
| `flow/` | synthesis of the logic onto the kit's cells, the stock OpenROAD flow's configuration, extraction of the core, and the drawn cells' check of spacing beside wide metal |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
| `tests/` | pytest, with the project's own test inputs in `tests/cases/` |
| `doc/` | datasheet, design review and notes on design failures |
