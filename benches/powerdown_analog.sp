* dl_vco off in reset, then pwr_en rises at release with vco_en low
.param t_release=1u
* vco_en rises 48 reference cycles after release; the tail is read a cycle before
.param t_read={t_release+47*25n}
.param t_end={t_release+3u}
.csparam t_release={t_release}
.csparam t_read={t_read}
.csparam t_end={t_end}


* supply, bias, and the band and code that the logic holds in reset
xsources vdd ibias vtune band c0 c1 c2 c3 c4 c5 c6 c7 dl_vco_sources band={band} code={128*(1-band)}

* enabled at first, reset at 20 ns, released at t_release: pwr_en rises through its driver, vco_en stays low
* With vco_en low from the start the operating point fails to converge at slow_cold, so the run starts enabled;
* no kick is given, so the tank does not start in those 20 ns.
vpwr pwr_src 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 {t_release} 0 {t_release+50p} {vdd})
rpwr pwr_src pwr_en 100
ven en_src 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
ren en_src en 100

xvco vdd 0 ibias vtune pwr_en en 0 band c0 c1 c2 c3 c4 c5 c6 c7 lo_p lo_n dbl_p dbl_n div dl_vco
clo_p lo_p 0 150f
clo_n lo_n 0 150f
cdiv div 0 5f

.control
set num_threads=1
save i(v.xsources.vsupply) xvco.ibias xvco.xtune.vgb xvco.xtune.vmid xvco.xcore.tail xvco.xbuf.ref div
save @n.xvco.xcore.$DUMP.nsg13_lv_nmos[ids]
tran 1n $&t_end 0 20n
rusage time totiter tranpoints rejected

* off current beyond the reference's 100 ua, over the last 200 ns before release
let t_off=t_release-200n
meas tran supply_off avg i(v.xsources.vsupply) from=$&t_off to=$&t_release
let off_ua = -supply_off*1e6 - 100
echo "analog_off_ua = $&off_ua"
* the whole, reference included, for the model's off mode
let supply_off_ua = -supply_off*1e6
echo "supply_off_ua = $&supply_off_ua"
meas tran div_off max v(div) from=$&t_off to=$&t_release
echo "div_off_v = $&div_off"

* tail through the dump with vco_en low, a cycle before vco_en, against its value 3 us after release
meas tran tail_read find @n.xvco.xcore.$DUMP.nsg13_lv_nmos[ids] at=$&t_read
let t_last=t_end-100n
meas tran tail_final avg @n.xvco.xcore.$DUMP.nsg13_lv_nmos[ids] from=$&t_last to=$&t_end
let wake_pct = abs(tail_read/tail_final - 1)*100
let tail_final_ma = abs(tail_final)*1000
echo "tail_final_ma = $&tail_final_ma"
echo "wake_error_pct = $&wake_pct"

* the varactors' gate bias at the same instant
meas tran vgb_read find v(xvco.xtune.vgb) at=$&t_read
meas tran vgb_final avg v(xvco.xtune.vgb) from=$&t_last to=$&t_end
let vgb_mv = (vgb_read-vgb_final)*1000
echo "vgb_error_mv = $&vgb_mv"
.endc
