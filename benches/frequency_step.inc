* largest time step and stop time of a frequency run, from band_now and code_now
* The runs integrate by the trapezoidal rule. Gear with the default step control read the oscillation 0.3 to 0.7%
* low, since its step left about 50 to 90 points a cycle to the truncation-error control. A step of 1/64 of the
* code's period reads 0.08% low against a run with 0.5 ps steps, in both bands, from the trapezoidal rule's
* frequency warping of (omega h)^2 / 12; that share is the same at every code, so it cancels in drift, reach and
* steps (doc/notes/frequency-integration.rst).
* The period comes from each band's code 0 at tt and the bank's capacitance rising linearly with code; a corner or
* vtune moves it by a few percent, so a run still takes about 62 to 66 points a cycle.
let f_est=(2.82e9+3.1e9*band_now)/sqrt(1+(3.9e-3+1.7e-3*band_now)*code_now)
let tmax_now=1/(64*f_est)
* the late window's ten cycles from t_late, with two cycles and half a nanosecond to spare
let tstop_now=t_late+12/f_est+0.5e-9
