dawnlock end-code frequencies, varactor at mid-control
.param band=0 end=0

.include ../spice/dl_vco.spice
.include dl_vco_sources.inc

* supply, bias and controls at the end code; enable, loads and a large kick, since only the settled frequency is
* measured here
xsources vdd ibias vtune band c0 c1 c2 c3 c4 c5 c6 c7 dl_vco_sources band={band} code={end*(255-128*band)}
.include dl_vco_kicked.inc

.control
save xvco.tank_p xvco.tank_n
let f_ghz=vector(4)
let n=0
foreach k 0 1 2 3
  let kk=$k
  let band_now=floor(kk/2)
  let end_now=kk-2*band_now
  alterparam band=$&band_now
  alterparam end=$&end_now
  reset
  tran 10p 30n
  rusage time totiter tranpoints rejected
  let vtank=v(xvco.tank_p)-v(xvco.tank_n)
  meas tran t_first when vtank=0 rise=2 from=22n
  meas tran t_last when vtank=0 rise=12 from=22n
  let f_ghz[n]=10/(t_last-t_first)*1e-9
  let n=n+1
end
let f_low_top_ghz=f_ghz[0]
let f_low_bottom_ghz=f_ghz[1]
let f_high_top_ghz=f_ghz[2]
let f_high_bottom_ghz=f_ghz[3]
echo "f_low_top_ghz = $&f_low_top_ghz"
echo "f_low_bottom_ghz = $&f_low_bottom_ghz"
echo "f_high_top_ghz = $&f_high_top_ghz"
echo "f_high_bottom_ghz = $&f_high_bottom_ghz"
.endc
.end
