dawnlock doubler on the low band's lo at one end code
.param end=0
* differential tank capacitance of the low band's code 0 and code 127, for the thermal kick
.param ctank={end ? 3.00p : 1.86p}
.param tkick=20p

.include ../spice/dl_vco.spice
.include dl_vco_sources.inc

* supply, bias and controls, enable through its driver
xsources vdd ibias vtune band c0 c1 c2 c3 c4 c5 c6 c7 dl_vco_sources band=0 code={127*end}
ven en_src 0 pwl(0 0 2n 0 2.05n {vdd})
ren en_src en 100
vdbl_en dbl_en_src 0 {vdd}
rdbl_en dbl_en_src dbl_en 1k

xvco vdd 0 ibias vtune vdd en dbl_en band c0 c1 c2 c3 c4 c5 c6 c7 lo_p lo_n dbl_p dbl_n div dl_vco
clo_p lo_p 0 150f
clo_n lo_n 0 150f
cdiv div 0 5f
cdbl_p dbl_p 0 150f
cdbl_n dbl_n 0 150f

* a second doubler, off, on its own supply, driven by copies of lo that load nothing
* It gives the off current while lo runs, as in either band.
elo_p copy_p 0 lo_p 0 1
elo_n copy_n 0 lo_n 0 1
voff vdd_off 0 {vdd}
xdbl_off vdd_off 0 ibias 0 copy_p copy_n off_p off_n dl_doubler

* thermal kick at the enable edge: sqrt(kT C) of charge across the tank
* the window source puts time points on the pulse's edges
vwin win 0 pwl(0 0 2.05n 0 2.051n 1 {2.05n+tkick} 1 {2.051n+tkick} 0)
rwin win 0 1meg
bkick xvco.tank_n xvco.tank_p i={sqrt(1.380649e-23*(temper+273.15)*ctank)/tkick*v(win)}

* symmetry kick of about 1 fC into one latch of each divider, as in the kicked fixture
* A noiseless run holds a balanced divider at its balanced point, and lo then misses the divider's running load.
rkick en kick_slow 10k
ckick_slow kick_slow 0 200f
ckick1 kick_slow xvco.xpre.q1_p 1f
ckick2 kick_slow xvco.xpre.q2_p 1f

* trapezoidal steps of 1/64 of the tank's period, as the frequency decks take them
* The one run gives both the frequency and the start-up, and the trapezoidal rule adds no damping to the growth.
.options method=trap
.csparam code_cs={127*end}

.control
save xvco.tank_p xvco.tank_n lo_p lo_n dbl_p dbl_n i(voff) i(v.xsources.vsupply)
save @n.xvco.xdbl.xpush_p.nsg13_lv_nmos[ids] @n.xvco.xdbl.xpush_n.nsg13_lv_nmos[ids]

* doubler on, 16 tank cycles read from 40 ns
let band_now=0
let code_now=code_cs
let t_early=20n
let t_late=40n
.include frequency_step.inc
let tstop_now=t_late+18/f_est+0.5e-9
tran 10p $&tstop_now 0 $&tmax_now
rusage time totiter tranpoints rejected
let vtank=v(xvco.tank_p)-v(xvco.tank_n)
.include read_oscillation.inc

* window of 16 whole tank cycles, so that the dividers' subharmonics fall out of the projection
unlet t_w1 t_w2 t_d1 t_d2 t_dbl dbl_max dbl_min dbl_pp1 dbl_pp2 lo_max lo_min supply_off supply_vco
meas tran t_w1 when vtank=0 rise=1 from=$&t_late
meas tran t_w2 when vtank=0 rise=17 from=$&t_late
let f_tank=16/(t_w2-t_w1)
let t_mid=(t_w1+t_w2)/2

* dbl frequency, swing and start-up
let vdbl=v(dbl_p)-v(dbl_n)
meas tran t_d1 when vdbl=0 rise=1 from=$&t_w1
meas tran t_d2 when vdbl=0 rise=31 from=$&t_w1
let dbl_ghz=30/(t_d2-t_d1)*1e-9
meas tran dbl_max max vdbl from=$&t_w1 to=$&t_w2
meas tran dbl_min min vdbl from=$&t_w1 to=$&t_w2
let dbl_swing_mvpp=(dbl_max-dbl_min)*1e3
meas tran t_dbl when vdbl=0.9*dbl_max cross=1
let t90_dbl_ns=(t_dbl-2.05e-9)*1e9
meas tran dbl_pp1 pp vdbl from=$&t_w1 to=$&t_mid
meas tran dbl_pp2 pp vdbl from=$&t_mid to=$&t_w2
if dbl_pp2 > 1.02*dbl_pp1
  echo "Error: the swing at dbl still grows by more than 2% between the two halves of the window"
end

* amplitude balance, dbl_p's swing against dbl_n's
unlet dbl_p_pp dbl_n_pp
meas tran dbl_p_pp pp v(dbl_p) from=$&t_w1 to=$&t_w2
meas tran dbl_n_pp pp v(dbl_n) from=$&t_w1 to=$&t_w2
let dbl_balance_db=20*log10(dbl_p_pp/dbl_n_pp)

* fundamental against 2f, projected over the window
let phase=2*pi*f_tank*(time-t_w1)
* the pair's channel current comes from the schematic's device names
let icore=@n.xvco.xdbl.xpush_p.nsg13_lv_nmos[ids]+@n.xvco.xdbl.xpush_n.nsg13_lv_nmos[ids]
let core_c1=icore*cos(phase)
let core_s1=icore*sin(phase)
let core_c2=icore*cos(2*phase)
let core_s2=icore*sin(2*phase)
let dbl_c1=vdbl*cos(phase)
let dbl_s1=vdbl*sin(phase)
let dbl_c2=vdbl*cos(2*phase)
let dbl_s2=vdbl*sin(2*phase)
unlet a_core_c1 a_core_s1 a_core_c2 a_core_s2 a_dbl_c1 a_dbl_s1 a_dbl_c2 a_dbl_s2
meas tran a_core_c1 integ core_c1 from=$&t_w1 to=$&t_w2
meas tran a_core_s1 integ core_s1 from=$&t_w1 to=$&t_w2
meas tran a_core_c2 integ core_c2 from=$&t_w1 to=$&t_w2
meas tran a_core_s2 integ core_s2 from=$&t_w1 to=$&t_w2
meas tran a_dbl_c1 integ dbl_c1 from=$&t_w1 to=$&t_w2
meas tran a_dbl_s1 integ dbl_s1 from=$&t_w1 to=$&t_w2
meas tran a_dbl_c2 integ dbl_c2 from=$&t_w1 to=$&t_w2
meas tran a_dbl_s2 integ dbl_s2 from=$&t_w1 to=$&t_w2
let core_fund_dbc=10*log10((a_core_c1^2+a_core_s1^2)/(a_core_c2^2+a_core_s2^2))
let dbl_fund_dbc=10*log10((a_dbl_c1^2+a_dbl_s1^2)/(a_dbl_c2^2+a_dbl_s2^2))
let core_2f_ma=2*sqrt(a_core_c2^2+a_core_s2^2)/(t_w2-t_w1)*1e3

* off doubler's current and lo
meas tran supply_off avg i(voff) from=$&t_w1 to=$&t_w2
meas tran supply_vco avg i(v.xsources.vsupply) from=$&t_w1 to=$&t_w2
let supply_ma=-supply_vco*1e3
let i_doubler_off_ua=-supply_off*1e6
let vlo=v(lo_p)-v(lo_n)
meas tran lo_max max vlo from=$&t_w1 to=$&t_w2
meas tran lo_min min vlo from=$&t_w1 to=$&t_w2
let lo_swing_mvpp=(lo_max-lo_min)*1e3
let tank_ghz=f_ghz

echo "tank_ghz = $&tank_ghz"
echo "drift_pct = $&drift_pct"
echo "dbl_ghz = $&dbl_ghz"
echo "dbl_swing_mvpp = $&dbl_swing_mvpp"
echo "t90_dbl_ns = $&t90_dbl_ns"
echo "core_fund_dbc = $&core_fund_dbc"
echo "core_2f_ma = $&core_2f_ma"
echo "dbl_fund_dbc = $&dbl_fund_dbc"
echo "dbl_balance_db = $&dbl_balance_db"
echo "i_doubler_off_ua = $&i_doubler_off_ua"
echo "supply_ma = $&supply_ma"
echo "lo_swing_mvpp = $&lo_swing_mvpp"

.endc
.end
