dawnlock frequency against vtune at a middle code of each band, for the datasheet
.param band=0 vt=0.5

.include ../../spice/dl_vco.spice
.include ../../benches/dl_vco_sources.inc

* as benches/vtune.sp, with seven vtune points in place of three
xsources vdd ibias vtune band c0 c1 c2 c3 c4 c5 c6 c7 dl_vco_sources band={band} code={128-64*band} vt={vt}
.include ../../benches/dl_vco_kicked.inc

* trapezoidal steps, bounded from the code's period as in benches/vtune.sp
.options method=trap
.csparam band_cs={band}

.control
save xvco.tank_p xvco.tank_n vtune
let t_early=25n
let t_late=45n
let band_now=band_cs
let code_now=128-64*band_cs
.include ../../benches/frequency_step.inc
let k=0
foreach share 0 0.2 0.4 0.5 0.6 0.8 1
  alterparam vt=$share
  reset
  tran 10p $&tstop_now 0 $&tmax_now
  rusage time totiter tranpoints rejected
  let vtank=v(xvco.tank_p)-v(xvco.tank_n)
.include ../../benches/read_oscillation.inc
  meas tran vtune_v avg v(vtune) from=$&t_b1 to=$&t_b3
  echo "point $&k $&vtune_v $&f_ghz"
  let k=k+1
end
echo "points = $&k"
.endc
.end
