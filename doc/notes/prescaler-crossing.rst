Prescaler at the low-supply crossings
=====================================

At fast_hot_low (ff, 1.08 V, 85 C, bcs passives) the first CML divider did not divide at 1.9 and 2.3 GHz with
400 mVpp at the tank source. Its clock pair carried a fifth of its current even when off, and during the long hold
phase at a low input rate the latch did not regenerate, so it settled into a small orbit at the input rate and the
second divider, clocked by 0.2 Vpp, stayed balanced. This is the hold-gain failure of prescaler-hold-gain.rst at
the low supply.

Three attempts were recorded, each run with ``signoff sim benches/crossings.toml prescaler``:

#. Loads from 4.5 to 5 um. Every frequency divided at fast_hot_low, but slow_hot_low (ss, 1.08 V, 85 C, wcs
   passives) then gave 79.3 input cycles a div period at 6.3 GHz.
#. Loads at 4.75 um (kept). fast_hot_low divided from 2.3 GHz up and slow_hot_low up to 5.45 GHz.
#. A 9 um hold pair with the 4.75 um loads. fast_hot_low divided everywhere, but slow_hot_low gave 85.9 cycles at
   6.3 GHz. Not kept.

The load resistance and the hold pair trade the lowest input rate at fast and hot against the highest at slow
and hot. A larger tail current in the first divider was not tried.

Status
------

The prescaler bench now covers each band's end codes at every corner with 3% beyond (1.85, 2.0, 2.9, 4.2 and
6.3 GHz), held by the row ``prescaler_ratio`` in CI. ``make crossings`` on commit 0716c96 divided by 64 within
0.002 input cycle at every crossing and frequency except two: no div at 1.85 GHz at fast_hot_low, and
72.8 input cycles at 6.3 GHz at slow_hot_low. At those crossings the tank does not reach either frequency. Its
end codes with 3% beyond are 1.99 GHz (low band code 255 at fast_hot_low, 2.054 GHz) and 6.02 GHz (high band code
0 at slow_hot_low, 5.845 GHz), and a scratch run of the same deck at 1.99 and 6.05 GHz divided by 64 at both
crossings. The case stays listed in signoff/pending, since the bench's fixed frequencies still fail there.
