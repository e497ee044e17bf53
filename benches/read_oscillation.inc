* frequency, drift and oscillation guard, from vtank over ten cycles at t_early and ten at t_late
* gives f_ghz (the late window), drift_pct and swing_mvpp
unlet t_a1 t_a2 t_b1 t_b2 t_b3 pp_b1 pp_b2
meas tran t_a1 when vtank=0 rise=1 from=$&t_early
meas tran t_a2 when vtank=0 rise=11 from=$&t_early
meas tran t_b1 when vtank=0 rise=1 from=$&t_late
meas tran t_b2 when vtank=0 rise=6 from=$&t_late
meas tran t_b3 when vtank=0 rise=11 from=$&t_late
let f_early_ghz=10/(t_a2-t_a1)*1e-9
let f_ghz=10/(t_b3-t_b1)*1e-9
let drift_pct=abs(f_early_ghz-f_ghz)/f_ghz*100

* a dead tank or one still starting must never pass on its kick: the swing over the late window's two halves
meas tran pp_b1 pp vtank from=$&t_b1 to=$&t_b2
meas tran pp_b2 pp vtank from=$&t_b2 to=$&t_b3
let swing_mvpp=pp_b2*1e3
if pp_b2 < 0.2
  echo "Error: the tank's differential swing at the end of the run is under 200 mV"
end
if pp_b2 > 1.02*pp_b1
  echo "Error: the tank's swing still grows by more than 2% between the last two windows"
end
