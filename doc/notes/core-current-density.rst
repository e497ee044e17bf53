Current density in the drawn core
=================================

Every conductor of dl_core and dl_bandsw that carries DC is sized from the kit's DC current density, the
DCCURRENTDENSITY AVERAGE of the tech LEF (libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef), at the current it carries
at fast_hot. Each layout script holds these limits in one table, writes the current beside each width, and stops
with an error where a width or a count of cuts falls short, so ``make layout`` builds no GDS from such a script.
signoff checks no current density, so this rule is the project's own.

.. list-table:: DC limits of the tech LEF
   :header-rows: 1

   * - Layer
     - Limit
   * - Metal1
     - 1 mA/um
   * - Metal2 to Metal5
     - 2 mA/um
   * - TopMetal1, TopMetal2
     - 15 and 16 mA/um
   * - Via1 to Via4
     - 0.4 mA a cut
   * - TopVia1, TopVia2
     - 1.4 and 10 mA a cut

The LEF gives no AC (RMS or peak) limit, and none for contacts or diffusion, so those are not checked.

Symptom
-------

Design review, third round, finding 18: the landed core broke these limits.

* Each tank column was 1.0 um of Metal4 (2.0 mA) and the only path from both pair rows to its port. It carries
  2.32 mA at fast_hot in the high band, 16% over.
* With vco_en low the whole tail flows through the dump, 4.68 mA at fast_hot in the high band. The one 1.0 um
  tail column below the mirror carried all of it, 2.3 times its limit, and the vss column at the port carried at
  least half of it, 17% over.
* Inside the dump, an inner strap carries two fingers, 1.17 mA. With one tail and one vss stripe, half of a
  strap's current ran along its 0.3 um of Metal1 (0.3 mA) or 0.2 um of Metal2 (0.4 mA) to reach its stripe:
  about 0.6 mA, twice the Metal1 limit.
* vdd entered at one 1.0 um column and reached the other three through 0.6 um of Metal1 ring and 0.5 um
  stripes, for 4.79 mA. tail, vdd, src_hi and vss each had several columns joined by stripes and tap rings, so no
  conductor's current was known.

Cause
-----

The columns were drawn at one width for every net, and the nets were meshes of columns, stripes and rings. The
dump is eight fingers of 5 um that carry the whole tail, so its straps run at 20 times the current of a pair
strap.

Fix
---

Every net of dl_core is now a tree from its port: one column each for tail, vdd, src_hi and vss, and each tap
ring tied to its net at a single column, so that a ring carries no DC. A conductor's current is then the sum of
the fingers it serves. The scripts compute each strap's current from the fingers beside it, share a net's
current evenly over its stripes in a strip, and count the cuts that Magic's cifoutput puts in each via
rectangle (0.19 um squares 0.22 um apart, or 0.29 um apart where both sides exceed 1.42 um).

The dump has five stripes (tail, vss, tail, vss, tail), so that no stretch of a strap carries more than 0.26 mA
along its Metal1. Metal4 teeth over the stripes join the tail column on the left and the vss column on the right,
and the dump moved 3.5 um to the right to make room for them. Tail now ends at the upper pair row's tail stripe
and no longer crosses that row's gate buses.

.. list-table:: Sizing of dl_core (average current at fast_hot, the worst of both bands with vco_en high and low)
   :header-rows: 1

   * - Conductor
     - Current
     - Limit
     - Drawn
   * - tank_p and tank_n columns (Metal4)
     - 2.33 mA
     - 2.8 mA
     - 1.4 um
   * - tank stripe of a pair row (Metal3), and its Via3 to the column
     - 1.17 mA
     - 2.97 mA, 3.6 mA
     - 1.49 um, 9 cuts
   * - tail column (Metal4)
     - 4.69 mA
     - 5.2 mA
     - 2.6 um
   * - tail stripe of a pair row (Metal3), and its Via3 to the column
     - 2.33 mA
     - 2.97 mA, 7.2 mA
     - 1.49 um, 18 cuts
   * - tail stripe of a mirror row (Metal3)
     - 0.81 mA
     - 0.97 mA
     - 0.49 um
   * - vdd column (Metal4)
     - 4.79 mA
     - 5.6 mA
     - 2.8 um
   * - src_hi column (Metal4)
     - 2.16 mA
     - 2.6 mA
     - 1.3 um
   * - src_hi and vdd stripes of the band switch (Metal3)
     - 2.16 mA
     - 4.7 mA
     - 2.35 um
   * - vss column (Metal4)
     - 4.69 mA
     - 5.2 mA
     - 2.6 um
   * - dump vss stripe and its tooth (Metal3, Metal4), a share of two
     - 1.20 and 1.14 mA
     - 1.59 and 1.51 mA
     - 0.80 um and 0.76 um
   * - dump tail stripe and its tooth, a share of three
     - 0.80 and 0.76 mA
     - 1.59 and 1.51 mA
     - 0.80 um and 0.76 um
   * - dump inner strap, Via1 and Via2 onto its stripes
     - 1.17 mA
     - 1.6 mA (vss), 2.4 mA (tail)
     - 4 and 6 cuts
   * - dump strap along its Metal1, Metal2
     - 0.26 mA
     - 0.30 mA, 0.40 mA
     - 0.3 um, 0.2 um (generator's)
   * - ibias columns (Metal4), gate bars (Metal1)
     - 0.10 mA
     - 2.0 mA, 0.16 mA
     - 1.0 um, 0.16 um

The tightest margins are 11% on the tail and vss columns and 14% on the dump straps' Metal1. The currents are
written into the scripts as numbers, so they must be measured again and updated when the core's bias changes.

In dl_bandsw the only DC is the control's. With the band changing every 1.2 us, the logic's band wait, its supply
averages 0.016 mA at fast_hot (peaks of 11 mA for a few nanoseconds while the switch's gate is charged), and a
pull carries at most 1.32 V over 20 kohm, 0.066 mA. Its narrowest DC wires, 0.3 um of Metal2, are good for 0.6 mA.

AC in the tank
--------------

The LEF has no AC limit, so the tank's AC paths are reported and not sized. At fast_hot, code 0, each pair
half's drain carries 3.67 mA RMS (8.6 mA peak) in the high band and 1.97 mA RMS in the low band. A tank port of
the core carries 10.5 mA RMS with the devices' capacitive current. The band switch path carries 15.3 mA RMS
(22 mA peak) in the high band at code 0 and 12.4 mA RMS at code 127.

Measurement
-----------

The currents come from 40 ns transients of dl_vco at fast_hot (ff, 1.32 V, 85 C, res and cap bcs), oscillating at
code 0 of each band (also code 127 of the high band) with vco_en high, and held with vco_en low. The core was the
merged extracted netlist of the landed layout with a 0 V source in series with every merged device and every
port, the other blocks were their schematics, and each current was averaged over 30 to 40 ns. Each run took 15
to 63 CPU-s. Averaged over 20 whole periods from 24 ns instead, each pair half gave 2.31 to 2.32 mA in the high band
and 1.26 mA in the low band, and the same runs on the new layout gave the same currents within 0.02 mA. dl_bandsw's supply was taken from a 4.8 us transient of its extracted netlist alone at fast_hot,
the band toggling every 1.2 us (4 CPU-s).

.. list-table:: Average currents at fast_hot
   :header-rows: 1

   * - Case
     - Each pair half
     - tail, lo part
     - tail, hi part (src_hi)
     - Dump
     - vdd of the core
   * - high band, vco_en high
     - 2.32 mA
     - 2.51 mA
     - 2.14 mA
     - 0
     - 4.74 mA
   * - high band, vco_en low
     - 0
     - 2.53 mA
     - 2.16 mA
     - 4.68 mA
     - 4.79 mA
   * - low band, vco_en high
     - 1.27 mA
     - 2.52 mA
     - 0
     - 0
     - 2.62 mA
   * - low band, vco_en low
     - 0
     - 2.54 mA
     - 0
     - 2.53 mA
     - 2.64 mA

The columns are sized at 2.33 mA a pair half, 4.69 mA of tail and vss, 4.79 mA of vdd and 2.16 mA of src_hi.
The tail follows ibias (an ideal 100 uA in the benches) through the mirror's 125 and 110 fingers, so it moves
little between corners.

Effect on the tank
------------------

The wider tank columns cross only a little more of the other nets, while the tail column that crossed the upper
row's gate buses and the two outer tail columns are gone. The extracted wiring capacitance of tank_p fell from
261.55 to 260.37 fF, and of tank_n from 261.29 to 260.62 fF (tank_p to tank_n 44.84 to 45.20 fF). The tuning
bench at slow_cold, with the bench, dl_tune and the other schematics at the landed commit in both runs, gave:

.. list-table:: End-code frequencies at slow_cold
   :header-rows: 1

   * - End code
     - Before
     - After
   * - low band, code 0
     - 2.79138 GHz
     - 2.79151 GHz
   * - low band, code 255
     - 1.93624 GHz
     - 1.93628 GHz
   * - high band, code 0
     - 5.86868 GHz
     - 5.86934 GHz
   * - high band, code 127
     - 4.35745 GHz
     - 4.35762 GHz
