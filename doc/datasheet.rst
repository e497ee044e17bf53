Dawnlock datasheet
==================

Dawnlock is a dual-band LC VCO macro for a 2.4/5.2 GHz WLAN radio on IHP SG13G2. A pMOS cross-coupled pair drives
a tank of two lumped coils and a band switch. With the switch open the tank sees L2 alone (1.41 nH) and runs from
2.30 to 2.60 GHz. With it closed, L1's branch is in parallel and the tank runs from 5.00 to 5.45 GHz near 0.51 nH.
An 8-bit binary bank of MIM capacitors sets the coarse frequency and pMOS inversion-mode varactors, AC coupled
to the tank, tune finely. A CML buffer drives the LO outputs and a prescaler divides by 64 for the calibration
logic, which counts the divided clock against a 40 MHz reference. A frequency doubler on the LO gives a second
high-band option: the tank runs in the low band at half the wanted frequency and the doubler's outputs carry 5.00
to 5.45 GHz.

At power-up the logic counts div over a window of reference cycles and searches band and code for a target
count, so that the tank comes up within about half a bank step of the target frequency, from a settled bias, with
vtune at mid-control. The search and its error over every target are shown on a real-number model of the tank,
whose parameters come from simulations of the blocks at the same corner. Every figure below names its run and
whether it comes from the model, the schematic or the extracted layout; dl_core and dl_bandsw are drawn, and every
transistor row simulates their extracted netlists.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply vdd
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - ibias, drawn out of the pin into vss
     -
     - 100 uA
     -
   * - vtune
     - 0
     - vdd/2
     - vdd
   * - clk_ref
     -
     - 40 MHz
     -

Analog ports (dl_vco)
---------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - one supply for every block
   * - ibias
     - in
     - bias current of 100 uA, drawn out of the pin; the pin is a diode-connected pMOS
   * - vtune
     - in
     - fine tuning, 0 to vdd; mid-control is vdd/2, and the frequency falls as vtune rises
   * - pwr_en
     - in
     - low turns every block off (see Modes)
   * - vco_en
     - in
     - enables the core and the prescaler
   * - dbl_en
     - in
     - enables the doubler
   * - band
     - in
     - 0 for the low band, 1 for the high band
   * - c0 to c7
     - in
     - bank code, binary; c7 must be low in the high band and in doubler mode
   * - lo_p, lo_n
     - out
     - LO, CML, 150 fF on each
   * - dbl_p, dbl_n
     - out
     - LO at twice the tank's frequency in doubler mode, 150 fF on each; at vdd with dbl_en low
   * - div
     - out
     - tank frequency divided by 64, CMOS

Logic ports (dl_cal)
--------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk_ref
     - in
     - 40 MHz reference
   * - rst_n
     - in
     - asynchronous reset, active low; low also switches off the logic's own supply, and the logic leaves reset
       on a delayed copy of rst_n, a few ns after it rises (below)
   * - div
     - in
     - prescaled clock, asynchronous to clk_ref
   * - search
     - in
     - 1: search band and code; 0: count once and stop. Taken at reset release.
   * - dbl
     - in
     - 1: doubler mode, in which the search stays in the low band, codes 0 to 127. Taken at reset release.
   * - window[1:0]
     - in
     - count window of 8, 64, 512 or 2048 reference cycles
   * - target[12:0]
     - in
     - count expected at the target frequency over the window, target / 64 times the window's length (in
       doubler mode, half the LO's frequency); it must stay steady through a search
   * - band_in, code_in[7:0]
     - in
     - band and code from reset release, and of the single count with search low, taken as the delayed reset
       rises; they must be steady from rst_n rising until 20 ns after
   * - pwr_en
     - out
     - to dl_vco; low while rst_n is low, so the macro is off in reset
   * - vco_en, band, code[7:0]
     - out
     - to dl_vco; low during reset; from reset release on band and code hold band_in and code_in as taken at
       release, with code[7] masked in the high band and in doubler mode, until the search writes its own
   * - dbl_en
     - out
     - to dl_vco; dbl from reset release on, low in reset
   * - count[12:0]
     - out
     - the last count, or after a search the count of the code kept
   * - done
     - out
     - end of the count (search low) or of the search
   * - stall
     - out
     - the oscillator is dead: no div edge within the window and 16 more cycles (count 0), or with search high
       a count that does not move with the code (count nonzero), see below
   * - miss
     - out
     - rises with done when the final count differs from the target by more than target / 256 (rounded down),
       so a target that no code reaches within 0.39% is reported; after a long reset at the cold corner it can
       also rise on a target inside the band (Modes); low during reset and until done

Pin levels
----------

Every control input of dl_vco (vco_en, band, c0 to c7) and every port of dl_cal is a CMOS level of the one
supply. The analog pins sit at the levels below at their operating point (low band, code 128, vtune at vdd/2).
They come from a scratch operating-point deck of dl_vco, run once with ``signoff sim`` at each corner on the
circuits of 4819994 (dl_core and dl_bandsw extracted) and not kept in the repository.

.. list-table::
   :header-rows: 1

   * - Pin
     - tt
     - slow_cold
     - fast_hot
     - Note
   * - ibias
     - 0.363 V
     - 0.221 V
     - 0.527 V
     - gate and drain of a diode-connected pMOS; 100 uA must be drawn out of it, and it must not be driven.
       With pwr_en low a pMOS pulls it close to vdd, which turns off every mirror,
       and the 100 uA keeps flowing through that pMOS. The reference may be left on while the macro is off.
   * - lo_p, lo_n, common mode
     - 0.966 V
     - 0.845 V
     - 1.095 V
     - CML outputs with 165 ohm kit resistor loads to vdd, for 150 fF each
   * - vtune
     - input
     - input
     - input
     - the varactors' sources and drains, about 2.3 pF with the local capacitor; it takes about 40 fC from its
       source as the oscillation starts (see below)
   * - div
     - rail to rail
     - rail to rail
     - rail to rail
     - static CMOS, for one kit buffer's input

The benches drive vtune through 1 kOhm. The varactors' channels take about 40 fC from vtune as the swing builds
up, and through 10 kOhm that charge took about 100 ns to leave the pin; a loop filter's shunt capacitor holds the
pin instead, and the loop corrects the small step (doc/notes/varactor-gate-settling.rst).

Coils
-----

The coils are supplied by the integrator and are lumped models in ``spice/dl_coils.spice``. The tank's
frequencies, the start-up margin and the swing rest on these values.

.. list-table::
   :header-rows: 1

   * - Coil
     - Value
     - Q
     - Connection
   * - L2
     - 1.41 nH differential (0.705 nH a side)
     - 15 at 2.45 and 5.2 GHz: 0.49 ohm in series a side, 1017 ohm across the tank
     - between tank_p and tank_n, centre tap on vss, which sets the tank's common mode at 0 V
   * - L1
     - 0.99 nH differential (0.495 nH a side)
     - 15 at 5.2 GHz: 1.075 ohm in series a side
     - from tank_p and tank_n to the band switch's two terminals sw_p and sw_n, which split it at its middle
   * - doubler load
     - 9.2 nH differential (4.6 nH a side)
     - 15 at 5.2 GHz: 10.02 ohm in series a side
     - from dbl_p and dbl_n to vdd at its centre tap; the doubler adds 1.5 kOhm across each side, for a
       loaded Q of about 6 over 4.5 to 5.7 GHz

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - Set by
     - Tank
     - Outputs
   * - off
     - rst_n low
     - off
     - none; div low, dbl_p and dbl_n at vdd
   * - low band
     - dbl low, target below 3.8 GHz
     - L2
     - lo at 2.30 to 2.60 GHz
   * - high band, switched coil
     - dbl low, target above 3.8 GHz
     - L2 and L1
     - lo at 5.00 to 5.45 GHz
   * - high band, doubler
     - dbl high
     - L2, code[7] low
     - lo at 2.50 to 2.73 GHz, dbl at 5.00 to 5.45 GHz

In reset pwr_en is low. ibias is then pulled close to vdd, which turns off every pMOS mirror, the nMOS references are
pulled to vss, the varactors' bias divider and its replica are cut, and div is held low. The bias divider is cut
at vdd and the replica's load at vss, so the varactors' gate bias keeps its charge through a short reset: after 1 us
of reset it is within 0.02 mV of its final value when vco_en rises (power-down bench, tt and slow_cold). After a
long reset the varactors' gate leakage pulls the gate bias toward vtune. At the cold corners it then starts several
hundred mV above its settled value, and since the replica only pulls it up, it comes down slowly through the
replica's load, so the first counts of a search see the tank fast.

The logic's own supply is switched off in reset too (spice/dl_cal_switch.spice, doc/notes/logic-leakage-in-reset.rst),
since its 1,499 cells alone leaked 10.1 uA at fast_hot. A pMOS header of 120 um from vdd feeds the cells, and is
off while rst_n is low. The logic's reset is rst_n delayed by sixteen delay cells and a buffer on the always-on
supply, so the flops stay in reset until their supply is up, and every output passes an and2 clamp enabled by
that delayed reset, so the outputs are low through reset and the wake-up. About 16 pF of gate capacitance on the
switched supply carries part of each clock edge's charge. At release the header draws up to 27 mA for about 2 ns
at fast_hot. The logic's sequence counts reference cycles from the delayed reset, not from rst_n. The off
current, the delayed reset's margin over the switched supply, the outputs at wake-up, the clamps and the switched
supply's drop at a clock edge are rows of the table below.

Supply current by mode, from the CI run of commit 52aa927 (transistors, dl_core and dl_bandsw extracted, the
other blocks schematics): the off current from the power-down bench's band-1 run, the one that holds the logic's
cells too (dl_vco and the logic's cells, beyond the reference's 100 uA), the bands from the tuning bench at their end codes, and doubler
mode from the doubler bench at the low band's codes 0 and 127 with the doubler on. The active modes are dl_vco's
current alone; the logic adds 0.18 mW at tt (power bench).

.. list-table:: Supply current by mode
   :header-rows: 1

   * - Corner
     - Off, uA
     - Low band, mA
     - High band, switched coil, mA
     - Doubler mode, mA
   * - tt
     - 0.138
     - 7.41 to 7.51
     - 9.31 to 9.41
     - 8.42
   * - slow_cold
     - 0.013
     - 6.94 to 7.07
     - 8.77 to 8.91
     - 7.88 to 7.90
   * - fast_hot
     - 5.42
     - 7.65 to 7.74
     - 9.65 to 9.75
     - 8.69 to 8.70

The two high-band options compare as follows at tt. The switched coil puts L1's series loss into the tank, and the
doubler runs the tank at half the frequency and pays for the doubler's current and for 6 dB of phase noise.

.. list-table::
   :header-rows: 1

   * - At 5.2 GHz, tt
     - Switched coil
     - Doubler
   * - phase noise at 1 MHz, estimate
     - -108.8 dBc/Hz (5.18 GHz)
     - -110.3 dBc/Hz (5.21 GHz): the tank's -116.3 dBc/Hz at 2.607 GHz plus 6.0 dB, the doubler's own noise not
       included
   * - power, logic included
     - 11.37 mW (code 0)
     - 10.18 mW (code 0)
   * - Kvco at mid-control
     - -946 MHz/V
     - -683 MHz/V (twice the tank's -342 MHz/V)
   * - codes, largest step
     - 0 to 127, 0.35% at slow_cold (bank-step rows)
     - 0 to 127 of the low band, 0.19% at tt (the model's steps in doubler mode)
   * - fundamental at the output
     - the LO itself
     - at least 30 dB below 2f at dbl by its row; -69 dBc at worst in the corner runs

The phase-noise, power and Kvco figures come from ``make pnoise`` (benches pnoise_high and pnoise_doubler) and
``signoff sim`` of the power bench at tt on the circuits of commit afcd2ca, schematic but for the extracted dl_core
and dl_bandsw. The doubler is a push-push pair, biased near threshold, into a cascode and its load coil on dbl_n,
with an inverting stage that drives dbl_p from dbl_n; its input adds 42 to 45 fF to each lo output.

Calibration sequence
--------------------

pwr_en follows rst_n. From reset release the logic holds vco_en low through 48 reference cycles, so that the
biases wake up and the band switch's blocking caps recharge, raises it on the 49th rising edge of clk_ref, waits
3 reference cycles, counts div over the window and raises done with the count. For the 8-cycle window done rises
on the 64th rising edge of clk_ref after reset release with div at 80 MHz, and on the 63rd to the 67th with div
from 29 to 100 MHz, since the end of the window crosses into the div domain and back.

With search high the logic searches instead of counting once:

#. The band is set at release from the target: a target count above that of 3.8 GHz over the window (11, 95, 760
   and 3040 for windows of 8, 64, 512 and 2048 cycles) selects the high band. In doubler mode the search stays in
   the low band with codes 0 to 127, and the target is the tank's count, half that of the LO at dbl. A band change
   is followed by 48 cycles with vco_en low and the 3-cycle wait.
#. Code 0 and the band's top code are counted over 64 reference cycles, to check that the count moves with the
   code.
#. One trial a code bit from the top down, 8 in the low band and 7 in the high band and in doubler mode. A trial's
   count is read at 64, 256 and 1024 reference cycles as it runs, and the bit is decided at the first reading that
   lies more than two of its own counts from the target scaled to that length; otherwise the count runs to the
   full window. A bit stays set while the count is at or above the target, since a higher code is a lower
   frequency.
#. The last code kept and the last code cleared, one code apart, are the candidates. Each is counted over the
   full window if it has no full count yet, and the one nearer the target is kept; count then holds its count and
   done rises. miss rises with done when that count differs from the target by more than target / 256. This holds
   only while every step between adjacent codes is 0.6% of frequency or less, which the bank-step rows hold at
   every corner.

Every code change is followed by 8 reference cycles of settling before its count. At the 2048-cycle window a
search takes up to 254 us on the model (the search-time row), and its error to the target is at most half a bank
step plus the count's own quantisation (one count, 0.06% of the frequency), from a settled gate bias. A search
started after a long reset at slow_cold ended further from its target and raised miss on targets inside the high
band.

A dead oscillator ends the search with done and stall. If div stops, the count times out with count 0. If the
tank is dead but the first CML divider runs free, div keeps a rate of its own that does not follow the code, so
a count that does not fall by more than target / 32 from code 0 to the top code ends the search with stall and
done and a nonzero count.

A reset must be asserted once after power-up, since the logic's registers take their first values from it.

Performance
-----------

.. include:: performance_table.rst

The calibration rows run the logic (rtl/dl_cal.sv) in Icarus around the model with the 2048-cycle window, over
targets from band edge to band edge spaced at a quarter of the band's largest step or closer, with the extra
targets across the bit 6 and bit 7 transitions. Every other search starts from the slowest code of the other band,
so that it changes band and waits for the band switch. The mismatch row repeats this at 8 fixed-seed samples of
every block that sets the model's parameters. The agreement row runs dl_vco on transistors at the four end codes
and at the two codes of each band's largest step on the model, read settled, and the model at the same codes. The
power row adds dl_vco's supply current on transistors at code 0 to the logic's power from a gate-level run of its
synthesised netlist over reset release and one count, priced with the kit's typical Liberty in OpenSTA
(doc/run_cost.rst holds its comparison with a transistor run of the same netlist).

Every frequency on transistors is read over ten cycles from 45 ns after enable, and the bench prints its drift
against ten cycles from 25 ns. The runs integrate by the trapezoidal rule with steps of at most 1/64 of the code's
period, which reads 0.08% low against 0.5 ps steps in both bands; before commit ed9731c gear read 0.3 to 0.7% low
(doc/notes/frequency-integration.rst). A run whose swing at its end is under 200 mV differential, or still grows by more
than 2% over its last ten cycles, is voided.

Supply current, tuning gain and phase noise
-------------------------------------------

dl_vco's supply current at the end codes, varactor at mid-control, from the tuning bench in the CI run of commit
52aa927 (transistors, dl_core and dl_bandsw extracted, the doubler off). It holds the core, the buffer and the prescaler; the logic
adds about 0.1 mW at tt.

.. list-table:: Supply current of dl_vco, mA
   :header-rows: 1

   * - Corner
     - Low band, code 0
     - Low band, code 255
     - High band, code 0
     - High band, code 127
   * - tt
     - 7.51
     - 7.41
     - 9.41
     - 9.31
   * - slow_cold
     - 7.07
     - 6.94
     - 8.91
     - 8.77
   * - fast_hot
     - 7.74
     - 7.65
     - 9.75
     - 9.65

The frequency falls as vtune rises over the whole 0 to vdd, in both bands at every corner. Kvco below is the
slope of the tank's small-signal resonance between 0.45 and 0.55 vdd (mid-control), with its least and greatest
magnitude over 0 to vdd from twelve points, at each band's end codes (bench ``law``, same run). The slope is
least at the rails, where the varactor is fully inverted or depleted. The oscillation averages the C-V curve over
its swing, so its Kvco is lower than these small-signal slopes. The oscillating curve at tt (Curves, below) gives
149 and 473 MHz/V near 0.66 V in the low band's code 128 and the high band's code 64, a sixth to a quarter of that
at 0.36 and 0.84 V, and under 12 MHz/V within 0.24 V of either rail. The usable range for a loop is therefore about 0.3 to
0.9 V at tt.

.. list-table:: Kvco, MHz/V: at mid-control (least, greatest over 0 to vdd)
   :header-rows: 1

   * - Corner
     - Low band, code 0
     - Low band, code 255
     - High band, code 0
     - High band, code 127
   * - tt
     - -414 (2.4, 414)
     - -163 (0.9, 163)
     - -1501 (8.2, 1501)
     - -567 (3.2, 567)
   * - slow_cold
     - -391 (2.4, 391)
     - -144 (0.8, 144)
     - -1452 (9.2, 1452)
     - -511 (3.1, 511)
   * - fast_hot
     - -232 (0.9, 396)
     - -98 (0.4, 166)
     - -818 (3.2, 1443)
     - -334 (1.4, 574)

Phase noise at 1 MHz offset is an estimate, not a simulation of phase noise: ngspice has no periodic noise
analysis. It adds Leeson's formula (tank Q and loss from an AC run, noise factor from .noise of the biased core,
swing from a settled transient) and the varactors' bias noise, (K v_n)^2 / (2 df^2), where v_n is the two gates'
noise from .noise at 1 MHz, taken together so that their shared bias adds coherently, and K is each gate's share of
the small-signal Kvco. The small-signal Kvco is larger than the oscillating one, so the gate term is pessimistic.
The bench's own vtune source (1 kOhm) is printed apart, as the place where a loop filter's noise enters. Figures
from ``make pnoise`` on commit 99d75a4 (the circuits of 4819994), at the code whose oscillating frequency is
nearest 2.45 GHz in the low band and 5.2 GHz in the high band.

.. list-table:: Phase-noise estimate at 1 MHz offset, dBc/Hz
   :header-rows: 1

   * - Band, corner
     - Frequency
     - Leeson
     - Varactor gates
     - Total
     - vtune source, 1 kOhm
     - Kvco there
   * - low, tt
     - 2.460 GHz
     - -120.8
     - -119.7
     - -117.2
     - -121.2
     - -293 MHz/V
   * - low, slow_cold
     - 2.460 GHz
     - -121.6
     - -123.2
     - -119.3
     - -124.7
     - -276 MHz/V
   * - low, fast_hot
     - 2.458 GHz
     - -119.7
     - -125.5
     - -118.7
     - -127.6
     - -166 MHz/V
   * - high, tt
     - 5.177 GHz
     - -116.6
     - -109.5
     - -108.7
     - -111.1
     - -948 MHz/V
   * - high, slow_cold
     - 5.177 GHz
     - -117.5
     - -112.7
     - -111.4
     - -114.1
     - -918 MHz/V
   * - high, fast_hot
     - 5.174 GHz
     - -115.5
     - -115.7
     - -112.6
     - -117.8
     - -519 MHz/V

In the high band the varactors' bias noise is the larger term at tt and slow_cold, because Kvco there is about
three times the low band's.

Curves
------

The curves were made by ``make datasheet-data`` and ``make datasheet-plots`` in a clean clone of commit 6b1b213,
whose circuits and benches are those of ed9731c; each data file in ``doc/plots/data/`` names its runs and that
commit. Their frequencies are read with the trapezoidal steps of doc/notes/frequency-integration.rst.

.. figure:: plots/frequency_vs_code_corners.png

   Frequency against code at tt, slow_cold and fast_hot, from the model with parameters from block runs at each
   corner (extracted dl_core and dl_bandsw). The shaded bands are the specified ranges. Code 0 to the top code
   spans 2.828 to 2.002 GHz and 5.957 to 4.508 GHz at tt.

.. figure:: plots/startup.png

   Differential swing at the buffer input after vco_en at the slowest end codes, tt and slow_cold, from the
   start-up bench rerun with its waveforms written (transistors, extracted dl_core and dl_bandsw). t90 is 24.2
   and 12.6 ns at tt, 20.7 and 11.1 ns at slow_cold, in the low and high band.

.. figure:: plots/frequency_vs_vtune.png

   Frequency against vtune at tt, low band code 128 and high band code 64, from seven transients read settled
   (transistors, extracted dl_core and dl_bandsw). It falls over the whole range. From mid-control, vtune at 0
   raises the frequency by 1.02% and 1.66% and vtune at vdd lowers it by 1.08% and 1.66% in the low and high band.

.. figure:: plots/calibration_error.png

   Frequency error after calibration against target at tt, 376 targets, every other one started from the other
   band, from the calibration bench (the logic searching on the model, parameters from block runs with extracted
   dl_core and dl_bandsw). The worst is -0.127% at 5.3149 GHz, and no target raised miss.

Model
-----

model/dl_vco_model.sv is a real-number model for Icarus. The tank's differential admittance is

   Y(f) = j 2 pi f C(band, code) + Y_L(band, f)

where C is the band's fixed capacitance, the varactor's at mid-control and the increment of every set bit, and
Y_L is the band's inductive network (coils, switch and blocking caps), tabulated from an AC run. The frequency is
where Im Y crosses zero, found at each change of band or code. div toggles every 32 periods. The oscillation
starts a start-up time after vco_en, and after a band change only once the switch's terminals are within 10%
of their rails (ln 10 times the pull resistance and blocking cap's time constant); until then div stands still.
A dead tank can be set with div still or running free at the divider's own rate, for the logic's tests.

The model's ports are those of dl_vco's controls (pwr_en, vco_en, dbl_en, band, code) and vtune as a real
number, and it gives div, the LO frequency (f_lo), twice it with dbl_en high (f_dbl) and the supply current of
the mode (i_supply). The off mode's current comes from the power-down bench's run of dl_vco in reset (100.1 uA at tt, the
reference's 100 uA included), and doubler mode adds the doubler's own current from a settled run of the low band
with the doubler on (1.05 mA at tt), beside the bands' running and idle currents (the committed tt parameter
file, tests/cases/dl_vco_params_tt.txt, written by ``make model-params``). div stands still with pwr_en or vco_en
low, and a rising pwr_en restarts the band switch's wait. C(vtune) is a table from dl_tune's settled large-signal runs at
nine vtune points at the swing of each band's middle code, so the model gives Kvco: at tt and mid-control it
read -167 MHz/V (low band, code 128) and -505 MHz/V (high band, code 64) against -171 and -504 MHz/V from the
transistors' vtune deck (scratch runs on the model's branch before integration).

benches/model_params.py takes every parameter from one ngspice run of the blocks at the run's corner and
mismatch sample: AC runs of dl_coils with dl_bandsw in each band, AC runs of dl_tune with each bit on and off and
with the varactor driven alone, large-signal runs of dl_core, dl_tune and the buffer's input at the oscillation
amplitude, and every wiring capacitance of dl_vco outside the blocks, read from the simulated netlist. The
large-signal capacitances are read after 20 ns of drive, once the AC-coupled biases have settled, and the run prints
their frequency drift against a window ending 10 ns earlier. Every block run integrates by the trapezoidal rule,
which reads a capacitor's current exactly at their 60 steps a cycle (gear read it 0.27% high,
doc/notes/frequency-integration.rst). Nothing is fitted to the oscillating circuit. In the CI run of commit 52aa927
the model at tt reads 0.72% away from the transistors at the high band's code 0, the worst of the four end codes,
since it has one effective amplitude a band and leaves out the shift from harmonics.

Logic implementation
--------------------

dl_cal is synthesised by Yosys onto the kit's cells for the whole-circuit, power and power-down benches (1,499
cells in the build of 52aa927),
and placed and routed by the kit's stock OpenROAD flow (flow/run_flow.sh, flow/orfs/) with clk_ref at 25 ns and
div at 10 ns as asynchronous clocks, at the slow and fast corners with a 5% derate. In the CI run of commit
52aa927 the routed block had no violation, 7.13 ns of setup slack and 0.12 ns of hold slack, 34,962 um2 of
cells on a die of 105,703 um2, and 1.50 mW at the fast corner with OpenSTA's default activity.
The logic's power over reset release and one count, from its real activity, is 0.182 mW (power bench, tt, high
band, same run).
The latches that hold band_in and code_in during reset are enabled by rst_n, not a clock, so their 9 data
inputs are left unconstrained by the flow's timing.

Layout
------

dl_core and dl_bandsw are drawn by ``layout/dl_core.tcl`` and ``layout/dl_bandsw.tcl`` from the kit's Magic device
generators. The pair is common-centroid by fingers (rows ABBA and BAAB) with dummies at both ends, and the bias
diode sits at the centre of the tail mirror's six rows. The band switch and its blocking caps are symmetric about
the centre line. Every conductor that carries DC is sized from the kit's DC current density at its current at
fast_hot, written beside its width in the script, and ``make layout`` stops where a width or a via count falls
short (doc/notes/core-current-density.rst). The kit's rules on spacing beside wide metal (M1.e, M1.f, Mn.e,
Mn.f) are checked by ``flow/wide_metal_space.py``, and ``make layout`` keeps no GDS that breaks them; the kit's
KLayout deck, which the sign-off runs, measures each metal against its own wide part with KLayout's shielding on,
and that misses such places (doc/notes/wide-metal-space.rst). By that check, dl_core and dl_bandsw break none of
these rules. The pictures are drawn by ``doc/plots/layout_png.py`` from the GDS of ``make layout``.

.. figure:: plots/dl_core_layout.png

   dl_core, extracted wiring 1119 fF in all, of which about 152 fF is differential at the tank (45 fF between
   tank_p and tank_n, and 213 fF from each to the other nets), from the Magic extraction of ``make layout``.

.. figure:: plots/dl_bandsw_layout.png

   dl_bandsw, extracted wiring 685 fF in all, of which 273 fF lies between the switch's terminals.

Magic extracts each finger of the core as a device of its own (538 in all). ``flow/merge_fingers.py`` merges
them into one instance a device, with ng fingers, as the schematic has them, keeping every wiring capacitor, and
the configurations sign off on that netlist.

Known limits
------------

A dead tank with vco_en high still lets the first CML divider run at its own rate (about 84 MHz at div at tt, from
the model's parameter run). A single count with search low reports that rate as if it were the tank's, and only
the search's test above flags it as stall.

While vco_en is low in a band wait, with pwr_en high, the core's tail current (2.5 mA in the low band, 4.7 mA
in the high band at tt) is dumped to vss and the buffer keeps running.

The logic's switched supply, its delay and its clamps are a schematic of kit cells and devices; the stock
OpenROAD flow that places the logic does not place them, and the whole-circuit bench runs dl_cal's RTL without
them, so it does not see the delayed reset.

The reference's pull-up for power-down sits in dl_vco beside the drawn core, not in dl_core's layout.

The doubler's push-push pair cancels the fundamental by matching alone. Over 30 mismatch samples at tt, code 127,
its drain current carried the fundamental above -20 dBc against 2f in 3 samples (worst -17.8 dBc); at dbl, after
the load coil, the worst was -39.3 dBc (``make mismatch``, doc/crossings.rst).

At the low-supply crossings the prescaler misses 64 at 1.85 GHz (ff, 1.08 V, 85 C) and at 6.3 GHz (ss, 1.08 V,
85 C), both beyond what the tank reaches there (doc/crossings.rst).

Not characterised
-----------------

The following are not simulated or not held by any row, and the figures above say nothing of them:

- phase noise by any method other than the estimate, and noise from the supply or from vtune's own source beyond
  the printed sensitivity;
- pulling by a load or by the supply, and the LO's harmonics and spurs;
- the coils' own parasitics beyond their lumped Q, and any coupling between the coils and the drawn cells;
- the routing between blocks, which is an estimate (0.10 pF differential at the tank), and the dl_tune, dl_buffer,
  dl_prescaler and dl_doubler layouts, which are not drawn;
- ESD, latch-up and reliability beyond the gate voltages of doc/crossings.rst, which exceed the kit's 1.65 V on the
  off bank switches at code 0 at ss, 1.32 V, -40 C;
- the logic's power on transistors since the miss output was added (the gate-level figure is used);
- the doubler's own phase noise, its amplitude balance between dbl_p and dbl_n (up to 4.5 dB at code 0), and its
  output spurs beyond the fundamental;
- any target frequency outside the calibration bench's list.
