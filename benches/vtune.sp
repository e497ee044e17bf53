dawnlock fine tuning range: vtune at 0, mid-control and vdd, at a middle code of each band
.param band=0 vt=0.5

.include ../spice/dl_vco.spice
.include dl_vco_sources.inc

* supply, bias and controls at code 64 in the high band and 128 in the low band
xsources vdd ibias vtune band c0 c1 c2 c3 c4 c5 c6 c7 dl_vco_sources band={band} code={128-64*band} vt={vt}
.include dl_vco_kicked.inc

.control
save xvco.tank_p xvco.tank_n
let f_ghz=vector(3)
let k=0
foreach share 0.5 0 1
  alterparam vt=$share
  reset
  tran 10p 30n
  rusage time totiter tranpoints rejected
  let vtank=v(xvco.tank_p)-v(xvco.tank_n)
  meas tran t_first when vtank=0 rise=2 from=22n
  meas tran t_last when vtank=0 rise=12 from=22n
  let f_ghz[k]=10/(t_last-t_first)*1e-9
  let k=k+1
end
let f_mid_ghz=f_ghz[0]
let up_pct=(f_ghz[1]-f_ghz[0])/f_ghz[0]*100
let down_pct=(f_ghz[0]-f_ghz[2])/f_ghz[0]*100
echo "f_mid_ghz = $&f_mid_ghz"
echo "vtune_low_up_pct = $&up_pct"
echo "vtune_high_down_pct = $&down_pct"
.endc
.end
