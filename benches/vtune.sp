dawnlock fine tuning range: vtune at 0, mid-control and vdd, at a middle code of each band
.param band=0 vt=0.5

.include ../spice/dl_vco.spice
.include dl_vco_sources.inc

* supply, bias and controls at code 64 in the high band and 128 in the low band
xsources vdd ibias vtune band c0 c1 c2 c3 c4 c5 c6 c7 dl_vco_sources band={band} code={128-64*band} vt={vt}
.include dl_vco_kicked.inc

* trapezoidal steps, bounded from the code's period in frequency_step.inc
.options method=trap
.csparam band_cs={band}

.control
save xvco.tank_p xvco.tank_n

* runs 0, 1 and 2: mid-control, vtune at 0 and at vdd
let f_vt=vector(3)
let drift_run=vector(3)
let t_early=25n
let t_late=45n
let band_now=band_cs
let code_now=128-64*band_cs
.include frequency_step.inc
let k=0
foreach share 0.5 0 1
  alterparam vt=$share
  reset
  tran 10p $&tstop_now 0 $&tmax_now
  rusage time totiter tranpoints rejected
  let vtank=v(xvco.tank_p)-v(xvco.tank_n)
.include read_oscillation.inc
  let f_vt[k]=f_ghz
  set run=$&k
  echo "run{$run}_drift_pct = $&drift_pct"
  let drift_run[k]=drift_pct
  let k=k+1
end
let f_mid_ghz=f_vt[0]
let up_pct=(f_vt[1]-f_vt[0])/f_vt[0]*100
let down_pct=(f_vt[0]-f_vt[2])/f_vt[0]*100
echo "f_mid_ghz = $&f_mid_ghz"
echo "vtune_low_up_pct = $&up_pct"
echo "vtune_high_down_pct = $&down_pct"
let drift_max_pct=vecmax(drift_run)
echo "drift_max_pct = $&drift_max_pct"
.endc
.end
