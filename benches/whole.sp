dawnlock whole circuit: one count of the logic on the transistors
.param band=1
* the fastest code of the high band and the slowest of the low band
.param code={(1-band)*255}
.param tclk=25n
* differential tank capacitance at those codes, for the kick
.param ctank={band ? 1.48p : 4.14p}

.include ../spice/dl_vco.spice
.include cal_cosim.inc
.include dl_vco_sources.inc

* Trapezoidal steps, with trtol held at 20 where ngspice drops it to 1 for the co-simulated logic.
* Against gear at trtol 1 the count moves by 0.07 and the frequency by 0.4%, at a third of the cost.
.options method=trap xtrtol=20

* supply, bias, tuning, and the band and code of the first count
xsources vdd ibias vtune band_in c_in0 c_in1 c_in2 c_in3 c_in4 c_in5 c_in6 c_in7 dl_vco_sources band={band} code={code}

* reference clock and reset through their drivers' impedance
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p {tclk/2-100p} {tclk})
rclk clk_src clk_ref 50
* rst_n starts high for 2 ns: with no falling edge Icarus never runs the div domain's reset, since div is still
vrst rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 20n 0 20.1n {vdd})
rrst rst_src rst_n 1k

* the macro
xcal vdd 0 clk_ref rst_n div 0 band_in c_in0 c_in1 c_in2 c_in3 c_in4 c_in5 c_in6 c_in7
+ pwr_en vco_en dbl_en band c0 c1 c2 c3 c4 c5 c6 c7 done stall miss
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 dl_cal_mixed vhigh={vdd}
xvco vdd 0 ibias vtune pwr_en vco_en dbl_en band c0 c1 c2 c3 c4 c5 c6 c7 lo_p lo_n dbl_p dbl_n div dl_vco
clo_p lo_p 0 150f
clo_n lo_n 0 150f

* kick of 10 mV at the enable edge, through a small coupling from vco_en
* It is far above the thermal kick of the startup bench, because this run's 100 ps step lets ngspice damp a
* microvolt start numerically. Start-up time is judged in the startup bench, not here.
ckick vco_en xvco.tank_p {10m*ctank/vdd}

* symmetry kick of about 1 fC into one latch of each divider, 2 ns after enable when its tails are on
rkick vco_en kick_slow 10k
ckick_slow kick_slow 0 200f
vkick1 kick_slow kick1 0
ckick1 kick1 xvco.xpre.q1_p 1f
vkick2 kick_slow kick2 0
ckick2 kick2 xvco.xpre.q2_p 1f

* done, a nanosecond late, to stop the run once the count has settled
rdone done done_late 10k
cdone done_late 0 100f

.control
save i(vkick1) div xvco.tank_p xvco.tank_n xvco.xbuf.gate_p xvco.xbuf.gate_n vco_en done done_late stall n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12
stop when v(done_late) > 0.6
* reset is released at 20 ns and done comes about 64 reference cycles later
let t_stop=20e-9+72*25e-9
* Steps of up to 1 ns through the band wait, where only the band switch's caps move; the oscillation's own steps
* are far shorter. Against steps of at most 100 ps the high band at tt read the same frequency to six digits in
* 12% less time (doc/run_cost.rst).
tran 100p $&t_stop 0 1n
rusage time totiter tranpoints rejected
let vtank=v(xvco.tank_p)-v(xvco.tank_n)
meas tran t_en when v(vco_en)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
* the tank's frequency over 64 cycles, well after start-up
let t_from=t_en+100e-9

* drift against ten cycles 20 ns earlier, and the oscillation guard; f_ghz and swing_mvpp are taken again below
let t_early=t_en+80e-9
let t_late=t_from
.include read_oscillation.inc
meas tran t_first when vtank=0 rise=1 from=$&t_from
meas tran t_last when vtank=0 rise=65 from=$&t_from
let f_ghz=64/(t_last-t_first)*1e-9
let vin=v(xvco.xbuf.gate_p)-v(xvco.xbuf.gate_n)
meas tran in_pp pp vin from=$&t_first to=$&t_last
let swing_mvpp=in_pp*1e3

* every div period in the window must hold 64 tank cycles
let t_tank=(t_last-t_first)/64
meas tran t_d1 when v(div)=0.6 rise=1 from=$&t_first
meas tran t_d2 when v(div)=0.6 rise=2 from=$&t_first
meas tran t_d3 when v(div)=0.6 rise=3 from=$&t_first
meas tran t_d4 when v(div)=0.6 rise=4 from=$&t_first
meas tran t_d5 when v(div)=0.6 rise=5 from=$&t_first
let ratios=vector(4)
let ratios[0]=(t_d2-t_d1)/t_tank
let ratios[1]=(t_d3-t_d2)/t_tank
let ratios[2]=(t_d4-t_d3)/t_tank
let ratios[3]=(t_d5-t_d4)/t_tank
* vecmax, since the kit defines a two-argument max of its own
let ratio_error=vecmax(abs(ratios-64))
if ratio_error > 0.5
  echo "Error: a div period in the window is not 64 tank cycles"
end

let t_kick=t_en+10e-9
meas tran kick_q integ i(vkick1) from=0 to=$&t_kick
let prescaler_kick_fc=abs(kick_q)*1e15

let half_supply=0.6
.include count_decode.inc
* the window is 8 reference cycles, counted in div
let expected=f_ghz*1e9/64*8*25e-9
let count_error=abs(count-expected)
echo "f_ghz = $&f_ghz"
echo "swing_mvpp = $&swing_mvpp"
echo "count = $&count"
echo "div_ratio_error = $&ratio_error"
echo "expected_count = $&expected"
echo "count_error = $&count_error"
echo "drift_pct = $&drift_pct"
echo "stalled = $&stalled"
echo "tank_kick_mv = 10"
echo "prescaler_kick_fc = $&prescaler_kick_fc"
.endc
.end
