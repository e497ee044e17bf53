dawnlock settling: the oscillating frequency and the AC-coupled biases over a long run at one code
.param band=1 code=37 tstop=3u
.csparam tstop={tstop}

.include ../spice/dl_vco.spice
.include dl_vco_sources.inc

xsources vdd ibias vtune band c0 c1 c2 c3 c4 c5 c6 c7 dl_vco_sources band={band} code={code}
.include dl_vco_kicked.inc

.control
save xvco.tank_p xvco.tank_n xvco.xtune.vg_p xvco.xtune.vg_n xvco.xtune.vgb xvco.xtune.vmid vtune
save xvco.xbuf.gate_p xvco.xbuf.gate_n xvco.xbandsw.a xvco.xbandsw.b xvco.xcore.tail
save xvco.xtune.a0 xvco.xtune.a3 xvco.xtune.a6 xvco.xtune.a7
tran 10p $&tstop
rusage time totiter tranpoints rejected
let vtank=v(xvco.tank_p)-v(xvco.tank_n)
let vgate=(v(xvco.xtune.vg_p)+v(xvco.xtune.vg_n))/2
let vbuffer=(v(xvco.xbuf.gate_p)+v(xvco.xbuf.gate_n))/2
let vswitch=(v(xvco.xbandsw.a)+v(xvco.xbandsw.b))/2

* ten cycles from each reading time, and the mean of each bias over them
compose times values 10n 15n 20n 25n 30n 40n 50n 70n 100n 150n 200n 300n 500n 1u 1.5u 2u 2.5u 2.9u
let n=0
let f_last=0
while n < length(times)
  let t_now=times[n]
  if t_now < tstop
    meas tran t_first when vtank=0 rise=1 from=$&t_now
    meas tran t_last when vtank=0 rise=11 from=$&t_now
    let f_ghz=10/(t_last-t_first)*1e-9
    meas tran gate_mv avg vgate from=$&t_first to=$&t_last
    meas tran buffer_mv avg vbuffer from=$&t_first to=$&t_last
    meas tran switch_mv avg vswitch from=$&t_first to=$&t_last
    meas tran tail_mv avg v(xvco.xcore.tail) from=$&t_first to=$&t_last
    meas tran plate0_mv avg v(xvco.xtune.a0) from=$&t_first to=$&t_last
    meas tran plate6_mv avg v(xvco.xtune.a6) from=$&t_first to=$&t_last
    meas tran vgb_mv avg v(xvco.xtune.vgb) from=$&t_first to=$&t_last
    meas tran vtune_mv avg v(vtune) from=$&t_first to=$&t_last
    meas tran swing_v pp vtank from=$&t_first to=$&t_last
    let t_ns=t_now*1e9
    echo "at $&t_ns ns: f $&f_ghz GHz, swing $&swing_v, vtune $&vtune_mv, gate $&gate_mv, vgb $&vgb_mv, buffer $&buffer_mv, switch $&switch_mv, tail $&tail_mv, plate0 $&plate0_mv, plate6 $&plate6_mv"
    let f_last=f_ghz
  end
  let n=n+1
end
meas tran t_first when vtank=0 rise=1 from=25n
meas tran t_last when vtank=0 rise=11 from=25n
let f_early=10/(t_last-t_first)*1e-9
let drift_pct=(f_early-f_last)/f_last*100
echo "f_settled_ghz = $&f_last"
echo "drift_from_25ns_pct = $&drift_pct"
.endc
.end
