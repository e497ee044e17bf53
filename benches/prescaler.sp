prescaler: dl_buffer into dl_prescaler, with the doubler on lo, divide ratio over 1.85 to 6.3 GHz at the smallest tank swing

.param fin=1.9e9 swing=0.4 qkick=1f

* supplies, one per block
vbias vdd_bias 0 {vdd}
vbuf vdd_buf 0 {vdd}
vpre vdd_pre 0 {vdd}
vlogic vdd_logic 0 {vdd}
vmid mid 0 {vdd/2}

* bias pin, as held by the core
xdiode ibias ibias vdd_bias vdd_bias sg13_lv_pmos w=10u l=1u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
ibias ibias 0 100u

* tank, 100 ohm each side, swing is differential and open circuit
vtank_p source_p 0 sin(0 {swing/4} {fin} 1n)
vtank_n source_n 0 sin(0 {-swing/4} {fin} 1n)
rtank_p source_p tank_p 100
rtank_n source_n tank_n 100

xbuffer vdd_buf 0 ibias vdd_buf tank_p tank_n lo_p lo_n dl_buffer
clo_p lo_p 0 150f
clo_n lo_n 0 150f
xprescaler vdd_pre 0 ibias vdd_pre lo_p lo_n div dl_prescaler

* the doubler's input on lo, off as in either band; its own loads hold dbl at vdd
vdbl vdd_dbl 0 {vdd}
xdoubler vdd_dbl 0 ibias 0 lo_p lo_n dbl_p dbl_n dl_doubler

* symmetry kick into one latch of each divider
* A noiseless run holds a balanced divider at its balanced point, so 1 fC starts it.
vkick kick 0 0
ikick1 kick xprescaler.q1_p pwl(0 0 0.5n 0 0.55n {qkick/50p} 0.6n 0)
ikick2 0 xprescaler.q2_p pwl(0 0 0.5n 0 0.55n {qkick/50p} 0.6n 0)

* logic input, the kit buffer as in the macro
xload div_logic div vdd_logic 0 sg13g2_buf_1
cload div_logic 0 5f

.save i(vkick) v(div) v(mid) v(lo_p) v(lo_n) v(tank_p) v(tank_n) i(vbuf) i(vpre)

.control
set num_threads=1
* each band's end codes at every corner with 3% beyond: the low band from 1.94 GHz (code 255, slow_cold) to
* 2.81 GHz (code 0, fast_hot), the high band from 4.36 to 5.90 GHz; 2.0 GHz is the low band's code 255 at the
* fast and hot crossing at low supply
compose freqs values 1.85e9 2.0e9 2.9e9 4.2e9 6.3e9
let error_max = 0
let buffer_max = 0
let prescaler_max = 0
let k = 0

foreach name 1g85 2g00 2g90 4g20 6g30
  let f = freqs[k]
  alterparam fin = $&f
  reset

  * 4 ns to settle, then four div periods
  let period = 1/f
  let tsettle = 4e-9
  let tstop = tsettle + 4.3*64*period
  let tstep = period/40
  tran $&tstep $&tstop
  rusage time totiter tranpoints rejected

  meas tran kick_q integ i(vkick) from=0 to=1n

  * a failed edge must stop the run, never reuse the last frequency's value
  unlet e1 e2 e3 e4 e5 buffer prescaler lo_pp tank_pp
  meas tran e1 when v(div)=v(mid) rise=1 td=$&tsettle
  meas tran e2 when v(div)=v(mid) rise=2 td=$&tsettle
  meas tran e3 when v(div)=v(mid) rise=3 td=$&tsettle
  meas tran e4 when v(div)=v(mid) rise=4 td=$&tsettle
  let r1 = (e2 - e1)*f
  let r2 = (e3 - e2)*f
  let r3 = (e4 - e3)*f
  let worst = r1
  if abs(r2 - 64) > abs(worst - 64)
    let worst = r2
  end
  if abs(r3 - 64) > abs(worst - 64)
    let worst = r3
  end
  echo "ratio_$name = $&worst"
  if abs(worst - 64) > error_max
    let error_max = abs(worst - 64)
  end

  * currents over whole div periods
  meas tran buffer avg i(vbuf) from=$&e1 to=$&e4
  meas tran prescaler avg i(vpre) from=$&e1 to=$&e4
  if -buffer > buffer_max
    let buffer_max = -buffer
  end
  if -prescaler > prescaler_max
    let prescaler_max = -prescaler
  end

  * swings, differential
  let lo_diff = v(lo_p) - v(lo_n)
  let tank_diff = v(tank_p) - v(tank_n)
  meas tran lo_pp pp lo_diff from=$&e1 to=$&e4
  meas tran tank_pp pp tank_diff from=$&e1 to=$&e4
  let lo_mv = lo_pp*1000
  let tank_mv = tank_pp*1000
  echo "lo_swing_mvpp_$name = $&lo_mv"
  echo "tank_swing_mvpp_$name = $&tank_mv"

  let k = k + 1
end

echo "ratio_error_max = $&error_max"
let kick_fc = abs(kick_q)*1e15
echo "prescaler_kick_fc = $&kick_fc"
let i_buffer = buffer_max*1000
let i_prescaler = prescaler_max*1000
echo "i_buffer_ma = $&i_buffer"
echo "i_prescaler_ma = $&i_prescaler"
.endc

.end
