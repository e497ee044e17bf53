dawnlock end-code frequencies, varactor at mid-control
.param band=0 end=0

.include ../spice/dl_vco.spice
.include dl_vco_sources.inc

* supply, bias and controls, enable through its driver
xsources vdd ibias vtune band c0 c1 c2 c3 c4 c5 c6 c7 dl_vco_sources band={band} code={end*(255-128*band)}
ven en_src 0 pwl(0 0 1n 0 1.05n {vdd})
ren en_src en 100

xvco vdd 0 ibias vtune en band c0 c1 c2 c3 c4 c5 c6 c7 lo_p lo_n div dl_vco
clo_p lo_p 0 150f
clo_n lo_n 0 150f
cdiv div 0 5f

* a large kick, since only the settled frequency is measured here
ikick xvco.tank_n xvco.tank_p pwl(0 0 1.05n 0 1.1n 2m 1.15n 0)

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
