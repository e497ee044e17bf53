# Dawnlock

Dawnlock is a dual-band LC VCO macro for a 2.4/5.2 GHz WLAN radio on IHP SG13G2. One pMOS cross-coupled core
drives a tank whose inductor network is changed by a band switch, so the macro covers 2.30 to 2.60 GHz and 5.00
to 5.45 GHz from one supply of 1.08 to 1.32 V over -40 to 85 C. An 8-bit binary MIM bank sets the coarse
frequency and pMOS inversion-mode varactors tune finely. A prescaler divides the tank frequency by 64, and the
calibration logic counts the divided clock against a 40 MHz reference at power-up.

```
        vtune        code[7:0]       band
          |              |             |
   +------v--------------v---+   +-----v-----+      +-----------+
   | dl_tune                 |   | dl_bandsw |------| dl_coils  |  L2 1.41 nH, L1 0.99 nH
   | varactors, 8-bit bank   |   | switch    |      | (lumped)  |
   +-----------+-------------+   +-----------+      +-----+-----+
               |  tank_p / tank_n                         |
   +-----------+------------------------------------------+-+
   | dl_core: pMOS pair, tail mirror from ibias, enable       |
   +-----------+----------------------------------------------+
               |
   +-----------v---+  lo_p / lo_n (150 fF each)
   | dl_buffer     +-------------------------------> LO
   +-----------+---+
               |
   +-----------v--------------+  div   +---------------+
   | dl_prescaler: /2 /2 /16  +------->| dl_cal (SV)   |<--- clk_ref, 40 MHz
   +--------------------------+        | count, stall  |---> vco_en, band, code, count
                                       +---------------+
```

## Results

The figures below come from `.ci/run` in a fresh clone of commit 1a6328d, read from its run logs while it ran
on 2026-12-23. dl_core and dl_bandsw are drawn, and every row simulates their extracted netlists; the other
blocks are schematics with estimated wire loads. The worst corner is given. Rows that need the model, the search
or the logic bench, and the rows still missed, are listed in `signoff/pending`.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| start-up, enable to 90% of the swing | 50 ns at most | 26.3 ns | fast_hot, low band, code 255 | extracted core and switch, bench `startup` |
| swing at the buffer input | 400 mVpp at least at slow_cold | 475 mVpp | slow_cold, low band, code 255 | extracted core and switch, bench `startup` |
| low band, code 0 | 2.60 GHz at least | 2.801 GHz | slow_cold | extracted core and switch, bench `tuning` |
| low band, code 255 | 2.30 GHz at most | 2.059 GHz | fast_hot | extracted core and switch, bench `tuning` |
| high band, code 0 | 5.45 GHz at least | 5.903 GHz | slow_cold | extracted core and switch, bench `tuning` |
| high band, code 127 | 5.00 GHz at most | 4.625 GHz | fast_hot | extracted core and switch, bench `tuning` |
| vtune at 0, rise from mid-control | 0.5% at least | 0.54% | slow_cold, low band | extracted core and switch, bench `vtune` |
| vtune at vdd, fall from mid-control | 0.5% at least | 0.497%, missed | fast_hot, low band | extracted core and switch, bench `vtune` |
| power, logic included | 14 mW at most at tt | 11.30 mW | tt, high band | extracted core and switch, bench `power` |
| count against the simulated frequency | 1 count at most | 0.78 count | tt, low band, code 255 | extracted core and switch, bench `whole` |

The phase-noise estimate, the logic's reset test and the analog configurations' own rows are in the CI output.
`make crossings` and `make mismatch` are recorded in `doc/crossings.rst`, and the run cost in `doc/run_cost.rst`.

## Tools

The sign-off tool `signoff` must be installed on the machine (`signoff help`). It runs the benches at the three
corners and holds every figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`. The machine also needs ngspice with
its XSPICE code models and d_cosim, Icarus Verilog, Yosys with read_slang, and the IHP SG13G2 PDK under
`$PDK_ROOT`.

## Use

On a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make whole` | builds the logic and the drawn core, and runs the whole circuit at the typical corner in both bands side by side (about 3 to 6 CPU-minutes each); prints each band's tank frequency, swing at the buffer input and count |
| `make test` | builds the logic and the drawn core, and runs the tests |
| `make layout` | draws dl_core and dl_bandsw with Magic into `build/layout/`, and merges the core's extracted fingers for simulation |

`make signoff` runs `signoff run` on every configuration in `signoff/`, as CI does. The design-review runs are
`make review-steps`, `make review-margin` and `make review-prescaler`. Their results are kept in
`doc/design_review.rst`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, hand-written SPICE: dl_core, dl_bandsw, dl_tune, dl_coils, dl_buffer, dl_prescaler, and the analog top dl_vco |
| `rtl/` | dl_cal, the calibration logic |
| `layout/` | Magic Tcl for the drawn dl_core and dl_bandsw |
| `benches/` | ngspice decks and their Python measurements |
| `flow/` | synthesis of the logic onto the kit's cells |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
| `tests/` | pytest, with the project's own test inputs in `tests/cases/` |
| `doc/` | datasheet, design review and notes on design failures |
